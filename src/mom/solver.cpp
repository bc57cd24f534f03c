#include "mom/solver.hpp"

#include <algorithm>
#include <cmath>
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
              int conductor, int count)
{
    const double length = (to - from).norm();
    const auto boundaries = chebyshev_boundaries(length, count);
    const Eigen::Vector2d direction = (to - from) / length;
    for (int k = 0; k < count; ++k) {
        // the last boundary is the corner itself, taken exactly
        const Eigen::Vector2d start = k == 0 ? from : Eigen::Vector2d(from + boundaries[k] * direction);
        const Eigen::Vector2d end = k + 1 == count ? to : Eigen::Vector2d(from + boundaries[k + 1] * direction);
        panels.push_back({{start, end}, conductor});
    }
}

Segment image(const Segment& segment)
{
    return {{segment.start.x(), -segment.start.y()}, {segment.end.x(), -segment.end.y()}};
}

double relative_difference(const geometry::Capacitance& a, const geometry::Capacitance& b)
{
    const double scale = b.maxwell.diagonal().cwiseAbs().maxCoeff();
    return (a.maxwell - b.maxwell).cwiseAbs().maxCoeff() / scale;
}

}

std::vector<Panel> make_panels(const geometry::Section& section, double density)
{
    geometry::check(section);
    const double feature = smallest_feature(section);
    auto count = [&](double length) {
        return std::max(2, static_cast<int>(std::ceil(density * std::sqrt(length / feature))));
    };

    std::vector<Panel> panels;
    for (std::size_t c = 0; c < section.traces.size(); ++c) {
        const auto& trace = section.traces[c];
        const int conductor = static_cast<int>(c);
        const Eigen::Vector2d lower_left(trace.left_um, trace.bottom_um);
        const Eigen::Vector2d lower_right(trace.right_um(), trace.bottom_um);

        // a trace of no thickness is a thin plate, one side carrying both faces' charge
        if (trace.thickness_um == 0) {
            add_side(panels, lower_left, lower_right, conductor, count(trace.width_um));
            continue;
        }

        const Eigen::Vector2d upper_right(trace.top_right_um(), trace.top_um());
        const Eigen::Vector2d upper_left(trace.top_left_um(), trace.top_um());
        const double wall = (upper_right - lower_right).norm();
        add_side(panels, lower_left, lower_right, conductor, count(trace.width_um));
        add_side(panels, lower_right, upper_right, conductor, count(wall));
        add_side(panels, upper_right, upper_left, conductor, count(upper_right.x() - upper_left.x()));
        add_side(panels, upper_left, lower_left, conductor, count(wall));
    }
    return panels;
}

Eigen::MatrixXd kernel_matrix(const std::vector<Panel>& panels, double relative_permittivity)
{
    // G = (ln |r - r'_image|^2 - ln |r - r'|^2) / (4 pi eps), the image below the ground plane
    const int n = static_cast<int>(panels.size());
    Eigen::MatrixXd kernel(n, n);
    const double factor = 1.0 / (4.0 * M_PI * relative_permittivity);
    for (int j = 0; j < n; ++j) {
        const Segment& source = panels[j].segment;
        const Segment source_image = image(source);
        const double source_length = source.length();
        for (int i = 0; i <= j; ++i) {
            const Segment& observer = panels[i].segment;
            const double value = log_integral(observer, source_image) - log_integral(observer, source);
            kernel(i, j) = kernel(j, i) = factor * value / (observer.length() * source_length);
        }
    }
    return kernel;
}

Result solve_panels(const std::vector<Panel>& panels, int conductors, double relative_permittivity)
{
    const Eigen::MatrixXd kernel = kernel_matrix(panels, relative_permittivity);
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
    if (!section.homogeneous())
        throw Error("moment method: section '" + section.name + "' is layered, and only the homogeneous medium is built");
    if (section.medium.front().bottom_um != 0)
        throw Error("moment method: section '" + section.name + "' has no medium at the ground plane");

    const int conductors = static_cast<int>(section.traces.size());
    const double permittivity = section.medium.front().relative_permittivity;

    Result previous;
    double density = options.first_density;
    for (int level = 0; level < options.max_levels; ++level, density *= options.growth) {
        Result current = solve_panels(make_panels(section, density), conductors, permittivity);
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
