#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "app/reference_runs.hpp"
#include "liberty/library.hpp"
#include "liberty/writer.hpp"

namespace bnc::characterise {

// one delay arc that the kit's Liberty gives an output, with the grid it is characterised on
struct ArcPlan {
    std::string cell;
    std::string related_pin;
    std::string output;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::vector<spice::Edge> edges;   // rise for a cell_rise table, fall for a cell_fall one
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

// the types of timing group that carry an output's delay
bool is_delay_arc(const std::string& timing_type);

// every delay arc of the cell's outputs in the kit's Liberty, on the kit's index grid of each arc with
// the added slews and loads merged in. A cell that is missing or not sequential, an arc whose tables
// disagree on their grid, and an added value that is not finite and positive throw
std::vector<ArcPlan> plan_arcs(const liberty::Library& kit_library, const std::string& cell,
                               const std::vector<double>& added_slews_ns, const std::vector<double>& added_loads_pf);

// the reference rows of one arc: every edge, side state, slew and load
std::vector<app::ReferenceRow> arc_rows(const ArcPlan& arc, const std::string& corner);

// whether the point is one of the four corners of the arc's grid
bool at_grid_corner(const ArcPlan& arc, const spice::Point& point);

// per edge, the fewest side states that hold, at each of the four grid corners, one whose delay lies
// within 0.1% of the largest delay there and one whose transition lies within 0.1% of the largest
// transition there; they run at the other grid points. States are taken greedily by the figures they
// hold that no state taken holds yet, and of equals by the larger total delay. An edge with a grid
// corner whose states are not all there, or whose value is not finite and positive, throws
std::map<spice::Edge, std::vector<std::string>> slowest_side_states(const ArcPlan& arc,
                                                                    const std::vector<app::ReferenceValue>& corner_values);

// per edge and point, the largest delay over the side states given there and, independently, the
// largest transition. A point without a value, or a value that is not finite and positive, throws
liberty::ArcTables reduce_arc(const ArcPlan& arc, const std::vector<app::ReferenceValue>& values);

// the cell's subcircuit as the kit's netlist gives it, in a file of its own in `folder` named by the cell
// and its content, which every deck of the cell's characterisation includes; a cell that the netlist
// lacks throws
std::filesystem::path prepare_netlist(const std::string& kit, const std::string& cell,
                                      const std::filesystem::path& folder);

struct Options {
    std::string kit;
    std::vector<std::string> cells;
    std::string corner;
    int jobs = 1;
    // this program, whose reference-points command the workers run
    std::filesystem::path program;
    std::filesystem::path cache_folder;
    std::filesystem::path work_folder;
    std::filesystem::path study_file;
    std::vector<double> added_slews_ns;
    std::vector<double> added_loads_pf = {0.005, 0.012};
    // slew of the edges that measure input capacitance, in ns
    double capacitance_slew_ns = 0.0966;
    std::string command_line;
};

struct Outcome {
    liberty::LibraryView library;
    // each cell that could not be characterised, with the reason; such a cell is not in the library
    std::vector<std::string> failed;
};

// characterises the cells at the corner: their arcs by worker processes through the cache and the
// capacitance of their inputs in this process's session. `progress` gets a line per arc and per cell
Outcome characterise(const Options& options, const std::function<void(const std::string&)>& progress);

}
