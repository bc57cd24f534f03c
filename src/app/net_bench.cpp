#include "app/net_bench.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "app/ladder_bench.hpp"
#include "app/reference_runs.hpp"
#include "app/workers.hpp"
#include "geometry/csv.hpp"
#include "kit/netlist.hpp"
#include "spice/corner.hpp"
#include "timing/predict.hpp"

namespace bnc::app {

namespace {

const std::string timing_header = "point,edge,delay_s,slew_s,seconds,cached";

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

double signed_pct(double predicted, double reference) { return 100 * (predicted - reference) / reference; }

}

std::vector<std::string> corners_or_signoff(const std::vector<std::string>& corners, const std::string& command)
{
    if (!corners.empty())
        return corners;
    const char* signoff_corner = std::getenv("SIGNOFF_CORNER");
    if (signoff_corner == nullptr || *signoff_corner == '\0')
        throw std::runtime_error(command + ": give --corner, or run it under signoff, which sets SIGNOFF_CORNER");
    return {signoff_corner};
}

std::vector<WithheldPoint> select_points(const std::vector<std::string>& files, const std::vector<std::string>& only,
                                         const std::vector<std::string>& corners, const std::string& command)
{
    std::vector<WithheldPoint> all;
    for (const auto& file : files)
        for (const auto& point : read_withheld(file)) {
            for (const auto& known : all)
                if (known.net.name == point.net.name)
                    throw std::runtime_error(command + ": point " + point.net.name + " of " + file
                                             + " is named in an earlier file too");
            all.push_back(point);
        }

    std::vector<WithheldPoint> chosen;
    if (!only.empty()) {
        for (const auto& name : only) {
            const auto found = std::find_if(all.begin(), all.end(),
                                            [&](const WithheldPoint& point) { return point.net.name == name; });
            if (found == all.end())
                throw std::runtime_error(command + ": point " + name + " is in none of the point files");
            chosen.push_back(*found);
        }
        return chosen;
    }
    for (const auto& corner : corners) {
        spice::corner(corner);
        const auto before = chosen.size();
        for (const auto& point : all)
            if (point.corner == corner)
                chosen.push_back(point);
        if (chosen.size() == before)
            throw std::runtime_error(command + ": the point files hold no point at " + corner);
    }
    return chosen;
}

liberty::Library own_liberty(const std::filesystem::path& folder, const std::string& corner)
{
    const auto file = folder / ("blocknetcap_" + corner + ".lib");
    if (!std::filesystem::exists(file))
        throw std::runtime_error("the own Liberty " + file.string() + " is not there; make liberty writes it");
    auto library = liberty::read_liberty_file(file);
    const spice::Corner& conditions = spice::corner(corner);
    if (!library.nom_temperature || std::abs(*library.nom_temperature - conditions.celsius) > 1e-9
        || !library.nom_voltage || std::abs(*library.nom_voltage - conditions.volts) > 1e-9)
        throw std::runtime_error(file.string() + " is not characterised at " + corner);
    return library;
}

CornerLibraries corner_libraries(const std::string& kit, const std::string& corner,
                                 const std::filesystem::path& own_folder)
{
    CornerLibraries libraries{own_liberty(own_folder, corner),
                              liberty::read_liberty_file(kit::stdcell_liberty_path(kit, corner))};
    const auto& own_file = libraries.own.source;

    // both classes are measured against the same reference runs, so their headers must agree
    const liberty::Thresholds own = libraries.own.thresholds();
    const liberty::Thresholds shipped = libraries.kit.thresholds();
    const double own_values[] = {own.input_rise,      own.input_fall,      own.output_rise,     own.output_fall,
                                 own.slew_lower_rise, own.slew_lower_fall, own.slew_upper_rise, own.slew_upper_fall,
                                 own.slew_derate};
    const double kit_values[] = {shipped.input_rise,      shipped.input_fall,      shipped.output_rise,
                                 shipped.output_fall,     shipped.slew_lower_rise, shipped.slew_lower_fall,
                                 shipped.slew_upper_rise, shipped.slew_upper_fall, shipped.slew_derate};
    for (std::size_t index = 0; index < std::size(own_values); ++index)
        if (!(own_values[index] == kit_values[index]))
            throw std::runtime_error(own_file.string() + " and " + libraries.kit.source.string()
                                     + " give other thresholds or derates, so one reference cannot judge both");
    return libraries;
}

const liberty::Timing& driver_arc(const liberty::Library& library, const WithheldPoint& point)
{
    const std::string label = point.net.name + ": " + point.net.driver_cell + "/" + point.net.driver_pin;
    const liberty::Cell* cell = library.cell(point.net.driver_cell);
    if (cell == nullptr)
        throw std::runtime_error(label + ": the cell is not in " + library.source.string());
    const liberty::Pin* pin = cell->pin(point.net.driver_pin);
    if (pin == nullptr)
        throw std::runtime_error(label + ": no such pin in " + library.source.string());
    const liberty::Timing* found = nullptr;
    for (const auto& arc : pin->timings)
        if (arc.related_pin == point.related_pin && arc.timing_type == "rising_edge") {
            if (found != nullptr)
                throw std::runtime_error(label + ": two rising_edge arcs from " + point.related_pin + " in "
                                         + library.source.string());
            found = &arc;
        }
    if (found == nullptr)
        throw std::runtime_error(label + ": no rising_edge arc from " + point.related_pin + " in "
                                 + library.source.string());
    return *found;
}

NetPointOutcome predict_point(const WithheldPoint& point, spice::Edge edge, const CornerLibraries& libraries,
                              const std::filesystem::path& tables_folder, const std::string& kit)
{
    const std::string label = point.net.name + " " + spice::edge_name(edge) + " at " + point.corner;
    try {
        const spice::Corner& corner = spice::corner(point.corner);
        if (!libraries.own.nom_temperature || std::abs(*libraries.own.nom_temperature - corner.celsius) > 1e-9)
            throw std::runtime_error(libraries.own.source.string() + " is not characterised at " + point.corner);

        NetPointOutcome outcome;
        outcome.point = point.net.name;
        outcome.cell = point.net.driver_cell;
        outcome.related_pin = point.related_pin;
        outcome.output = point.net.driver_pin;
        outcome.corner = point.corner;
        outcome.edge = edge;
        outcome.input_slew_s = point.input_slew_ns * 1e-9;
        outcome.layer = point.net.wire.layer;
        outcome.length_um = point.net.wire.length_um;

        // R at the corner's temperature, receiver from the own library for both classes, so that both
        // predict the very ladder that the reference run drives
        const rc::PerLength per_length = rc::per_length_at(point.net.wire, tables_folder, kit, corner.celsius);
        outcome.r_ohm = per_length.r_ohm_per_um * point.net.wire.length_um;
        outcome.c_f = per_length.c_f_per_um * point.net.wire.length_um;
        outcome.receiver_f = pin_capacitance_f(libraries.own, point.net.receiver_cell, point.net.receiver_pin);

        const liberty::Timing& own_arc = driver_arc(libraries.own, point);
        const liberty::Timing& kit_arc = driver_arc(libraries.kit, point);
        const timing::TableUnits own_units = timing::table_units(libraries.own);
        const timing::TableUnits kit_units = timing::table_units(libraries.kit);
        const spice::Thresholds thresholds = timing::measurement_thresholds(libraries.own.thresholds());

        // N on the own class's source, which a first prediction at 16 sections gives
        rc::Ladder ladder{outcome.r_ohm, outcome.c_f, outcome.receiver_f, 16};
        const auto first = timing::predict_wire_end(own_arc, own_units, edge, outcome.input_slew_s, ladder,
                                                    libraries.own.thresholds(), corner.volts);
        const spice::Thresholds rising = edge == spice::Edge::rise ? thresholds : timing::mirrored_for_fall(thresholds);
        ladder.sections =
            rc::choose_sections(ladder.r_ohm, ladder.c_f, ladder.receiver_f, first.source.driver, rising).sections;
        outcome.sections = ladder.sections;

        const auto own = timing::predict_wire_end(own_arc, own_units, edge, outcome.input_slew_s, ladder,
                                                  libraries.own.thresholds(), corner.volts);
        const auto shipped = timing::predict_wire_end(kit_arc, kit_units, edge, outcome.input_slew_s, ladder,
                                                      libraries.kit.thresholds(), corner.volts);
        outcome.own_ceff_f = own.ceff.ceff_f;
        outcome.own_delay_s = own.delay_s;
        outcome.own_slew_s = own.slew_s;
        outcome.kit_ceff_f = shipped.ceff.ceff_f;
        outcome.kit_delay_s = shipped.delay_s;
        outcome.kit_slew_s = shipped.slew_s;
        return outcome;
    } catch (const std::exception& error) {
        throw std::runtime_error(label + ": " + error.what());
    }
}

std::string reference_timings_csv(const std::vector<ReferenceTiming>& timings)
{
    std::string text = timing_header + "\n";
    for (const auto& one : timings)
        text += one.point + "," + spice::edge_name(one.edge) + "," + exact(one.delay_s) + "," + exact(one.slew_s) + ","
                + exact(one.seconds) + "," + (one.cached ? "1" : "0") + "\n";
    return text;
}

std::vector<ReferenceTiming> read_reference_timings(const std::filesystem::path& file)
{
    std::vector<ReferenceTiming> timings;
    geometry::read_csv_rows<std::runtime_error>(
        file, timing_header, "", "the reference timings",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != 6)
                throw std::runtime_error(where + ": expected 6 fields, found " + std::to_string(fields.size()));
            ReferenceTiming one;
            one.point = fields[0];
            if (one.point.empty())
                throw std::runtime_error(where + ": the point has no name");
            try {
                one.edge = spice::parse_edge(fields[1]);
            } catch (const spice::Error& error) {
                throw std::runtime_error(where + ": " + error.what());
            }
            double numbers[3] = {0, 0, 0};
            for (int index = 0; index < 3; ++index) {
                const std::string& text = fields[static_cast<std::size_t>(index) + 2];
                std::size_t used = 0;
                try {
                    numbers[index] = std::stod(text, &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used == 0 || used != text.size() || !std::isfinite(numbers[index]) || numbers[index] < 0
                    || (index < 2 && numbers[index] == 0))
                    throw std::runtime_error(where + ": field " + std::to_string(index + 3) + " '" + text
                                             + "' is not a finite positive number");
            }
            one.delay_s = numbers[0];
            one.slew_s = numbers[1];
            one.seconds = numbers[2];
            if (fields[5] != "0" && fields[5] != "1")
                throw std::runtime_error(where + ": the cached field '" + fields[5] + "' is neither 0 nor 1");
            one.cached = fields[5] == "1";
            timings.push_back(one);
        });
    return timings;
}

