#pragma once

#include <cstdint>
#include <string>

#include "kit/itf.hpp"

namespace bnc::app {

// the CI net list as TOML [[net]] tables, whose first line names the command that made it. Nets 1 and 2
// are long thin Metal1 (minimum width, 1.5 to 2 mm), the first without neighbours and driven by
// sg13g2_dfrbp_1/Q, the second with them and driven by sg13g2_dlhq_1/Q. Net 3 + j lies on metal
// j mod M (bottom up, M metals) with neighbours when (j / M) is even, so every metal is drawn with
// and without neighbours from 2 + 2M nets on, and its driver is drawn. Widths run from the ITF's
// minimum to 5 times it, spacings from the minimum to 3 times it (both log-uniform on the 0.005 um
// grid), lengths log-uniform from 10 um to 2 mm on a 0.1 um grid; every receiver is
// sg13g2_dfrbp_1/D. Draws come from std::mt19937_64 through an own mapping to [0, 1), so the file is
// the same wherever it is written. Two nets follow the `count` drawn ones without draws: 2 mm of
// minimum-width Metal1 between neighbours at the minimum spacing, driven by sg13g2_dfrbp_1/Q and by
// sg13g2_dlhq_1/Q. Fewer than 2 + 2M nets, or a stack without Metal1, throws
std::string generate_nets(const kit::Stack& stack, std::uint64_t seed, int count, const std::string& command_line);

}
