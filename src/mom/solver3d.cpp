#include "mom/solver3d.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "mom/chebyshev.hpp"
#include "mom/green.hpp"
#include "mom/solver.hpp"

namespace bnc::mom {

namespace {

// the two axes in a face, in increasing order
std::pair<int, int> in_face(int normal) { return normal == 0 ? std::pair{1, 2} : normal == 1 ? std::pair{0, 2} : std::pair{0, 1}; }

void check_structure(const Structure& structure)
{
    const std::string name = "structure '" + structure.name + "'";
    if (structure.conductors.empty())
        throw Error(name + " has no conductor");
    if (structure.medium.empty())
        throw Error(name + " has no medium");
    if (!structure.ground_plane && structure.medium.size() != 1)
        throw Error(name + " is in free space, which only a homogeneous medium allows");

    for (std::size_t k = 0; k < structure.conductors.size(); ++k) {
        const Block& block = structure.conductors[k];
        for (int axis = 0; axis < 3; ++axis) {
            const bool thin_allowed = axis == 2 && block.high[axis] == block.low[axis];
            if (!std::isfinite(block.low[axis]) || !std::isfinite(block.high[axis])
                || !(block.high[axis] > block.low[axis] || thin_allowed))
                throw Error(name + ": conductor " + std::to_string(k) + " has no extent along axis "
                            + std::to_string(axis));
        }
        if (structure.ground_plane && !(block.low[2] > 0))
            throw Error(name + ": conductor " + std::to_string(k) + " touches or crosses the ground plane");
        for (std::size_t i = 0; i + 1 < structure.medium.size(); ++i) {
            const double height = structure.medium[i].top_um;
            if (block.low[2] < height && height < block.high[2])
                throw Error(name + ": conductor " + std::to_string(k) + " crosses the interface at "
                            + std::to_string(height));
        }
        for (std::size_t j = k + 1; j < structure.conductors.size(); ++j) {
            const Block& other = structure.conductors[j];
            bool apart = false;
            for (int axis = 0; axis < 3; ++axis)
                apart = apart || other.low[axis] > block.high[axis] || block.low[axis] > other.high[axis];
            if (!apart)
                throw Error(name + ": conductors " + std::to_string(k) + " and " + std::to_string(j)
                            + " overlap or touch");
        }
    }
}

int region_of(const Structure& structure, const Block& block)
{
    const double middle = 0.5 * (block.low[2] + block.high[2]);
    for (std::size_t i = 0; i < structure.medium.size(); ++i)
        if (middle <= structure.medium[i].top_um)
            return static_cast<int>(i);
    throw Error("structure '" + structure.name + "': no region holds a conductor");
}

double smallest_feature(const Structure& structure)
{
    double feature = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < structure.conductors.size(); ++k) {
        const Block& block = structure.conductors[k];
        for (int axis = 0; axis < 3; ++axis)
            if (block.high[axis] > block.low[axis])
                feature = std::min(feature, block.high[axis] - block.low[axis]);
        if (structure.ground_plane)
            feature = std::min(feature, block.low[2]);
        for (std::size_t j = k + 1; j < structure.conductors.size(); ++j) {
            const Block& other = structure.conductors[j];
            double gap = 0;
            for (int axis = 0; axis < 3; ++axis)
                gap = std::max({gap, other.low[axis] - block.high[axis], block.low[axis] - other.high[axis]});
            feature = std::min(feature, gap);
        }
    }
    return feature;
}

Rectangle mapped(const Rectangle& rectangle, const Image& map)
{
    Rectangle result = rectangle;
    if (rectangle.normal == 2) {
        result.level = map.scale * rectangle.level + map.shift;
        return result;
    }
    const double first = map.scale * rectangle.low[1] + map.shift;
    const double second = map.scale * rectangle.high[1] + map.shift;
    result.low[1] = std::min(first, second);
    result.high[1] = std::max(first, second);
    return result;
}

double largest_change(const geometry::Capacitance& before, const geometry::Capacitance& after)
{
    // couplings govern; a lone conductor has only its ground value
    if (after.size() == 1)
        return std::abs(after.ground(0) - before.ground(0)) / std::abs(after.ground(0));
    double worst = 0;
    for (int i = 0; i < after.size(); ++i)
        for (int j = i + 1; j < after.size(); ++j) {
            const double change = std::abs(after.coupling(i, j) - before.coupling(i, j)) / std::abs(after.coupling(i, j));
            worst = std::isfinite(change) ? std::max(worst, change) : std::numeric_limits<double>::infinity();
        }
    return worst;
}

}

