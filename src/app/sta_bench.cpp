#include "app/sta_bench.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

#include "app/ladder_bench.hpp"
#include "app/reference_runs.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"
#include "timing/ceff.hpp"

namespace bnc::app {

namespace {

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

}

rc::Ladder path_ladder(const WithheldPoint& point, const CornerLibraries& libraries,
                       const std::filesystem::path& tables_folder, const std::string& kit)
{
    rc::Ladder ladder;
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        const NetPointOutcome outcome = predict_point(point, edge, libraries, tables_folder, kit);
        ladder = {outcome.r_ohm, outcome.c_f, outcome.receiver_f, std::max(ladder.sections, outcome.sections)};
    }
    return ladder;
}

writers::SpefNet path_spef_net(const rc::Net& net, const rc::Ladder& ladder)
{
    writers::SpefNet written;
    written.name = net.name;
    written.driver = {"launch", net.driver_pin, net.driver_cell, ""};
    written.receiver = {"capture", net.receiver_pin, net.receiver_cell, ""};
    written.ladder = ladder;
    return written;
}

std::vector<ReferenceTiming> run_path_share(spice::Session& session, const std::string& kit,
                                            const std::vector<WithheldPoint>& points,
                                            const std::filesystem::path& own_folder,
                                            const std::filesystem::path& tables_folder,
                                            const spice::ReferenceCache* cache, std::vector<std::string>& failures)
{
    std::vector<ReferenceTiming> timings;
    std::map<std::string, CornerLibraries> libraries;
    for (const auto& point : points) {
        rc::Ladder ladder;
        try {
            if (libraries.count(point.corner) == 0)
                libraries.emplace(point.corner, corner_libraries(kit, point.corner, own_folder));
            ladder = path_ladder(point, libraries.at(point.corner), tables_folder, kit);
        } catch (const std::exception& error) {
            failures.push_back(point.net.name + ": " + error.what());
            continue;
        }
        const CornerLibraries& corner = libraries.at(point.corner);
        for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
            try {
                timings.push_back(reference_timing(session, kit, point, edge, ladder,
                                                   timing::measurement_thresholds(corner.own.thresholds()), cache,
                                                   true));
            } catch (const std::exception& error) {
                failures.push_back(point.net.name + " " + spice::edge_name(edge) + ": " + error.what());
            }
        }
    }
    return timings;
}

double path_error_pct(double sta_s, double ngspice_s)
{
    if (!std::isfinite(sta_s))
        throw std::runtime_error("the OpenSTA arrival " + exact(sta_s) + " s is not finite");
    if (!std::isfinite(ngspice_s) || ngspice_s <= 0)
        throw std::runtime_error("the ngspice delay " + exact(ngspice_s) + " s is not finite and positive");
    return 100 * std::abs(sta_s - ngspice_s) / ngspice_s;
}

PathFigures path_figures(const std::vector<StaEdgeOutcome>& outcomes, bool own)
{
    if (outcomes.empty())
        throw std::runtime_error("no path to take figures of");
    PathFigures figures;
    std::vector<double> errors;
    for (const auto& outcome : outcomes) {
        const double error = path_error_pct(own ? outcome.own_s : outcome.kit_s, outcome.ngspice_s);
        if (errors.empty() || error > figures.worst_pct) {
            figures.worst_pct = error;
            figures.worst_where = outcome.point + " " + spice::edge_name(outcome.edge);
        }
        errors.push_back(error);
    }
    figures.median_pct = median(errors);
    return figures;
}

double sdf_wire_ratio(double sdf_s, double predicted_s)
{
    if (!std::isfinite(sdf_s) || sdf_s <= 0)
        throw std::runtime_error("the SDF interconnect delay " + exact(sdf_s) + " s is not finite and positive");
    if (!std::isfinite(predicted_s) || predicted_s <= 0)
        throw std::runtime_error("the predicted wire delay " + exact(predicted_s) + " s is not finite and positive");
    return sdf_s / predicted_s;
}

double farther_from_one(double first, double second)
{
    if (!(first > 0) || !(second > 0) || !std::isfinite(first) || !std::isfinite(second))
        throw std::runtime_error("a ratio of " + exact(first) + " or " + exact(second) + " is not finite and positive");
    return std::abs(std::log(first)) >= std::abs(std::log(second)) ? first : second;
}

std::string sta_report(const std::vector<StaEdgeOutcome>& outcomes, const std::vector<std::string>& sdf_lines,
                       double sta_seconds, double ngspice_seconds, int ngspice_runs, const std::string& command_line)
{
    std::ostringstream out;
    out << "# OpenSTA path delay against ngspice (`" << command_line << "`)\n\n";
    out << "Each withheld point is a path design: the driver cell launching on its clock, the net written as SPEF, "
           "and a receiving sg13g2_dfrbp_1 whose D pin is the wire's far end. OpenSTA reads the design with the "
           "kit's Liberty (kit class) and with the project's own (own class) and reports the data arrival at "
           "capture/D for each data edge, from the clock port's edge at time 0 with the point's input slew. "
           "ngspice runs the same transistors and ladder, the driver cell and the receiving flop's D pin, from "
           "the clock pin's crossing to the D pin's. An error is |OpenSTA - ngspice| / ngspice.\n\n";

    out << "| corner and driver | class | point edges | worst % | where | median % |\n|---|---|---|---|---|---|\n";
    std::vector<std::pair<std::string, std::vector<StaEdgeOutcome>>> groups;
    for (const auto& outcome : outcomes) {
        const std::string label = outcome.corner + " " + outcome.cell;
        auto found = std::find_if(groups.begin(), groups.end(), [&](const auto& group) { return group.first == label; });
        if (found == groups.end()) {
            groups.push_back({label, {}});
            found = groups.end() - 1;
        }
        found->second.push_back(outcome);
    }
    groups.push_back({"all", outcomes});
    for (const auto& [label, members] : groups)
        for (const bool own : {true, false}) {
            const auto figures = path_figures(members, own);
            out << "| " << label << " | " << (own ? "own" : "kit") << " | " << members.size() << " | "
                << fixed(figures.worst_pct, 2) << " | " << figures.worst_where << " | " << fixed(figures.median_pct, 2)
                << " |\n";
        }

    out << "\n";
    for (const auto& line : sdf_lines)
        out << line << "\n";
    out << "\nOpenSTA took " << fixed(sta_seconds, 2) << " s for every path run of both classes, and ngspice "
        << fixed(ngspice_seconds, 1) << " s for the " << ngspice_runs
        << " path runs that this run made (the rest came from the cache).\n\n";

    out << "| point | edge | corner | driver | length um | ngspice ps | own ps | own % | kit ps | kit % |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& one : outcomes)
        out << "| " << one.point << " | " << spice::edge_name(one.edge) << " | " << one.corner << " | " << one.cell << " | "
            << fixed(one.length_um, 1) << " | " << fixed(one.ngspice_s * 1e12, 2) << " | " << fixed(one.own_s * 1e12, 2)
            << " | " << fixed(100 * (one.own_s - one.ngspice_s) / one.ngspice_s, 2) << " | "
            << fixed(one.kit_s * 1e12, 2) << " | " << fixed(100 * (one.kit_s - one.ngspice_s) / one.ngspice_s, 2)
            << " |\n";
    return out.str();
}

}
