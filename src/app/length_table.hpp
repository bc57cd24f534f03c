#pragma once

#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::app {

// one row of a per-length table: a wire of `width` between two neighbours of the same width at
// `spacing` (or alone), on the reduced medium of its layer
struct LengthRow {
    std::string layer;
    double width_um = 0;
    double spacing_um = 0;            // 0 when the wire is alone
    int neighbours = 0;
    double resistance_ohm_per_um = 0;
    double ground_af_per_um = 0;
    double coupling_af_per_um = 0;    // to each neighbour
    double last_change_pct = 0;       // of the moment method's refinement

    double total_af_per_um() const { return ground_af_per_um + neighbours * coupling_af_per_um; }
};

// widths and spacings are the kit's minimum times each factor, on the 0.005 um grid. Each added width
// (a routing width of the technology LEF) is placed among them in width order with the same spacings,
// and one that is below the kit's minimum or off the grid throws
std::vector<LengthRow> length_table(const kit::Stack& stack, const std::string& layer,
                                    const std::vector<double>& factors, int jobs,
                                    const std::vector<double>& added_widths_um = {});

// CSV whose first line names the command that made it
std::string length_table_csv(const std::vector<LengthRow>& rows, const std::string& command_line);

// reads a table written by length_table_csv; a garbled or missing file throws
std::vector<LengthRow> read_length_table(const std::string& file);

}
