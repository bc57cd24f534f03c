#include "app/crossover_table.hpp"

#include <cmath>
#include <iostream>
#include <fstream>
#include <limits>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "geometry/capacitance.hpp"
#include "geometry/parallel.hpp"
#include "geometry/stack_reduction.hpp"
#include "mom/solver3d.hpp"

namespace bnc::app {

namespace {

std::string shortest(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

}

Crossover crossover_of_point(const kit::Stack& stack, const formula::Point& point)
{
    Crossover crossover;
    crossover.name = point.name;
    crossover.width_um = point.width_um;
    crossover.length_um = 5.0 * point.width_um;
    if (point.layer == formula::homogeneous_layer) {
        crossover.medium = {{0.0, std::numeric_limits<double>::infinity(), 1.0}};
        crossover.lower_bottom_um = point.height_um;
        crossover.lower_thickness_um = point.thickness_um;
        crossover.upper_bottom_um = point.height_um + point.thickness_um + point.spacing_um;
        crossover.upper_thickness_um = point.thickness_um;
        return crossover;
    }

    // the stack's own heights, since a rounded copy from a file can end a hair off an interface
    const auto pair = formula::metal_pair(stack, point.layer);
    const double gap = pair.upper->bottom_um - pair.lower->top_um;
    if (std::abs(point.height_um - pair.lower->bottom_um) > 1e-6
        || std::abs(point.thickness_um - pair.lower->thickness_um) > 1e-6 || std::abs(point.spacing_um - gap) > 1e-6)
        throw std::runtime_error("cross-over table: point " + point.name + " has height " + shortest(point.height_um)
                                 + ", thickness " + shortest(point.thickness_um) + " and gap "
                                 + shortest(point.spacing_um) + " but the stack gives " + shortest(pair.lower->bottom_um)
                                 + ", " + shortest(pair.lower->thickness_um) + " and " + shortest(gap));
    crossover.medium = geometry::reduced_medium(stack, {pair.lower->name, pair.upper->name});
    crossover.lower_bottom_um = pair.lower->bottom_um;
    crossover.lower_thickness_um = pair.lower->thickness_um;
    crossover.upper_bottom_um = pair.upper->bottom_um;
    crossover.upper_thickness_um = pair.upper->thickness_um;
    return crossover;
}

std::vector<formula::CrossoverRow> solve_crossover_rows(const kit::Stack& stack,
                                                        const std::vector<formula::Point>& training,
                                                        const std::vector<formula::Point>& validation, int jobs,
                                                        const std::filesystem::path& journal,
                                                        const mom::Options3d& options)
{
    std::vector<formula::CrossoverRow> rows;
    for (const auto& point : training)
        rows.push_back({"training", point});
    for (const auto& point : validation)
        rows.push_back({"validation", point});

    // a journal cut off before its first row holds only its two head lines
    std::vector<formula::CrossoverRow> journalled;
    if (std::filesystem::exists(journal)) {
        std::ifstream in(journal);
        std::string line;
        int lines = 0;
        while (std::getline(in, line))
            ++lines;
        if (lines > 2)
            journalled = formula::read_crossover_table(journal);
    }
    std::vector<bool> done(rows.size(), false);
    for (std::size_t i = 0; i < rows.size(); ++i)
        for (const auto& old : journalled)
            if (old.set == rows[i].set && formula::shared_points({old.point}, {rows[i].point}).size() == 1
                && old.point.name == rows[i].point.name) {
                rows[i] = old;
                done[i] = true;
            }
    if (journalled.empty()) {
        std::ofstream start(journal, std::ios::trunc);
        start << formula::crossover_table_csv({}, "blocknetcap crossover-table (journal)");
        if (!start)
            throw std::runtime_error("cross-over table: cannot write the journal " + journal.string());
    }

    std::mutex guard;
    const auto failures = geometry::for_each_index(rows.size(), jobs, [&](std::size_t i) {
        if (done[i])
            return;
        formula::CrossoverRow row = rows[i];
        const Crossover crossover = crossover_of_point(stack, row.point);
        const auto result = mom::solve_3d(crossover_structure(crossover), options);
        row.upper_thickness_um = crossover.upper_thickness_um;
        row.length_um = crossover.length_um;
        row.coupling_af = result.capacitance.coupling(0, 1);
        row.coupling = row.coupling_af / (geometry::vacuum_permittivity_af_per_um * row.point.thickness_um);
        row.panels = result.panels;
        row.levels = result.levels;
        row.last_change_pct = 100.0 * result.last_change;
        if (!std::isfinite(row.coupling) || !(row.coupling > 0))
            throw std::runtime_error("coupling " + shortest(row.coupling_af) + " aF");

        const std::lock_guard<std::mutex> lock(guard);
        rows[i] = row;
        const std::string text = formula::crossover_table_csv({row}, "");
        std::ofstream out(journal, std::ios::app);
        out << text.substr(text.find('\n', text.find('\n') + 1) + 1);
        if (!out)
            throw std::runtime_error("cannot append to the journal " + journal.string());
        std::cerr << row.point.name << ": " << shortest(row.coupling_af) << " aF, " << row.panels << " panels\n";
    });

    std::string failed;
    for (std::size_t i = 0; i < failures.size(); ++i)
        if (!failures[i].empty())
            failed += "\n  " + rows[i].point.name + ": " + failures[i];
    if (!failed.empty())
        throw std::runtime_error("cross-over table: these points failed, and the solved ones are kept in "
                                 + journal.string() + ":" + failed);
    return rows;
}

}
