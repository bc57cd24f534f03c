#pragma once

#include <string>

#include "kit/itf.hpp"

namespace bnc::app {

// each routing metal's heights, minimum width and spacing and sheet resistance
std::string stack_table(const kit::Stack& stack);

}
