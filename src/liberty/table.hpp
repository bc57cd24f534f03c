#pragma once

#include <string>
#include <vector>

#include "liberty/parser.hpp"

namespace bnc::liberty {

struct Axis {
    std::string variable;
    std::vector<double> values;   // strictly increasing
};

// an NLDM table; values run over the last axis fastest, as Liberty's rows do
struct Table {
    std::string type;            // cell_rise, rise_transition, ...
    std::string template_name;   // scalar for a table without axes
    std::vector<Axis> axes;      // in the order of the template's variable_1, variable_2, ...
    std::vector<double> values;
    std::string where;           // file:line of the group

    // the value at grid indices, one per axis
    double at(const std::vector<std::size_t>& indices) const;

    // interpolated at one coordinate per axis, in the order of the axes
    double interpolate(const std::vector<double>& point) const;

    // interpolated at an input slew and a load in the library's time and capacitance units, with
    // each axis taking the argument that its variable names
    double lookup(double input_slew, double load) const;
};

}
