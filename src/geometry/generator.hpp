#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::geometry {

struct GeneratorOptions {
    std::uint32_t seed = 1;
    int count = 1;
    std::vector<std::string> layers;   // drawn from, by name
    int max_traces = 4;
    double max_factor = 10;            // widths and spacings up to this multiple of the kit's minimum
    std::string medium = "homogeneous"; // written into every section
    // every n-th section gets slanted walls, drawn between a degree above atan(2t/w) and 90 (0: none)
    int slanted_every = 0;
};

inline constexpr double largest_max_factor = 1000;

// the cross-section list as TOML, whose first line names the command that made it.
// Section i (from 0) lies on layer i mod L with (i + i / lcm(L, T)) mod T + 1 traces, for L
// layers and T = max_traces, so every layer and every trace count appears once count reaches
// the larger of L and T, and every pairing once it reaches L * T. Widths and gaps are drawn
// log-uniformly from std::mt19937 and rounded to the 0.005 um grid within the limits.
std::string generate_sections(const kit::Stack& stack, const GeneratorOptions& options,
                              const std::string& command_line);

}
