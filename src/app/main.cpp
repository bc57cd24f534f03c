#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <thread>
#include <unistd.h>

#include <CLI/CLI.hpp>

#include "app/cap2d.hpp"
#include "app/cap3d.hpp"
#include "app/cells.hpp"
#include "app/crossover_table.hpp"
#include "app/length_table.hpp"
#include "app/net_list.hpp"
#include "app/withheld.hpp"
#include "app/kit_tables.hpp"
#include "app/ladder_bench.hpp"
#include "app/net_bench.hpp"
#include "app/side_state_bench.hpp"
#include "app/sta_bench.hpp"
#include "app/reference_runs.hpp"
#include "formula/coupling_fit.hpp"
#include "formula/crossover_fit.hpp"
#include "formula/self_report.hpp"
#include "app/stack_bench.hpp"
#include "app/stack_report.hpp"
#include "characterise/characterise.hpp"
#include "geometry/generator.hpp"
#include "geometry/section.hpp"
#include "kit/itf.hpp"
#include "kit/lef.hpp"
#include "kit/magic.hpp"
#include "kit/netlist.hpp"
#include "liberty/library.hpp"
#include "liberty/writer.hpp"
#include "rc/net.hpp"
#include "spice/corner.hpp"
#include "timing/predict.hpp"
#include "writers/spef.hpp"

using namespace bnc;

namespace {

struct KitChoice {
    std::string kit{kit::default_kit};
    std::string itf;