ReferenceTiming reference_timing(spice::Session& session, const std::string& kit, const WithheldPoint& point,
                                 spice::Edge edge, const rc::Ladder& ladder, const spice::Thresholds& thresholds,
                                 const spice::ReferenceCache* cache, bool receiving_cell)
{
    const auto sides = spice::side_states(point.net.driver_cell, point.related_pin, point.net.driver_pin, edge);
    if (sides.size() != 1)
        throw std::runtime_error("the arc leaves " + std::to_string(sides.size())
                                 + " side states, and a point runs one");
    PathPoint run;
    run.net.cell = point.net.driver_cell;
    run.net.arc = {point.related_pin, point.net.driver_pin, edge, sides.front()};
    run.net.corner = point.corner;
    run.net.slew_ns = point.input_slew_ns;
    run.net.ladder = ladder;
    run.receiver = {point.net.receiver_cell, point.net.receiver_pin};

    const auto start = std::chrono::steady_clock::now();
    const NetValue value = receiving_cell
                               ? run_path_point(session, kit, run, thresholds, spice::default_study_file(), cache)
                               : run_net_point(session, kit, run.net, thresholds, spice::default_study_file(), cache);
    ReferenceTiming timing;
    timing.point = point.net.name;
    timing.edge = edge;
    timing.delay_s = value.delay_ns * 1e-9;
    timing.slew_s = value.transition_ns * 1e-9;
    timing.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    timing.cached = value.cached;
    return timing;
}

