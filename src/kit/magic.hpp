#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::kit {

// a defaultareacap line: capacitance of TYPES on PLANE to the substrate, aF/um^2
struct AreaCapacitance {
    std::string types;
    std::string plane;
    double af_per_um2 = 0;
    int line = 0;
};

struct MagicExtract {
    std::filesystem::path source;
    // planes named metal<n>, in the order of their planeorder lines
    std::vector<std::string> metal_planes;
    // area capacitances of the nominal variant, in file order
    std::vector<AreaCapacitance> area_caps;

    // the one nominal area capacitance on a plane; none or more than one throws Error
    const AreaCapacitance& area_cap(const std::string& plane) const;
};

// the planeorder lines and, from the blocks that follow a line `variants ()`, the
// defaultareacap lines of the extract section; every error names the file and the line
MagicExtract read_magic_extract(const std::filesystem::path& file);

// the kit's Magic extraction rules under $PDK_ROOT; an unknown kit or a missing file throws Error
std::filesystem::path magic_extract_path(const std::string& kit);

struct MetalPlane {
    const Layer* metal = nullptr;
    std::string plane;
    AreaCapacitance area_cap;
};

// the stack's routing metals bottom up paired by order with Magic's metal planes;
// unequal counts throw Error
std::vector<MetalPlane> match_metal_planes(const Stack& stack, const MagicExtract& magic);

}
