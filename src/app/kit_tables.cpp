#include "app/kit_tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

#include "app/net_figures.hpp"
#include "app/workers.hpp"
#include "spice/corner.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"
#include "timing/ceff.hpp"

namespace bnc::app {

namespace {

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string shortest(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

std::string arc_label(const std::string& cell, const std::string& related_pin, const std::string& output)
{
    return cell + " " + related_pin + " to " + output;
}

// a Liberty quantity in the reference runs' unit: ns for time, pF for capacitance
double scale_of(const std::optional<liberty::Unit>& unit, double wanted, const std::string& what,
                const liberty::Library& library)
{
    if (!unit)
        throw std::runtime_error(library.source.string() + " gives no " + what + " unit");
    return unit->si / wanted;
}

const liberty::Table& table_of(const liberty::Timing& timing, const std::string& type, const std::string& label)
{
    const liberty::Table* table = timing.table(type);
    if (table == nullptr)
        throw std::runtime_error(label + ": the timing group has no " + type + " table");
    if (table->axes.size() != 2)
        throw std::runtime_error(label + ": the " + type + " table at " + table->where + " has "
                                 + std::to_string(table->axes.size()) + " axes, not input slew and load");
    return *table;
}

}

const std::vector<TableArc>& ci_table_arcs()
{
    static const std::vector<TableArc> arcs{{"sg13g2_dfrbp_1", "CLK", "Q"}, {"sg13g2_dlhq_1", "GATE", "Q"}};
    return arcs;
}

std::vector<TableArc> sequential_arcs(const liberty::Library& library)
{
    std::vector<TableArc> arcs;
    for (const auto& cell : library.cells) {
        if (!cell.sequential())
            continue;
        for (const auto& pin : cell.pins)
            for (const auto& timing : pin.timings)
                if (timing.timing_type == "rising_edge"
                    && std::none_of(arcs.begin(), arcs.end(), [&](const TableArc& arc) {
                           return arc.cell == cell.name && arc.related_pin == timing.related_pin && arc.output == pin.name;
                       }))
                    arcs.push_back({cell.name, timing.related_pin, pin.name});
    }
    return arcs;
}

std::string why_not_runnable(const TableArc& arc, const std::string& corner, const std::filesystem::path& study_file)
{
    if (!spice::has_fixture(arc.cell, arc.related_pin, arc.output))
        return "no deck fixture sets up this arc";
    bool known = false;
    for (const auto& one : spice::corners())
        known = known || one.name == corner;
    if (!known)
        return "the reference runs have no model section, supply and temperature for this corner";
    try {
        spice::study_step_seconds(study_file, arc.cell, corner);
    } catch (const std::exception& error) {
        return std::string("no time step: ") + error.what();
    }
    return {};
}

spice::Thresholds header_thresholds(const liberty::Library& library)
{
    return timing::measurement_thresholds(library.thresholds());
}

const liberty::Timing& arc_timing(const liberty::Library& library, const TableArc& arc)
{
    const std::string label = arc_label(arc.cell, arc.related_pin, arc.output);
    const liberty::Cell* cell = library.cell(arc.cell);
    if (cell == nullptr)
        throw std::runtime_error(label + ": the cell is not in " + library.source.string());
    const liberty::Pin* pin = cell->pin(arc.output);
    if (pin == nullptr)
        throw std::runtime_error(label + ": the cell has no pin " + arc.output);
    const liberty::Timing* found = nullptr;
    for (const auto& timing : pin->timings)
        if (timing.related_pin == arc.related_pin && timing.timing_type == "rising_edge") {
            if (found != nullptr)
                throw std::runtime_error(label + ": two rising_edge timing groups, at lines "
                                         + std::to_string(found->line) + " and " + std::to_string(timing.line));
            found = &timing;
        }
    if (found == nullptr)
        throw std::runtime_error(label + ": no rising_edge timing group in " + library.source.string());
    return *found;
}

std::vector<ReferenceRow> table_rows(const liberty::Library& library, const TableArc& arc, const std::string& corner)
{
    const std::string label = arc_label(arc.cell, arc.related_pin, arc.output);
    const liberty::Timing& timing = arc_timing(library, arc);
    const liberty::Table& first = table_of(timing, "cell_rise", label);
    for (const std::string type : {"cell_fall", "rise_transition", "fall_transition"}) {
        const liberty::Table& other = table_of(timing, type, label);
        for (std::size_t axis = 0; axis < 2; ++axis)
            if (other.axes[axis].variable != first.axes[axis].variable || other.axes[axis].values != first.axes[axis].values)
                throw std::runtime_error(label + ": the " + type + " table at " + other.where
                                         + " has another grid than cell_rise at " + first.where);
    }

    const double time_scale = scale_of(library.units.time, 1e-9, "time", library);
    const double load_scale = scale_of(library.units.capacitance, 1e-12, "capacitance", library);
    const liberty::Axis* slews = nullptr;
    const liberty::Axis* loads = nullptr;
    for (const auto& axis : first.axes) {
        if (axis.variable == "input_net_transition" || axis.variable == "input_transition_time")
            slews = &axis;
        else if (axis.variable == "total_output_net_capacitance")
            loads = &axis;
    }
    if (slews == nullptr || loads == nullptr)
        throw std::runtime_error(label + ": the cell_rise table at " + first.where + " is not over input slew and load");

    std::vector<ReferenceRow> rows;
    for (const spice::Edge edge : {spice::Edge::rise, spice::Edge::fall})
        for (double slew : slews->values)
            for (double load : loads->values)
                rows.push_back({arc.cell, {arc.related_pin, arc.output, edge}, corner, {slew * time_scale, load * load_scale}});
    return rows;
}

std::vector<TablePoint> compare_tables(const liberty::Library& library, const std::vector<ReferenceValue>& values)
{
    const double time_scale = scale_of(library.units.time, 1e-9, "time", library);
    const double load_scale = scale_of(library.units.capacitance, 1e-12, "capacitance", library);
    std::vector<TablePoint> points;
    for (const auto& value : values) {
        const auto& row = value.row;
        const std::string label = arc_label(row.cell, row.arc.related_pin, row.arc.output);
        const liberty::Timing& timing = arc_timing(library, {row.cell, row.arc.related_pin, row.arc.output});
        const bool rise = row.arc.output_edge == spice::Edge::rise;
        const liberty::Table& delay = table_of(timing, rise ? "cell_rise" : "cell_fall", label);
        const liberty::Table& transition = table_of(timing, rise ? "rise_transition" : "fall_transition", label);

        TablePoint point;
        point.reference = value;
        const double slew = row.point.slew_ns / time_scale;
        const double load = row.point.load_pf / load_scale;
        point.table_delay_ns = delay.lookup(slew, load) * time_scale;
        point.table_transition_ns = transition.lookup(slew, load) * time_scale;
        for (double reference : {value.delay_ns, value.transition_ns})
            if (!std::isfinite(reference) || !(reference > 0))
                throw std::runtime_error(label + " " + spice::edge_name(row.arc.output_edge) + " at slew "
                                         + exact(row.point.slew_ns) + " ns, load " + exact(row.point.load_pf)
                                         + " pF: the reference value " + exact(reference) + " is not positive");
        point.delay_error_pct = 100.0 * (point.table_delay_ns / value.delay_ns - 1.0);
        point.transition_error_pct = 100.0 * (point.table_transition_ns / value.transition_ns - 1.0);
        points.push_back(point);
    }
    return points;
}

ErrorSummary summarise(const std::vector<TablePoint>& points)
{
    std::vector<double> sizes;
    ErrorSummary summary;
    double worst = -1;
    for (const auto& point : points) {
        const auto& row = point.reference.row;
        const std::string where = arc_label(row.cell, row.arc.related_pin, row.arc.output) + " "
                                  + spice::edge_name(row.arc.output_edge) + " at " + shortest(row.point.slew_ns)
                                  + " ns, " + shortest(row.point.load_pf) + " pF";
        for (const auto& [error, kind] : {std::pair{point.delay_error_pct, "delay"},
                                          std::pair{point.transition_error_pct, "transition"}}) {
            if (!std::isfinite(error))
                throw std::runtime_error(where + ": the " + std::string(kind) + " error is not finite");
            sizes.push_back(std::abs(error));
            if (std::abs(error) > worst) {
                worst = std::abs(error);
                summary.worst_where = std::string(kind) + ", " + where;
            }
        }
    }
    if (sizes.empty())
        throw std::runtime_error("no table point to take the median of");
    summary.median_pct = median(sizes);
    summary.worst_pct = worst;
    summary.values = static_cast<int>(sizes.size());
    return summary;
}

std::vector<ReferenceValue> run_in_workers(const std::filesystem::path& program, const std::string& kit,
                                           const std::vector<ReferenceRow>& rows, const spice::Thresholds& thresholds,
                                           int jobs, const std::filesystem::path& cache_folder,
                                           const std::filesystem::path& work_folder, int* hits,
                                           const std::filesystem::path& netlist)
{
    if (jobs < 1)
        throw std::runtime_error("the worker count must be at least 1");
    if (rows.empty())
        throw std::runtime_error("no reference point to run");
    std::filesystem::create_directories(work_folder);

    // points dealt out in turn, so that every worker gets small and large slews and loads alike; each
    // worker then loads the deck of every arc once
    const auto shares = deal_out(rows.size(), jobs);
    const int workers = static_cast<int>(shares.size());

    std::vector<std::string> commands(workers);
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        std::ofstream points(folder / "points.csv");
        points << "cell,related_pin,output,edge,corner,slew_ns,load_pf,side\n";
        for (const auto index : shares[worker]) {
            const auto& row = rows[index];
            points << row.cell << "," << row.arc.related_pin << "," << row.arc.output << ","
                   << spice::edge_name(row.arc.output_edge) << "," << row.corner << "," << exact(row.point.slew_ns)
                   << "," << exact(row.point.load_pf) << "," << row.arc.side << "\n";
        }
        points.close();
        if (!points)
            throw std::runtime_error("cannot write " + (folder / "points.csv").string());
        commands[worker] = shell_quoted(program.string()) + " reference-points --kit " + shell_quoted(kit) + " --points "
                           + shell_quoted((folder / "points.csv").string()) + " --output "
                           + shell_quoted((folder / "values.csv").string()) + " --run-folder "
                           + shell_quoted((folder / "run").string()) + " --cache " + shell_quoted(cache_folder.string())
                           + (netlist.empty() ? std::string() : " --netlist " + shell_quoted(netlist.string()))
                           + " --input-threshold-pct " + exact(thresholds.input_rise_pct)
                           + " --output-threshold-pct " + exact(thresholds.output_rise_pct) + " --slew-lower-pct "
                           + exact(thresholds.slew_lower_rise_pct) + " --slew-upper-pct "
                           + exact(thresholds.slew_upper_rise_pct) + " --slew-derate " + exact(thresholds.slew_derate)
                           + " > " + shell_quoted((folder / "worker.txt").string()) + " 2>&1";
        if (thresholds.input_fall_pct != thresholds.input_rise_pct
            || thresholds.output_fall_pct != thresholds.output_rise_pct
            || thresholds.slew_lower_fall_pct != thresholds.slew_lower_rise_pct
            || thresholds.slew_upper_fall_pct != thresholds.slew_upper_rise_pct)
            throw std::runtime_error("the workers take one threshold for rise and fall, and the header gives two");
    }