std::vector<ReferenceTiming> run_reference_share(spice::Session& session, const std::string& kit,
                                                 const std::vector<WithheldPoint>& points,
                                                 const std::filesystem::path& own_folder,
                                                 const std::filesystem::path& tables_folder,
                                                 const spice::ReferenceCache* cache, std::vector<std::string>& failures)
{
    std::vector<ReferenceTiming> timings;
    std::map<std::string, CornerLibraries> libraries;
    for (const auto& point : points)
        for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            try {
                if (libraries.count(point.corner) == 0)
                    libraries.emplace(point.corner, corner_libraries(kit, point.corner, own_folder));
                const CornerLibraries& corner = libraries.at(point.corner);
                const NetPointOutcome predicted = predict_point(point, edge, corner, tables_folder, kit);
                const rc::Ladder ladder{predicted.r_ohm, predicted.c_f, predicted.receiver_f, predicted.sections};
                timings.push_back(reference_timing(session, kit, point, edge, ladder,
                                                   timing::measurement_thresholds(corner.own.thresholds()), cache,
                                                   false));
            } catch (const std::exception& error) {
                failures.push_back(point.net.name + " " + spice::edge_name(edge) + ": " + error.what());
            }
        }
    return timings;
}

std::vector<ReferenceTiming> run_net_workers(const std::filesystem::path& program, const std::vector<WithheldPoint>& points,
                                             const std::vector<std::string>& worker_arguments, int jobs,
                                             const std::filesystem::path& work_folder,
                                             std::vector<std::string>& failures, const std::string& subcommand)
{
    if (jobs < 1)
        throw std::runtime_error("the worker count must be at least 1");
    if (points.empty())
        throw std::runtime_error("no net point to run");
    std::filesystem::create_directories(work_folder);

    const auto shares = deal_out(points.size(), jobs);
    const int workers = static_cast<int>(shares.size());
    std::vector<std::string> commands(static_cast<std::size_t>(workers));
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        std::filesystem::remove_all(folder);
        std::filesystem::create_directories(folder);
        std::string names;
        for (const auto index : shares[static_cast<std::size_t>(worker)])
            names += (names.empty() ? "" : ",") + points[index].net.name;
        std::string command = shell_quoted(program.string()) + " " + subcommand;
        for (const auto& argument : worker_arguments)
            command += " " + shell_quoted(argument);
        command += " --only " + shell_quoted(names) + " --values " + shell_quoted((folder / "values.csv").string())
                   + " --run-folder " + shell_quoted((folder / "run").string()) + " > "
                   + shell_quoted((folder / "worker.txt").string()) + " 2>&1";
        commands[static_cast<std::size_t>(worker)] = command;
    }

    const auto statuses = run_at_once(commands);

    std::vector<ReferenceTiming> found;
    for (int worker = 0; worker < workers; ++worker) {
        const auto folder = work_folder / ("worker" + std::to_string(worker));
        const auto& share = shares[static_cast<std::size_t>(worker)];
        const int status = statuses[static_cast<std::size_t>(worker)];
        if (status != 0) {
            std::ifstream log(folder / "worker.txt");
            std::stringstream text;
            text << log.rdbuf();
            failures.push_back("worker " + std::to_string(worker) + " (status " + std::to_string(status)
                               + "): " + text.str());
        }
        if (!std::filesystem::exists(folder / "values.csv"))
            continue;
        auto values = read_reference_timings(folder / "values.csv");
        for (auto& value : values) {
            const bool asked = std::any_of(share.begin(), share.end(),
                                           [&](std::size_t index) { return points[index].net.name == value.point; });
            if (!asked)
                throw std::runtime_error("worker " + std::to_string(worker) + " gave point " + value.point
                                         + ", which it was not given");
            found.push_back(std::move(value));
        }
        // two edges of every point
        if (status == 0 && values.size() != 2 * share.size())
            throw std::runtime_error("worker " + std::to_string(worker) + " gave " + std::to_string(values.size())
                                     + " timings for " + std::to_string(share.size()) + " points at two edges");
    }
    return found;
}

