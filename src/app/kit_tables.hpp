#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/reference_runs.hpp"
#include "liberty/library.hpp"

namespace bnc::app {

// one delay arc of a cell whose tables the bench holds against the reference runs
struct TableArc {
    std::string cell;
    std::string related_pin;
    std::string output;
};

// clock to Q of sg13g2_dfrbp_1 and gate to Q of sg13g2_dlhq_1, the arcs of the CI sample
const std::vector<TableArc>& ci_table_arcs();

// every rising_edge arc of every output of every sequential cell of the Liberty, each once however many
// timing groups (with their when conditions) give it
std::vector<TableArc> sequential_arcs(const liberty::Library& library);

// why the arc cannot be run at the corner yet (no deck fixture, a corner without model data, no
// chosen time step), or nothing when it can
std::string why_not_runnable(const TableArc& arc, const std::string& corner, const std::filesystem::path& study_file);

// the thresholds of a Liberty header for the reference runs
spice::Thresholds header_thresholds(const liberty::Library& library);

// the rising_edge timing group of an arc in the Liberty; a cell, pin or group that is not there throws
const liberty::Timing& arc_timing(const liberty::Library& library, const TableArc& arc);

// every point of the arc's grid for both output edges, in ns and pF. The four tables (cell_rise,
// cell_fall, rise_transition, fall_transition) must share one grid, and a table past its unit or
// with a third axis throws.
std::vector<ReferenceRow> table_rows(const liberty::Library& library, const TableArc& arc, const std::string& corner);

// one grid point of one edge: the table's delay and transition against the reference run's
struct TablePoint {
    ReferenceValue reference;
    double table_delay_ns = 0;
    double table_transition_ns = 0;
    double delay_error_pct = 0;        // (table - reference) / reference
    double transition_error_pct = 0;
};

// the table values at the rows' grid points; a reference that is not finite and positive throws
std::vector<TablePoint> compare_tables(const liberty::Library& library, const std::vector<ReferenceValue>& values);

// median and worst of |error| over the delays and transitions of the points; no point, or an error
// that is not finite, throws
struct ErrorSummary {
    double median_pct = 0;
    double worst_pct = 0;
    std::string worst_where;
    int values = 0;
};
ErrorSummary summarise(const std::vector<TablePoint>& points);

// the rows run by `jobs` worker processes of this program (`reference-points`), each with its own
// run folder and libngspice, sharing the cache folder; a worker that fails throws with its log
std::vector<ReferenceValue> run_in_workers(const std::filesystem::path& program, const std::string& kit,
                                           const std::vector<ReferenceRow>& rows, const spice::Thresholds& thresholds,
                                           int jobs, const std::filesystem::path& cache_folder,
                                           const std::filesystem::path& work_folder, int* hits = nullptr,
                                           const std::filesystem::path& netlist = {});

// a worker's value with the row that was asked for, whose slew and load it writes to seven digits; a
// value of another arc, edge, side state or corner, or more than 1e-6 away in slew or load, throws
ReferenceValue adopt_row(const ReferenceRow& requested, ReferenceValue found);

// Markdown of every point of every arc and corner, with the command that made it in its first line
std::string kit_tables_report(const std::vector<std::pair<std::string, std::vector<TablePoint>>>& corners,
                              const std::string& command_line, const std::vector<std::string>& not_run = {});

}
