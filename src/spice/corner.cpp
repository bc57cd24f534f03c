#include "spice/corner.hpp"

#include "spice/deck.hpp"

namespace bnc::spice {

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> list = {
        {"typ_1p20V_25C", "mos_tt", 1.20, 25},
        {"slow_1p08V_125C", "mos_ss", 1.08, 125},
    };
    return list;
}

const Corner& corner(const std::string& name)
{
    std::string known;
    for (const auto& one : corners()) {
        if (one.name == name)
            return one;
        known += (known.empty() ? "" : ", ") + one.name;
    }
    throw Error("unknown corner '" + name + "' (known: " + known + ")");
}

}