void attach_references(std::vector<NetPointOutcome>& outcomes, const std::vector<ReferenceTiming>& timings)
{
    for (auto& outcome : outcomes) {
        const ReferenceTiming* match = nullptr;
        for (const auto& timing : timings)
            if (timing.point == outcome.point && timing.edge == outcome.edge) {
                if (match != nullptr)
                    throw std::runtime_error("two reference timings of " + outcome.point + " "
                                             + spice::edge_name(outcome.edge));
                match = &timing;
            }
        if (match == nullptr)
            throw std::runtime_error("no reference timing of " + outcome.point + " " + spice::edge_name(outcome.edge));
        outcome.reference_delay_s = match->delay_s;
        outcome.reference_slew_s = match->slew_s;
        outcome.reference_seconds = match->seconds;
        outcome.cached = match->cached;
    }
}

std::string net_report(const std::vector<NetPointOutcome>& outcomes, const ClassBound& own, const ClassBound& kit,
                       const std::vector<LeftOut>& left_out, const std::vector<LeftOutFigures>& missed,
                       const liberty::Thresholds& header, const std::string& command_line)
{
    std::ostringstream out;
    out << "# Wire-end predictions against the reference runs (`" << command_line << "`)\n\n";
    out << "Each withheld point is run in libngspice with the kit's netlist of the driver cell driving the net's "
           "ladder and the receiver pin's capacitance, at both output edges. The same ladder is predicted from the "
           "project's own Liberty (own class) and from the kit's shipped Liberty (kit class): Ceff against the pi "
           "model, a Thevenin source fitted at Ceff, and the exact response of the ladder. Delays run from the "
           "related pin's "
        << exact(header.input_rise) << "% (rising) or " << exact(header.input_fall) << "% (falling) crossing to the "
        << "wire end's " << exact(header.output_rise) << "% or " << exact(header.output_fall) << "% crossing, and slews "
        << "are taken from " << exact(header.slew_lower_rise) << "% to " << exact(header.slew_upper_rise)
        << "% (rising) or " << exact(header.slew_upper_fall) << "% to " << exact(header.slew_lower_fall)
        << "% (falling) over a derate of " << exact(header.slew_derate) << ", the own Liberty's header. An error is "
           "(prediction - ngspice) / ngspice. The own class is bound by max("
        << exact(own.pct) << "%, " << exact(own.ps) << " ps) and the kit class by max(" << exact(kit.pct) << "%, "
        << exact(kit.ps) << " ps); a ratio is the error over its bound.\n\n";

    out << "| arc and corner | class | point edges | worst ratio | where | worst delay % | worst delay ps | worst slew % "
           "| worst slew ps | median delay % | median slew % | median % |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    const auto row = [&](const std::string& label, const std::string& which, const ClassFigures& figures) {
        out << "| " << label << " | " << which << " | " << figures.points << " | " << fixed(figures.worst_ratio, 3)
            << " | " << figures.worst_where << " | " << fixed(figures.worst_delay_pct, 2) << " | "
            << fixed(figures.worst_delay_ps, 1) << " | " << fixed(figures.worst_slew_pct, 2) << " | "
            << fixed(figures.worst_slew_ps, 1) << " | " << fixed(figures.median_delay_pct, 2) << " | "
            << fixed(figures.median_slew_pct, 2) << " | " << fixed(figures.median_pct, 2) << " |\n";
    };
    for (const auto which : {PredictionClass::own, PredictionClass::kit}) {
        const ClassBound& bound = which == PredictionClass::own ? own : kit;
        const auto kept = judged(outcomes, which, left_out);
        for (const auto& [label, members] : by_group(kept))
            row(label, class_word(which), class_figures(members, which, bound));
        row("all judged", class_word(which), class_figures(kept, which, bound));
    }

    if (!missed.empty()) {
        out << "\nLeft out of their class, because their predictions miss the class bound; each stands in "
               "`signoff/pending` with its error:\n\n";
        out << "| cell/related/output/corner | class | point edges | worst ratio | where | worst delay % | worst delay ps "
               "| worst slew % | worst slew ps | median delay % | median slew % | median % |\n";
        out << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
        for (const auto& group : missed)
            row(group.group.key, class_word(group.group.which), group.figures);
    }

    double seconds = 0;
    int run = 0;
    for (const auto& outcome : outcomes)
        if (!outcome.cached) {
            seconds += outcome.reference_seconds;
            ++run;
        }
    out << "\n" << run << " of " << outcomes.size() << " reference runs were run in this report's run (the rest came "
        << "from the cache), " << fixed(run > 0 ? seconds / run : 0, 1) << " s each on average.\n\n";

    out << "| point | edge | corner | driver | layer | length um | input slew ns | R ohm | C fF | receiver fF | N | "
           "own Ceff/C | kit Ceff/C | ngspice delay ps | own delay ps | own % | kit delay ps | kit % | ngspice slew ps "
           "| own slew ps | own % | kit slew ps | kit % |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& one : outcomes) {
        const double total = one.c_f + one.receiver_f;
        out << "| " << one.point << " | " << spice::edge_name(one.edge) << " | " << one.corner << " | " << one.cell << " "
            << one.related_pin << " to " << one.output << " | " << one.layer << " | " << fixed(one.length_um, 1)
            << " | " << fixed(one.input_slew_s * 1e9, 4) << " | " << fixed(one.r_ohm, 1) << " | "
            << fixed(one.c_f * 1e15, 2) << " | " << fixed(one.receiver_f * 1e15, 3) << " | " << one.sections << " | "
            << fixed(one.own_ceff_f / total, 4) << " | " << fixed(one.kit_ceff_f / total, 4) << " | "
            << fixed(one.reference_delay_s * 1e12, 2) << " | " << fixed(one.own_delay_s * 1e12, 2) << " | "
            << fixed(signed_pct(one.own_delay_s, one.reference_delay_s), 2) << " | " << fixed(one.kit_delay_s * 1e12, 2)
            << " | " << fixed(signed_pct(one.kit_delay_s, one.reference_delay_s), 2) << " | "
            << fixed(one.reference_slew_s * 1e12, 2) << " | " << fixed(one.own_slew_s * 1e12, 2) << " | "
            << fixed(signed_pct(one.own_slew_s, one.reference_slew_s), 2) << " | " << fixed(one.kit_slew_s * 1e12, 2)
            << " | " << fixed(signed_pct(one.kit_slew_s, one.reference_slew_s), 2) << " |\n";
    }
    return out.str();
}

}
