#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "fdm/fdm.hpp"
#include "geometry/section.hpp"

// mesh grading and input checks shared by the 2D and 3D finite-volume solvers
namespace bnc::fdm::grading {

// required lines closer than this are one line
inline constexpr double merge_um = 1e-9;

inline std::string number(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// cells grow geometrically from the smallest size at the nearest edge line, so the size grows
// linearly with the distance d from it and the count of cells from that line is
// log(1 + (ratio - 1) d / smallest) / log(ratio). without edge lines every cell is the smallest
class Grading {
public:
    Grading(std::vector<double> edges, double smallest, double growth_ratio)
        : edges_(std::move(edges)), smallest_(smallest), slope_(growth_ratio - 1), log_ratio_(std::log(growth_ratio))
    {
        std::sort(edges_.begin(), edges_.end());
        edges_.erase(std::unique(edges_.begin(), edges_.end()), edges_.end());
        breaks_ = edges_;
        for (std::size_t k = 0; k + 1 < edges_.size(); ++k)
            breaks_.push_back(0.5 * (edges_[k] + edges_[k + 1]));
        std::sort(breaks_.begin(), breaks_.end());
    }

    double count(double from, double to) const
    {
        if (edges_.empty())
            return (to - from) / smallest_;
        double total = 0;
        double start = from;
        auto next = std::upper_bound(breaks_.begin(), breaks_.end(), from);
        while (start < to) {
            const double end = (next == breaks_.end()) ? to : std::min(*next, to);
            total += piece(start, end);
            start = end;
            if (next != breaks_.end())
                ++next;
        }
        return total;
    }

    // the point between from and to with the given count from `from`
    double locate(double from, double to, double target) const
    {
        double low = from;
        double high = to;
        for (int step = 0; step < 200; ++step) {
            const double middle = 0.5 * (low + high);
            if (middle <= low || middle >= high)
                break;
            if (count(from, middle) < target)
                low = middle;
            else
                high = middle;
        }
        return 0.5 * (low + high);
    }

private:
    // a piece lies on one side of its nearest edge line
    double piece(double start, double end) const
    {
        if (end <= start)
            return 0;
        const double middle = 0.5 * (start + end);
        auto above = std::lower_bound(edges_.begin(), edges_.end(), middle);
        double nearest;
        if (above == edges_.end())
            nearest = edges_.back();
        else if (above == edges_.begin())
            nearest = *above;
        else
            nearest = (*above - middle < middle - *(above - 1)) ? *above : *(above - 1);

        const double near_distance = std::min(std::abs(start - nearest), std::abs(end - nearest));
        return std::log1p(slope_ * (end - start) / (smallest_ + slope_ * near_distance)) / log_ratio_;
    }

    std::vector<double> edges_;
    std::vector<double> breaks_;
    double smallest_;
    double slope_;
    double log_ratio_;
};

inline std::vector<double> graded_lines(std::vector<double> required, const Grading& grading, int level)
{
    std::sort(required.begin(), required.end());
    std::vector<double> kept;
    for (double value : required)
        if (kept.empty() || value - kept.back() > merge_um)
            kept.push_back(value);

    std::vector<double> coarse{kept.front()};
    for (std::size_t k = 0; k + 1 < kept.size(); ++k) {
        const double from = kept[k];
        const double to = kept[k + 1];
        const double cells = grading.count(from, to);
        const int count = std::max(1, static_cast<int>(std::ceil(cells - 1e-9)));
        for (int m = 1; m < count; ++m)
            coarse.push_back(grading.locate(from, to, cells * m / count));
        coarse.push_back(to);
    }

    const int parts = 1 << level;
    std::vector<double> lines{coarse.front()};
    for (std::size_t k = 0; k + 1 < coarse.size(); ++k) {
        const double from = coarse[k];
        const double width = coarse[k + 1] - from;
        for (int m = 1; m < parts; ++m)
            lines.push_back(from + width * m / parts);
        lines.push_back(coarse[k + 1]);
    }
    return lines;
}

// index of the line at value; `where` prefixes the value in the error
inline int line_index(const std::vector<double>& lines, double value, const std::string& where)
{
    auto above = std::lower_bound(lines.begin(), lines.end(), value - merge_um);
    if (above == lines.end() || std::abs(*above - value) > merge_um)
        throw Error("fdm: no mesh line at " + where + number(value) + " um");
    return static_cast<int>(above - lines.begin());
}

// what is wrong with a medium, or nothing: its regions must ascend from the ground plane without a
// gap, each with a positive permittivity, the last filling the half-space above
inline std::string medium_problem(const std::vector<geometry::Region>& medium)
{
    if (medium.empty())
        return "the medium has no regions";
    if (medium.front().bottom_um != 0)
        return "the first medium region starts at " + number(medium.front().bottom_um)
               + " um instead of the ground plane";
    for (std::size_t k = 0; k < medium.size(); ++k) {
        const auto& region = medium[k];
        const std::string name = "medium region " + std::to_string(k);
        const bool last = k + 1 == medium.size();
        if (!std::isfinite(region.relative_permittivity) || !(region.relative_permittivity > 0))
            return name + " has relative permittivity " + number(region.relative_permittivity)
                   + ", which is not positive";
        if (!std::isfinite(region.bottom_um) || std::isnan(region.top_um) || (!last && std::isinf(region.top_um)))
            return name + " has a non-finite bound";
        if (!(region.top_um > region.bottom_um))
            return name + " has its top at or below its bottom, so the regions do not ascend";
        if (last && region.top_um != std::numeric_limits<double>::infinity())
            return "the last medium region ends at " + number(region.top_um)
                   + " um instead of filling the half-space above";
        if (!last && medium[k + 1].bottom_um != region.top_um)
            return name + " ends at " + number(region.top_um) + " um and the next starts at "
                   + number(medium[k + 1].bottom_um) + " um, so the regions do not meet";
    }
    return {};
}

}
