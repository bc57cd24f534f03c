#pragma once

#include <string>
#include <vector>

#include "kit/netlist.hpp"
#include "liberty/library.hpp"

namespace bnc::app {

struct CellEntry {
    const liberty::Cell* cell = nullptr;
    const kit::Subcircuit* subcircuit = nullptr;   // null where the netlist has none
    std::vector<std::string> expected_ports;       // the Liberty pins, then the supplies
    kit::PortComparison ports;
};

struct CellListing {
    std::vector<CellEntry> entries;
    // a requested cell that is missing in either view, not sequential, or whose ports disagree
    std::vector<std::string> failures;
};

// every cell of LIBRARY with an ff or latch group, or the cells named in REQUESTED in that order,
// each with the subcircuit of the same name in NETLIST; the entries point into both
CellListing list_cells(const liberty::Library& library, const kit::Netlist& netlist,
                       const std::vector<std::string>& requested,
                       const std::vector<std::string>& supplies = {"VDD", "VSS"});

// each cell with its state groups, its netlist match and port order, and per output its timing
// arcs; with TABLES, also the template and the index_1 and index_2 of each table of an arc
std::string cell_listing_text(const CellListing& listing, bool tables);

}