    kit::Stack load() const
    {
        kit::check_kit(kit);
        return kit::read_itf(itf.empty() ? kit::itf_path(kit) : std::filesystem::path(itf));
    }
};

void add_kit_options(CLI::App* command, KitChoice& choice)
{
    command->add_option("--kit", choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    command->add_option("--itf", choice.itf, "ITF file in place of the kit's typical one");
}

std::string join(const std::vector<std::string>& words, const std::string& separator)
{
    std::string text;
    for (std::size_t i = 0; i < words.size(); ++i)
        text += (i ? separator : "") + words[i];
    return text;
}

// a full disk or closed pipe shows only when the stream is flushed
int finish_output()
{
    std::cout.flush();
    if (!std::cout) {
        std::cerr << "blocknetcap: error: cannot write the standard output\n";
        return 1;
    }
    return 0;
}

std::string figure(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

struct ThresholdOptions {
    spice::Thresholds values = app::kit_header_thresholds();
    double input_pct = values.input_rise_pct;
    double output_pct = values.output_rise_pct;
    double lower_pct = values.slew_lower_rise_pct;
    double upper_pct = values.slew_upper_rise_pct;

    spice::Thresholds thresholds() const
    {
        spice::Thresholds result{input_pct, input_pct, output_pct, output_pct,
                                 lower_pct, upper_pct, lower_pct, upper_pct, values.slew_derate};
        spice::check_thresholds(result);
        return result;
    }
};

void add_threshold_options(CLI::App* command, ThresholdOptions& options)
{
    command->add_option("--input-threshold-pct", options.input_pct, "related pin's delay threshold, rise and fall")
        ->capture_default_str();
    command->add_option("--output-threshold-pct", options.output_pct, "output's delay threshold, rise and fall")
        ->capture_default_str();
    command->add_option("--slew-lower-pct", options.lower_pct, "lower slew threshold")->capture_default_str();
    command->add_option("--slew-upper-pct", options.upper_pct, "upper slew threshold")->capture_default_str();
    command->add_option("--slew-derate", options.values.slew_derate, "slew derate of the library")->capture_default_str();
}

// writes the file in one step, so that a failed run leaves no partial result
void write_file(const std::string& file, const std::string& text)
{
    const std::string partial = file + "." + std::to_string(::getpid()) + ".partial";
    {
        std::ofstream out(partial);
        out << text;
        out.close();
        if (!out)
            throw std::runtime_error("cannot write " + partial);
    }
    std::error_code status;
    std::filesystem::rename(partial, file, status);
    if (status)
        throw std::runtime_error("cannot replace " + file + ": " + status.message());
}

std::string command_line(int argc, char** argv)
{
    std::vector<std::string> words{"blocknetcap"};
    for (int k = 1; k < argc; ++k)
        words.emplace_back(argv[k]);
    return join(words, " ");
}

std::filesystem::path session_folder(const std::string& chosen)
{
    if (!chosen.empty())
        return chosen;
    return std::filesystem::temp_directory_path() / ("blocknetcap-spice-" + std::to_string(::getpid()));
}

std::string exact(double value)
{
    std::ostringstream text;
    text.precision(17);
    text << value;
    return text.str();
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

}

int main(int argc, char** argv)
{
    CLI::App app{"BlockNetCap: reference capacitance of the wires on IHP SG13G2 sequential cell outputs"};
    app.require_subcommand(1);

    KitChoice kit_choice;
    const std::string default_sections = "tests/cases/sections_ci.toml";

    auto* stack = app.add_subcommand("stack", "print the metal stack read from the kit's ITF, the reduced medium "
                                              "per metal and the comparison with the kit's Magic area capacitance");
    add_kit_options(stack, kit_choice);
    std::string magic_file;
    stack->add_option("--magic", magic_file, "Magic extraction rules in place of the kit's");

    auto* sections = app.add_subcommand("sections", "generate a cross-section list");
    add_kit_options(sections, kit_choice);
    geometry::GeneratorOptions generator;
    std::string output;
    sections->add_option("--seed", generator.seed, "seed of the draw")->required();
    sections->add_option("--count", generator.count, "number of sections")->required();
    sections->add_option("--layers", generator.layers, "metals drawn from")->required()->delimiter(',');
    sections->add_option("--max-traces", generator.max_traces)->capture_default_str();
    sections->add_option("--medium", generator.medium, "medium written into every section")->capture_default_str();
    sections->add_option("--slanted-every", generator.slanted_every, "every n-th section gets slanted walls")
        ->capture_default_str();
    sections->add_option("--max-factor", generator.max_factor, "largest multiple of the minimum width and spacing")
        ->capture_default_str();
    sections->add_option("--output", output, "file to write")->required();

    auto* nets = app.add_subcommand("nets", "generate a net list of driver, wire and receiver");
    add_kit_options(nets, kit_choice);
    std::uint64_t net_seed = 0;
    int net_count = 0;
    std::string nets_output;
    nets->add_option("--seed", net_seed, "seed of the draw")->required();
    nets->add_option("--count", net_count, "number of nets")->required();
    nets->add_option("--output", nets_output, "file to write")->required();

    auto* withheld = app.add_subcommand("withheld", "generate the withheld points of the net bench");
    std::string withheld_kit{kit::default_kit};
    std::uint64_t withheld_seed = 0;
    int withheld_count = 0;
    std::string withheld_liberty;
    std::string withheld_tables;
    std::string withheld_output;
    std::string withheld_prefix = "point";
    double withheld_fixed_slew = 0.135;
    withheld->add_option("--kit", withheld_kit, "process kit under $PDK_ROOT")->capture_default_str();
    withheld->add_option("--seed", withheld_seed, "seed of the draw")->required();
    withheld->add_option("--count", withheld_count, "points drawn per corner and driver arc")->required();
    withheld->add_option("--liberty", withheld_liberty, "driver Liberty of the grids and the comments")->required();
    withheld->add_option("--tables", withheld_tables, "folder of the per-length tables")->required();
    withheld->add_option("--output", withheld_output, "file to write")->required();
    withheld->add_option("--prefix", withheld_prefix, "point names, before their numbers")->capture_default_str();
    withheld->add_option("--fixed-slew-ns", withheld_fixed_slew, "input slew of the two fixed points")
        ->capture_default_str();

    auto* cap2d = app.add_subcommand("cap2d", "moment method against the finite-difference reference");
    add_kit_options(cap2d, kit_choice);
    std::string sections_file = default_sections;
    std::string report = "build/cap2d/report.md";
    int jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    app::Bounds bounds;
    std::vector<std::string> cap2d_files{default_sections};
    cap2d->add_option("--sections", cap2d_files, "section lists, run in the order given")->capture_default_str();
    cap2d->add_option("--report", report)->capture_default_str();
    cap2d->add_option("--jobs", jobs, "sections solved at once")->check(CLI::PositiveNumber);

    auto* matrix = app.add_subcommand("matrix", "every ground and coupling capacitance of each section");
    add_kit_options(matrix, kit_choice);
    int per_side = 0;
    bool with_reference = false;
    matrix->add_option("--sections", sections_file)->capture_default_str();
    matrix->add_option("--per-side", per_side, "fixed subsections on every side, no refinement (0: converged)")
        ->check(CLI::NonNegativeNumber);
    matrix->add_flag("--reference", with_reference, "also run the finite-difference reference");

    auto* cap3d = app.add_subcommand("cap3d", "3D moment method against the unit cube, the 2D solver, two cross-overs and the 3D reference");
    add_kit_options(cap3d, kit_choice);

    auto* study = app.add_subcommand("crossover-study", "cross-overs of adjacent kit metals and of the thesis");
    add_kit_options(study, kit_choice);
    std::string study_output;
    study->add_option("--output", study_output, "CSV file to write")->required();

    auto* self_formulas = app.add_subcommand("self-formulas", "closed-form self capacitance against the moment method");
    add_kit_options(self_formulas, kit_choice);
    std::string self_output = "doc/self_formulas_report.md";
    self_formulas->add_option("--output", self_output, "Markdown report to write")->capture_default_str();
    self_formulas->add_option("--jobs", jobs, "sections solved at once")->check(CLI::PositiveNumber);

    auto* fit_points = app.add_subcommand("fit-points", "write the validation points of the coupling fits");
    add_kit_options(fit_points, kit_choice);
    std::string points_output = "tests/cases/fit_heldout_parallel.csv";
    fit_points->add_option("--output", points_output)->capture_default_str();

    auto* crossover_points = app.add_subcommand("crossover-points", "write the validation points of the cross-over fits");
    add_kit_options(crossover_points, kit_choice);
    std::string crossover_points_output = "tests/cases/fit_heldout_crossover.csv";
    crossover_points->add_option("--output", crossover_points_output)->capture_default_str();

    auto* crossover_table = app.add_subcommand("crossover-table",
                                               "solve the cross-overs of the fit's training grid and validation points");
    add_kit_options(crossover_table, kit_choice);
    std::string crossover_table_output = "tests/cases/crossover_fit_table.csv";
    crossover_table->add_option("--output", crossover_table_output)->capture_default_str();
    crossover_table->add_option("--jobs", jobs, "cross-overs solved at once")->check(CLI::PositiveNumber);
    mom::Options3d table_options;
    crossover_table->add_option("--max-panels", table_options.max_panels,
                                "panel cap of one solve; its matrix takes 16 bytes per panel squared")
        ->check(CLI::PositiveNumber)
        ->capture_default_str();

    auto* fit = app.add_subcommand("fit", "fit the coupling formulas of parallel lines and of the cross-over and report "
                                          "them on the validation points");
    add_kit_options(fit, kit_choice);
    std::string fit_output = "build/fit/fit_report.md";
    std::string svg_folder = "build/fit";
    fit->add_option("--report", fit_output)->capture_default_str();
    fit->add_option("--svg", svg_folder, "folder for the histograms")->capture_default_str();
    fit->add_option("--jobs", jobs, "sections solved at once")->check(CLI::PositiveNumber);

    auto* listing = app.add_subcommand("list", "capacitance of each section of a list by the moment method");
    add_kit_options(listing, kit_choice);
    listing->add_option("--sections", sections_file)->capture_default_str();

    auto* table = app.add_subcommand("table", "per-length resistance and capacitance tables of the metals");
    add_kit_options(table, kit_choice);
    std::vector<std::string> table_layers;
    std::vector<double> factors{1, 1.5, 2, 3, 5, 10};
    std::string table_folder = "tables";
    table->add_option("--layers", table_layers, "metals to tabulate (default: every routing metal)")->delimiter(',');
    table->add_option("--factors", factors, "widths and spacings as multiples of the kit's minimum")
        ->delimiter(',')
        ->capture_default_str();
    table->add_option("--output", table_folder, "folder for one CSV file per metal")->capture_default_str();
    table->add_option("--jobs", jobs, "sections solved at once")->check(CLI::PositiveNumber);
    bool routing_widths = false;
    std::string tech_lef;
    auto* routing_flag = table->add_flag("--routing-widths", routing_widths,
                                         "also tabulate each metal at the WIDTH of the technology LEF where it "
                                         "differs from the ITF's minimum");
    table->add_option("--tech-lef", tech_lef, "technology LEF in place of the kit's")->needs(routing_flag);

    auto* stack_bench = app.add_subcommand("stack-bench", "finite differences on the reduced medium against the "
                                                          "full stack, per metal");
    add_kit_options(stack_bench, kit_choice);
    std::string stack_sections = "tests/cases/stack_sections.toml";
    std::string stack_report = "build/stack/report.md";
    stack_bench->add_option("--sections", stack_sections)->capture_default_str();
    stack_bench->add_option("--report", stack_report)->capture_default_str();
    stack_bench->add_option("--jobs", jobs, "sections solved at once")->check(CLI::PositiveNumber);

    auto* cells = app.add_subcommand("cells", "sequential cells of the kit's Liberty, the timing arcs of their outputs "
                                              "and their subcircuits in the kit's SPICE netlist");
    cells->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::string corner{kit::default_corner};
    std::vector<std::string> cell_names;
    std::string liberty_file;
    std::string netlist_file;
    bool show_tables = false;
    cells->add_option("--corner", corner, "corner of the kit's standard-cell Liberty")->capture_default_str();
    cells->add_option("--cell", cell_names, "cell to list, each of which must be in both views (default: every "
                                            "cell with an ff or latch group)");
    cells->add_option("--liberty", liberty_file, "Liberty file in place of the kit's of the corner");
    cells->add_option("--netlist", netlist_file, "SPICE netlist in place of the kit's");
    cells->add_flag("--tables", show_tables, "also print the template and grid of each table of an arc");
    ThresholdOptions threshold_options;
    std::string run_folder;
    std::string study_file = spice::default_study_file().string();

    auto* timestep_study = app.add_subcommand("timestep-study", "halve the largest time step of the reference runs "
                                                                "until delay and slew settle, per cell and corner");
    add_kit_options(timestep_study, kit_choice);
    add_threshold_options(timestep_study, threshold_options);
    std::string timestep_output;
    timestep_study->add_option("--output", timestep_output, "CSV file to write")->required();
    timestep_study->add_option("--run-folder", run_folder, "ngspice run folder (default: a new one in the temporary folder)");

    auto* reference_points = app.add_subcommand("reference-points", "delay and slew of the points of a points file "
                                                                    "by libngspice, in one session");
    add_kit_options(reference_points, kit_choice);
    add_threshold_options(reference_points, threshold_options);
    std::string points_file;
    std::string reference_output;
    double step_ps = 0;
    reference_points->add_option("--points", points_file, "points file")->required();
    reference_points->add_option("--output", reference_output, "CSV file to write")->required();
    reference_points->add_option("--steps", study_file, "time-step study")->capture_default_str();
    reference_points->add_option("--step-ps", step_ps, "a fixed step in place of the study's")
        ->check(CLI::PositiveNumber);
    reference_points->add_option("--run-folder", run_folder, "ngspice run folder (default: a new one in the temporary folder)");
    std::string points_netlist;
    reference_points->add_option("--netlist", points_netlist, "netlist that holds the cells' subcircuits "
                                                              "(default: the kit's)");
    std::string cache_folder;
    reference_points->add_option("--cache", cache_folder, "folder of cached results, which this run reads and fills "
                                                          "(default: none)");

    auto* kit_tables = app.add_subcommand("kit-tables", "the kit's delay and transition tables of the CI arcs against "
                                                        "reference runs in libngspice at every grid point");
    kit_tables->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::vector<std::string> table_corners;
    std::string tables_report = "build/kit_tables/report.md";
    std::string tables_work = "build/kit_tables/work";
    int table_jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    kit_tables->add_option("--corner", table_corners, "corner of the kit's Liberty (default: $SIGNOFF_CORNER)");
    kit_tables->add_option("--jobs", table_jobs, "worker processes, one libngspice each")
        ->check(CLI::PositiveNumber)
        ->capture_default_str();
    kit_tables->add_option("--report", tables_report, "Markdown report of every point")->capture_default_str();
    kit_tables->add_option("--work", tables_work, "folder of the workers' points, values and run folders")
        ->capture_default_str();
    kit_tables->add_option("--cache", cache_folder, "folder of cached reference results (default: $BLOCKNETCAP_CACHE, "
                                                    "else the user's cache folder)");
    bool release_set = false;
    kit_tables->add_flag("--release", release_set, "every rising-edge arc of every sequential cell at every corner "
                                                   "the kit ships; what cannot run yet is listed, and fails the run");

    auto* characterise = app.add_subcommand("characterise", "the project's own Liberty of sequential cells at one "
                                                            "corner, from libngspice runs on the kit's netlist");
    characterise->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::vector<std::string> characterise_cells;
    std::string characterise_corner;
    std::string liberty_output;
    std::string characterise_work;
    std::vector<double> added_loads = {0.005, 0.012};
    std::vector<double> added_slews;
    int characterise_jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    characterise->add_option("--cells", characterise_cells, "cells, by the kit's names")->delimiter(',')->required();
    characterise->add_option("--corner", characterise_corner, "corner of the kit's Liberty")->required();
    characterise->add_option("--jobs", characterise_jobs, "worker processes, one libngspice each")
        ->check(CLI::PositiveNumber)
        ->capture_default_str();
    characterise->add_option("--output", liberty_output, "Liberty file to write")->required();
    characterise->add_option("--work", characterise_work, "folder of the workers' points, values and run folders "
                                                          "(default: beside the output)");
    characterise->add_option("--add-loads", added_loads, "loads in pF added to the kit's grid of every arc")
        ->delimiter(',')
        ->capture_default_str();
    characterise->add_option("--add-slews", added_slews, "input slews in ns added to the kit's grid of every arc")
        ->delimiter(',');
    characterise->add_option("--cache", cache_folder, "folder of cached reference results (default: $BLOCKNETCAP_CACHE, "
                                                      "else the user's cache folder)");

    auto* side_states = app.add_subcommand("side-states", "the own Liberty between grid points of the arcs with free "
                                                          "side pins, against libngspice runs of every side state");
    side_states->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::string side_points = "tests/cases/side_state_points.csv";
    std::string side_liberty_folder = "build/liberty";
    std::vector<std::string> side_corners;
    std::string side_report_file;
    std::string side_work;
    std::string side_cache;
    int side_jobs = 1;
    app::ClassBound side_bound;
    side_states->add_option("--points", side_points, "points file, one row per point with no side state")
        ->capture_default_str();
    side_states->add_option("--liberty-folder", side_liberty_folder, "folder of the own Liberty, blocknetcap_CORNER.lib")
        ->capture_default_str();
    side_states->add_option("--corner", side_corners, "corners whose points run (default: $SIGNOFF_CORNER)");
    side_states->add_option("--pct", side_bound.pct, "bound in percent of the reference")->required();
    side_states->add_option("--ps", side_bound.ps, "bound in ps, where larger")->required();
    side_states->add_option("--jobs", side_jobs, "worker processes, one libngspice each")
        ->check(CLI::PositiveNumber)
        ->capture_default_str();
    side_states->add_option("--report", side_report_file, "Markdown report of every point "
                                                          "(default: build/side_states/report_CORNERS.md)");
    side_states->add_option("--work", side_work, "folder of the workers' points, values and run folders (default: one "
                                                 "of this process under build/side_states, removed after a run)");
    side_states->add_option("--cache", side_cache, "folder of cached reference results (default: $BLOCKNETCAP_CACHE, "
                                                   "else the user's cache folder)");

    auto* sta = app.add_subcommand("sta", "OpenSTA's path delay on each withheld point's SPEF, with the kit's and the "
                                          "own Liberty, against ngspice on the same transistors and ladder");
    sta->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::vector<std::string> sta_points = {"tests/cases/nets_withheld.toml", "tests/cases/nets_withheld_second.toml"};
    std::string sta_liberty_folder = "build/liberty";
    std::string sta_tables = "tables";
    std::vector<std::string> sta_corners;
    std::string sta_report_file;
    std::string sta_work;
    int sta_jobs = 1;
    std::vector<std::string> sta_only;
    std::string sta_values;
    std::string sta_cache;
    std::string sta_scripts = "sta";
    sta->add_option("--points", sta_points, "files of withheld points")->capture_default_str();
    sta->add_option("--liberty-folder", sta_liberty_folder, "folder of the own Liberty, blocknetcap_CORNER.lib")
        ->capture_default_str();
    sta->add_option("--tables", sta_tables, "folder of the per-length tables")->capture_default_str();
    sta->add_option("--scripts", sta_scripts, "folder of path.tcl and sdf_read.tcl")->capture_default_str();
    sta->add_option("--corner", sta_corners, "corners whose points run (default: $SIGNOFF_CORNER)");
    sta->add_option("--jobs", sta_jobs, "worker processes of the ngspice runs, one libngspice each")->capture_default_str();
    sta->add_option("--report", sta_report_file, "Markdown report of every point (default: build/sta/report_CORNERS.md)");
    sta->add_option("--work", sta_work, "folder of the path designs, the OpenSTA runs and the workers (default: one "
                                        "of this process under build/sta, removed after a run without failures)");
    sta->add_option("--cache", sta_cache, "folder of cached reference results (default: $BLOCKNETCAP_CACHE, "
                                          "else the user's cache folder)");
    sta->add_option("--only", sta_only, "run only these points (a worker's share)")->delimiter(',');
    sta->add_option("--values", sta_values, "write the ngspice path timings of --only to this file (a worker's output)");
    sta->add_option("--run-folder", run_folder, "run folder of this process's libngspice");

    auto* net = app.add_subcommand("net", "wire-end predictions of the own and the kit class against libngspice "
                                          "runs of the driver cell driving the ladder, over the withheld points");
    net->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::vector<std::string> net_points = {"tests/cases/nets_withheld.toml", "tests/cases/nets_withheld_second.toml"};
    std::string net_liberty_folder = "build/liberty";
    std::string net_tables = "tables";
    std::vector<std::string> net_corners;
    std::string net_report_file;
    std::string net_work;
    int net_jobs = 1;
    std::vector<std::string> net_only;
    std::string net_values;
    std::string net_cache;
    std::vector<std::string> net_left_out;
    app::ClassBound own_bound;
    app::ClassBound kit_bound;
    net->add_option("--points", net_points, "files of withheld points")->capture_default_str();
    net->add_option("--liberty-folder", net_liberty_folder, "folder of the own Liberty, blocknetcap_CORNER.lib")
        ->capture_default_str();
    net->add_option("--tables", net_tables, "folder of the per-length tables")->capture_default_str();
    net->add_option("--corner", net_corners, "corners whose points run (default: $SIGNOFF_CORNER)");
    net->add_option("--own-pct", own_bound.pct, "own class bound in percent of the reference")->required();
    net->add_option("--own-ps", own_bound.ps, "own class bound in ps, where larger")->required();
    net->add_option("--kit-pct", kit_bound.pct, "kit class bound in percent of the reference")->required();
    net->add_option("--kit-ps", kit_bound.ps, "kit class bound in ps, where larger")->required();
    net->add_option("--jobs", net_jobs, "worker processes, one libngspice each")->capture_default_str();
    net->add_option("--report", net_report_file, "Markdown report of every point (default: build/net/report_CORNERS.md)");
    net->add_option("--work", net_work, "folder of the workers' values and run folders (default: one of this "
                                        "process under build/net, removed after a run without failures)");
    net->add_option("--cache", net_cache, "folder of cached reference results (default: $BLOCKNETCAP_CACHE, "
                                          "else the user's cache folder)");
    net->add_option("--leave-out", net_left_out, "CLASS:CELL/RELATED/OUTPUT/CORNER whose predictions miss the class "
                                                "bound, left out of the class's figures and listed with its own");
    net->add_option("--only", net_only, "run only these points (a worker's share)")->delimiter(',');
    net->add_option("--values", net_values, "write the reference timings of --only to this file (a worker's output)");
    net->add_option("--run-folder", run_folder, "run folder of this process's libngspice");

    auto* ladder = app.add_subcommand("ladder", "ladders and pi models of a net list played back in libngspice "
                                                "against their closed-form responses");
    ladder->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::string ladder_nets = "tests/cases/nets_ci.toml";
    std::string ladder_liberty = "liberty/blocknetcap_typ_1p20V_25C.lib";
    std::string ladder_tables = "tables";
    std::string ladder_report = "build/ladder/report.md";
    std::string ladder_work;
    int ladder_jobs = 1;
    std::vector<std::string> ladder_only;
    std::string ladder_values;
    ladder->add_option("--nets", ladder_nets, "net list")->capture_default_str();
    ladder->add_option("--liberty", ladder_liberty, "Liberty of the drivers and receivers")->capture_default_str();
    ladder->add_option("--tables", ladder_tables, "folder of the per-length tables")->capture_default_str();
    ladder->add_option("--jobs", ladder_jobs, "worker processes, one libngspice each")
        ->check(CLI::PositiveNumber)
        ->capture_default_str();
    ladder->add_option("--report", ladder_report, "Markdown report of every net")->capture_default_str();
    ladder->add_option("--work", ladder_work, "folder of the workers' values and run folders (default: one of this "
                                              "process under build/ladder, removed after a run without failures)");
    ladder->add_option("--only", ladder_only, "run only these nets (a worker's share)")->delimiter(',');
    ladder->add_option("--values", ladder_values, "write the outcomes of the nets to this CSV file and no report "
                                                  "(a worker's output)");
    ladder->add_option("--run-folder", run_folder, "ngspice run folder (default: a new one in the temporary folder)");

    auto* spef = app.add_subcommand("spef", "one SPEF file per net of a net list or per withheld point, with the "
                                            "ladder that the ladder bench or the net bench builds");
    spef->add_option("--kit", kit_choice.kit, "process kit under $PDK_ROOT")->capture_default_str();
    std::string spef_nets;
    std::string spef_points;
    std::string spef_output;
    std::string spef_tables = "tables";
    std::string spef_liberty_folder = "build/liberty";
    std::string spef_corner{kit::default_corner};
    auto* spef_nets_option = spef->add_option("--nets", spef_nets, "[[net]] list, or [[point]] list told by its tables");
    auto* spef_points_option = spef->add_option("--points", spef_points, "[[point]] list of withheld points");
    spef_nets_option->excludes(spef_points_option);
    spef->add_option("--output", spef_output, "folder for NET.spef")->required();
    spef->add_option("--tables", spef_tables, "folder of the per-length tables")->capture_default_str();
    spef->add_option("--liberty-folder", spef_liberty_folder, "folder of the own Liberty, blocknetcap_CORNER.lib")
        ->capture_default_str();
    auto* spef_corner_option =
        spef->add_option("--corner", spef_corner, "corner of a [[net]] list; a point takes its own")->capture_default_str();

    auto* reference_speed = app.add_subcommand("reference-speed", "time per point with the deck loaded once, "
                                                                  "loaded afresh and in a fresh process");
    add_kit_options(reference_speed, kit_choice);
    std::string speed_points = "tests/cases/reference_speed_points.csv";
    reference_speed->add_option("--points", speed_points, "points file")->capture_default_str();
    reference_speed->add_option("--steps", study_file, "time-step study")->capture_default_str();
    reference_speed->add_option("--step-ps", step_ps, "a fixed step in place of the study's")->check(CLI::PositiveNumber);
    reference_speed->add_option("--run-folder", run_folder, "ngspice run folder (default: a new one in the temporary folder)");

    CLI11_PARSE(app, argc, argv);

    try {
        if (cells->parsed()) {
            kit::check_kit(kit_choice.kit);
            const auto liberty_path = liberty_file.empty() ? kit::stdcell_liberty_path(kit_choice.kit, corner)
                                                           : std::filesystem::path(liberty_file);
            const auto netlist_path = netlist_file.empty() ? kit::stdcell_netlist_path(kit_choice.kit)
                                                           : std::filesystem::path(netlist_file);
            const auto start = std::chrono::steady_clock::now();
            const auto library = liberty::read_liberty_file(liberty_path);
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            const auto netlist = kit::read_subcircuits(netlist_path);
            const auto cell_listing = app::list_cells(library, netlist, cell_names);

            std::cout << "liberty: " << liberty_path.string() << "\n";
            std::cout << "netlist: " << netlist_path.string() << "\n";
            std::cout << app::cell_listing_text(cell_listing, show_tables);
            std::cerr << "read " << liberty_path.filename().string() << " (" << library.cells.size() << " cells) in "
                      << figure(seconds) << " s\n";
            for (const auto& failure : cell_listing.failures)
                std::cerr << "blocknetcap: cells: " << failure << "\n";
            return finish_output() == 0 && cell_listing.failures.empty() ? 0 : 1;
        }

        if (timestep_study->parsed()) {
            kit::check_kit(kit_choice.kit);
            const auto thresholds = threshold_options.thresholds();
            spice::Session session({session_folder(run_folder), kit_choice.kit});
            const auto options = app::study_options();
            std::vector<spice::StudyRecord> records;
            bool settled = true;
            for (const auto& one : app::study_cases()) {
                const auto start = std::chrono::steady_clock::now();
                const auto result = spice::cell_step_study(session, kit_choice.kit, one, thresholds, options,
                                                           spice::default_arc_template());
                records.push_back({one, result});
                const double step = result.levels[result.chosen].step_seconds;
                std::cerr << one.cell << " at " << one.corner << ": " << figure(step * 1e12) << " ps after "
                          << result.levels.size() - 1 << " halvings, " << figure(seconds_since(start)) << " s\n";
                const std::string name = one.cell + "_" + one.corner;
                std::cout << name << "_step_ps = " << figure(step * 1e12) << "\n";

                // the window of the slowest point must hold its output's whole edge at the chosen step
                for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
                    spice::ArcBench bench(session, {kit_choice.kit, one.cell, {one.related_pin, one.output, edge},
                                                    one.corner, thresholds, step},
                                          spice::default_arc_template());
                    try {
                        const auto run = bench.run(app::largest_point());
                        const std::string prefix = name + "_largest_" + spice::edge_name(edge);
                        std::cout << prefix << "_delay_ns = " << figure(run.timing.delay * 1e9) << "\n";
                        std::cout << prefix << "_transition_ns = " << figure(run.timing.slew * 1e9) << "\n";
                        std::cout << prefix << "_window_ns = " << figure(run.schedule.stop * 1e9) << "\n";
                    } catch (const spice::Error& error) {
                        std::cerr << "blocknetcap: timestep-study: " << error.what() << "\n";
                        settled = false;
                    }
                }
            }
            write_file(timestep_output, spice::study_csv(records, command_line(argc, argv)));
            if (run_folder.empty())
                std::filesystem::remove_all(session.run_folder());
            return finish_output() == 0 && settled ? 0 : 1;
        }

        if (reference_points->parsed()) {
            kit::check_kit(kit_choice.kit);
            const auto thresholds = threshold_options.thresholds();
            const auto rows = app::read_reference_points(points_file);
            spice::Session session({session_folder(run_folder), kit_choice.kit});
            std::optional<spice::ReferenceCache> cache;
            if (!cache_folder.empty())
                cache.emplace(cache_folder);
            int hits = 0;
            const auto values = app::run_reference_points(session, kit_choice.kit, rows, thresholds, study_file,
                                                          spice::default_arc_template(), step_ps,
                                                          cache ? &*cache : nullptr, &hits, points_netlist);
            write_file(reference_output, app::reference_points_csv(values, command_line(argc, argv)));
            if (cache)
                std::cerr << hits << " of " << values.size() << " points from the cache in " << cache_folder << "\n";
            if (run_folder.empty())
                std::filesystem::remove_all(session.run_folder());
            return finish_output();
        }

        if (kit_tables->parsed()) {
            kit::check_kit(kit_choice.kit);
            if (release_set && !table_corners.empty())
                throw std::runtime_error("kit-tables: --release takes every corner, so it takes no --corner");
            if (release_set)
                for (const auto& shipped : kit::stdcell_corners)
                    table_corners.emplace_back(shipped);
            if (table_corners.empty()) {
                const char* signoff_corner = std::getenv("SIGNOFF_CORNER");
                if (signoff_corner == nullptr || *signoff_corner == '\0')
                    throw std::runtime_error("kit-tables: give --corner, or run it under signoff, which sets SIGNOFF_CORNER");
                table_corners.push_back(signoff_corner);
            }
            const std::filesystem::path cache_path =
                cache_folder.empty() ? spice::ReferenceCache::default_folder() : std::filesystem::path(cache_folder);
            spice::ReferenceCache cache(cache_path);
            const auto program = std::filesystem::canonical("/proc/self/exe");
            const auto start = std::chrono::steady_clock::now();

            std::vector<std::pair<std::string, std::vector<app::TablePoint>>> compared;
            std::vector<std::string> not_run;
            std::vector<app::TablePoint> all;
            int points = 0;
            int hits = 0;
            for (const auto& table_corner : table_corners) {
                const auto library = liberty::read_liberty_file(kit::stdcell_liberty_path(kit_choice.kit, table_corner));
                const auto thresholds = app::header_thresholds(library);
                std::vector<app::ReferenceRow> rows;
                const auto arcs = release_set ? app::sequential_arcs(library) : app::ci_table_arcs();
                for (const auto& arc : arcs) {
                    const std::string why = app::why_not_runnable(arc, table_corner, spice::default_study_file());
                    if (!why.empty()) {
                        not_run.push_back(table_corner + ": " + arc.cell + " " + arc.related_pin + " to " + arc.output
                                          + " (" + why + ")");
                        continue;
                    }
                    const auto arc_rows = app::table_rows(library, arc, table_corner);
                    rows.insert(rows.end(), arc_rows.begin(), arc_rows.end());
                }
                if (rows.empty())
                    continue;
                int corner_hits = 0;
                const auto values = app::run_in_workers(program, kit_choice.kit, rows, thresholds, table_jobs,
                                                        cache.folder(), std::filesystem::path(tables_work) / table_corner,
                                                        &corner_hits);
                auto corner_points = app::compare_tables(library, values);
                all.insert(all.end(), corner_points.begin(), corner_points.end());
                compared.emplace_back(table_corner, std::move(corner_points));
                points += static_cast<int>(rows.size());
                hits += corner_hits;
            }
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

            std::string command = "blocknetcap kit-tables";
            if (!release_set)
                for (const auto& table_corner : table_corners)
                    command += " --corner " + table_corner;
            if (std::filesystem::path(tables_report).has_parent_path())
                std::filesystem::create_directories(std::filesystem::path(tables_report).parent_path());
            if (release_set)
                command += " --release";
            write_file(tables_report, app::kit_tables_report(compared, command, not_run));

            const auto summary = app::summarise(all);
            std::cout << "median_error_pct = " << figure(summary.median_pct) << "\n";
            std::cout << "worst_error_pct = " << figure(summary.worst_pct) << "\n";
            for (const auto& arc : app::ci_table_arcs()) {
                std::vector<app::TablePoint> of_arc;
                for (const auto& point : all)
                    if (point.reference.row.cell == arc.cell && point.reference.row.arc.related_pin == arc.related_pin
                        && point.reference.row.arc.output == arc.output)
                        of_arc.push_back(point);
                if (of_arc.empty())
                    continue;
                const auto arc_summary = app::summarise(of_arc);
                std::string name = arc.cell + "_" + arc.related_pin + "_" + arc.output;
                std::transform(name.begin(), name.end(), name.begin(),
                               [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
                std::cout << name << "_median_error_pct = " << figure(arc_summary.median_pct) << "\n";
                std::cout << name << "_worst_error_pct = " << figure(arc_summary.worst_pct) << "\n";
            }
            std::cout << "points = " << points << "\n";
            std::cout << "cache_hits = " << hits << "\n";
            std::cout << "seconds = " << figure(seconds) << "\n";
            std::cerr << "worst point: " << summary.worst_where << "\n";
            for (const auto& one : not_run)
                std::cerr << "blocknetcap: kit-tables: not run: " << one << "\n";
            return finish_output() == 0 && not_run.empty() ? 0 : 1;
        }

        if (characterise->parsed()) {
            kit::check_kit(kit_choice.kit);
            characterise::Options options;
            options.kit = kit_choice.kit;
            options.cells = characterise_cells;
            options.corner = characterise_corner;
            options.jobs = characterise_jobs;
            options.program = std::filesystem::canonical("/proc/self/exe");
            options.cache_folder =
                cache_folder.empty() ? spice::ReferenceCache::default_folder() : std::filesystem::path(cache_folder);
            const std::filesystem::path output_path(liberty_output);
            options.work_folder = characterise_work.empty()
                                      ? output_path.parent_path() / ("work_" + characterise_corner)
                                      : std::filesystem::path(characterise_work);
            options.study_file = study_file;
            options.added_loads_pf = added_loads;
            options.added_slews_ns = added_slews;
            std::string command = "blocknetcap characterise --cells ";
            for (std::size_t index = 0; index < characterise_cells.size(); ++index)
                command += (index == 0 ? "" : ",") + characterise_cells[index];
            command += " --corner " + characterise_corner + " --output " + liberty_output;
            options.command_line = command;

            const auto start = std::chrono::steady_clock::now();
            const auto outcome = characterise::characterise(
                options, [](const std::string& line) { std::cerr << "characterise: " << line << std::endl; });
            for (const auto& failure : outcome.failed)
                std::cerr << "blocknetcap: characterise: " << failure << "\n";
            if (!outcome.library.cells.empty()) {
                if (output_path.has_parent_path())
                    std::filesystem::create_directories(output_path.parent_path());
                write_file(liberty_output, liberty::write_liberty(outcome.library));
            }
            std::cerr << "characterise: " << outcome.library.cells.size() << " of " << characterise_cells.size()
                      << " cells written to " << liberty_output << " in "
                      << figure(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count())
                      << " s\n";
            return finish_output() == 0 && outcome.failed.empty() ? 0 : 1;
        }

        if (side_states->parsed()) {
            kit::check_kit(kit_choice.kit);
            side_corners = app::corners_or_signoff(side_corners, "side-states");
            for (const auto& one : side_corners)
                spice::corner(one);
            const auto rows = app::side_state_rows(app::read_reference_points(side_points), side_corners);
            const std::filesystem::path cache_path =
                side_cache.empty() ? spice::ReferenceCache::default_folder() : std::filesystem::path(side_cache);
            spice::ReferenceCache cache(cache_path);
            const auto program = std::filesystem::canonical("/proc/self/exe");

            std::string corners_label;
            for (const auto& one : side_corners)
                corners_label += (corners_label.empty() ? "" : "_") + one;
            // signoff runs the bench at each corner at once, so each run takes a folder of its own
            const bool own_folder = side_work.empty();
            const std::filesystem::path work =
                own_folder ? std::filesystem::path("build/side_states")
                                 / ("work_" + corners_label + "_" + std::to_string(::getpid()))
                           : std::filesystem::path(side_work);

            const auto start = std::chrono::steady_clock::now();
            std::vector<app::SideStatePoint> points;
            int runs = 0;
            int hits = 0;
            for (const auto& side_corner : side_corners) {
                const auto library = app::own_liberty(side_liberty_folder, side_corner);
                std::vector<app::ReferenceRow> corner_rows;
                for (const auto& row : rows)
                    if (row.corner == side_corner)
                        corner_rows.push_back(row);
                int corner_hits = 0;
                const auto values = app::run_in_workers(program, kit_choice.kit, corner_rows,
                                                        app::header_thresholds(library), side_jobs, cache.folder(),
                                                        work / side_corner, &corner_hits);
                const auto compared = app::compare_side_states(library, corner_rows, values, side_bound);
                points.insert(points.end(), compared.begin(), compared.end());
                runs += static_cast<int>(corner_rows.size());
                hits += corner_hits;
            }
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            if (own_folder)
                std::filesystem::remove_all(work);

            const auto summary = app::summarise_side_states(points);
            std::cout << "worst_ratio = " << figure(summary.worst_ratio) << "\n";
            std::cout << "worst_delay_ratio = " << figure(summary.worst_delay_ratio) << "\n";
            std::cout << "worst_transition_ratio = " << figure(summary.worst_transition_ratio) << "\n";
            std::cout << "misses = " << summary.misses << "\n";
            std::cout << "points = " << summary.points << "\n";
            std::cout << "runs = " << runs << "\n";
            std::cout << "cache_hits = " << hits << "\n";
            std::cout << "seconds = " << figure(seconds) << "\n";
            std::cerr << "side-states: worst at " << summary.worst_where << "\n";

            const std::filesystem::path report_path =
                side_report_file.empty() ? std::filesystem::path("build/side_states") / ("report_" + corners_label + ".md")
                                         : std::filesystem::path(side_report_file);
            if (report_path.has_parent_path())
                std::filesystem::create_directories(report_path.parent_path());
            std::string command = "blocknetcap side-states --points " + side_points + " --liberty-folder "
                                  + side_liberty_folder + " --pct " + figure(side_bound.pct)
                                  + " --ps " + figure(side_bound.ps);
            for (const auto& one : side_corners)
                command += " --corner " + one;
            write_file(report_path.string(), app::side_state_report(points, side_bound, command));
            return finish_output();
        }

        if (sta->parsed()) {
            kit::check_kit(kit_choice.kit);
            sta_corners = app::corners_or_signoff(sta_corners, "sta");
            const std::vector<app::WithheldPoint> chosen = app::select_points(sta_points, sta_only, sta_corners, "sta");
            const std::filesystem::path cache_path =
                sta_cache.empty() ? spice::ReferenceCache::default_folder() : std::filesystem::path(sta_cache);
            spice::ReferenceCache cache(cache_path);

            std::vector<std::string> failures;
            if (!sta_values.empty()) {
                spice::Session session({session_folder(run_folder), kit_choice.kit});
                const auto timings = app::run_path_share(session, kit_choice.kit, chosen, sta_liberty_folder, sta_tables,
                                                         &cache, failures);
                for (const auto& failure : failures)
                    std::cerr << "blocknetcap: sta: " << failure << "\n";
                if (!timings.empty())
                    write_file(sta_values, app::reference_timings_csv(timings));
                if (run_folder.empty())
                    std::filesystem::remove_all(session.run_folder());
                return failures.empty() ? 0 : 1;
            }

            // the path designs first, so that a point that cannot be written fails before any run
            const bool own_folder = sta_work.empty();
            const std::filesystem::path work =
                own_folder ? std::filesystem::path("build/sta") / ("work_" + std::to_string(::getpid()))
                           : std::filesystem::path(sta_work);
            if (own_folder)
                std::filesystem::remove_all(work);
            else if (std::filesystem::exists(work) && !std::filesystem::is_empty(work))
                throw std::runtime_error("sta: the work folder " + work.string()
                                         + " is not empty, and the bench writes its path designs there");
            std::map<std::string, app::CornerLibraries> libraries;
            std::map<std::string, rc::Ladder> ladders;
            for (const auto& point : chosen) {
                if (libraries.count(point.corner) == 0)
                    libraries.emplace(point.corner, app::corner_libraries(kit_choice.kit, point.corner, sta_liberty_folder));
                const rc::Ladder ladder = app::path_ladder(point, libraries.at(point.corner), sta_tables, kit_choice.kit);
                ladders[point.net.name] = ladder;
                const auto folder = work / "paths" / point.net.name;
                std::filesystem::create_directories(folder);
                write_file((folder / (point.net.name + ".spef")).string(),
                           writers::spef(point.net.name, {app::path_spef_net(point.net, ladder)}));
            }

            // ngspice in workers beside OpenSTA in this process
            std::vector<std::string> arguments{"--liberty-folder", sta_liberty_folder, "--tables", sta_tables,
                                               "--kit", kit_choice.kit, "--cache", cache_path.string()};
            for (const auto& corner : sta_corners) {
                arguments.push_back("--corner");
                arguments.push_back(corner);
            }
            for (const auto& file : sta_points) {
                arguments.push_back("--points");
                arguments.push_back(file);
            }
            std::vector<app::ReferenceTiming> timings;
            std::string worker_failure;
            std::thread workers([&] {
                try {
                    timings = app::run_net_workers(std::filesystem::canonical("/proc/self/exe"), chosen, arguments,
                                                   sta_jobs, work / "workers", failures, "sta");
                } catch (const std::exception& error) {
                    worker_failure = error.what();
                }
            });

            std::vector<app::StaEdgeOutcome> outcomes;
            std::vector<std::string> sdf_lines;
            double sdf_rise = 0;
            double sdf_fall = 0;
            double sta_seconds = 0;
            std::string sta_failure;
            try {
                std::map<std::string, const app::WithheldPoint*> longest;
                for (const auto& point : chosen) {
                    const rc::Ladder& ladder = ladders.at(point.net.name);
                    const auto*& best = longest[point.corner];
                    if (best == nullptr
                        || ladder.r_ohm * ladder.c_f > ladders.at(best->net.name).r_ohm * ladders.at(best->net.name).c_f)
                        best = &point;
                }
                for (const auto& point : chosen) {
                    const auto folder = work / "paths" / point.net.name;
                    const app::CornerLibraries& corner = libraries.at(point.corner);
                    app::StaPathTiming classes[2];
                    const std::filesystem::path liberty_files[2] = {corner.own.source, corner.kit.source};
                    for (int which = 0; which < 2; ++which) {
                        app::StaPathRun run;
                        run.liberty = {liberty_files[which]};
                        run.spef = folder / (point.net.name + ".spef");
                        run.folder = folder / (which == 0 ? "own" : "kit");
                        run.scripts = sta_scripts;
                        const auto start = std::chrono::steady_clock::now();
                        classes[which] = app::run_sta_path(point, run);
                        sta_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                        app::read_back_sdf(point, run, classes[which].sdf);
                    }
                    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
                        const bool rise = edge == spice::Edge::rise;
                        app::StaEdgeOutcome outcome;
                        outcome.point = point.net.name;
                        outcome.corner = point.corner;
                        outcome.cell = point.net.driver_cell;
                        outcome.length_um = point.net.wire.length_um;
                        outcome.edge = edge;
                        outcome.own_s = rise ? classes[0].rise.arrival_s : classes[0].fall.arrival_s;
                        outcome.kit_s = rise ? classes[1].rise.arrival_s : classes[1].fall.arrival_s;
                        outcomes.push_back(outcome);
                    }

                    // the SDF check on the corner's net of the largest wire R times C, own class
                    if (longest.at(point.corner) == &point) {
                        std::ifstream in(classes[0].sdf);
                        std::stringstream text;
                        text << in.rdbuf();
                        const auto interconnect = app::sdf_interconnect(text.str(), "launch/Q", "capture/D",
                                                                        classes[0].sdf.string());
                        const rc::Ladder& ladder = ladders.at(point.net.name);
                        for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
                            const auto predicted = timing::predict_wire_end(
                                app::driver_arc(corner.own, point), timing::table_units(corner.own), edge,
                                point.input_slew_ns * 1e-9, ladder, corner.own.thresholds(), spice::corner(point.corner).volts);
                            const double sdf_s = edge == spice::Edge::rise ? interconnect.rise_s : interconnect.fall_s;
                            const double ratio = app::sdf_wire_ratio(sdf_s, predicted.wire_delay_s);
                            double& kept = edge == spice::Edge::rise ? sdf_rise : sdf_fall;
                            kept = kept == 0 ? ratio : app::farther_from_one(kept, ratio);
                            sdf_lines.push_back("SDF check at " + point.corner + ", " + point.net.name + " ("
                                                + figure(point.net.wire.length_um) + " um of " + point.net.wire.layer + ", "
                                                + spice::edge_name(edge) + "): OpenSTA's interconnect delay "
                                                + figure(sdf_s * 1e12) + " ps against the net part's wire delay "
                                                + figure(predicted.wire_delay_s * 1e12) + " ps, a ratio of "
                                                + figure(ratio) + ".");
                        }
                    }
                }
            } catch (const std::exception& error) {
                sta_failure = error.what();
            }
            workers.join();
            if (!worker_failure.empty())
                failures.push_back(worker_failure);
            for (const auto& failure : failures)
                std::cerr << "blocknetcap: sta: " << failure << "\n";
            if (!sta_failure.empty())
                std::cerr << "blocknetcap: sta: " << sta_failure << "\n";
            if (!failures.empty() || !sta_failure.empty())
                return 1;

            double ngspice_seconds = 0;
            int ngspice_runs = 0;
            for (auto& outcome : outcomes) {
                const app::ReferenceTiming* match = nullptr;
                for (const auto& timing : timings)
                    if (timing.point == outcome.point && timing.edge == outcome.edge) {
                        if (match != nullptr)
                            throw std::runtime_error("sta: two ngspice timings of " + outcome.point);
                        match = &timing;
                    }
                if (match == nullptr)
                    throw std::runtime_error("sta: no ngspice timing of " + outcome.point + " " + spice::edge_name(outcome.edge));
                outcome.ngspice_s = match->delay_s;
                outcome.ngspice_seconds = match->seconds;
                outcome.cached = match->cached;
                if (!match->cached) {
                    ngspice_seconds += match->seconds;
                    ++ngspice_runs;
                }
            }

            const auto shipped = app::path_figures(outcomes, false);
            const auto own = app::path_figures(outcomes, true);
            std::cout << "path_error_pct = " << figure(shipped.worst_pct) << "\n";
            std::cout << "path_error_own_pct = " << figure(own.worst_pct) << "\n";
            std::cout << "path_median_error_pct = " << figure(shipped.median_pct) << "\n";
            std::cout << "path_median_error_own_pct = " << figure(own.median_pct) << "\n";
            std::cout << "sdf_wire_ratio_rise = " << figure(sdf_rise) << "\n";
            std::cout << "sdf_wire_ratio_fall = " << figure(sdf_fall) << "\n";
            for (const auto& one : outcomes) {
                const std::string stem = one.point + "_" + spice::edge_name(one.edge);
                std::cout << stem << "_ngspice_ps = " << figure(one.ngspice_s * 1e12) << "\n";
                std::cout << stem << "_own_ps = " << figure(one.own_s * 1e12) << "\n";
                std::cout << stem << "_kit_ps = " << figure(one.kit_s * 1e12) << "\n";
            }
            std::cout << "sta_seconds = " << figure(sta_seconds) << "\n";
            if (ngspice_runs > 0) {
                std::cout << "ngspice_seconds = " << figure(ngspice_seconds) << "\n";
                std::cout << "ngspice_to_sta_time_ratio = " << figure(ngspice_seconds / sta_seconds) << "\n";
            }
            std::cerr << "sta: kit class worst at " << shipped.worst_where << ", own class worst at " << own.worst_where << "\n";

            std::string corners_label;
            for (const auto& one : sta_corners)
                corners_label += (corners_label.empty() ? "" : "_") + one;
            const std::filesystem::path report_path =
                sta_report_file.empty() ? std::filesystem::path("build/sta") / ("report_" + corners_label + ".md")
                                        : std::filesystem::path(sta_report_file);
            if (report_path.has_parent_path())
                std::filesystem::create_directories(report_path.parent_path());
            write_file(report_path.string(), app::sta_report(outcomes, sdf_lines, sta_seconds, ngspice_seconds,
                                                             ngspice_runs, command_line(argc, argv)));
            if (own_folder)
                std::filesystem::remove_all(work);
            return finish_output();
        }

        if (net->parsed()) {
            kit::check_kit(kit_choice.kit);
            net_corners = app::corners_or_signoff(net_corners, "net");
            std::vector<app::LeftOut> left_out;
            for (const auto& text : net_left_out)
                left_out.push_back(app::parse_left_out(text));
            const std::vector<app::WithheldPoint> chosen = app::select_points(net_points, net_only, net_corners, "net");
            const std::filesystem::path cache_path =
                net_cache.empty() ? spice::ReferenceCache::default_folder() : std::filesystem::path(net_cache);
            spice::ReferenceCache cache(cache_path);

            std::vector<std::string> failures;
            std::vector<app::ReferenceTiming> timings;
            if (!net_values.empty()) {
                spice::Session session({session_folder(run_folder), kit_choice.kit});
                timings = app::run_reference_share(session, kit_choice.kit, chosen, net_liberty_folder, net_tables, &cache,
                                                   failures);
                for (const auto& failure : failures)
                    std::cerr << "blocknetcap: net: " << failure << "\n";
                if (!timings.empty())
                    write_file(net_values, app::reference_timings_csv(timings));
                if (run_folder.empty())
                    std::filesystem::remove_all(session.run_folder());
                return failures.empty() ? 0 : 1;
            }

            // predictions first, so that a point that cannot be predicted fails before any run
            std::map<std::string, app::CornerLibraries> libraries;
            std::vector<app::NetPointOutcome> outcomes;
            for (const auto& point : chosen)
                for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
                    if (libraries.count(point.corner) == 0)
                        libraries.emplace(point.corner,
                                          app::corner_libraries(kit_choice.kit, point.corner, net_liberty_folder));
                    outcomes.push_back(app::predict_point(point, edge, libraries.at(point.corner), net_tables,
                                                          kit_choice.kit));
                }

            std::vector<std::string> arguments{"--liberty-folder", net_liberty_folder,
                                                     "--tables", net_tables, "--kit", kit_choice.kit,
                                                     "--cache", cache_path.string(), "--corner", net_corners.front(),
                                                     "--own-pct", figure(own_bound.pct), "--own-ps", figure(own_bound.ps),
                                                     "--kit-pct", figure(kit_bound.pct), "--kit-ps", figure(kit_bound.ps)};
            for (const auto& file : net_points) {
                arguments.push_back("--points");
                arguments.push_back(file);
            }
            // signoff runs the bench at each corner at once, so each run takes a folder of its own
            const bool own_folder = net_work.empty();
            const std::filesystem::path work =
                own_folder ? std::filesystem::path("build/net") / ("work_" + std::to_string(::getpid()))
                           : std::filesystem::path(net_work);
            const auto start = std::chrono::steady_clock::now();
            timings = app::run_net_workers(std::filesystem::canonical("/proc/self/exe"), chosen, arguments, net_jobs,
                                           work, failures);
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            for (const auto& failure : failures)
                std::cerr << "blocknetcap: net: " << failure << "\n";
            if (!failures.empty())
                return 1;
            if (own_folder)
                std::filesystem::remove_all(work);
            app::attach_references(outcomes, timings);

            const auto own = app::class_figures(app::judged(outcomes, app::PredictionClass::own, left_out),
                                                app::PredictionClass::own, own_bound);
            const auto shipped = app::class_figures(app::judged(outcomes, app::PredictionClass::kit, left_out),
                                                    app::PredictionClass::kit, kit_bound);
            const auto missed = app::left_out_figures(outcomes, left_out, net_corners, own_bound, kit_bound);
            std::cout << "own_worst_ratio = " << figure(own.worst_ratio) << "\n";
            std::cout << "kit_worst_ratio = " << figure(shipped.worst_ratio) << "\n";
            std::cout << "kit_median_error_pct = " << figure(shipped.median_pct) << "\n";
            for (const auto& [name, figures] : {std::pair<std::string, app::ClassFigures>{"own", own}, {"kit", shipped}}) {
                std::cout << name << "_median_error_pct = " << figure(figures.median_pct) << "\n";
                std::cout << name << "_worst_delay_error_pct = " << figure(figures.worst_delay_pct) << "\n";
                std::cout << name << "_worst_delay_error_ps = " << figure(figures.worst_delay_ps) << "\n";
                std::cout << name << "_worst_slew_error_pct = " << figure(figures.worst_slew_pct) << "\n";
                std::cout << name << "_worst_slew_error_ps = " << figure(figures.worst_slew_ps) << "\n";
                std::cout << name << "_median_delay_error_pct = " << figure(figures.median_delay_pct) << "\n";
                std::cout << name << "_median_delay_error_ps = " << figure(figures.median_delay_ps) << "\n";
                std::cout << name << "_median_slew_error_pct = " << figure(figures.median_slew_pct) << "\n";
            }
            std::cout << "points = " << outcomes.size() << "\n";
            std::cout << "own_points = " << own.points << "\n";
            std::cout << "kit_points = " << shipped.points << "\n";
            std::cout << "seconds = " << figure(seconds) << "\n";
            for (const auto& group : missed)
                std::cerr << "net: left out of the " << app::class_word(group.group.which) << " class: " << group.group.key
                          << ", worst ratio " << figure(group.figures.worst_ratio) << " at " << group.figures.worst_where
                          << "\n";
            std::cerr << "net: own class worst at " << own.worst_where << ", kit class worst at " << shipped.worst_where
                      << "\n";

            std::string corners_label;
            for (const auto& one : net_corners)
                corners_label += (corners_label.empty() ? "" : "_") + one;
            const std::filesystem::path report_path =
                net_report_file.empty() ? std::filesystem::path("build/net") / ("report_" + corners_label + ".md")
                                        : std::filesystem::path(net_report_file);
            if (report_path.has_parent_path())
                std::filesystem::create_directories(report_path.parent_path());
            write_file(report_path.string(), app::net_report(outcomes, own_bound, kit_bound, left_out, missed,
                                                         libraries.begin()->second.own.thresholds(),
                                                         command_line(argc, argv)));
            return finish_output();
        }

        if (ladder->parsed()) {
            kit::check_kit(kit_choice.kit);
            auto nets_to_run = rc::read_nets(ladder_nets);
            if (!ladder_only.empty()) {
                std::vector<rc::Net> chosen;
                for (const auto& name : ladder_only) {
                    const auto found = std::find_if(nets_to_run.begin(), nets_to_run.end(),
                                                    [&](const rc::Net& net) { return net.name == name; });
                    if (found == nets_to_run.end())
                        throw std::runtime_error("ladder: net " + name + " is not in " + ladder_nets);
                    chosen.push_back(*found);
                }
                nets_to_run = chosen;
            }
            const app::BenchInputs inputs{liberty::read_liberty_file(ladder_liberty), ladder_tables, kit_choice.kit};

            std::vector<app::NetOutcome> outcomes;
            std::vector<std::string> failures;
            if (!ladder_values.empty() || ladder_jobs == 1) {
                spice::Session session({session_folder(run_folder), ""});
                for (const auto& net : nets_to_run) {
                    try {
                        outcomes.push_back(app::run_ladder_net(session, net, inputs));
                    } catch (const std::exception& error) {
                        failures.emplace_back(error.what());
                    }
                }
                if (run_folder.empty())
                    std::filesystem::remove_all(session.run_folder());
            } else {
                const std::vector<std::string> arguments{"--nets",   ladder_nets,   "--liberty", ladder_liberty,
                                                         "--tables", ladder_tables, "--kit",     kit_choice.kit};
                // signoff runs the bench at each corner at once, so each run takes a folder of its own
                const bool own_folder = ladder_work.empty();
                const std::filesystem::path work =
                    own_folder ? std::filesystem::path("build/ladder") / ("work_" + std::to_string(::getpid()))
                               : std::filesystem::path(ladder_work);
                outcomes = app::run_ladder_workers(std::filesystem::canonical("/proc/self/exe"), nets_to_run, arguments,
                                                   ladder_jobs, work, failures);
                if (own_folder && failures.empty())
                    std::filesystem::remove_all(work);
            }

            for (const auto& failure : failures)
                std::cerr << "blocknetcap: ladder: " << failure << "\n";
            // a worker whose nets all failed writes no values file, since a file without rows is garbled
            if (!ladder_values.empty()) {
                if (!outcomes.empty())
                    write_file(ladder_values, app::outcomes_csv(outcomes));
                return failures.empty() ? 0 : 1;
            }

            // a net that failed leaves the worst-case figures out, since they would miss it
            const bool complete = failures.empty() && outcomes.size() == nets_to_run.size();
            std::optional<app::LadderSummary> summary;
            if (complete)
                summary = app::summarise_ladder(outcomes);
            else if (failures.empty())
                std::cerr << "blocknetcap: ladder: " << outcomes.size() << " outcomes for " << nets_to_run.size()
                          << " nets\n";
            if (summary) {
                std::cout << "playback_delay_error_pct = " << figure(summary->delay.pct) << "\n";
                std::cout << "playback_slew_error_pct = " << figure(summary->slew.pct) << "\n";
                std::cout << "pi_moment_error_pct = " << figure(summary->pi_moments.pct) << "\n";
                std::cout << "pi_playback_delay_error_pct = " << figure(summary->pi_delay.pct) << "\n";
                std::cout << "pi_playback_slew_error_pct = " << figure(summary->pi_slew.pct) << "\n";
                std::cout << "nets = " << outcomes.size() << "\n";
            }
            for (const auto& one : outcomes) {
                std::cout << one.name << "_sections = " << one.sections << "\n";
                std::cout << one.name << "_closed_form_seconds = " << figure(one.closed_seconds) << "\n";
                std::cout << one.name << "_playback_seconds = " << figure(one.playback_seconds) << "\n";
            }
            if (summary) {
                std::cout << "closed_form_seconds = " << figure(summary->closed_seconds) << "\n";
                std::cout << "playback_seconds = " << figure(summary->playback_seconds) << "\n";
                std::cout << "playback_to_closed_form_time_ratio = "
                          << figure(summary->playback_seconds / summary->closed_seconds) << "\n";
                if (std::filesystem::path(ladder_report).has_parent_path())
                    std::filesystem::create_directories(std::filesystem::path(ladder_report).parent_path());
                write_file(ladder_report, app::ladder_report(outcomes, *summary, command_line(argc, argv)));
                std::cerr << "worst wire-end delay at " << summary->delay.where << ", worst slew at "
                          << summary->slew.where << "; report in " << ladder_report << "\n";
            }
            return finish_output() == 0 && complete ? 0 : 1;
        }

        if (spef->parsed()) {
            kit::check_kit(kit_choice.kit);
            if (spef_nets.empty() && spef_points.empty())
                throw std::runtime_error("spef: give --nets or --points");

            // a list of points is told by its first table
            bool points = !spef_points.empty();
            const std::string list = points ? spef_points : spef_nets;
            if (!points) {
                std::ifstream in(list);
                if (!in)
                    throw std::runtime_error("spef: cannot read " + list);
                for (std::string line; std::getline(in, line);) {
                    const auto first = line.find_first_not_of(" \t");
                    if (first == std::string::npos || line[first] == '#')
                        continue;
                    points = line.compare(first, 9, "[[point]]") == 0;
                    break;
                }
            }
            if (points && spef_corner_option->count() > 0)
                throw std::runtime_error("spef: a point takes its own corner, so --corner applies to a [[net]] list only");

            std::vector<std::pair<rc::Net, rc::Ladder>> ladders;
            if (points) {
                std::map<std::string, app::CornerLibraries> libraries;
                for (const auto& point : app::read_withheld(list)) {
                    if (libraries.count(point.corner) == 0)
                        libraries.emplace(point.corner,
                                          app::corner_libraries(kit_choice.kit, point.corner, spef_liberty_folder));

                    ladders.emplace_back(point.net,
                                         app::path_ladder(point, libraries.at(point.corner), spef_tables, kit_choice.kit));
                }
            } else {
                const spice::Corner& corner = spice::corner(spef_corner);
                const liberty::Library library = app::own_liberty(spef_liberty_folder, spef_corner);
                const spice::Thresholds thresholds = app::header_thresholds(library);
                for (const auto& net : rc::read_nets(list)) {
                    try {
                        // the ladder bench's rule at the corner
                        const rc::PerLength per_length =
                            rc::per_length_at(net.wire, spef_tables, kit_choice.kit, corner.celsius);
                        rc::Ladder ladder{per_length.r_ohm_per_um * net.wire.length_um,
                                          per_length.c_f_per_um * net.wire.length_um,
                                          app::pin_capacitance_f(library, net.receiver_cell, net.receiver_pin), 0};
                        const auto driver = app::liberty_driver(library, net.driver_cell, net.driver_pin,
                                                                ladder.c_f + ladder.receiver_f);
                        ladder.sections = rc::choose_sections(ladder.r_ohm, ladder.c_f, ladder.receiver_f,
                                                              driver.driver, thresholds)
                                              .sections;
                        ladders.emplace_back(net, ladder);
                    } catch (const std::exception& error) {
                        throw std::runtime_error("spef: net " + net.name + ": " + error.what());
                    }
                }
            }

            // every file is made before any is written, so a failed net leaves none
            std::vector<std::pair<std::string, std::string>> files;
            for (const auto& [net, ladder] : ladders) {
                files.emplace_back(net.name, writers::spef(net.name, {app::path_spef_net(net, ladder)}));
                std::cout << net.name << "_sections = " << ladder.sections << "\n";
            }
            std::filesystem::create_directories(spef_output);
            for (const auto& [name, text] : files)
                write_file((std::filesystem::path(spef_output) / (name + ".spef")).string(), text);
            std::cout << "files = " << files.size() << "\n";
            return finish_output();
        }

        if (reference_speed->parsed()) {
            kit::check_kit(kit_choice.kit);
            const auto thresholds = app::kit_header_thresholds();
            const auto rows = app::read_reference_points(speed_points);
            const auto folder = session_folder(run_folder);
            spice::Session session({folder, kit_choice.kit});
            const auto self = std::filesystem::read_symlink("/proc/self/exe");

            // each point in turn loaded once, from a fresh load of its own deck and in a fresh process,
            // so that a change in the machine's load weighs on the three alike
            double load_seconds = 0;
            double loaded_seconds = 0;
            double fresh_seconds = 0;
            double process_seconds = 0;
            double largest_difference = 0;
            for (std::size_t index = 0; index < rows.size(); ++index) {
                const auto& row = rows[index];
                const double step =
                    step_ps > 0 ? step_ps * 1e-12 : spice::study_step_seconds(study_file, row.cell, row.corner);
                spice::ArcBench bench(session, {kit_choice.kit, row.cell, row.arc, row.corner, thresholds, step},
                                      spice::default_arc_template());

                auto start = std::chrono::steady_clock::now();
                bench.load();
                load_seconds += seconds_since(start);
                start = std::chrono::steady_clock::now();
                const auto loaded = bench.run(row.point);
                loaded_seconds += seconds_since(start);

                start = std::chrono::steady_clock::now();
                const auto fresh = bench.run_fresh(row.point);
                fresh_seconds += seconds_since(start);

                const auto one_point = folder / ("speed_point_" + std::to_string(index) + ".csv");
                const auto one_result = folder / ("speed_result_" + std::to_string(index) + ".csv");
                write_file(one_point.string(), "cell,related_pin,output,edge,corner,slew_ns,load_pf\n" + row.cell + ","
                                                   + row.arc.related_pin + "," + row.arc.output + ","
                                                   + spice::edge_name(row.arc.output_edge) + "," + row.corner + ","
                                                   + figure(row.point.slew_ns) + "," + figure(row.point.load_pf) + "\n");
                std::string call = "'" + self.string() + "' reference-points --kit '" + kit_choice.kit + "' --points '"
                                   + one_point.string() + "' --output '" + one_result.string() + "' --step-ps "
                                   + exact(step * 1e12) + " --run-folder '" + (folder / "process").string() + "'";
                start = std::chrono::steady_clock::now();
                if (std::system(call.c_str()) != 0)
                    throw std::runtime_error("the fresh process for point " + std::to_string(index + 1) + " failed: " + call);
                process_seconds += seconds_since(start);
                const auto process = app::read_reference_values(one_result);

                // the three ways must give the same figures, or alter did not reach the circuit
                for (const auto& [value, reference] :
                     {std::pair{fresh.timing.delay, loaded.timing.delay}, std::pair{fresh.timing.slew, loaded.timing.slew},
                      std::pair{process.front().delay_ns * 1e-9, loaded.timing.delay},
                      std::pair{process.front().transition_ns * 1e-9, loaded.timing.slew}})
                    largest_difference = std::max(largest_difference, std::abs(value - reference) / reference);
            }
            const auto count = static_cast<double>(rows.size());
            // one load serves every point of an arc in a worker
            const double loaded_per_point = (loaded_seconds + load_seconds / count) / count;
            const double fresh_per_point = fresh_seconds / count;
            const double process_per_point = process_seconds / count;

            std::cout << "points = " << rows.size() << "\n";
            std::cout << "load_seconds = " << figure(load_seconds / count) << "\n";
            std::cout << "loaded_seconds_per_point = " << figure(loaded_per_point) << "\n";
            std::cout << "fresh_load_seconds_per_point = " << figure(fresh_per_point) << "\n";
            std::cout << "fresh_process_seconds_per_point = " << figure(process_per_point) << "\n";
            std::cout << "fresh_load_to_loaded_ratio = " << figure(fresh_per_point / loaded_per_point) << "\n";
            std::cout << "fresh_process_to_loaded_ratio = " << figure(process_per_point / loaded_per_point) << "\n";
            std::cout << "largest_relative_difference = " << figure(largest_difference) << "\n";
            if (run_folder.empty())
                std::filesystem::remove_all(folder);
            const bool same = std::isfinite(largest_difference) && largest_difference < 1e-5;
            if (!same)
                std::cerr << "blocknetcap: reference-speed: the three ways differ by " << largest_difference << "\n";
            return finish_output() == 0 && same ? 0 : 1;
        }

        if (stack->parsed()) {
            const auto loaded = kit_choice.load();
            const auto magic =
                kit::read_magic_extract(magic_file.empty() ? kit::magic_extract_path(kit_choice.kit)
                                                        : std::filesystem::path(magic_file));
            const std::string text = app::stack_table(loaded) + "\n" + app::region_table(loaded) + "\n"
                                     + app::area_cap_table(app::area_cap_rows(loaded, magic), magic);
            std::cout << text;
            return finish_output();
        }

        if (stack_bench->parsed()) {
            const auto loaded = kit_choice.load();
            const auto list = geometry::read_sections(stack_sections, loaded);
            const auto start = std::chrono::steady_clock::now();
            const auto result = app::run_stack_bench(list, loaded, jobs);
            const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::vector<std::string> words{"blocknetcap"};
            for (int k = 1; k < argc; ++k)
                words.emplace_back(argv[k]);
            app::write_stack_report(result, join(words, " "), stack_report);

            std::cout << "sections = " << list.size() << "\n";
            for (const auto& layer : result.layers) {
                std::cout << app::figure_name(layer.layer, false) << " = " << figure(layer.self_error_pct) << "\n";
                std::cout << app::figure_name(layer.layer, true) << " = " << figure(layer.coupling_error_pct) << "\n";
            }
            std::cout << "reference_seconds = " << figure(result.seconds) << "\n";
            std::cout << "wall_seconds = " << figure(wall) << "\n";
            for (const auto& layer : result.layers)
                std::cerr << layer.layer << ": worst self difference at " << layer.self_where
                          << ", worst coupling difference at " << layer.coupling_where << "\n";
            std::cerr << "report in " << stack_report << "\n";
            for (const auto& failure : result.failures)
                std::cerr << "blocknetcap: stack-bench: " << failure << "\n";
            const bool passed = result.failures.empty() && !list.empty();
            return finish_output() == 0 && passed ? 0 : 1;
        }

        if (nets->parsed()) {
            const std::string command = "blocknetcap nets --seed " + std::to_string(net_seed) + " --count "
                                        + std::to_string(net_count) + " --output " + nets_output;
            write_file(nets_output, app::generate_nets(kit_choice.load(), net_seed, net_count, command));
            return 0;
        }

        if (withheld->parsed()) {
            std::string command = "blocknetcap withheld";
            if (withheld_kit != kit::default_kit)
                command += " --kit " + withheld_kit;
            command += " --seed " + std::to_string(withheld_seed) + " --count " + std::to_string(withheld_count)
                       + " --liberty " + withheld_liberty + " --tables " + withheld_tables;
            if (withheld_prefix != "point")
                command += " --prefix " + withheld_prefix;
            if (withheld_fixed_slew != 0.135)
                command += " --fixed-slew-ns " + figure(withheld_fixed_slew);
            command += " --output " + withheld_output;
            const app::WithheldSources sources{withheld_kit, withheld_liberty, withheld_tables, withheld_prefix,
                                               withheld_fixed_slew};
            write_file(withheld_output, app::generate_withheld(sources, withheld_seed, withheld_count, command));
            return 0;
        }

        if (sections->parsed()) {
            const auto loaded = kit_choice.load();
            std::ostringstream command;
            command << "blocknetcap sections --seed " << generator.seed << " --count " << generator.count
                    << " --layers " << join(generator.layers, ",") << " --max-traces " << generator.max_traces
                    << " --max-factor " << generator.max_factor << " --medium " << generator.medium
                    << " --slanted-every " << generator.slanted_every << " --output " << output;
            const std::string text = geometry::generate_sections(loaded, generator, command.str());
            std::ofstream out(output);
            out << text;
            out.close();
            if (!out)
                throw std::runtime_error("cannot write " + output);
            return 0;
        }

        if (matrix->parsed()) {
            std::cout << app::capacitance_matrix(geometry::read_sections(sections_file, kit_choice.load()), per_side,
                                                 with_reference);
            return finish_output();
        }

        if (cap3d->parsed()) {
            const auto loaded = kit_choice.load();
            auto timed = [](auto&& work) {
                const auto start = std::chrono::steady_clock::now();
                auto result = work();
                return std::pair{result, std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count()};
            };
            const auto [cube, cube_seconds] = timed([] { return app::cube_check(); });
            const auto [wire, wire_seconds] = timed([] { return app::long_wire_check(); });
            const auto thesis = app::thesis_crossovers().front();
            const auto [thin, thin_seconds] = timed([&] { return mom::solve_3d(app::crossover_structure(thesis)); });
            const auto kit_pair = app::kit_crossovers(loaded).front();
            const auto [metal, metal_seconds] = timed([&] { return mom::solve_3d(app::crossover_structure(kit_pair)); });
            const auto [reference, reference_seconds] = timed([&] { return fdm::solve(app::crossover_blocks(kit_pair)); });
            const auto comparison = app::compare_crossover(kit_pair.name, metal.capacitance, reference);
            const auto thick = app::thick_crossover();
            const auto [thick_mom, thick_mom_seconds] = timed([&] { return mom::solve_3d(app::crossover_structure(thick)); });
            const auto [thick_reference, thick_reference_seconds] =
                timed([&] { return fdm::solve(app::crossover_blocks(thick)); });
            const auto thick_comparison = app::compare_crossover(thick.name, thick_mom.capacitance, thick_reference);

            const double thesis_unit = geometry::vacuum_permittivity_af_per_um * thesis.medium.front().relative_permittivity;
            const std::string pair = "crossover_" + kit_pair.name;
            std::cout << "cube_ratio = " << figure(cube.ratio) << "\n";
            std::cout << "cube_panels = " << cube.result.panels << "\n";
            std::cout << "cube_last_change_pct = " << figure(100 * cube.result.last_change) << "\n";
            std::cout << "long_wire_ratio = " << figure(wire.ratio) << "\n";
            std::cout << "long_wire_per_length_af_per_um = " << figure(wire.per_length_3d) << "\n";
            std::cout << "crossover_thesis_l2_coupling_eps_h = " << figure(thin.capacitance.coupling(0, 1) / thesis_unit)
                      << "\n";
            std::cout << pair << "_coupling_af = " << figure(metal.capacitance.coupling(0, 1)) << "\n";
            std::cout << pair << "_panels = " << metal.panels << "\n";
            std::cout << pair << "_seconds = " << figure(metal_seconds) << "\n";
            std::cout << "crossover_coupling_error_pct = " << figure(comparison.error_pct) << "\n";
            std::cout << pair << "_fd_coupling_af = " << figure(reference.capacitance.coupling(0, 1)) << "\n";
            std::cout << pair << "_fd_error_af = " << figure(reference.coupling_error(0, 1)) << "\n";
            std::cout << pair << "_fd_nodes = " << reference.nodes << "\n";
            std::cout << pair << "_fd_seconds = " << figure(reference_seconds) << "\n";
            std::cout << "crossover_homogeneous_coupling_error_pct = " << figure(thick_comparison.error_pct) << "\n";
            std::cout << "crossover_" << thick.name << "_coupling_af = " << figure(thick_mom.capacitance.coupling(0, 1))
                      << "\n";
            std::cout << "crossover_" << thick.name << "_fd_coupling_af = "
                      << figure(thick_reference.capacitance.coupling(0, 1)) << "\n";
            std::cout << "crossover_" << thick.name << "_fd_error_af = " << figure(thick_reference.coupling_error(0, 1))
                      << "\n";
            std::cout << "crossover_" << thick.name << "_seconds = " << figure(thick_mom_seconds) << "\n";
            std::cout << "crossover_" << thick.name << "_fd_seconds = " << figure(thick_reference_seconds) << "\n";
            std::cerr << "cube " << cube_seconds << " s, long wire " << wire_seconds << " s, thesis cross-over "
                      << thin_seconds << " s\n";
            std::cerr << kit_pair.name << " reference: " << reference.mesh_levels << " mesh levels, " << reference.box_steps
                      << " box steps, walls " << reference.box_distance_um << " um out, " << reference.mirrors
                      << " mirror planes, at most " << reference.iterations << " iterations\n";
            for (const auto* one : {&comparison, &thick_comparison})
                for (const auto& failure : one->failures)
                    std::cerr << "blocknetcap: cap3d: " << failure << "\n";
            const bool finite = std::isfinite(cube.ratio) && std::isfinite(wire.ratio)
                                && std::isfinite(thin.capacitance.coupling(0, 1))
                                && std::isfinite(metal.capacitance.coupling(0, 1)) && std::isfinite(comparison.error_pct)
                                && std::isfinite(thick_comparison.error_pct);
            return finish_output() == 0 && finite && comparison.failures.empty() && thick_comparison.failures.empty()
                       ? 0
                       : 1;
        }

        if (study->parsed()) {
            const auto loaded = kit_choice.load();
            std::ostringstream out;
            out << "# generated by: blocknetcap crossover-study --output " << study_output << "\n";
            out << "name,medium_regions,width_um,length_um,lower_bottom_um,upper_bottom_um,c11,c22,c12,unit,panels,"
                   "levels,last_change_pct,seconds\n";
            auto row = [&](const std::string& name, int regions, const app::Crossover* crossover,
                           const mom::Structure& structure, double unit, const std::string& unit_name) {
                const auto start = std::chrono::steady_clock::now();
                const auto result = mom::solve_3d(structure);
                const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                out << name << "," << regions << ",";
                if (crossover)
                    out << figure(crossover->width_um) << "," << figure(crossover->length_um) << ","
                        << figure(crossover->lower_bottom_um) << "," << figure(crossover->upper_bottom_um);
                else
                    out << ",,,";
                out << "," << figure(result.capacitance.ground(0) / unit) << ","
                    << figure(result.capacitance.ground(1) / unit) << "," << figure(result.capacitance.coupling(0, 1) / unit)
                    << "," << unit_name << "," << result.panels << "," << result.levels << ","
                    << figure(100 * result.last_change) << "," << figure(seconds) << "\n";
                std::cerr << name << " done in " << seconds << " s\n";
            };
            for (const auto& crossover : app::thesis_crossovers())
                row(crossover.name, 1, &crossover, app::crossover_structure(crossover),
                    geometry::vacuum_permittivity_af_per_um, "eps_h");
            const double eps0 = geometry::vacuum_permittivity_af_per_um;
            row("thesis_example1", 1, nullptr, app::thesis_example1(false), eps0, "eps0_um");
            mom::Options3d fixed;
            fixed.fixed_only = true;
            {
                const auto start = std::chrono::steady_clock::now();
                const auto result = mom::solve_3d(app::thesis_example1(true), fixed);
                const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                out << "thesis_example1_thesis_subdivision,1,,,,," << figure(result.capacitance.ground(0) / eps0) << ","
                    << figure(result.capacitance.ground(1) / eps0) << "," << figure(result.capacitance.coupling(0, 1) / eps0)
                    << ",eps0_um," << result.panels << ",1,," << figure(seconds) << "\n";
            }
            for (const auto& crossover : app::kit_crossovers(loaded))
                row(crossover.name, static_cast<int>(crossover.medium.size()), &crossover,
                    app::crossover_structure(crossover), 1.0, "aF");

            std::ofstream file(study_output);
            file << out.str();
            file.close();
            if (!file)
                throw std::runtime_error("cannot write " + study_output);
            return finish_output();
        }

        if (fit_points->parsed()) {
            formula::write_heldout_sets(kit_choice.load(), points_output,
                                        "blocknetcap fit-points --output " + points_output);
            std::cout << points_output << "\n";
            return finish_output();
        }

        if (crossover_points->parsed()) {
            formula::write_crossover_heldout(kit_choice.load(), crossover_points_output,
                                             "blocknetcap crossover-points --output " + crossover_points_output);
            std::cout << crossover_points_output << "\n";
            return finish_output();
        }

        if (crossover_table->parsed()) {
            const auto loaded = kit_choice.load();
            const auto validation = formula::read_points(formula::default_crossover_heldout_file());
            const std::filesystem::path journal = crossover_table_output + ".journal";
            const auto rows = app::solve_crossover_rows(loaded, formula::crossover_training_points(loaded), validation,
                                                        jobs, journal, table_options);
            std::ofstream file(crossover_table_output);
            file << formula::crossover_table_csv(rows, "blocknetcap crossover-table --max-panels "
                                                           + std::to_string(table_options.max_panels) + " --output "
                                                           + crossover_table_output);
            file.close();
            if (!file)
                throw std::runtime_error("cannot write " + crossover_table_output);
            std::filesystem::remove(journal);
            std::cout << crossover_table_output << "\n";
            return finish_output();
        }

        if (fit->parsed()) {
            const auto loaded = kit_choice.load();
            auto outcomes = formula::run_fits(loaded, jobs, formula::default_heldout_file());
            const auto crossover = formula::run_crossover_fits(loaded, formula::default_crossover_heldout_file(),
                                                               formula::default_crossover_table_file());
            outcomes.insert(outcomes.end(), crossover.begin(), crossover.end());
            std::filesystem::create_directories(svg_folder);
            if (std::filesystem::path(fit_output).has_parent_path())
                std::filesystem::create_directories(std::filesystem::path(fit_output).parent_path());
            std::ofstream out(fit_output);
            out << formula::fit_report(outcomes, svg_folder);
            out.close();
            if (!out)
                throw std::runtime_error("cannot write " + fit_output);
            bool finite = true;
            for (const auto& [name, value] : formula::fit_figures(outcomes)) {
                std::cout << name << " = " << figure(value) << "\n";
                finite = finite && std::isfinite(value);
            }
            return finish_output() == 0 && finite ? 0 : 1;
        }

        if (self_formulas->parsed()) {
            const std::string text = formula::self_formula_report(kit_choice.load(), jobs);
            std::ofstream out(self_output);
            out << text;
            out.close();
            if (!out)
                throw std::runtime_error("cannot write " + self_output);
            std::cout << self_output << "\n";
            return finish_output();
        }

        if (listing->parsed()) {
            std::cout << app::capacitance_table(geometry::read_sections(sections_file, kit_choice.load()));
            return finish_output();
        }

        if (table->parsed()) {
            const auto loaded = kit_choice.load();
            if (table_layers.empty())
                for (const auto* metal : loaded.metals())
                    table_layers.push_back(metal->name);
            std::vector<std::string> factor_text;
            for (double factor : factors)
                factor_text.push_back(figure(factor));
            std::string command = "blocknetcap table --layers " + join(table_layers, ",") + " --factors "
                                  + join(factor_text, ",");
            std::optional<kit::TechLef> lef;
            if (routing_widths) {
                command += " --routing-widths";
                if (!tech_lef.empty())
                    command += " --tech-lef " + tech_lef;
                lef = kit::read_tech_lef(tech_lef.empty() ? kit::tech_lef_path(kit_choice.kit)
                                                          : std::filesystem::path(tech_lef));
            }
            command += " --output " + table_folder;

            // routing widths of every layer before the first solve
            std::vector<std::vector<double>> added(table_layers.size());
            for (std::size_t i = 0; lef && i < table_layers.size(); ++i) {
                const double width = kit::routing_width_um(*lef, table_layers[i]);
                const kit::Layer* metal = loaded.find(table_layers[i]);
                if (metal == nullptr || !metal->is_metal())
                    throw std::runtime_error("table: '" + table_layers[i] + "' is not a routing metal of the stack");
                if (std::abs(width - metal->min_width_um) > 1e-9) {
                    added[i].push_back(width);
                    std::cout << table_layers[i] << ": routing width " << figure(width) << " um, minimum "
                              << figure(metal->min_width_um) << " um\n";
                }
            }

            std::filesystem::create_directories(table_folder);
            for (std::size_t i = 0; i < table_layers.size(); ++i) {
                const auto& layer = table_layers[i];
                const auto rows = app::length_table(loaded, layer, factors, jobs, added[i]);
                const std::string file = table_folder + "/" + layer + ".csv";
                std::ofstream out(file);
                out << app::length_table_csv(rows, command);
                out.close();
                if (!out)
                    throw std::runtime_error("cannot write " + file);
                std::cout << file << ": " << rows.size() << " rows\n";
            }
            return finish_output();
        }

        if (cap2d->parsed()) {
            const auto stack = kit_choice.load();
            std::vector<geometry::Section> list;
            for (const auto& file : cap2d_files)
                for (auto& section : geometry::read_sections(file, stack))
                    list.push_back(std::move(section));
            const auto result = app::run_cap2d(list, bounds, jobs);
            std::vector<std::string> words{"blocknetcap"};
            for (int k = 1; k < argc; ++k)
                words.emplace_back(argv[k]);
            app::write_cap2d_report(result, join(words, " "), report);

            std::cout << "sections = " << list.size() << "\n";
            std::cout << "self_error_pct = " << figure(result.worst.self_error_pct) << "\n";
            std::cout << "coupling_error_pct = " << figure(result.worst.coupling_error_pct) << "\n";
            std::cout << "wide_plate_ratio = " << figure(result.wide_plate_ratio) << "\n";
            std::cout << "mom_seconds = " << figure(result.mom_seconds) << "\n";
            std::cout << "reference_seconds = " << figure(result.reference_seconds) << "\n";
            std::cout << "reference_to_mom_time_ratio = " << figure(result.reference_seconds / result.mom_seconds)
                      << "\n";
            std::cerr << "worst self difference at " << result.worst.self_where << ", worst coupling difference at "
                      << result.worst.coupling_where << "; report in " << report << "\n";
            for (const auto& failure : result.failures)
                std::cerr << "blocknetcap: cap2d: " << failure << "\n";
            const bool finite = std::isfinite(result.worst.self_error_pct)
                                && std::isfinite(result.worst.coupling_error_pct)
                                && std::isfinite(result.wide_plate_ratio);
            const bool passed = result.failures.empty() && finite && !list.empty();
            return finish_output() == 0 && passed ? 0 : 1;
        }
    } catch (const std::exception& error) {
        std::cerr << "blocknetcap: error: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