    const auto statuses = run_at_once(commands);

    std::vector<ReferenceValue> values(rows.size());
    std::string failures;
    int taken = 0;
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        std::ifstream log(folder / "worker.txt");
        std::stringstream text;
        text << log.rdbuf();
        if (statuses[worker] != 0) {
            failures += "\n  worker " + std::to_string(worker) + " (status " + std::to_string(statuses[worker])
                        + "): " + text.str();
            continue;
        }
        auto found = read_reference_values(folder / "values.csv");
        if (found.size() != shares[worker].size())
            throw std::runtime_error("worker " + std::to_string(worker) + " gave " + std::to_string(found.size())
                                     + " values for " + std::to_string(shares[worker].size()) + " points");
        for (std::size_t k = 0; k < found.size(); ++k)
            values[shares[worker][k]] = adopt_row(rows[shares[worker][k]], found[k]);
        std::string line;
        while (std::getline(text, line)) {
            int worker_hits = 0;
            if (line.find(" points from the cache") != std::string::npos
                && std::sscanf(line.c_str(), "%d of", &worker_hits) == 1)
                taken += worker_hits;
        }
    }
    if (!failures.empty())
        throw std::runtime_error("reference workers failed:" + failures);
    if (hits != nullptr)
        *hits = taken;
    return values;
}

