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

// a LAYER of a technology LEF: its TYPE and its WIDTH at the layer level, in um (0 where none is given)
struct LefLayer {
    std::string name;
    std::string type;
    double width_um = 0;
    int line = 0;   // of the LAYER statement
};

struct TechLef {
    std::filesystem::path source;
    std::vector<LefLayer> layers;   // in file order

    // the layer of that name, or null
    const LefLayer* find(std::string_view name) const;
};

// the LAYER groups of a technology LEF; VIA, VIARULE, SITE, MACRO and the other groups are passed
// over. A LAYER given twice, a second WIDTH or TYPE in one layer, a WIDTH other than one positive
// number, a statement without its semicolon and a group left open throw Error naming the file and line
TechLef read_tech_lef(const std::filesystem::path& file);

// the WIDTH of a ROUTING layer; a layer that is not in the file, is not a routing layer or has no
// WIDTH throws Error naming the file
double routing_width_um(const TechLef& lef, std::string_view layer);

// the technology LEF of the standard cells under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path tech_lef_path(const std::string& kit);

}
