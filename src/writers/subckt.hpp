#pragma once

#include <string>

#include "rc/ladder.hpp"

namespace bnc::writers {

// SPICE subcircuit of the ladder with the ports near and far, behind a title comment that names the
// net; the receiver pin is not part of it. A ladder without sections or with a non-finite or negative
// value, a name that is not a letter followed by letters, digits and underscores, or a title of more
// than one line throws rc::Error
std::string ladder_subckt(const rc::Ladder& ladder, const std::string& name, const std::string& title);

// the pi model as a subcircuit with the same ports and the same checks; a zero resistance is written
// as a short
std::string pi_subckt(const rc::Pi& pi, const std::string& name, const std::string& title);

// the shortest decimal text that reads back as exactly the same double
std::string spice_number(double value);

}
