#include "fdm/fdm.hpp"

#include "fdm/grading.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>

#include <Eigen/OrderingMethods>
#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

namespace bnc::fdm {

namespace {

using grading::Grading;
using grading::graded_lines;
using grading::line_index;
using grading::merge_um;
using grading::number;

using geometry::Capacitance;
using geometry::Section;
using geometry::Trace;

// share of the error budget that the box loop may use, the rest is left to the mesh
constexpr double box_share = 0.25;

// a side wall whose run is below this share of the smallest dimension is meshed as vertical,
// which moves a capacitance by about that share and keeps columns thinner than it out of the mesh
constexpr double vertical_run_share = 1e-4;

constexpr int free_node = -1;
constexpr int ground_node = -2;

[[noreturn]] void fail(const Section& section, const std::string& what)
{
    throw Error("fdm: section '" + section.name + "': " + what);
}

std::string trace_name(const Section& section, std::size_t index)
{
    const std::string& layer = section.traces[index].layer;
    return "trace " + std::to_string(index) + (layer.empty() ? "" : " (" + layer + ")");
}

// a trace as meshed, with the run of each side wall
struct Outline {
    double left = 0;
    double right = 0;
    double bottom = 0;
    double top = 0;
    double run = 0;

    bool slanted() const { return run > 0; }
    double left_at(double y) const { return left + (y - bottom) / (top - bottom) * run; }
    double right_at(double y) const { return right - (y - bottom) / (top - bottom) * run; }
};

std::vector<Outline> outlines(const Section& section)
{
    const double least_run = vertical_run_share * smallest_dimension(section);
    std::vector<Outline> result;
    for (const Trace& trace : section.traces) {
        const double run = trace.inset_um();
        result.push_back({trace.left_um, trace.right_um(), trace.bottom_um, trace.top_um(), run < least_run ? 0 : run});
    }
    return result;
}

enum class Side { left, right };

// a coupling of two nodes, where -1 stands for the wall
struct Link {
    int from;
    int to;
    double weight;
};

// the part of a cell outside a slanted wall, as the edges of its triangles
struct Cut {
    int column;
    int row;
    int conductor;
    std::vector<Link> links;
};

// splits the cell between lines i, i + 1 and j, j + 1 along the wall and cuts the part outside
// into triangles from its widest corner. each triangle couples its corners by half the cotangent
// of the opposite angle, the stiffness of linear elements, and the five-point terms of a whole
// cell are the same elements on its two halves, so whole and cut cells form one conforming mesh
// of the trapezoid, with the wall's crossings of the mesh lines at the conductor's potential.
// this assumes that a cell meets at most one wall, which the lines on the trapezoid's corners ensure.
void cut_cell(const Mesh& mesh, const Outline& shape, int conductor, Side side, int i, int j, std::vector<Cut>& cuts)
{
    const int nx = static_cast<int>(mesh.x_um.size());
    struct Point {
        double x;
        double y;
        int id;
    };
    const Point corners[4] = {{mesh.x_um[i], mesh.y_um[j], j * nx + i},
                              {mesh.x_um[i + 1], mesh.y_um[j], j * nx + i + 1},
                              {mesh.x_um[i + 1], mesh.y_um[j + 1], (j + 1) * nx + i + 1},
                              {mesh.x_um[i], mesh.y_um[j + 1], (j + 1) * nx + i}};

    // horizontal distance outside the wall, negative inside
    auto outside = [&](const Point& point) {
        return side == Side::left ? shape.left_at(point.y) - point.x : point.x - shape.right_at(point.y);
    };
    double distance[4];
    for (int c = 0; c < 4; ++c)
        distance[c] = outside(corners[c]);
    if (*std::max_element(distance, distance + 4) <= merge_um || *std::min_element(distance, distance + 4) >= -merge_um)
        return;

    // outside part, counter-clockwise
    std::vector<Point> polygon;
    for (int c = 0; c < 4; ++c) {
        const Point& from = corners[c];
        const Point& to = corners[(c + 1) % 4];
        const double a = distance[c];
        const double b = distance[(c + 1) % 4];
        if (a >= -merge_um)
            polygon.push_back(from);
        if ((a > merge_um && b < -merge_um) || (a < -merge_um && b > merge_um)) {
            if (from.y == to.y)
                polygon.push_back({side == Side::left ? shape.left_at(from.y) : shape.right_at(from.y), from.y, -1});
            else {
                const double share = side == Side::left ? (from.x - shape.left) / shape.run : (shape.right - from.x) / shape.run;
                polygon.push_back({from.x, shape.bottom + share * (shape.top - shape.bottom), -1});
            }
        }
    }

    const int n = static_cast<int>(polygon.size());
    auto angle = [&](int at, int before, int after) {
        const double ux = polygon[before].x - polygon[at].x;
        const double uy = polygon[before].y - polygon[at].y;
        const double vx = polygon[after].x - polygon[at].x;
        const double vy = polygon[after].y - polygon[at].y;
        return std::atan2(std::abs(ux * vy - uy * vx), ux * vx + uy * vy);
    };
    int apex = 0;
    for (int v = 1; v < n; ++v)
        if (angle(v, (v + n - 1) % n, (v + 1) % n) > angle(apex, (apex + n - 1) % n, (apex + 1) % n))
            apex = v;

    Cut cut{i, j, conductor, {}};
    auto cotangent = [&](const Point& at, const Point& one, const Point& other) {
        const double ux = one.x - at.x;
        const double uy = one.y - at.y;
        const double vx = other.x - at.x;
        const double vy = other.y - at.y;
        return (ux * vx + uy * vy) / std::abs(ux * vy - uy * vx);
    };
    auto link = [&](const Point& one, const Point& other, double weight) {
        if (one.id >= 0 || other.id >= 0)
            cut.links.push_back({one.id, other.id, weight});
    };
    for (int step = 1; step + 1 < n; ++step) {
        const Point& a = polygon[apex];
        const Point& b = polygon[(apex + step) % n];
        const Point& c = polygon[(apex + step + 1) % n];
        link(a, b, 0.5 * cotangent(c, a, b));
        link(b, c, 0.5 * cotangent(a, b, c));
        link(c, a, 0.5 * cotangent(b, c, a));
    }
    cuts.push_back(std::move(cut));
}


double permittivity_at(const Section& section, double y)
{
    for (const auto& region : section.medium)
        if (y >= region.bottom_um && y < region.top_um)
            return region.relative_permittivity;
    fail(section, "no medium region holds y = " + number(y) + " um");
}

void check_box(const Section& section, const Box& box)
{
    if (!std::isfinite(box.left_um) || !std::isfinite(box.right_um) || !std::isfinite(box.top_um))
        fail(section, "the box has a non-finite wall");
    for (std::size_t k = 0; k < section.traces.size(); ++k) {
        const Trace& trace = section.traces[k];
        if (trace.left_um < box.left_um || trace.right_um() > box.right_um || trace.top_um() > box.top_um)
            fail(section, trace_name(section, k) + " is not inside the box");
    }
}

bool within(const Eigen::VectorXd& ground_change, const Eigen::MatrixXd& coupling_change,
            const Capacitance& value, double self_fraction, double coupling_fraction)
{
    const int n = value.size();
    for (int i = 0; i < n; ++i) {
        if (!(ground_change(i) <= self_fraction * std::abs(value.ground(i))))
            return false;
        for (int j = 0; j < n; ++j)
            if (i != j && !(coupling_change(i, j) <= coupling_fraction * std::abs(value.coupling(i, j))))
                return false;
    }
    return true;
}

}

void validate(const Section& section)
{
    if (section.traces.empty())
        fail(section, "no traces");

    for (std::size_t k = 0; k < section.traces.size(); ++k) {
        const Trace& trace = section.traces[k];
        const std::string name = trace_name(section, k);
        if (!std::isfinite(trace.left_um) || !std::isfinite(trace.width_um) || !std::isfinite(trace.bottom_um)
            || !std::isfinite(trace.thickness_um))
            fail(section, name + " has a non-finite coordinate");
        if (!(trace.width_um > 0))
            fail(section, name + " has width " + number(trace.width_um) + " um, which is not positive");
        if (trace.thickness_um < 0)
            fail(section, name + " has negative thickness " + number(trace.thickness_um) + " um");
        if (trace.bottom_um < 0)
            fail(section, name + " lies below the ground plane (bottom " + number(trace.bottom_um) + " um)");
        if (trace.bottom_um == 0)
            fail(section, name + " touches the ground plane");
        if (!std::isfinite(trace.wall_angle_deg) || !(trace.wall_angle_deg > 0) || trace.wall_angle_deg > 90)
            fail(section, name + " has wall angle " + number(trace.wall_angle_deg) + ", outside (0, 90] degrees");
        if (trace.wall_angle_deg != 90) {
            if (trace.thickness_um == 0)
                fail(section, name + " is a thin plate with a slanted wall");
            if (!(trace.top_right_um() - trace.top_left_um() > 0))
                fail(section, name + " has wall angle " + number(trace.wall_angle_deg)
                                  + " degrees, which leaves no top width");
        }
    }

    // closed rectangles, so touching counts as overlap
    for (std::size_t a = 0; a < section.traces.size(); ++a)
        for (std::size_t b = a + 1; b < section.traces.size(); ++b) {
            const Trace& first = section.traces[a];
            const Trace& second = section.traces[b];
            if (first.left_um <= second.right_um() && second.left_um <= first.right_um()
                && first.bottom_um <= second.top_um() && second.bottom_um <= first.top_um())
                fail(section, trace_name(section, a) + " and " + trace_name(section, b) + " overlap or touch");
        }

    const std::string problem = grading::medium_problem(section.medium);
    if (!problem.empty())
        fail(section, problem);
}

double smallest_dimension(const Section& section)
{
    double smallest = std::numeric_limits<double>::infinity();
    for (const Trace& trace : section.traces) {
        smallest = std::min({smallest, trace.width_um, trace.bottom_um});
        if (trace.thickness_um > 0)
            smallest = std::min(smallest, trace.thickness_um);
    }

    // two traces are as far apart as the larger of their horizontal and vertical gaps
    for (std::size_t a = 0; a < section.traces.size(); ++a)
        for (std::size_t b = a + 1; b < section.traces.size(); ++b) {
            const Trace& first = section.traces[a];
            const Trace& second = section.traces[b];
            const double across = std::max({0.0, second.left_um - first.right_um(), first.left_um - second.right_um()});
            const double up = std::max({0.0, second.bottom_um - first.top_um(), first.bottom_um - second.top_um()});
            smallest = std::min(smallest, std::max(across, up));
        }
    return smallest;
}

Mesh make_mesh(const Section& section, const Box& box, double smallest_cell_um, double growth_ratio, int level)
{
    validate(section);
    check_box(section, box);
    if (!(smallest_cell_um > 0) || !std::isfinite(smallest_cell_um))
        throw Error("fdm: the smallest cell must be positive, not " + number(smallest_cell_um));
    if (!(growth_ratio > 1 && growth_ratio <= 2))
        throw Error("fdm: the growth ratio must lie in (1, 2], not " + number(growth_ratio));
    if (level < 0 || level > 12)
        throw Error("fdm: mesh level " + std::to_string(level) + " is outside 0 to 12");

    std::vector<double> singular_x;
    std::vector<double> singular_y;
    std::vector<double> required_x{box.left_um, box.right_um};
    std::vector<double> required_y{0, box.top_um};
    for (const Outline& shape : outlines(section)) {
        singular_x.insert(singular_x.end(), {shape.left, shape.right});
        if (shape.slanted())
            singular_x.insert(singular_x.end(), {shape.left + shape.run, shape.right - shape.run});
        singular_y.insert(singular_y.end(), {shape.bottom, shape.top});
    }
    required_x.insert(required_x.end(), singular_x.begin(), singular_x.end());
    required_y.insert(required_y.end(), singular_y.begin(), singular_y.end());
    for (const auto& region : section.medium)
        for (double y : {region.bottom_um, region.top_um})
            if (y > 0 && y < box.top_um)
                required_y.push_back(y);

    Mesh mesh;
    mesh.x_um = graded_lines(required_x, Grading(singular_x, smallest_cell_um, growth_ratio), level);
    mesh.y_um = graded_lines(required_y, Grading(singular_y, smallest_cell_um, growth_ratio), level);
    return mesh;
}

Capacitance solve_mesh(const Section& section, const Box& box, const Mesh& mesh)
{
    validate(section);
    check_box(section, box);

    const int nx = static_cast<int>(mesh.x_um.size());
    const int ny = static_cast<int>(mesh.y_um.size());
    if (nx < 2 || ny < 2)
        fail(section, "the mesh has fewer than two lines in a direction");
    for (int i = 0; i + 1 < nx; ++i)
        if (!(mesh.x_um[i + 1] > mesh.x_um[i]))
            fail(section, "the mesh lines in x do not ascend");
    for (int j = 0; j + 1 < ny; ++j)
        if (!(mesh.y_um[j + 1] > mesh.y_um[j]))
            fail(section, "the mesh lines in y do not ascend");
    if (mesh.y_um.front() != 0 || std::abs(mesh.x_um.front() - box.left_um) > merge_um
        || std::abs(mesh.x_um.back() - box.right_um) > merge_um || std::abs(mesh.y_um.back() - box.top_um) > merge_um)
        fail(section, "the mesh does not span the box from the ground plane");

    auto node = [nx](int i, int j) { return j * nx + i; };
    const int count = nx * ny;
    const int conductors = static_cast<int>(section.traces.size());

    // node roles, with one node past the grid per conductor for the points where a slanted wall
    // crosses a mesh line
    std::vector<int> role(count + conductors, free_node);
    for (int k = 0; k < conductors; ++k)
        role[count + k] = k;
    for (int i = 0; i < nx; ++i)
        role[node(i, 0)] = ground_node;
    if (box.sides == Wall::grounded)
        for (int j = 0; j < ny; ++j) {
            role[node(0, j)] = ground_node;
            role[node(nx - 1, j)] = ground_node;
        }
    if (box.top == Wall::grounded)
        for (int i = 0; i < nx; ++i)
            role[node(i, ny - 1)] = ground_node;

    const std::vector<Outline> shapes = outlines(section);
    std::vector<Cut> cuts;
    for (int k = 0; k < conductors; ++k) {
        const Outline& shape = shapes[k];
        const int left = line_index(mesh.x_um, shape.left, "");
        const int right = line_index(mesh.x_um, shape.right, "");
        const int bottom = line_index(mesh.y_um, shape.bottom, "");
        const int top = line_index(mesh.y_um, shape.top, "");
        int top_left = left;
        int top_right = right;
        if (shape.slanted()) {
            top_left = line_index(mesh.x_um, shape.left + shape.run, "");
            top_right = line_index(mesh.x_um, shape.right - shape.run, "");
        }

        for (int j = bottom; j <= top; ++j) {
            int first = left;
            int last = right;
            if (shape.slanted()) {
                const double y = mesh.y_um[j];
                first = static_cast<int>(std::lower_bound(mesh.x_um.begin(), mesh.x_um.end(), shape.left_at(y) - merge_um)
                                         - mesh.x_um.begin());
                last = static_cast<int>(std::upper_bound(mesh.x_um.begin(), mesh.x_um.end(), shape.right_at(y) + merge_um)
                                        - mesh.x_um.begin())
                       - 1;
            }
            for (int i = first; i <= last; ++i) {
                int& here = role[node(i, j)];
                if (here == ground_node)
                    fail(section, trace_name(section, k) + " touches a grounded wall");
                if (here != free_node)
                    fail(section, trace_name(section, k) + " shares a mesh node with " + trace_name(section, here));
                here = k;
            }
        }

        if (shape.slanted())
            for (int j = bottom; j < top; ++j) {
                for (int i = left; i < top_left; ++i)
                    cut_cell(mesh, shape, k, Side::left, i, j, cuts);
                for (int i = top_right; i < right; ++i)
                    cut_cell(mesh, shape, k, Side::right, i, j, cuts);
            }
    }
    std::vector<char> is_cut(static_cast<std::size_t>(nx - 1) * (ny - 1), 0);
    for (const Cut& cut : cuts)
        is_cut[static_cast<std::size_t>(cut.row) * (nx - 1) + cut.column] = 1;
    auto whole = [&](int i, int j) { return !is_cut[static_cast<std::size_t>(j) * (nx - 1) + i]; };

    // cell permittivity, constant along x because the regions are layers
    std::vector<double> dx(nx - 1), dy(ny - 1), row_permittivity(ny - 1);
    for (int i = 0; i + 1 < nx; ++i)
        dx[i] = mesh.x_um[i + 1] - mesh.x_um[i];
    for (int j = 0; j + 1 < ny; ++j) {
        dy[j] = mesh.y_um[j + 1] - mesh.y_um[j];
        row_permittivity[j] = permittivity_at(section, 0.5 * (mesh.y_um[j] + mesh.y_um[j + 1]));
    }

    // each edge carries the flux through its dual face, summed over the whole cells it borders.
    // a cut cell adds the edges of its triangles instead.
    auto for_each_edge = [&](auto&& visit) {
        for (int j = 0; j < ny; ++j)
            for (int i = 0; i + 1 < nx; ++i) {
                double face = 0;
                if (j > 0 && whole(i, j - 1))
                    face += row_permittivity[j - 1] * 0.5 * dy[j - 1];
                if (j + 1 < ny && whole(i, j))
                    face += row_permittivity[j] * 0.5 * dy[j];
                visit(node(i, j), node(i + 1, j), face / dx[i]);
            }
        for (int j = 0; j + 1 < ny; ++j)
            for (int i = 0; i < nx; ++i) {
                double face = 0;
                if (i > 0 && whole(i - 1, j))
                    face += 0.5 * dx[i - 1];
                if (i + 1 < nx && whole(i, j))
                    face += 0.5 * dx[i];
                visit(node(i, j), node(i, j + 1), row_permittivity[j] * face / dy[j]);
            }
        for (const Cut& cut : cuts)
            for (const Link& link : cut.links)
                visit(link.from < 0 ? count + cut.conductor : link.from, link.to < 0 ? count + cut.conductor : link.to,
                      row_permittivity[cut.row] * link.weight);
    };

    std::vector<int> unknown(count + conductors, -1);
    int unknowns = 0;
    for (int n = 0; n < count; ++n)
        if (role[n] == free_node)
            unknown[n] = unknowns++;

    // free-node matrix, lower triangle, and one right-hand side per conductor
    std::vector<Eigen::Triplet<double>> entries;
    entries.reserve(3 * static_cast<std::size_t>(unknowns));
    Eigen::MatrixXd rhs = Eigen::MatrixXd::Zero(unknowns, conductors);
    for_each_edge([&](int a, int b, double weight) {
        const int ua = unknown[a];
        const int ub = unknown[b];
        if (ua >= 0)
            entries.emplace_back(ua, ua, weight);
        if (ub >= 0)
            entries.emplace_back(ub, ub, weight);
        if (ua >= 0 && ub >= 0)
            entries.emplace_back(std::max(ua, ub), std::min(ua, ub), -weight);
        else if (ua >= 0 && role[b] >= 0)
            rhs(ua, role[b]) += weight;
        else if (ub >= 0 && role[a] >= 0)
            rhs(ub, role[a]) += weight;
    });

    Eigen::MatrixXd potential(unknowns, conductors);
    if (unknowns > 0) {
        Eigen::SparseMatrix<double> matrix(unknowns, unknowns);
        matrix.setFromTriplets(entries.begin(), entries.end());
        entries.clear();
        entries.shrink_to_fit();

        Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>, Eigen::Lower, Eigen::AMDOrdering<int>> factor;
        factor.compute(matrix);
        if (factor.info() != Eigen::Success)
            fail(section, "the factorisation of the " + std::to_string(unknowns) + "-node matrix failed");
        potential = factor.solve(rhs);
        if (factor.info() != Eigen::Success)
            fail(section, "the solve on the " + std::to_string(unknowns) + "-node matrix failed");
    }

    // discrete Gauss sum: the residual of the full equations on each conductor's nodes
    auto value = [&](int n, int excitation) {
        if (role[n] == free_node)
            return potential(unknown[n], excitation);
        return role[n] == excitation ? 1.0 : 0.0;
    };
    Eigen::MatrixXd charge = Eigen::MatrixXd::Zero(conductors, conductors);
    for_each_edge([&](int a, int b, double weight) {
        if (role[a] == role[b] || (role[a] < 0 && role[b] < 0))
            return;
        for (int k = 0; k < conductors; ++k) {
            const double flux = weight * (value(a, k) - value(b, k));
            if (role[a] >= 0)
                charge(role[a], k) += flux;
            if (role[b] >= 0)
                charge(role[b], k) -= flux;
        }
    });

    const Eigen::MatrixXd maxwell = charge * geometry::vacuum_permittivity_af_per_um;
    if (!maxwell.allFinite())
        fail(section, "the solve gave a non-finite charge");
    return geometry::from_maxwell(maxwell);
}

Result solve(const Section& section, const Options& options)
{
    validate(section);
    if (!(options.self_bound_pct > 0) || !(options.coupling_bound_pct > 0) || !std::isfinite(options.self_bound_pct)
        || !std::isfinite(options.coupling_bound_pct))
        throw Error("fdm: the bounds must be positive and finite");
    if (options.max_mesh_levels < 2)
        throw Error("fdm: max_mesh_levels must be at least 2, because an estimate needs two levels");
    if (options.max_box_steps < 1)
        throw Error("fdm: max_box_steps must be at least 1, because an estimate needs two boxes");
    if (!(options.smallest_cell_fraction > 0 && options.smallest_cell_fraction <= 1))
        throw Error("fdm: smallest_cell_fraction must lie in (0, 1]");
    if (!(options.first_box_distance > 0) || !std::isfinite(options.first_box_distance))
        throw Error("fdm: first_box_distance must be positive and finite");
    if (options.max_nodes < 1)
        throw Error("fdm: max_nodes must be positive");

    const double self_fraction = options.self_bound_pct / 100 / 5;
    const double coupling_fraction = options.coupling_bound_pct / 100 / 5;
    const int n = static_cast<int>(section.traces.size());

    double left = std::numeric_limits<double>::infinity();
    double right = -left;
    double top = 0;
    for (const Trace& trace : section.traces) {
        left = std::min(left, trace.left_um);
        right = std::max(right, trace.right_um());
        top = std::max(top, trace.top_um());
    }
    const double smallest = smallest_dimension(section) * options.smallest_cell_fraction;

    // the walls are grounded because a grounded wall only adds ground, so every self term of
    // the Maxwell matrix falls towards its open value as the walls move out. the box error
    // falls as the inverse square of the distance, which leaves a third of the last change.
    auto box_at = [&](double distance) {
        return Box{left - distance, right + distance, top + distance, Wall::grounded, Wall::grounded};
    };
    auto mesh_at = [&](double distance, int level) {
        return make_mesh(section, box_at(distance), smallest, options.growth_ratio, level);
    };
    auto solve_at = [&](double distance, const Mesh& mesh) {
        if (mesh.nodes() > options.max_nodes)
            fail(section, "the level 1 mesh has " + std::to_string(mesh.nodes()) + " nodes, more than max_nodes "
                              + std::to_string(options.max_nodes));
        return solve_mesh(section, box_at(distance), mesh);
    };

    auto ground_change = [](const Capacitance& a, const Capacitance& b) {
        return Eigen::VectorXd((a.ground - b.ground).cwiseAbs());
    };
    auto coupling_change = [](const Capacitance& a, const Capacitance& b) {
        return Eigen::MatrixXd((a.coupling - b.coupling).cwiseAbs());
    };

    // box: the walls move out on mesh level 1, whose box change is close to that of finer levels
    Result result;
    double distance = options.first_box_distance * std::max(right - left, top);
    Capacitance wide = solve_at(distance, mesh_at(distance, 1));
    Eigen::VectorXd box_ground;
    Eigen::MatrixXd box_coupling;
    bool box_done = false;
    for (int step = 1; step <= options.max_box_steps && !box_done; ++step) {
        const Capacitance narrow = wide;
        distance *= 2;
        wide = solve_at(distance, mesh_at(distance, 1));
        result.box_steps = step;
        box_ground = ground_change(narrow, wide);
        box_coupling = coupling_change(narrow, wide);
        box_done = within(box_ground, box_coupling, wide, box_share * self_fraction, box_share * coupling_fraction);
    }
    result.box_distance_um = distance;

    // mesh: levels on the widest box until the sum of both changes fits the budget. the last
    // change bounds the error left if each bisection at least halves it. the corners of thick
    // traces give a ratio near 2.5 per level, the edges of a thin plate a ratio near 2 and
    // trapezoids with cut cells ratios of 2.7 to 4.1.
    Mesh finest = mesh_at(distance, 1);
    Capacitance coarse = solve_at(distance, mesh_at(distance, 0));
    Capacitance fine = wide;
    result.mesh_levels = 2;
    Eigen::VectorXd mesh_ground = ground_change(coarse, fine);
    Eigen::MatrixXd mesh_coupling = coupling_change(coarse, fine);
    auto estimate_fits = [&] {
        return within(mesh_ground + box_ground, mesh_coupling + box_coupling, fine, self_fraction, coupling_fraction);
    };
    auto mesh_alone_fits = [&] {
        return within(mesh_ground, mesh_coupling, fine, self_fraction, coupling_fraction);
    };
    // a box loop that ended by count leaves its last change in the sum, so the mesh stops on its
    // own change and the result is converged only if the sum still fits
    while (result.mesh_levels < options.max_mesh_levels && !(box_done ? estimate_fits() : mesh_alone_fits())) {
        Mesh next = mesh_at(distance, result.mesh_levels);
        if (next.nodes() > options.max_nodes)
            break;
        coarse = fine;
        fine = solve_mesh(section, box_at(distance), next);
        finest = std::move(next);
        ++result.mesh_levels;
        mesh_ground = ground_change(coarse, fine);
        mesh_coupling = coupling_change(coarse, fine);
    }

    result.nodes = finest.nodes();
    result.smallest_cell_um = std::numeric_limits<double>::infinity();
    for (const auto* lines : {&finest.x_um, &finest.y_um})
        for (std::size_t k = 0; k + 1 < lines->size(); ++k)
            result.smallest_cell_um = std::min(result.smallest_cell_um, (*lines)[k + 1] - (*lines)[k]);
    result.capacitance = fine;
    result.ground_error = mesh_ground + box_ground;
    result.coupling_error = mesh_coupling + box_coupling;
    for (int i = 0; i < n; ++i)
        result.coupling_error(i, i) = 0;
    result.converged = estimate_fits();
    if (!result.ground_error.allFinite() || !result.coupling_error.allFinite())
        fail(section, "a non-finite error estimate");
    return result;
}

}
