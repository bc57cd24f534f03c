#include "app/cap2d.hpp"

#include <chrono>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "geometry/parallel.hpp"

namespace bnc::app {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

void run_section(SectionRun& run, const Bounds& bounds)
{
    try {
        auto start = std::chrono::steady_clock::now();
        run.mom = mom::solve(run.section);
        run.mom_seconds = seconds_since(start);

        fdm::Options options;
        options.self_bound_pct = bounds.self_pct;
        options.coupling_bound_pct = bounds.coupling_pct;
        start = std::chrono::steady_clock::now();
        run.reference = fdm::solve(run.section, options);
        run.reference_seconds = seconds_since(start);

        run.comparison = compare(run.section.name, run.mom.capacitance, run.reference, bounds);
    } catch (const std::exception& error) {
        run.failure = error.what();
    }
}

std::string number(double value, int digits = 4)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

}

double wide_plate_ratio(const mom::Options& options)
{
    const double height = 1.0;
    const double width = 1000.0 * height;
    geometry::Section plate;
    plate.name = "wide_plate";
    plate.medium = {{0.0, std::numeric_limits<double>::infinity(), 1.0}};
    plate.traces.push_back({"plate", 0.0, width, height, 0.0});

    const auto result = mom::solve(plate, options);
    const double parallel_plate = geometry::vacuum_permittivity_af_per_um * width / height;
    return result.capacitance.ground(0) / parallel_plate;
}

Cap2d run_cap2d(const std::vector<geometry::Section>& sections, const Bounds& bounds, int jobs)
{
    Cap2d result;
    result.runs.resize(sections.size());
    for (std::size_t i = 0; i < sections.size(); ++i)
        result.runs[i].section = sections[i];

    const auto failures = geometry::for_each_index(result.runs.size(), jobs,
                                                   [&](std::size_t i) { run_section(result.runs[i], bounds); });
    for (std::size_t i = 0; i < failures.size(); ++i)
        if (!failures[i].empty() && result.runs[i].failure.empty())
            result.runs[i].failure = failures[i];

    std::vector<SectionComparison> comparisons;
    for (const auto& run : result.runs) {
        result.mom_seconds += run.mom_seconds;
        result.reference_seconds += run.reference_seconds;
        if (!run.failure.empty()) {
            result.failures.push_back(run.section.name + ": " + run.failure);
            continue;
        }
        for (const auto& entry : run.comparison.unconverged)
            result.failures.push_back(entry + ": reference estimate exceeds a fifth of the bound");
        comparisons.push_back(run.comparison);
    }
    result.worst = worst(comparisons);

    try {
        result.wide_plate_ratio = wide_plate_ratio();
    } catch (const std::exception& error) {
        result.wide_plate_ratio = std::nan("");
        result.failures.push_back(std::string("wide plate: ") + error.what());
    }
    return result;
}

