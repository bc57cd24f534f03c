#pragma once

#include <string>
#include <vector>

#include "kit/itf.hpp"
#include "kit/magic.hpp"

namespace bnc::app {

// each routing metal's heights, minimum width and spacing and sheet resistance
std::string stack_table(const kit::Stack& stack);

// each routing metal's reduced medium, region by region with the layers merged into it
std::string region_table(const kit::Stack& stack);

struct AreaCapRow {
    std::string metal;
    std::string plane;
    double bottom_um = 0;
    double holding_permittivity = 0;
    // vacuum permittivity over the sum of thickness / permittivity below the metal
    double itf_af_per_um2 = 0;
    double magic_af_per_um2 = 0;
    // Magic against the ITF, relative to the ITF
    double difference_pct = 0;
    // height at which Magic's value is the parallel-plate value in the holding dielectric
    double magic_height_um = 0;
};

// a figure that is not finite throws std::runtime_error naming the metal
std::vector<AreaCapRow> area_cap_rows(const kit::Stack& stack, const kit::MagicExtract& magic);

std::string area_cap_table(const std::vector<AreaCapRow>& rows, const kit::MagicExtract& magic);

}
