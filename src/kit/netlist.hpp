#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace bnc::kit {

// the standard cells' SPICE netlist of a kit under $PDK_ROOT; an unknown kit or a missing
// file throws Error
std::filesystem::path cell_netlist_path(const std::string& kit);

// the ports of a cell's .subckt line in the netlist's order, continuation lines included;
// a cell that is missing or defined twice, or an unreadable file, throws Error
std::vector<std::string> subcircuit_ports(const std::filesystem::path& netlist, const std::string& cell);

}
