#include "app/stack_report.hpp"

#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "geometry/capacitance.hpp"
#include "geometry/stack_reduction.hpp"

namespace bnc::app {

std::string stack_table(const kit::Stack& stack)
{
    std::ostringstream out;
    out << "# " << stack.source.string() << " (technology " << stack.technology << ")\n";
    for (const auto& note : stack.notes)
        out << "# " << note << "\n";

    out << std::left << std::setw(12) << "metal" << std::right << std::setw(12) << "bottom_um" << std::setw(14)
        << "thickness_um" << std::setw(10) << "top_um" << std::setw(14) << "min_width_um" << std::setw(16)
        << "min_spacing_um" << std::setw(16) << "sheet_ohm_sq" << std::setw(14) << "dielectric" << std::setw(6)
        << "er" << "\n";
    out << std::fixed;
    for (const auto* metal : stack.metals()) {
        const auto& holder = stack.holding_dielectric(*metal);
        out << std::left << std::setw(12) << metal->name << std::right << std::setprecision(3) << std::setw(12)
            << metal->bottom_um << std::setw(14) << metal->thickness_um << std::setw(10) << metal->top_um
            << std::setw(14) << metal->min_width_um << std::setw(16) << metal->min_spacing_um
            << std::setprecision(4) << std::setw(16) << metal->sheet_ohm << std::setw(14) << holder.name
            << std::setprecision(2) << std::setw(6) << holder.relative_permittivity << "\n";
    }
    return out.str();
}

std::string region_table(const kit::Stack& stack)
{
    std::ostringstream out;
    out << "# reduced medium per metal, regions bottom up\n";
    out << std::left << std::setw(12) << "metal" << std::right << std::setw(8) << "region" << std::setw(12)
        << "bottom_um" << std::setw(10) << "top_um" << std::setw(10) << "er" << "  layers\n";
    for (const auto* metal : stack.metals()) {
        const auto regions = geometry::reduce_stack(stack, {metal->name});
        for (std::size_t i = 0; i < regions.size(); ++i) {
            const auto& region = regions[i].region;
            std::string layers;
            for (const auto& name : regions[i].layers)
                layers += (layers.empty() ? "" : " ") + name;
            out << std::left << std::setw(12) << metal->name << std::right << std::setw(8) << i + 1 << std::fixed
                << std::setprecision(3) << std::setw(12) << region.bottom_um << std::setw(10);
            if (std::isinf(region.top_um))
                out << "inf";
            else
                out << region.top_um;
            out << std::setprecision(4) << std::setw(10) << region.relative_permittivity << "  " << layers << "\n";
        }
    }
    return out.str();
}

std::vector<AreaCapRow> area_cap_rows(const kit::Stack& stack, const kit::MagicExtract& magic)
{
    std::vector<AreaCapRow> rows;
    for (const auto& pair : kit::match_metal_planes(stack, magic)) {
        const kit::Layer& metal = *pair.metal;
        AreaCapRow row;
        row.metal = metal.name;
        row.plane = pair.plane;
        row.bottom_um = metal.bottom_um;
        row.holding_permittivity = stack.holding_dielectric(metal).relative_permittivity;
        row.magic_af_per_um2 = pair.area_cap.af_per_um2;

        // dielectrics below the metal in series
        double sum = 0;
        for (const auto& layer : stack.layers)
            if (layer.kind == kit::LayerKind::dielectric && layer.top_um <= metal.bottom_um)
                sum += layer.thickness_um / layer.relative_permittivity;
        row.itf_af_per_um2 = geometry::vacuum_permittivity_af_per_um / sum;
        row.difference_pct = 100.0 * (row.magic_af_per_um2 - row.itf_af_per_um2) / row.itf_af_per_um2;
        row.magic_height_um =
            geometry::vacuum_permittivity_af_per_um * row.holding_permittivity / row.magic_af_per_um2;

        for (const double value : {row.itf_af_per_um2, row.difference_pct, row.magic_height_um})
            if (!std::isfinite(value))
                throw std::runtime_error("area capacitance of " + metal.name + " against Magic plane " + pair.plane
                                         + " is not finite");
        rows.push_back(row);
    }
    return rows;
}

std::string area_cap_table(const std::vector<AreaCapRow>& rows, const kit::MagicExtract& magic)
{
    std::ostringstream out;
    out << "# area capacitance to the substrate in aF/um^2: ITF parallel plate against " << magic.source.string()
        << " (nominal defaultareacap)\n";
    out << std::left << std::setw(12) << "metal" << std::setw(8) << "plane" << std::right << std::setw(10) << "itf"
        << std::setw(10) << "magic" << std::setw(10) << "diff_pct" << std::setw(12) << "bottom_um" << std::setw(14)
        << "magic_height" << std::setw(10) << "shift_um" << "\n";
    out << std::fixed;
    for (const auto& row : rows)
        out << std::left << std::setw(12) << row.metal << std::setw(8) << row.plane << std::right
            << std::setprecision(3) << std::setw(10) << row.itf_af_per_um2 << std::setw(10) << row.magic_af_per_um2
            << std::setprecision(2) << std::setw(10) << row.difference_pct << std::setprecision(3) << std::setw(12)
            << row.bottom_um << std::setw(14) << row.magic_height_um << std::setw(10)
            << row.bottom_um - row.magic_height_um << "\n";
    return out.str();
}

}