ReferenceValue adopt_row(const ReferenceRow& requested, ReferenceValue found)
{
    const auto& row = found.row;
    const auto near = [](double value, double wanted) { return std::abs(value - wanted) <= 1e-6 * std::abs(wanted); };
    if (row.cell != requested.cell || row.arc.related_pin != requested.arc.related_pin
        || row.arc.output != requested.arc.output || row.arc.output_edge != requested.arc.output_edge
        || row.arc.side != requested.arc.side || row.corner != requested.corner
        || !near(row.point.slew_ns, requested.point.slew_ns) || !near(row.point.load_pf, requested.point.load_pf))
        throw std::runtime_error("a worker's value of " + row.cell + " " + row.arc.related_pin + " to " + row.arc.output
                                 + " at slew " + shortest(row.point.slew_ns) + " ns, load " + shortest(row.point.load_pf)
                                 + " pF stands where " + requested.cell + " " + requested.arc.related_pin + " to "
                                 + requested.arc.output + " at slew " + shortest(requested.point.slew_ns) + " ns, load "
                                 + shortest(requested.point.load_pf) + " pF was asked");
    found.row = requested;
    return found;
}

std::string kit_tables_report(const std::vector<std::pair<std::string, std::vector<TablePoint>>>& corners,
                              const std::string& command_line, const std::vector<std::string>& not_run)
{
    std::ostringstream out;
    out << "# The kit's delay and transition tables against the reference runs (`" << command_line << "`)\n\n";
    out << "Each grid point of each arc's tables in the kit's shipped Liberty is run in libngspice on the kit's "
           "netlist of the cell, with the thresholds of the Liberty's header. An error is "
           "(table - ngspice) / ngspice in percent. The median and the worst are taken over the sizes of the delay "
           "and transition errors together.\n\n";

    out << "| corner | arc | median error % | worst error % | worst point |\n|---|---|---|---|---|\n";
    for (const auto& [corner, points] : corners) {
        std::map<std::string, std::vector<TablePoint>> arcs;
        std::vector<std::string> order;
        for (const auto& point : points) {
            const auto& row = point.reference.row;
            const std::string label = arc_label(row.cell, row.arc.related_pin, row.arc.output);
            if (arcs.count(label) == 0)
                order.push_back(label);
            arcs[label].push_back(point);
        }
        for (const auto& label : order) {
            const auto summary = summarise(arcs[label]);
            out << "| " << corner << " | " << label << " | " << fixed(summary.median_pct, 2) << " | "
                << fixed(summary.worst_pct, 2) << " | " << summary.worst_where << " |\n";
        }
        const auto all = summarise(points);
        out << "| " << corner << " | all | " << fixed(all.median_pct, 2) << " | " << fixed(all.worst_pct, 2) << " | "
            << all.worst_where << " |\n";
    }
    out << "\n";
    if (!not_run.empty()) {
        out << "Not run, so the set is not complete:\n\n";
        for (const auto& one : not_run)
            out << "- " << one << "\n";
        out << "\n";
    }

    for (const auto& [corner, points] : corners) {
        out << "## " << corner << "\n\n";
        out << "| arc | edge | slew ns | load pF | table delay ns | ngspice delay ns | delay error % | "
               "table transition ns | ngspice transition ns | transition error % |\n"
               "|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& point : points) {
            const auto& value = point.reference;
            const auto& row = value.row;
            out << "| " << arc_label(row.cell, row.arc.related_pin, row.arc.output) << " | "
                << spice::edge_name(row.arc.output_edge) << " | " << row.point.slew_ns << " | " << row.point.load_pf
                << " | " << fixed(point.table_delay_ns, 4) << " | " << fixed(value.delay_ns, 4) << " | "
                << fixed(point.delay_error_pct, 2) << " | " << fixed(point.table_transition_ns, 4) << " | "
                << fixed(value.transition_ns, 4) << " | " << fixed(point.transition_error_pct, 2) << " |\n";
        }
        out << "\n";
    }
    return out.str();
}

}
