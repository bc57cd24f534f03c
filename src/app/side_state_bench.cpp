#include "app/side_state_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "spice/corner.hpp"
#include "spice/reference.hpp"
#include "timing/ceff.hpp"

namespace bnc::app {

namespace {

std::string figure(double value, int digits = 4)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string fixed(double value, int decimals)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string point_label(const ReferenceRow& row)
{
    return row.cell + " " + row.arc.related_pin + " to " + row.arc.output + " " + spice::edge_name(row.arc.output_edge)
           + " at " + row.corner + ", slew " + figure(row.point.slew_ns) + " ns, load " + figure(row.point.load_pf)
           + " pF";
}

bool same_point(const ReferenceRow& one, const ReferenceRow& other)
{
    return one.cell == other.cell && one.arc.related_pin == other.arc.related_pin && one.arc.output == other.arc.output
           && one.arc.output_edge == other.arc.output_edge && one.corner == other.corner
           && one.point.slew_ns == other.point.slew_ns && one.point.load_pf == other.point.load_pf;
}


}

std::vector<ReferenceRow> side_state_rows(const std::vector<ReferenceRow>& points, const std::vector<std::string>& corners)
{
    std::vector<ReferenceRow> rows;
    std::vector<ReferenceRow> chosen;
    for (const auto& corner : corners) {
        bool held = false;
        for (const auto& point : points) {
            if (point.corner != corner)
                continue;
            const std::string label = point_label(point);
            if (!point.arc.side.empty())
                throw std::runtime_error(label + " names the side state '" + point.arc.side
                                         + "'; every state of the arc runs, so the points file names none");
            for (const auto& earlier : chosen)
                if (same_point(earlier, point))
                    throw std::runtime_error(label + " is given twice");
            const auto states = spice::side_states(point.cell, point.arc.related_pin, point.arc.output,
                                                   point.arc.output_edge);
            if (states.size() < 2)
                throw std::runtime_error(label + ": the arc leaves no side pin free");
            chosen.push_back(point);
            for (const auto& state : states) {
                auto row = point;
                row.arc.side = state;
                rows.push_back(row);
            }
            held = true;
        }
        if (!held)
            throw std::runtime_error("the points file holds no point at " + corner);
    }
    return rows;
}

const liberty::Timing& unconditional_timing(const liberty::Library& library, const std::string& cell,
                                            const std::string& related_pin, const std::string& output)
{
    const std::string label = cell + " " + related_pin + " to " + output + " in " + library.source.string();
    const liberty::Cell* found_cell = library.cell(cell);
    if (found_cell == nullptr)
        throw std::runtime_error(label + ": the cell is not there");
    const liberty::Pin* pin = found_cell->pin(output);
    if (pin == nullptr)
        throw std::runtime_error(label + ": the cell has no pin " + output);
    const liberty::Timing* found = nullptr;
    for (const auto& timing : pin->timings) {
        if (timing.related_pin != related_pin || !timing.when.empty())
            continue;
        if (found != nullptr)
            throw std::runtime_error(label + ": two timing groups without a when condition");
        found = &timing;
    }
    if (found == nullptr)
        throw std::runtime_error(label + ": no timing group without a when condition");
    return *found;
}

std::vector<SideStatePoint> compare_side_states(const liberty::Library& library, const std::vector<ReferenceRow>& rows,
                                                const std::vector<ReferenceValue>& values, const ClassBound& bound)
{
    const auto units = timing::table_units(library);

    std::vector<SideStatePoint> points;
    for (const auto& row : rows) {
        bool known = false;
        for (const auto& point : points)
            known = known || same_point(point.row, row);
        if (known)
            continue;

        SideStatePoint point;
        point.row = row;
        point.row.arc.side.clear();
        const std::string label = point_label(point.row);

        const spice::Corner& corner = spice::corner(row.corner);
        if (!library.nom_temperature || std::abs(*library.nom_temperature - corner.celsius) > 1e-9
            || !library.nom_voltage || std::abs(*library.nom_voltage - corner.volts) > 1e-9)
            throw std::runtime_error(library.source.string() + " is not characterised at " + row.corner);

        // every state of the arc, each once
        const auto states = spice::side_states(row.cell, row.arc.related_pin, row.arc.output, row.arc.output_edge);
        for (const auto& state : states) {
            const ReferenceValue* found = nullptr;
            for (const auto& value : values) {
                if (!same_point(value.row, row) || value.row.arc.side != state)
                    continue;
                if (found != nullptr)
                    throw std::runtime_error(label + ": the state '" + state + "' has two values");
                found = &value;
            }
            if (found == nullptr)
                throw std::runtime_error(label + ": no value in the state '" + state + "'");
            if (!std::isfinite(found->delay_ns) || found->delay_ns <= 0 || !std::isfinite(found->transition_ns)
                || found->transition_ns <= 0)
                throw std::runtime_error(label + ": the state '" + state + "' has no finite positive delay and transition");
            point.states.push_back(*found);
        }

        // the largest delay and, apart from it, the largest transition
        for (const auto& state : point.states) {
            if (state.delay_ns > point.reference_delay_ns) {
                point.reference_delay_ns = state.delay_ns;
                point.delay_state = state.row.arc.side;
            }
            if (state.transition_ns > point.reference_transition_ns) {
                point.reference_transition_ns = state.transition_ns;
                point.transition_state = state.row.arc.side;
            }
        }

        // on the grid only, since a point outside it would judge extrapolated values
        const auto& arc = unconditional_timing(library, row.cell, row.arc.related_pin, row.arc.output);
        try {
            const auto table = timing::arc_timing(arc, units, row.arc.output_edge, row.point.slew_ns * 1e-9,
                                                  row.point.load_pf * 1e-12);
            point.table_delay_ns = table.delay_s * 1e9;
            point.table_transition_ns = table.slew_s * 1e9;
            point.delay_ratio = bound_ratio(table.delay_s, point.reference_delay_ns * 1e-9, bound);
            point.transition_ratio = bound_ratio(table.slew_s, point.reference_transition_ns * 1e-9, bound);
        } catch (const std::exception& error) {
            throw std::runtime_error(label + ": " + error.what());
        }
        points.push_back(point);
    }
    if (points.empty())
        throw std::runtime_error("no side-state point to compare");

    // every value belongs to a point
    for (const auto& value : values) {
        bool used = false;
        for (const auto& point : points)
            used = used || same_point(point.row, value.row);
        if (!used)
            throw std::runtime_error(point_label(value.row) + ": a value of no point that was asked for");
    }
    return points;
}

SideStateSummary summarise_side_states(const std::vector<SideStatePoint>& points)
{
    if (points.empty())
        throw std::runtime_error("no side-state point to summarise");
    SideStateSummary summary;
    summary.worst_ratio = -1;
    for (const auto& point : points) {
        for (const bool transition : {false, true}) {
            const double ratio = transition ? point.transition_ratio : point.delay_ratio;
            if (!std::isfinite(ratio) || ratio < 0)
                throw std::runtime_error(point_label(point.row) + ": a ratio that is not finite");
            auto& worst = transition ? summary.worst_transition_ratio : summary.worst_delay_ratio;
            worst = std::max(worst, ratio);
            summary.misses += ratio > 1;
            if (ratio > summary.worst_ratio) {
                summary.worst_ratio = ratio;
                summary.worst_where = point_label(point.row) + (transition ? ", transition" : ", delay");
            }
        }
        ++summary.points;
    }
    return summary;
}

std::string side_state_report(const std::vector<SideStatePoint>& points, const ClassBound& bound,
                              const std::string& command_line)
{
    const auto summary = summarise_side_states(points);
    std::ostringstream text;
    text << "<!-- generated by: " << command_line << " -->\n\n";
    text << "# Side states between grid points\n\n";
    text << "Each point runs every side state of its arc in libngspice on the kit's netlist. The table is read by "
            "bilinear interpolation and held to the largest delay and, apart from it, the largest transition over "
            "the states, within max(" << figure(bound.pct) << "%, " << figure(bound.ps) << " ps).\n\n";
    text << "| cell, arc, edge | corner | slew (ns) | load (pF) | state: delay / transition (ps) | table: delay / "
            "transition (ps) | delay error | transition error | ratio |\n";
    text << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& point : points) {
        const auto& row = point.row;
        std::string states;
        for (const auto& state : point.states)
            states += (states.empty() ? "" : "<br>") + state.row.arc.side + ": " + fixed(state.delay_ns * 1e3, 2) + " / "
                      + fixed(state.transition_ns * 1e3, 2);
        const auto error = [](double table, double reference) {
            return fixed((table - reference) * 1e3, 2) + " ps (" + fixed((table / reference - 1) * 100, 2) + "%)";
        };
        text << "| " << row.cell << " " << row.arc.related_pin << " to " << row.arc.output << " "
             << spice::edge_name(row.arc.output_edge) << " | " << row.corner << " | " << figure(row.point.slew_ns)
             << " | " << figure(row.point.load_pf) << " | " << states << " | " << fixed(point.table_delay_ns * 1e3, 2)
             << " / " << fixed(point.table_transition_ns * 1e3, 2) << " | "
             << error(point.table_delay_ns, point.reference_delay_ns) << " | "
             << error(point.table_transition_ns, point.reference_transition_ns) << " | "
             << fixed(std::max(point.delay_ratio, point.transition_ratio), 3) << " |\n";
    }
    text << "\nWorst ratio " << fixed(summary.worst_ratio, 3) << " (" << summary.worst_where << "), delay "
         << fixed(summary.worst_delay_ratio, 3) << ", transition " << fixed(summary.worst_transition_ratio, 3) << "; "
         << summary.misses << " of " << 2 * summary.points << " values past the bound.\n";
    return text.str();
}

}