std::vector<Panel3d> make_panels_3d(const Structure& structure, double density)
{
    check_structure(structure);
    const double feature = smallest_feature(structure);
    std::vector<Panel3d> panels;
    for (std::size_t k = 0; k < structure.conductors.size(); ++k) {
        const Block& block = structure.conductors[k];
        const int region = region_of(structure, block);
        auto count = [&](int axis) {
            if (block.fixed[axis] > 0)
                return block.fixed[axis];
            const double length = block.high[axis] - block.low[axis];
            return std::max(2, static_cast<int>(std::ceil(density * std::sqrt(length / feature))));
        };
        const bool thin = block.high[2] == block.low[2];
        for (int normal = 0; normal < 3; ++normal) {
            if (thin && normal != 2)
                continue;
            const auto [first, second] = in_face(normal);
            const auto along_first = chebyshev_boundaries(block.high[first] - block.low[first], count(first));
            const auto along_second = chebyshev_boundaries(block.high[second] - block.low[second], count(second));
            const std::vector<double> levels = thin ? std::vector<double>{block.low[2]}
                                                    : std::vector<double>{block.low[normal], block.high[normal]};
            for (double level : levels)
                for (std::size_t a = 0; a + 1 < along_first.size(); ++a)
                    for (std::size_t b = 0; b + 1 < along_second.size(); ++b) {
                        Panel3d panel;
                        panel.conductor = static_cast<int>(k);
                        panel.region = region;
                        panel.rectangle.normal = normal;
                        panel.rectangle.level = level;
                        panel.rectangle.low[0] = block.low[first] + along_first[a];
                        panel.rectangle.high[0] = a + 2 == along_first.size() ? block.high[first]
                                                                               : block.low[first] + along_first[a + 1];
                        panel.rectangle.low[1] = block.low[second] + along_second[b];
                        panel.rectangle.high[1] = b + 2 == along_second.size() ? block.high[second]
                                                                                : block.low[second] + along_second[b + 1];
                        panels.push_back(panel);
                    }
        }
    }
    return panels;
}

namespace {

// Chebyshev nodes on [low, high] and the values of T_0 .. T_(n-1) at a point of that interval
std::vector<double> chebyshev_nodes(double low, double high, int count)
{
    std::vector<double> nodes(count);
    for (int k = 0; k < count; ++k)
        nodes[k] = 0.5 * (low + high) + 0.5 * (high - low) * std::cos(M_PI * (k + 0.5) / count);
    return nodes;
}

void chebyshev_values(double low, double high, double x, int count, double* values)
{
    const double t = high > low ? (2.0 * x - low - high) / (high - low) : 0.0;
    values[0] = 1.0;
    if (count > 1)
        values[1] = t;
    for (int k = 2; k < count; ++k)
        values[k] = 2.0 * t * values[k - 1] - values[k - 2];
}

// the far images of one source region seen from one observation region, summed into
// F(rho, z, z') = sum of amplitude / sqrt(rho^2 + (z - scale z' - shift)^2) and fitted by a tensor
// Chebyshev series over the panels' horizontal distances and heights
struct FarTable {
    static constexpr int across = 16;
    static constexpr int up = 10;
    double rho_high = 0;
    double z_low = 0, z_high = 0;
    std::vector<double> coefficients;   // [across][up][up]
    bool any = false;

    void fit(const std::vector<Image>& images)
    {
        any = !images.empty();
        coefficients.assign(across * up * up, 0.0);
        if (!any)
            return;
        const auto rho_nodes = chebyshev_nodes(0.0, rho_high, across);
        const auto z_nodes = chebyshev_nodes(z_low, z_high, up);
        std::vector<double> values(across * up * up);
        for (int a = 0; a < across; ++a)
            for (int b = 0; b < up; ++b)
                for (int c = 0; c < up; ++c) {
                    double sum = 0;
                    for (const Image& map : images) {
                        const double rise = z_nodes[b] - (map.scale * z_nodes[c] + map.shift);
                        sum += map.amplitude / std::sqrt(rho_nodes[a] * rho_nodes[a] + rise * rise);
                    }
                    values[(a * up + b) * up + c] = sum;
                }

        // discrete Chebyshev transform along each axis in turn
        auto transform = [](std::vector<double>& data, int count, int stride, int blocks, int inner) {
            std::vector<double> line(count), out(count);
            for (int block = 0; block < blocks; ++block)
                for (int offset = 0; offset < inner; ++offset) {
                    const int base = block * count * stride + offset;
                    for (int k = 0; k < count; ++k)
                        line[k] = data[base + k * stride];
                    for (int j = 0; j < count; ++j) {
                        double sum = 0;
                        for (int k = 0; k < count; ++k)
                            sum += line[k] * std::cos(M_PI * j * (k + 0.5) / count);
                        out[j] = sum * (j == 0 ? 1.0 : 2.0) / count;
                    }
                    for (int k = 0; k < count; ++k)
                        data[base + k * stride] = out[k];
                }
        };
        transform(values, across, up * up, 1, up * up);
        transform(values, up, up, across, up);
        transform(values, up, 1, across * up, 1);
        coefficients = values;
    }

