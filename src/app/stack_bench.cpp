#include "app/stack_bench.hpp"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "geometry/parallel.hpp"
#include "geometry/stack_reduction.hpp"

namespace bnc::app {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

double percent_error(double value, double reference)
{
    const double error = 100.0 * std::abs(value - reference) / std::abs(reference);
    return std::isfinite(error) ? error : nan;
}

bool within(double estimate, double value, double limit_pct)
{
    return 100.0 * std::abs(estimate) / std::abs(value) <= limit_pct;
}

std::string number(double value, int digits = 4)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string regions_text(const geometry::Section& section)
{
    std::string text;
    for (const auto& region : section.medium)
        text += (text.empty() ? "" : ", ") + number(region.relative_permittivity, 3) + " up to "
                + (std::isinf(region.top_um) ? std::string("infinity") : number(region.top_um, 3) + " um");
    return text;
}

void run_section(MediumRun& run, const kit::Stack& stack, const Bounds& bounds)
{
    const auto start = std::chrono::steady_clock::now();
    try {
        const auto& traces = run.reduced.traces;
        if (traces.empty())
            throw std::runtime_error("the section has no traces");
        run.layer = traces.front().layer;
        for (const auto& trace : traces)
            if (trace.layer != run.layer)
                throw std::runtime_error("traces on " + run.layer + " and " + trace.layer
                                         + ", and the bench takes one layer per section");

        const auto medium = geometry::reduced_medium(stack, {run.layer});
        bool same = medium.size() == run.reduced.medium.size();
        for (std::size_t i = 0; same && i < medium.size(); ++i)
            same = medium[i].bottom_um == run.reduced.medium[i].bottom_um
                   && medium[i].top_um == run.reduced.medium[i].top_um
                   && medium[i].relative_permittivity == run.reduced.medium[i].relative_permittivity;
        if (!same)
            throw std::runtime_error("the medium read (" + regions_text(run.reduced) + ") is not the reduced medium of "
                                     + run.layer);

        // the full medium skips geometry::check, whose interface rule serves the moment method:
        // TopMetal2 crosses the boundary between the two oxTopMetal2 listings, which FD meshes as is
        run.full = run.reduced;
        run.full.medium = geometry::full_medium(stack);

        fdm::Options options;
        options.self_bound_pct = bounds.self_pct;
        options.coupling_bound_pct = bounds.coupling_pct;
        run.reduced_result = fdm::solve(run.reduced, options);
        run.full_result = fdm::solve(run.full, options);
        run.entries = compare_media(run.reduced_result, run.full_result, bounds);
    } catch (const std::exception& error) {
        run.failure = error.what();
    }
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// the larger of the two, where a NaN on either side wins
double fold(double worst, double value)
{
    if (std::isnan(worst) || std::isnan(value))
        return nan;
    return std::max(worst, value);
}

void fold_into(double& figure, std::string& where, double value, const std::string& place)
{
    const double before = figure;
    figure = where.empty() ? (std::isfinite(value) ? value : nan) : fold(figure, value);
    const bool became_nan = std::isnan(figure) && !std::isnan(before);
    if (where.empty() || became_nan || figure > before)
        where = place;
}

}

std::vector<MediumEntry> compare_media(const fdm::Result& reduced, const fdm::Result& full, const Bounds& bounds)
{
    const int n = full.capacitance.size();
    for (const auto* result : {&reduced, &full})
        if (result->capacitance.size() != n || result->ground_error.size() != n
            || result->coupling_error.rows() != n || result->coupling_error.cols() != n)
            throw std::invalid_argument("compare_media: the two runs have results of different sizes");

    std::vector<MediumEntry> entries;
    auto add = [&](const std::string& label, bool coupling, double reduced_value, double full_value,
                   double reduced_estimate, double full_estimate) {
        MediumEntry entry;
        entry.label = label;
        entry.coupling = coupling;
        entry.reduced = reduced_value;
        entry.full = full_value;
        entry.reduced_estimate = reduced_estimate;
        entry.full_estimate = full_estimate;
        entry.error_pct = percent_error(reduced_value, full_value);
        const double limit_pct = (coupling ? bounds.coupling_pct : bounds.self_pct) / 5.0;
        entry.converged = within(reduced_estimate, reduced_value, limit_pct) && within(full_estimate, full_value, limit_pct);
        entries.push_back(entry);
    };

    for (int i = 0; i < n; ++i)
        add("C" + std::to_string(i), false, reduced.capacitance.ground(i), full.capacitance.ground(i),
            reduced.ground_error(i), full.ground_error(i));
    for (int i = 0; i < n; ++i)
        for (int j = i + 1; j < n; ++j)
            add("C" + std::to_string(i) + "," + std::to_string(j), true, reduced.capacitance.coupling(i, j),
                full.capacitance.coupling(i, j), reduced.coupling_error(i, j), full.coupling_error(i, j));
    return entries;
}

std::vector<LayerFigures> fold_layers(const std::vector<std::string>& metals, const std::vector<MediumRun>& runs)
{
    std::vector<LayerFigures> layers;
    for (const auto& metal : metals) {
        LayerFigures figures;
        figures.layer = metal;
        for (const auto& run : runs) {
            if (run.layer != metal)
                continue;
            if (!run.failure.empty()) {
                fold_into(figures.self_error_pct, figures.self_where, nan, run.reduced.name + " did not run");
                fold_into(figures.coupling_error_pct, figures.coupling_where, nan, run.reduced.name + " did not run");
                continue;
            }
            for (const auto& entry : run.entries) {
                double& figure = entry.coupling ? figures.coupling_error_pct : figures.self_error_pct;
                std::string& where = entry.coupling ? figures.coupling_where : figures.self_where;
                fold_into(figure, where, entry.error_pct, run.reduced.name + " " + entry.label);
            }
        }
        if (figures.self_where.empty()) {
            figures.self_error_pct = nan;
            figures.self_where = "no ground capacitance compared";
        }
        if (figures.coupling_where.empty()) {
            figures.coupling_error_pct = nan;
            figures.coupling_where = "no coupling capacitance compared";
        }
        layers.push_back(figures);
    }
    return layers;
}

StackBench run_stack_bench(const std::vector<geometry::Section>& sections, const kit::Stack& stack, int jobs,
                           const Bounds& bounds)
{
    StackBench bench;
    bench.runs.resize(sections.size());
    for (std::size_t i = 0; i < sections.size(); ++i)
        bench.runs[i].reduced = sections[i];

    const auto failures = geometry::for_each_index(bench.runs.size(), jobs,
                                                   [&](std::size_t i) { run_section(bench.runs[i], stack, bounds); });
    for (std::size_t i = 0; i < failures.size(); ++i)
        if (!failures[i].empty() && bench.runs[i].failure.empty())
            bench.runs[i].failure = failures[i];

    std::vector<std::string> metals;
    for (const auto* metal : stack.metals())
        metals.push_back(metal->name);

    for (const auto& run : bench.runs) {
        bench.seconds += run.seconds;
        if (!run.failure.empty()) {
            bench.failures.push_back(run.reduced.name + ": " + run.failure);
            continue;
        }
        if (std::find(metals.begin(), metals.end(), run.layer) == metals.end())
            bench.failures.push_back(run.reduced.name + ": layer " + run.layer + " is not a routing metal of the stack");
        for (const auto& entry : run.entries)
            if (!entry.converged)
                bench.failures.push_back(run.reduced.name + " " + entry.label
                                         + ": an FD estimate exceeds a fifth of the bound");
    }

    bench.layers = fold_layers(metals, bench.runs);
    for (const auto& layer : bench.layers) {
        if (!std::isfinite(layer.self_error_pct))
            bench.failures.push_back(figure_name(layer.layer, false) + " is not finite (" + layer.self_where + ")");
        if (!std::isfinite(layer.coupling_error_pct))
            bench.failures.push_back(figure_name(layer.layer, true) + " is not finite (" + layer.coupling_where + ")");
    }
    return bench;
}

std::string figure_name(const std::string& layer, bool coupling)
{
    std::string name;
    for (const char character : layer)
        name += static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return name + (coupling ? "_coupling_error_pct" : "_self_error_pct");
}

void write_stack_report(const StackBench& bench, const std::string& command_line, const std::filesystem::path& file)
{
    if (file.has_parent_path())
        std::filesystem::create_directories(file.parent_path());
    std::ofstream out(file);
    if (!out)
        throw std::runtime_error("cannot write " + file.string());

    out << "# stack\n\n";
    out << "Made by `" << command_line << "`. Finite differences on the reduced medium against finite differences "
        << "on every dielectric layer of the stack. Capacitance per unit length in aF/um, each value with its run's "
        << "own estimate.\n\n";
    out << "| metal | self_error_pct | where | coupling_error_pct | where |\n|---|---|---|---|---|\n";
    for (const auto& layer : bench.layers)
        out << "| " << layer.layer << " | " << number(layer.self_error_pct, 3) << " | " << layer.self_where << " | "
            << number(layer.coupling_error_pct, 3) << " | " << layer.coupling_where << " |\n";
    out << "\nBoth runs of every section took " << number(bench.seconds, 1) << " s, summed over threads.\n\n";

    if (!bench.failures.empty()) {
        out << "## Failures\n\n";
        for (const auto& failure : bench.failures)
            out << "- " << failure << "\n";
        out << "\n";
    }

    for (const auto& run : bench.runs) {
        out << "## " << run.reduced.name << "\n\n";
        if (!run.failure.empty()) {
            out << "Not run: " << run.failure << "\n\n";
            continue;
        }
        out << "Reduced medium: " << regions_text(run.reduced) << ". Full stack: " << run.full.medium.size()
            << " regions. Reduced run " << run.reduced_result.nodes << " nodes, " << run.reduced_result.mesh_levels
            << " mesh levels, " << run.reduced_result.box_steps << " box steps. Full run " << run.full_result.nodes
            << " nodes, " << run.full_result.mesh_levels << " mesh levels, " << run.full_result.box_steps
            << " box steps. Both " << number(run.seconds, 2) << " s.\n\n";
        out << "| trace | left um | width um | bottom um | thickness um |\n|---|---|---|---|---|\n";
        for (std::size_t i = 0; i < run.reduced.traces.size(); ++i) {
            const auto& trace = run.reduced.traces[i];
            out << "| " << i << " | " << number(trace.left_um, 3) << " | " << number(trace.width_um, 3) << " | "
                << number(trace.bottom_um, 3) << " | " << number(trace.thickness_um, 3) << " |\n";
        }
        out << "\n| value | reduced | estimate | full | estimate | difference % |\n|---|---|---|---|---|---|\n";
        for (const auto& entry : run.entries)
            out << "| " << entry.label << " | " << number(entry.reduced) << " | " << number(entry.reduced_estimate)
                << " | " << number(entry.full) << " | " << number(entry.full_estimate)
                << (entry.converged ? "" : " (unconverged)") << " | " << number(entry.error_pct, 3) << " |\n";
        out << "\n";
    }

    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + file.string());
}

}
