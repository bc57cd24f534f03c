#pragma once

#include <string>
#include <vector>

namespace bnc::spice {

struct Corner {
    std::string name;
    // section of the kit's cornerMOSlv.lib
    std::string model_section;
    double volts;
    double celsius;
};

// the corners that reference runs serve, named as the kit's Liberty files
const std::vector<Corner>& corners();

// an unknown name throws Error listing the known ones
const Corner& corner(const std::string& name);

}