    double operator()(double rho, double z, double z_source) const
    {
        double along_rho[across], along_z[up], along_source[up];
        chebyshev_values(0.0, rho_high, rho, across, along_rho);
        chebyshev_values(z_low, z_high, z, up, along_z);
        chebyshev_values(z_low, z_high, z_source, up, along_source);
        double sum = 0;
        for (int a = 0; a < across; ++a)
            for (int b = 0; b < up; ++b) {
                double inner = 0;
                const double* row = &coefficients[(a * up + b) * up];
                for (int c = 0; c < up; ++c)
                    inner += row[c] * along_source[c];
                sum += along_rho[a] * along_z[b] * inner;
            }
        return sum;
    }
};

}

Eigen::MatrixXd kernel_matrix_3d(const std::vector<Panel3d>& panels, const Structure& structure,
                                 const Options3d& options, int* generations)
{
    const int n = static_cast<int>(panels.size());
    Layers layers;
    for (std::size_t i = 0; i < structure.medium.size(); ++i) {
        layers.permittivity.push_back(structure.medium[i].relative_permittivity);
        if (i + 1 < structure.medium.size())
            layers.interface_um.push_back(structure.medium[i].top_um);
    }
    const int regions = layers.regions();
    for (const Panel3d& panel : panels)
        if (panel.region < 0 || panel.region >= regions)
            throw Error("moment method: a panel lies in a region that structure '" + structure.name + "' does not have");
    std::vector<ImageSeries> series;
    for (int region = 0; region < regions; ++region)
        series.emplace_back(layers, region);

    // heights and horizontal distances the panels span
    double z_low = std::numeric_limits<double>::infinity(), z_high = -z_low;
    double x_low = z_low, x_high = -z_low, y_low = z_low, y_high = -z_low;
    for (const Panel3d& panel : panels) {
        const Eigen::Vector3d centre = panel.rectangle.centre();
        z_low = std::min(z_low, centre.z());
        z_high = std::max(z_high, centre.z());
        x_low = std::min(x_low, centre.x());
        x_high = std::max(x_high, centre.x());
        y_low = std::min(y_low, centre.y());
        y_high = std::max(y_high, centre.y());
    }
    const double rho_high = std::hypot(x_high - x_low, y_high - y_low);
    const double span = std::max({z_high - z_low, rho_high, 1e-9});

    // an image is far when its heights stay three spans away from every panel height; far images
    // are tabulated once for all panels and taken at the panel centres
    auto is_far = [&](const Image& map) {
        const double first = map.scale * z_low + map.shift;
        const double second = map.scale * z_high + map.shift;
        const double gap = std::max(std::min(first, second) - z_high, z_low - std::max(first, second));
        return gap >= 3.0 * span;
    };
    std::vector<std::vector<std::vector<Image>>> far(regions, std::vector<std::vector<Image>>(regions));

    // G = (1 / (4 pi eps_source)) sum of amplitude / |r - image|, one generation at a time
    Eigen::MatrixXd kernel = Eigen::MatrixXd::Zero(n, n);
    Eigen::MatrixXd part(n, n);
    bool quiet_before = false;
    int used = 0;
    for (int g = 0; g < options.max_generations && used == 0; ++g) {
        part.setZero();
        std::vector<std::vector<std::vector<Image>>> near(regions, std::vector<std::vector<Image>>(regions));
        double far_bound = 0;
        for (int source = 0; source < regions; ++source)
            for (int observer = 0; observer < regions; ++observer) {
                if (!structure.ground_plane) {
                    if (g == 0 && source == observer)
                        near[source][observer].push_back({1.0, 1.0, 0.0});
                    continue;
                }
                for (const Image& map : series[source].generation(observer, g)) {
                    if (g > 0 && options.tabulate_far && is_far(map)) {
                        far[source][observer].push_back(map);
                        far_bound += std::abs(map.amplitude) / (3.0 * span * 4.0 * M_PI * layers.permittivity[source]);
                    } else {
                        near[source][observer].push_back(map);
                    }
                }
            }

        for (int j = 0; j < n; ++j) {
            const Panel3d& source = panels[j];
            const double factor = 1.0 / (4.0 * M_PI * layers.permittivity[source.region] * source.rectangle.area());
            for (int i = 0; i <= j; ++i) {
                const Panel3d& observer = panels[i];
                const auto& maps = near[source.region][observer.region];
                if (maps.empty())
                    continue;
                double sum = 0;
                for (const Image& map : maps)
                    sum += map.amplitude * inverse_distance_integral(observer.rectangle, mapped(source.rectangle, map));
                part(i, j) = factor * sum / observer.rectangle.area();
            }
        }
        kernel += part;
        if (!structure.ground_plane) {
            if (!kernel.allFinite())
                throw Error("moment method: a kernel entry is not finite");
            used = 1;
            break;
        }

        double remaining = 0;
        for (const Panel3d& panel : panels)
            remaining = std::max(remaining, series[panel.region].remaining_amplitude(g));
        const bool settled = quiet_generation(kernel, part, far_bound, remaining, options.series_tolerance);
        const bool quiet = g > 0 && settled;
        if (quiet && quiet_before)
            used = g + 1;
        quiet_before = quiet;
    }
    if (used == 0) {
        std::ostringstream message;
        message << "moment method: the 3D image series did not converge within " << options.max_generations
                << " generations";
        throw Error(message.str());
    }
    if (generations)
        *generations = used;

    // far images, tabulated once per pair of regions
    for (int source = 0; source < regions; ++source)
        for (int observer = 0; observer < regions; ++observer) {
            if (far[source][observer].empty())
                continue;
            FarTable table;
            table.rho_high = std::max(rho_high, 1e-9);
            table.z_low = z_low;
            table.z_high = std::max(z_high, z_low + 1e-9);
            table.fit(far[source][observer]);
            const double factor = 1.0 / (4.0 * M_PI * layers.permittivity[source]);
            for (int j = 0; j < n; ++j) {
                if (panels[j].region != source)
                    continue;
                const Eigen::Vector3d from = panels[j].rectangle.centre();
                for (int i = 0; i <= j; ++i) {
                    if (panels[i].region != observer)
                        continue;
                    const Eigen::Vector3d at = panels[i].rectangle.centre();
                    kernel(i, j) += factor * table(std::hypot(at.x() - from.x(), at.y() - from.y()), at.z(), from.z());
                }
            }
        }

    kernel.triangularView<Eigen::StrictlyLower>() = kernel.transpose();
    return kernel;
}

