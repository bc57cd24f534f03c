#include "app/stack_report.hpp"

#include <iomanip>
#include <sstream>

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

}
