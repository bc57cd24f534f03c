#include "liberty/table.hpp"

#include <cmath>

namespace bnc::liberty {

namespace {

// the lower grid point of the interval that serves X; past either end the end interval does
std::size_t interval(const std::vector<double>& grid, double x)
{
    if (x <= grid.front())
        return 0;
    if (x >= grid.back())
        return grid.size() - 2;
    std::size_t lower = 0;
    std::size_t upper = grid.size() - 1;
    while (upper - lower > 1) {
        const std::size_t middle = (lower + upper) / 2;
        if (x >= grid[middle])
            lower = middle;
        else
            upper = middle;
    }
    return lower;
}

}

double Table::at(const std::vector<std::size_t>& indices) const
{
    if (indices.size() != axes.size())
        throw Error(where + ": " + type + " has " + std::to_string(axes.size()) + " axes, not "
                    + std::to_string(indices.size()));
    std::size_t offset = 0;
    for (std::size_t d = 0; d < axes.size(); ++d) {
        if (indices[d] >= axes[d].values.size())
            throw Error(where + ": " + type + " has no index " + std::to_string(indices[d]) + " on axis "
                        + std::to_string(d + 1));
        offset = offset * axes[d].values.size() + indices[d];
    }
    return values.at(offset);
}

double Table::interpolate(const std::vector<double>& point) const
{
    if (point.size() != axes.size())
        throw Error(where + ": " + type + " has " + std::to_string(axes.size()) + " axes, but "
                    + std::to_string(point.size()) + " coordinates were given");
    for (std::size_t d = 0; d < point.size(); ++d)
        if (!std::isfinite(point[d]))
            throw Error(where + ": " + type + " looked up at a non-finite " + axes[d].variable);

    // past an end of an axis the fraction leaves [0, 1], so the end interval extrapolates, also
    // at a corner past both axes, and an axis of one point holds the value constant, as
    // OpenSTA's liberty/TableModel.cc does
    const std::size_t dimensions = axes.size();
    std::vector<std::size_t> lower(dimensions);
    std::vector<double> fraction(dimensions, 0.0);
    for (std::size_t d = 0; d < dimensions; ++d) {
        const auto& grid = axes[d].values;
        if (grid.size() == 1)
            continue;
        lower[d] = interval(grid, point[d]);
        fraction[d] = (point[d] - grid[lower[d]]) / (grid[lower[d] + 1] - grid[lower[d]]);
    }

    double sum = 0;
    std::vector<std::size_t> corner(dimensions);
    for (std::size_t pattern = 0; pattern < (std::size_t{1} << dimensions); ++pattern) {
        double weight = 1;
        bool present = true;
        for (std::size_t d = 0; d < dimensions; ++d) {
            const bool upper = (pattern >> d) & 1;
            if (upper && axes[d].values.size() == 1) {
                present = false;
                break;
            }
            corner[d] = lower[d] + (upper ? 1 : 0);
            weight *= upper ? fraction[d] : 1 - fraction[d];
        }
        if (present)
            sum += weight * at(corner);
    }
    if (!std::isfinite(sum))
        throw Error(where + ": " + type + " gives a non-finite value");
    return sum;
}

double Table::lookup(double input_slew, double load) const
{
    std::vector<double> point;
    for (const auto& axis : axes) {
        if (axis.variable == "input_net_transition" || axis.variable == "input_transition_time")
            point.push_back(input_slew);
        else if (axis.variable == "total_output_net_capacitance")
            point.push_back(load);
        else
            throw Error(where + ": " + type + " has the axis " + axis.variable
                        + ", which is neither an input slew nor a load");
    }
    return interpolate(point);
}

}