Result3d solve_panels_3d(const std::vector<Panel3d>& panels, const Structure& structure, const Options3d& options)
{
    int generations = 0;
    const Eigen::MatrixXd kernel = kernel_matrix_3d(panels, structure, options, &generations);
    std::vector<int> conductor_of_panel;
    for (const Panel3d& panel : panels)
        conductor_of_panel.push_back(panel.conductor);

    Result3d result;
    result.capacitance = excite(kernel, conductor_of_panel, static_cast<int>(structure.conductors.size())).even_odd;
    result.panels = static_cast<int>(panels.size());
    result.generations = generations;
    return result;
}

Result3d solve_3d(const Structure& structure, const Options3d& options)
{
    if (options.fixed_only) {
        Result3d fixed = solve_panels_3d(make_panels_3d(structure, 0), structure, options);
        fixed.levels = 1;
        return fixed;
    }

    Result3d previous;
    double density = options.first_density;
    for (int level = 0; level < options.max_levels; ++level, density *= options.growth) {
        const auto panels = make_panels_3d(structure, density);
        if (static_cast<int>(panels.size()) > options.max_panels) {
            std::ostringstream message;
            message << "moment method: structure '" << structure.name << "' needs " << panels.size()
                    << " panels at level " << level + 1 << ", more than the cap of " << options.max_panels
                    << " (last change " << previous.last_change * 100 << "%)";
            throw Error(message.str());
        }
        Result3d current = solve_panels_3d(panels, structure, options);
        current.levels = level + 1;
        if (level > 0) {
            current.last_change = largest_change(previous.capacitance, current.capacitance);
            if (current.last_change < options.tolerance)
                return current;
        }
        previous = current;
    }

    std::ostringstream message;
    message << "moment method: structure '" << structure.name << "' did not converge within " << options.max_levels
            << " levels (last change " << previous.last_change * 100 << "%)";
    throw Error(message.str());
}

}
