#pragma once

#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

#include "rc/net.hpp"

namespace bnc::app {

// a net of the net bench with the corner, the driver arc's related pin and the input slew it runs at;
// each point runs at both output edges
struct WithheldPoint {
    rc::Net net;
    std::string corner;
    std::string related_pin;
    double input_slew_ns = 0;
    int line = 0;   // in the file it was read from
};

// a TOML file of [[point]] tables, each with the keys of a [[net]] and corner (a corner of the
// reference runs), related_pin (CLK for sg13g2_dfrbp_1/Q, GATE for sg13g2_dlhq_1/Q) and input_slew_ns.
// A missing or garbled key, an unknown key or corner, a related pin that does not fit the driver, a
// slew that is not finite and positive and a name given twice throw rc::Error naming the file and point
std::vector<WithheldPoint> read_withheld(const std::filesystem::path& file);

// the related pin of the driver's arc in the net bench; another driver throws rc::Error
std::string arc_related_pin(const std::string& driver_cell, const std::string& driver_pin);

// true where the value lies within 5% of a grid value g, that is |value - g| < 0.05 g
bool near_grid(double value, const std::vector<double>& grid);

// true where cell_rise and cell_fall differ by more than max(5% of the smaller, 2 ps), the own class's
// bound
bool rise_fall_differ(double rise_ps, double fall_ps);

// the wire's Elmore time over itself plus the mean of cell_rise and cell_fall below which the first
// fixed point fails
inline constexpr double least_elmore_share = 0.2;

struct WithheldSources {
    std::string kit;                  // R per um from its ITF
    std::filesystem::path liberty;    // grids, receiver pin capacitance and the delays of the comments
    std::filesystem::path tables;     // per-length C and the metals' temperature coefficients
    std::string prefix = "point";     // of the point names, which end in the point's number
    double fixed_slew_ns = 0.135;     // input slew of the two fixed points
};

// the withheld points of the net bench as TOML [[point]] tables, whose first line names the command
// that made it. `count` points are drawn for every corner (typ_1p20V_25C, slow_1p08V_125C) and driver
// arc (sg13g2_dfrbp_1 CLK to Q, sg13g2_dlhq_1 GATE to Q), in that order; drawn point j lies on metal
// j mod M (bottom up, M metals) with neighbours when (j / M) is even. Width and spacing are log-uniform
// from the ITF's minimum to 5 and 3 times it on the 0.005 um grid, drawn again while the wire equals a
// row of tables/LAYER.csv. The input slew is log-uniform over the arc's cell_rise index_1 on a
// 0.0001 ns grid, and the total capacitance (wire at the corner plus the receiver sg13g2_dfrbp_1/D)
// log-uniform from 0.003 to 0.28 pF, from which the length follows on a 0.1 um grid; each is drawn again
// while it lies within 5% of a grid value of the table. Two points follow without draws: the longest
// minimum-width Metal1 wire without neighbours whose total capacitance stays at or below 0.28 pF at the
// sources' fixed input slew, driven by sg13g2_dfrbp_1 at typ_1p20V_25C and by sg13g2_dlhq_1 at
// slow_1p08V_125C. A comment after every point gives its wire R and C, total C, Elmore time, the
// Liberty's cell_rise and cell_fall there and the Elmore share. Draws come from std::mt19937_64 through
// the exact mapping of the CI net list. A count too small to hold every metal, a missing or garbled
// input, a first fixed point whose Elmore share lies below least_elmore_share and a file in which no
// point's arc passes rise_fall_differ throw, as do a prefix that is not a letter followed by letters,
// digits and underscores and a fixed slew outside the grid or within 5% of a grid slew
std::string generate_withheld(const WithheldSources& sources, std::uint64_t seed, int count,
                              const std::string& command_line);

}
