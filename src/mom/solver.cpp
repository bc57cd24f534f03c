#include "mom/solver.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <sstream>

#include "mom/chebyshev.hpp"
#include "mom/excitation.hpp"

namespace bnc::mom {

namespace {

double smallest_feature(const geometry::Section& section)
{
    double feature = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < section.traces.size(); ++i) {
        const auto& trace = section.traces[i];
        feature = std::min(feature, trace.width_um);
        if (trace.thickness_um > 0)
            feature = std::min(feature, trace.thickness_um);
        if (trace.bottom_um > 0)
            feature = std::min(feature, trace.bottom_um);
        for (std::size_t j = i + 1; j < section.traces.size(); ++j) {
            const auto& other = section.traces[j];
            const double across = std::max(other.left_um - trace.right_um(), trace.left_um - other.right_um());
            const double above = std::max(other.bottom_um - trace.top_um(), trace.bottom_um - other.top_um());
            const double gap = std::max(across, above);
            if (gap > 0)
                feature = std::min(feature, gap);
        }
    }
    return feature;
}

void add_side(std::vector<Panel>& panels, const Eigen::Vector2d& from, const Eigen::Vector2d& to,
              int conductor, int region, int count)
{
    const double length = (to - from).norm();
    const auto boundaries = chebyshev_boundaries(length, count);
    const Eigen::Vector2d direction = (to - from) / length;
    for (int k = 0; k < count; ++k) {
        // the last boundary is the corner itself, taken exactly
        const Eigen::Vector2d start = k == 0 ? from : Eigen::Vector2d(from + boundaries[k] * direction);
        const Eigen::Vector2d end = k + 1 == count ? to : Eigen::Vector2d(from + boundaries[k + 1] * direction);
        panels.push_back({{start, end}, conductor, region});
    }
}

Segment image(const Segment& segment, const Image& map)
{
    return {{segment.start.x(), map.scale * segment.start.y() + map.shift},
            {segment.end.x(), map.scale * segment.end.y() + map.shift}};
}

double relative_difference(const geometry::Capacitance& a, const geometry::Capacitance& b)
{
    const double scale = b.maxwell.diagonal().cwiseAbs().maxCoeff();
    return (a.maxwell - b.maxwell).cwiseAbs().maxCoeff() / scale;
}

}

std::vector<Panel> make_panels(const geometry::Section& section, double density, int per_side)
{
    geometry::check(section);
    const double feature = smallest_feature(section);
    auto count = [&](double length) {
        if (per_side > 0)
            return per_side;
        return std::max(2, static_cast<int>(std::ceil(density * std::sqrt(length / feature))));
    };

    std::vector<Panel> panels;
    for (std::size_t c = 0; c < section.traces.size(); ++c) {
        const auto& trace = section.traces[c];
        const int conductor = static_cast<int>(c);
        const int region = static_cast<int>(geometry::region_of(section, trace));
        const Eigen::Vector2d lower_left(trace.left_um, trace.bottom_um);
        const Eigen::Vector2d lower_right(trace.right_um(), trace.bottom_um);

        // a trace of no thickness is a thin plate, one side carrying both faces' charge
        if (trace.thickness_um == 0) {
            add_side(panels, lower_left, lower_right, conductor, region, count(trace.width_um));
            continue;
        }

        const Eigen::Vector2d upper_right(trace.top_right_um(), trace.top_um());
        const Eigen::Vector2d upper_left(trace.top_left_um(), trace.top_um());
        const double wall = (upper_right - lower_right).norm();
        add_side(panels, lower_left, lower_right, conductor, region, count(trace.width_um));
        add_side(panels, lower_right, upper_right, conductor, region, count(wall));
        add_side(panels, upper_right, upper_left, conductor, region, count(upper_right.x() - upper_left.x()));
        add_side(panels, upper_left, lower_left, conductor, region, count(wall));
    }
    return panels;
}

