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

bool quiet_generation(const Eigen::MatrixXd& kernel, const Eigen::MatrixXd& part, double far_bound,
                      double remaining, double tolerance)
{
    if (!kernel.allFinite())
        throw Error("moment method: a kernel entry is not finite");

    // an entry between regions is still zero before its first image arrives, so it keeps the
    // series going through the relative change
    double change = 0;
    double smallest_entry = std::numeric_limits<double>::infinity();
    for (int j = 0; j < kernel.cols(); ++j)
        for (int i = 0; i <= j; ++i) {
            const double entry = std::abs(kernel(i, j));
            smallest_entry = std::min(smallest_entry, entry);
            change = entry == 0 ? std::numeric_limits<double>::infinity()
                                : std::max(change, std::abs(part(i, j)) / entry);
        }
    return change <= tolerance && far_bound <= tolerance * smallest_entry && remaining <= tolerance;
}

Eigen::MatrixXd kernel_matrix(const std::vector<Panel>& panels, const Layers& layers, const Options& options,
                              int* generations, std::vector<ImageSeries>* kept)
{
    using Complex = std::complex<double>;
    const int n = static_cast<int>(panels.size());
    const int regions = layers.regions();
    const int order = options.far_order;

    // panels come trace by trace; each trace has a centre and a reach that holds its panels
    struct Group {
        int first = 0;
        int last = 0;
        int region = 0;
        Eigen::Vector2d centre;
        double reach = 0;
    };
    std::vector<Group> groups;
    for (int k = 0; k < n; ++k) {
        if (groups.empty() || panels[k].conductor != panels[groups.back().last].conductor)
            groups.push_back({k, k, panels[k].region, Eigen::Vector2d::Zero(), 0});
        groups.back().last = k;
    }
    for (Group& group : groups) {
        Eigen::Vector2d low = panels[group.first].segment.start, high = low;
        for (int k = group.first; k <= group.last; ++k)
            for (const auto& point : {panels[k].segment.start, panels[k].segment.end}) {
                low = low.cwiseMin(point);
                high = high.cwiseMax(point);
            }
        group.centre = 0.5 * (low + high);
        for (int k = group.first; k <= group.last; ++k)
            group.reach = std::max({group.reach, (panels[k].segment.start - group.centre).norm(),
                                    (panels[k].segment.end - group.centre).norm()});
    }
    const int traces = static_cast<int>(groups.size());

    std::vector<ImageSeries> own;
    if (!kept)
        for (int region = 0; region < regions; ++region)
            own.emplace_back(layers, region);
    std::vector<ImageSeries>& series = kept ? *kept : own;
    if (static_cast<int>(series.size()) != regions)
        throw Error("moment method: the kept image series do not match the medium");

    // an image of source trace J seen from trace I: with zeta = z - c_I and eta = (x' - c_Jx) +
    // i scale (y' - c_Jy), z - image = q - W with q = zeta - eta and W the offset of c_J's image from
    // c_I. Beyond three times the two reaches, ln |q - W|^2 = 2 ln |W| - Re sum_p 2 q^p / (p W^p)
    // with |q / W| <= 1/3, and the moments of that series are summed once over every far image.
    struct FarSum {
        double constant = 0;
        std::vector<Complex> moments;
        bool any = false;
    };
    auto far_index = [&](int observer, int source, double scale) {
        return (observer * traces + source) * 2 + (scale > 0 ? 0 : 1);
    };
    std::vector<FarSum> far_sums(traces * traces * 2);
    for (auto& sum : far_sums)
        sum.moments.assign(order + 1, Complex(0, 0));

    // near images are integrated exactly, generation by generation
    Eigen::MatrixXd kernel = Eigen::MatrixXd::Zero(n, n);
    Eigen::MatrixXd part(n, n);
    bool quiet_before = false;
    int used = 0;
    std::vector<Image> near;
    for (int g = 0; g < options.max_generations && used == 0; ++g) {
        part.setZero();
        double far_bound = 0;
        for (int source = 0; source < traces; ++source)
            for (int observer = 0; observer <= source; ++observer) {
                const Group& from = groups[source];
                const Group& at = groups[observer];
                const double permittivity = layers.permittivity[from.region];
                const double spread = from.reach + at.reach;

                near.clear();
                double pair_bound = 0;
                for (const Image& map : series[from.region].generation(at.region, g)) {
                    const Complex offset(from.centre.x() - at.centre.x(),
                                         map.scale * from.centre.y() + map.shift - at.centre.y());
                    const double distance = std::abs(offset);
                    if (g == 0 || distance < 3.0 * spread) {
                        near.push_back(map);
                        continue;
                    }
                    FarSum& sum = far_sums[far_index(observer, source, map.scale)];
                    sum.any = true;
                    sum.constant += map.amplitude * 2.0 * std::log(distance);
                    // plain real arithmetic, since std::complex calls a library routine for
                    // every product and quotient
                    const double scale = 1.0 / std::norm(offset);
                    const double inverse_real = offset.real() * scale, inverse_imaginary = -offset.imag() * scale;
                    // a distant image needs fewer terms, (spread / distance)^p falling below 1e-13
                    const int terms = std::min(order, static_cast<int>(std::ceil(13.0 / std::log10(distance / spread))));
                    double power_real = 1.0, power_imaginary = 0.0;
                    for (int p = 1; p <= terms; ++p) {
                        const double next_real = power_real * inverse_real - power_imaginary * inverse_imaginary;
                        power_imaginary = power_real * inverse_imaginary + power_imaginary * inverse_real;
                        power_real = next_real;
                        const double weight = map.amplitude * 2.0 / p;
                        sum.moments[p] += Complex(weight * power_real, weight * power_imaginary);
                    }
                    const double largest_log = std::max(std::abs(2.0 * std::log(distance + spread)),
                                                        std::abs(2.0 * std::log(distance - spread)));
                    pair_bound += std::abs(map.amplitude) * largest_log / (4.0 * M_PI * permittivity);
                }
                far_bound = std::max(far_bound, pair_bound);
                if (near.empty())
                    continue;

                for (int j = from.first; j <= from.last; ++j) {
                    const Segment& source_segment = panels[j].segment;
                    const double factor = -1.0 / (4.0 * M_PI * permittivity * source_segment.length());
                    for (int i = at.first; i <= std::min(at.last, j); ++i) {
                        double sum = 0;
                        for (const Image& map : near)
                            sum += map.amplitude * log_integral(panels[i].segment, image(source_segment, map));
                        part(i, j) = factor * sum / panels[i].segment.length();
                    }
                }
            }
        kernel += part;

        double remaining = 0;
        for (const Group& group : groups)
            remaining = std::max(remaining, series[group.region].remaining_amplitude(g));
        const bool settled = quiet_generation(kernel, part, far_bound, remaining, options.series_tolerance);
        const bool quiet = g > 0 && settled;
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

    // far sums: the averages of zeta^k over each observing panel and of (-eta)^l over each source
    // panel, so that q^p = sum over k + l = p of C(p, k) zeta^k (-eta)^l
    const auto& rule = gauss_rule(order / 2 + 1);
    auto averages = [&](const Segment& segment, const Eigen::Vector2d& about, double scale, bool negate) {
        std::vector<Complex> result(order + 1, Complex(0, 0));
        for (const auto& [node, weight] : rule) {
            const Eigen::Vector2d point = segment.centre() + 0.5 * node * (segment.end - segment.start);
            Complex value(point.x() - about.x(), scale * (point.y() - about.y()));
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
    for (const Group& group : groups)
        for (int k = group.first; k <= group.last; ++k) {
            observing[k] = averages(panels[k].segment, group.centre, 1.0, false);
            sourcing[k] = {averages(panels[k].segment, group.centre, 1.0, true),
                           averages(panels[k].segment, group.centre, -1.0, true)};
        }
    for (int source = 0; source < traces; ++source)
        for (int observer = 0; observer <= source; ++observer)
            for (int side = 0; side < 2; ++side) {
                const FarSum& sum = far_sums[far_index(observer, source, side == 0 ? 1.0 : -1.0)];
                if (!sum.any)
                    continue;
                const Group& from = groups[source];
                const Group& at = groups[observer];
                const double factor = -1.0 / (4.0 * M_PI * layers.permittivity[from.region]);

                // per observing panel, the sum over k of C(k + l, k) zeta^k m_(k+l), so that each
                // pair takes one sum over l
                std::vector<double> folded_real(order + 1), folded_imaginary(order + 1);
                for (int i = at.first; i <= at.last; ++i) {
                    for (int l = 0; l <= order; ++l) {
                        Complex folded(0, 0);
                        for (int k = 0; k + l <= order; ++k)
                            if (k + l > 0)
                                folded += binomial[k + l][k] * observing[i][k] * sum.moments[k + l];
                        folded_real[l] = folded.real();
                        folded_imaginary[l] = folded.imag();
                    }
                    for (int j = std::max(i, from.first); j <= from.last; ++j) {
                        const auto& source_powers = sourcing[j][side];
                        double real_part = 0;
                        for (int l = 0; l <= order; ++l)
                            real_part += folded_real[l] * source_powers[l].real()
                                         - folded_imaginary[l] * source_powers[l].imag();
                        kernel(i, j) += factor * (sum.constant - real_part);
                    }
                }
            }

    kernel.triangularView<Eigen::StrictlyLower>() = kernel.transpose();
    return kernel;
}

Excited excite(const Eigen::MatrixXd& kernel, const std::vector<int>& conductor_of_panel, int conductors)
{
    const Eigen::LLT<Eigen::MatrixXd> factor(kernel);
    if (factor.info() != Eigen::Success)
        throw Error("moment method: the kernel matrix is not positive definite");

    const Eigen::MatrixXd even_odd = even_odd_patterns(conductors);
    const Eigen::MatrixXd unit = unit_patterns(conductors);
    const std::size_t count = conductor_of_panel.size();
    Eigen::MatrixXd potentials(count, even_odd.cols() + unit.cols());
    for (std::size_t i = 0; i < count; ++i) {
        potentials.row(i).head(even_odd.cols()) = even_odd.row(conductor_of_panel[i]);
        potentials.row(i).tail(unit.cols()) = unit.row(conductor_of_panel[i]);
    }

    const Eigen::MatrixXd panel_charges = factor.solve(potentials);
    Eigen::MatrixXd charges = Eigen::MatrixXd::Zero(conductors, potentials.cols());
    for (std::size_t i = 0; i < count; ++i)
        charges.row(conductor_of_panel[i]) += panel_charges.row(i);
    charges *= geometry::vacuum_permittivity_af_per_um;
    if (!charges.allFinite())
        throw Error("moment method: a charge is not finite");

    Excited result;
    result.even_odd = from_even_odd(charges.leftCols(even_odd.cols()));
    result.unit = geometry::from_maxwell(charges.rightCols(unit.cols()));

    // the two sets of excitations share one factorisation and must give one matrix
    const double mismatch = relative_difference(result.even_odd, result.unit);
    if (!(mismatch <= 1e-9)) {
        std::ostringstream message;
        message << "moment method: even and odd excitations differ from unit excitations by " << mismatch;
        throw Error(message.str());
    }
    return result;
}

Result solve_panels(const std::vector<Panel>& panels, int conductors, const Layers& layers, const Options& options,
                    std::vector<ImageSeries>* series)
{
    int generations = 0;
    const Eigen::MatrixXd kernel = kernel_matrix(panels, layers, options, &generations, series);
    std::vector<int> conductor_of_panel;
    for (const Panel& panel : panels)
        conductor_of_panel.push_back(panel.conductor);
    const Excited excited = excite(kernel, conductor_of_panel, conductors);

    Result result;
    result.capacitance = excited.even_odd;
    result.unit = excited.unit;
    result.panels = static_cast<int>(panels.size());
    result.generations = generations;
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

    // the images depend on the medium alone, so every level reuses them
    std::vector<ImageSeries> series;
    for (int region = 0; region < layers.regions(); ++region)
        series.emplace_back(layers, region);

    Result previous;
    double density = options.first_density;
    for (int level = 0; level < options.max_levels; ++level, density *= options.growth) {
        Result current = solve_panels(make_panels(section, density), conductors, layers, options, &series);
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
