#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::kit {

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;   // in the order of the .subckt line
    int line = 0;
};

struct Netlist {
    std::filesystem::path source;
    std::vector<Subcircuit> subcircuits;

    // the subcircuit of that name, compared without regard to case as SPICE does, or null
    const Subcircuit* find(std::string_view name) const;
};

// the words of a line, split at blanks and tabs
std::vector<std::string> split_words(std::string_view text);

// the .subckt lines of a SPICE file with their '+' continuation lines, whose errors name the file and
// the line; parameters (NAME=VALUE and everything after params:) are not ports
Netlist read_subcircuits(const std::filesystem::path& file);

// ports compared as sets, without regard to case
struct PortComparison {
    std::vector<std::string> missing;   // expected, not among the subcircuit's ports
    std::vector<std::string> extra;     // among the subcircuit's ports, not expected

    bool agree() const { return missing.empty() && extra.empty(); }
};

// the ports of a cell's subcircuit in the file's order; a cell that is not there throws Error
std::vector<std::string> subcircuit_ports(const std::filesystem::path& file, std::string_view cell);

// the lines of a cell's subcircuit as the file gives them, from its .subckt line to its .ends; a
// cell that is not there, or a subcircuit that does not end before the next one or the file's end,
// throws Error naming the file and line
std::string subcircuit_text(const std::filesystem::path& file, std::string_view cell);

PortComparison compare_ports(const Subcircuit& subcircuit, const std::vector<std::string>& expected);

// the six corners for which the kit ships a standard-cell Liberty
inline constexpr std::array<std::string_view, 6> stdcell_corners = {
    "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C"};

inline constexpr std::string_view default_corner = "typ_1p20V_25C";

// the standard-cell Liberty of a corner under $PDK_ROOT; an unknown kit or corner or a missing
// file throws Error
std::filesystem::path stdcell_liberty_path(const std::string& kit, const std::string& corner);

// the standard-cell SPICE netlist under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path stdcell_netlist_path(const std::string& kit);

// a file under the kit's sg13g2_stdcell folder of $PDK_ROOT, WHAT naming it in the errors; an unknown
// kit, an unset PDK_ROOT or a missing file throws Error
std::filesystem::path stdcell_file(const std::string& kit, const std::filesystem::path& relative,
                                   const std::string& what);

}