Eigen::MatrixXd kernel_matrix(const std::vector<Panel>& panels, const Layers& layers, const Options& options,
                              int* generations)
{
    using Complex = std::complex<double>;
    const int n = static_cast<int>(panels.size());
    const int regions = layers.regions();

    // every panel lies within `reach` of the centre, so q below stays within twice that
    Eigen::Vector2d low = panels.front().segment.start, high = low;
    for (const Panel& panel : panels)
        for (const auto& point : {panel.segment.start, panel.segment.end}) {
            low = low.cwiseMin(point);
            high = high.cwiseMax(point);
        }
    const Eigen::Vector2d centre = 0.5 * (low + high);
    double reach = 0;
    for (const Panel& panel : panels)
        reach = std::max({reach, (panel.segment.start - centre).norm(), (panel.segment.end - centre).norm()});
    const double spread = 2.0 * reach;
    const double far = 3.0 * spread;
    const int order = options.far_order;

    std::vector<ImageSeries> series;
    for (int region = 0; region < regions; ++region)
        series.emplace_back(layers, region);
    std::vector<std::vector<bool>> present(regions, std::vector<bool>(regions, false));
    for (int j = 0; j < n; ++j)
        for (int i = 0; i <= j; ++i)
            present[panels[j].region][panels[i].region] = true;

    // far images as a series in q = (x - x') + i((y - yc) - scale (y' - yc)) about W, the offset of
    // the centre's image: ln |q - W|^2 = 2 ln |W| - Re sum_p 2 q^p / (p W^p), with |q / W| <= 1/3
    struct FarSum {
        double constant = 0;
        std::vector<Complex> moments;
        bool any = false;
    };
    auto far_index = [&](int source, int observer, double scale) { return (source * regions + observer) * 2 + (scale > 0 ? 0 : 1); };
    std::vector<FarSum> far_sums(regions * regions * 2);
    for (auto& sum : far_sums)
        sum.moments.assign(order + 1, Complex(0, 0));

    // near images are integrated exactly, generation by generation
    Eigen::MatrixXd kernel = Eigen::MatrixXd::Zero(n, n);
    Eigen::MatrixXd part(n, n);
    double smallest_entry = 0;
    bool quiet_before = false;
    int used = 0;
    for (int g = 0; g < options.max_generations && used == 0; ++g) {
        std::vector<std::vector<std::vector<Image>>> near(regions, std::vector<std::vector<Image>>(regions));
        double far_bound = 0;
        for (int source = 0; source < regions; ++source)
            for (int observer = 0; observer < regions; ++observer) {
                if (!present[source][observer])
                    continue;
                for (const Image& map : series[source].generation(observer, g)) {
                    const Complex offset(0.0, map.shift + (map.scale - 1.0) * centre.y());
                    const double distance = std::abs(offset);
                    if (g == 0 || distance < far) {
                        near[source][observer].push_back(map);
                        continue;
                    }
                    FarSum& sum = far_sums[far_index(source, observer, map.scale)];
                    sum.any = true;
                    sum.constant += map.amplitude * 2.0 * std::log(distance);
                    Complex power(1.0, 0.0);
                    for (int p = 1; p <= order; ++p) {
                        power /= offset;
                        sum.moments[p] += map.amplitude * 2.0 / p * power;
                    }
                    const double largest_log = std::max(std::abs(2.0 * std::log(distance + spread)),
                                                        std::abs(2.0 * std::log(distance - spread)));
                    far_bound += std::abs(map.amplitude) * largest_log / (4.0 * M_PI * layers.permittivity[source]);
                }
            }

        part.setZero();
        for (int j = 0; j < n; ++j) {
            const Panel& source = panels[j];
            const double factor
                = -1.0 / (4.0 * M_PI * layers.permittivity[source.region] * source.segment.length());
            for (int i = 0; i <= j; ++i) {
                const Panel& observer = panels[i];
                const auto& maps = near[source.region][observer.region];
                if (maps.empty())
                    continue;
                double sum = 0;
                for (const Image& map : maps)
                    sum += map.amplitude * log_integral(observer.segment, image(source.segment, map));
                part(i, j) = factor * sum / observer.segment.length();
            }
        }
        kernel += part;

        // an entry between regions is still zero before its first image arrives, so it keeps
        // the series going through the relative change
        double change = 0;
        smallest_entry = std::numeric_limits<double>::infinity();
        for (int j = 0; j < n; ++j)
            for (int i = 0; i <= j; ++i) {
                const double entry = std::abs(kernel(i, j));
                smallest_entry = std::min(smallest_entry, entry);
                if (entry == 0)
                    change = std::numeric_limits<double>::infinity();
                else
                    change = std::max(change, std::abs(part(i, j)) / entry);
            }
        if (!kernel.allFinite())
            throw Error("moment method: a kernel entry is not finite");

        double remaining = 0;
        for (int source = 0; source < regions; ++source)
            for (int observer = 0; observer < regions; ++observer)
                if (present[source][observer])
                    remaining = std::max(remaining, series[source].remaining_amplitude(g));
        const bool quiet = g > 0 && change <= options.series_tolerance
                           && far_bound <= options.series_tolerance * smallest_entry
                           && remaining <= options.series_tolerance;
        if (quiet && quiet_before)
            used = g + 1;
        quiet_before = quiet;
    }
    if (used == 0) {
        std::ostringstream message;
        message << "moment method: the image series did not converge within " << options.max_generations
                << " generations";
        throw Error(message.str());
    }
    if (generations)
        *generations = used;

    // far sums: the average of zeta^k over each observing panel and of (-eta)^l over each source
    // panel, zeta = (x - xc) + i (y - yc) and eta = (x' - xc) + i scale (y' - yc), so that
    // q^p = sum over k + l = p of C(p, k) zeta^k (-eta)^l
    const int points = order / 2 + 1;
    const auto& rule = gauss_rule(points);
    auto averages = [&](const Segment& segment, double scale, bool negate) {
        std::vector<Complex> result(order + 1, Complex(0, 0));
        for (const auto& [node, weight] : rule) {
            const Eigen::Vector2d point = segment.centre() + 0.5 * node * (segment.end - segment.start);
            Complex value((point.x() - centre.x()), scale * (point.y() - centre.y()));
            if (negate)
                value = -value;
            Complex power(1.0, 0.0);
            for (int k = 0; k <= order; ++k) {
                result[k] += 0.5 * weight * power;
                power *= value;
            }
        }
        return result;
    };
    std::vector<std::vector<double>> binomial(order + 1, std::vector<double>(order + 1, 0));
    for (int p = 0; p <= order; ++p) {
        binomial[p][0] = binomial[p][p] = 1;
        for (int k = 1; k < p; ++k)
            binomial[p][k] = binomial[p - 1][k - 1] + binomial[p - 1][k];
    }

    std::vector<std::vector<Complex>> observing(n);
    std::vector<std::array<std::vector<Complex>, 2>> sourcing(n);
    for (int i = 0; i < n; ++i) {
        observing[i] = averages(panels[i].segment, 1.0, false);
        sourcing[i] = {averages(panels[i].segment, 1.0, true), averages(panels[i].segment, -1.0, true)};
    }
    for (int j = 0; j < n; ++j)
        for (int i = 0; i <= j; ++i)
            for (int side = 0; side < 2; ++side) {
                const FarSum& sum = far_sums[far_index(panels[j].region, panels[i].region, side == 0 ? 1.0 : -1.0)];
                if (!sum.any)
                    continue;
                Complex series_part(0, 0);
                for (int k = 0; k <= order; ++k)
                    for (int l = 0; k + l <= order; ++l)
                        if (k + l > 0)
                            series_part += binomial[k + l][k] * observing[i][k] * sourcing[j][side][l] * sum.moments[k + l];
                const double value = sum.constant - series_part.real();
                kernel(i, j) += -value / (4.0 * M_PI * layers.permittivity[panels[j].region]);
            }

    kernel.triangularView<Eigen::StrictlyLower>() = kernel.transpose();
    return kernel;
}

