#pragma once

#include <filesystem>
#include <vector>

#include "app/cap3d.hpp"
#include "formula/crossover_fit.hpp"
#include "kit/itf.hpp"

namespace bnc::app {

// the cross-over of a fit point: both lines of the point's width and five times its length, on the
// pair's reduced medium, or in one medium of unit permittivity for the homogeneous case
Crossover crossover_of_point(const kit::Stack& stack, const formula::Point& point);

// the converged 3D moment method on every training and validation point, `jobs` at once. Each
// solved row is appended to `journal` as it finishes, and a row already there for the same set and
// geometry is taken instead of solved again, so a long study that stops can go on. Any failure
// throws after the join, naming every point that failed.
std::vector<formula::CrossoverRow> solve_crossover_rows(const kit::Stack& stack,
                                                        const std::vector<formula::Point>& training,
                                                        const std::vector<formula::Point>& validation, int jobs,
                                                        const std::filesystem::path& journal,
                                                        const mom::Options3d& options = {});

}
