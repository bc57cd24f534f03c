#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/library.hpp"

namespace bnc::liberty {

// a characterised NLDM table in ns against input slew (ns) and load (pF); values[slew][load]
struct GridTable {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
    std::vector<std::vector<double>> values;
};

// one delay arc of an output, its attributes as the kit's Liberty gives them
struct ArcTables {
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;   // empty for none
    std::optional<GridTable> cell_rise;
    std::optional<GridTable> rise_transition;
    std::optional<GridTable> cell_fall;
    std::optional<GridTable> fall_transition;
};

struct PinView {
    std::string name;
    std::string direction;   // input or output
    bool clock = false;
    std::string function;    // outputs
    // inputs, in pF: charge over swing of each edge and their mean
    std::optional<double> capacitance_pf;
    std::optional<double> rise_capacitance_pf;
    std::optional<double> fall_capacitance_pf;
    // outputs, in pF: the largest characterised load
    std::optional<double> max_capacitance_pf;
    std::vector<ArcTables> arcs;
};

struct CellView {
    std::string name;
    double area_um2 = 0;
    std::vector<PinView> pins;
    std::vector<StateGroup> state_groups;   // ff and latch groups, as the kit's Liberty gives them
};

struct LibraryView {
    std::string name;
    // comment lines ahead of the library group; the first names the command that wrote the file
    std::vector<std::string> comments;
    Units units;   // time, capacitance, voltage and current units of the kit's header
    Thresholds thresholds;
    double nom_process = 1;
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::string operating_conditions;
    std::vector<CellView> cells;
};

// Liberty text of the library; a table with a missing or extra row or column, a value that is
// not finite, a cell without a characterised arc or an input without a capacitance throws Error
// naming the cell, pin and table
//
// numbers are written with %.6g, widened a digit at a time until the text reads back as the same
// double. The tables and capacitances are in ns and pF, so a time unit other than 1ns or a
// capacitive_load_unit other than (1,pf) throws Error, as do a missing time, capacitance, voltage
// or current unit, an axis that is not strictly increasing or lies below zero, a transition that is
// not positive, a delay table without the transition table of its edge or the other way round, an
// output without max_capacitance, a related pin that is not an input of the cell and a library
// without cells
std::string write_liberty(const LibraryView& library);

// a view holding the units, thresholds and nominal process, voltage and temperature of a read
// library (the kit's), where a missing one throws Error; name, comments, operating conditions and
// cells are left to the caller
LibraryView library_header(const Library& library);

}