Result solve_panels(const std::vector<Panel>& panels, int conductors, const Layers& layers, const Options& options)
{
    int generations = 0;
    const Eigen::MatrixXd kernel = kernel_matrix(panels, layers, options, &generations);
    const Eigen::LLT<Eigen::MatrixXd> factor(kernel);
    if (factor.info() != Eigen::Success)
        throw Error("moment method: the kernel matrix is not positive definite");

    const Eigen::MatrixXd even_odd = even_odd_patterns(conductors);
    const Eigen::MatrixXd unit = unit_patterns(conductors);
    Eigen::MatrixXd potentials(panels.size(), even_odd.cols() + unit.cols());
    for (std::size_t i = 0; i < panels.size(); ++i) {
        potentials.row(i).head(even_odd.cols()) = even_odd.row(panels[i].conductor);
        potentials.row(i).tail(unit.cols()) = unit.row(panels[i].conductor);
    }

    const Eigen::MatrixXd panel_charges = factor.solve(potentials);
    Eigen::MatrixXd charges = Eigen::MatrixXd::Zero(conductors, potentials.cols());
    for (std::size_t i = 0; i < panels.size(); ++i)
        charges.row(panels[i].conductor) += panel_charges.row(i);
    charges *= geometry::vacuum_permittivity_af_per_um;
    if (!charges.allFinite())
        throw Error("moment method: a charge is not finite");

    Result result;
    result.capacitance = from_even_odd(charges.leftCols(even_odd.cols()));
    result.unit = geometry::from_maxwell(charges.rightCols(unit.cols()));
    result.panels = static_cast<int>(panels.size());
    result.generations = generations;

    // the two sets of excitations share one factorisation and must give one matrix
    const double mismatch = relative_difference(result.capacitance, result.unit);
    if (!(mismatch <= 1e-9)) {
        std::ostringstream message;
        message << "moment method: even and odd excitations differ from unit excitations by " << mismatch;
        throw Error(message.str());
    }
    return result;
}

Result solve(const geometry::Section& section, const Options& options)
{
    geometry::check(section);
    if (section.medium.size() > 3)
        throw Error("moment method: section '" + section.name + "' has " + std::to_string(section.medium.size())
                    + " dielectric regions, and the Green's functions take at most three");

    const int conductors = static_cast<int>(section.traces.size());
    const Layers layers = Layers::of(section);

    if (options.subsections_per_side > 0) {
        Result fixed = solve_panels(make_panels(section, 0, options.subsections_per_side), conductors, layers, options);
        fixed.levels = 1;
        return fixed;
    }

    Result previous;
    double density = options.first_density;
    for (int level = 0; level < options.max_levels; ++level, density *= options.growth) {
        Result current = solve_panels(make_panels(section, density), conductors, layers, options);
        current.levels = level + 1;
        if (level > 0) {
            current.last_change = geometry::largest_relative_change(previous.capacitance, current.capacitance);
            if (current.last_change < options.tolerance)
                return current;
        }
        previous = current;
    }

    std::ostringstream message;
    message << "moment method: section '" << section.name << "' did not converge within " << options.max_levels
            << " levels (last change " << previous.last_change * 100 << "%)";
    throw Error(message.str());
}

}