void write_cap2d_report(const Cap2d& result, const std::string& command_line, const std::filesystem::path& file)
{
    if (file.has_parent_path())
        std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file);
    if (!out)
        throw std::runtime_error("cannot write " + file.string());

    out << "# cap2d\n\n";
    out << "Made by `" << command_line << "`. Capacitance per unit length in aF/um. The reference estimate is the "
        << "finite-difference solver's own, from its last mesh refinement and box widening.\n\n";
    out << "| figure | value | where |\n|---|---|---|\n";
    out << "| self_error_pct | " << number(result.worst.self_error_pct) << " | " << result.worst.self_where << " |\n";
    out << "| coupling_error_pct | " << number(result.worst.coupling_error_pct) << " | "
        << result.worst.coupling_where << " |\n";
    out << "| wide_plate_ratio | " << number(result.wide_plate_ratio, 6) << " | thin plate, w/h = 1000 |\n";
    out << "| moment method time | " << number(result.mom_seconds, 3) << " s | all sections |\n";
    out << "| reference time | " << number(result.reference_seconds, 3) << " s | all sections |\n";
    out << "| reference_to_mom_time_ratio | " << number(result.reference_seconds / result.mom_seconds, 1)
        << " | same run |\n\n";

    if (!result.failures.empty()) {
        out << "## Failures\n\n";
        for (const auto& failure : result.failures)
            out << "- " << failure << "\n";
        out << "\n";
    }

    for (const auto& run : result.runs) {
        out << "## " << run.section.name << "\n\n";
        if (!run.failure.empty()) {
            out << "Not run: " << run.failure << "\n\n";
            continue;
        }
        out << "Traces: " << run.section.traces.size() << " on " << run.section.traces.front().layer << ", medium eps_r "
            << run.section.medium.front().relative_permittivity << ". Moment method " << run.mom.levels
            << " levels, " << run.mom.panels << " panels, last change " << number(100 * run.mom.last_change, 4)
            << "%, " << number(1000 * run.mom_seconds, 1) << " ms. Reference " << run.reference.nodes << " nodes, "
            << run.reference.mesh_levels << " mesh levels, " << run.reference.box_steps << " box steps, "
            << number(1000 * run.reference_seconds, 1) << " ms.\n\n";
        out << "| trace | left um | width um | bottom um | thickness um |\n|---|---|---|---|---|\n";
        for (std::size_t i = 0; i < run.section.traces.size(); ++i) {
            const auto& trace = run.section.traces[i];
            out << "| " << i << " | " << number(trace.left_um, 3) << " | " << number(trace.width_um, 3) << " | "
                << number(trace.bottom_um, 3) << " | " << number(trace.thickness_um, 3) << " |\n";
        }
        out << "\n| value | moment method | reference | reference estimate | error % |\n|---|---|---|---|---|\n";
        for (const auto& entry : run.comparison.entries)
            out << "| " << entry.label << " | " << number(entry.mom) << " | " << number(entry.reference) << " | "
                << number(entry.reference_error) << (entry.reference_converged ? "" : " (unconverged)") << " | "
                << number(entry.error_pct, 3) << " |\n";
        out << "\n";
    }

    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + file.string());
}

std::string capacitance_table(const std::vector<geometry::Section>& sections)
{
    std::ostringstream out;
    out << "section,trace,layer,left_um,width_um,ground_af_per_um,coupling_right_af_per_um,last_change_pct\n";
    for (const auto& section : sections) {
        const auto result = mom::solve(section);
        const auto& capacitance = result.capacitance;
        for (int i = 0; i < capacitance.size(); ++i) {
            const auto& trace = section.traces[i];
            out << section.name << "," << i << "," << trace.layer << "," << number(trace.left_um, 3) << ","
                << number(trace.width_um, 3) << "," << number(capacitance.ground(i)) << ","
                << (i + 1 < capacitance.size() ? number(capacitance.coupling(i, i + 1)) : std::string("")) << ","
                << number(100 * result.last_change, 4) << "\n";
        }
    }
    return out.str();
}

std::string capacitance_matrix(const std::vector<geometry::Section>& sections, int per_side, bool reference)
{
    std::ostringstream out;
    out << "section,solver,value,traces,af_per_um,eps0_units,estimate_af_per_um\n";
    for (const auto& section : sections) {
        mom::Options options;
        options.subsections_per_side = per_side;
        const auto result = mom::solve(section, options);
        const std::string solver = per_side > 0 ? "mom_" + std::to_string(per_side) + "_per_side" : "mom_converged";

        fdm::Result fd;
        if (reference)
            fd = fdm::solve(section);

        const int n = result.capacitance.size();
        auto row = [&](const std::string& name, const std::string& value, const std::string& traces, double af,
                       const std::string& estimate) {
            out << section.name << "," << name << "," << value << "," << traces << "," << number(af, 4) << ","
                << number(af / geometry::vacuum_permittivity_af_per_um, 4) << "," << estimate << "\n";
        };
        for (int i = 0; i < n; ++i) {
            const std::string label = section.traces[i].layer;
            row(solver, "ground", label, result.capacitance.ground(i), "");
            if (reference)
                row("fd", "ground", label, fd.capacitance.ground(i), number(fd.ground_error(i), 4));
        }
        for (int i = 0; i < n; ++i)
            for (int j = i + 1; j < n; ++j) {
                const std::string labels = section.traces[i].layer + " " + section.traces[j].layer;
                row(solver, "coupling", labels, result.capacitance.coupling(i, j), "");
                if (reference)
                    row("fd", "coupling", labels, fd.capacitance.coupling(i, j), number(fd.coupling_error(i, j), 4));
            }
    }
    return out.str();
}

}
