#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::kit {

// a MACRO of a LEF file and its SIZE W BY H, in um
struct Macro {
    std::string name;
    double width_um = 0;
    double height_um = 0;
    int line = 0;   // of the MACRO statement

    double area_um2() const { return width_um * height_um; }
};

struct Lef {
    std::filesystem::path source;
    std::vector<Macro> macros;   // in file order

    // the macro of that name, or null
    const Macro* find(std::string_view name) const;
};

// the MACRO groups of a LEF file with their SIZE; a MACRO without SIZE or with a second one, a
// garbled SIZE line, a MACRO given twice and a group left open throw Error naming the file and line
Lef read_lef(const std::filesystem::path& file);

// W*H of a macro in um^2; a macro that is not in the file throws Error naming the file
double macro_area_um2(const std::filesystem::path& file, std::string_view cell);

// the standard-cell LEF under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path stdcell_lef_path(const std::string& kit);

// the area of a cell from the kit's standard-cell LEF, in um^2
double cell_area_um2(const std::string& kit, std::string_view cell);

}
