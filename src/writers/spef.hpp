#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "rc/ladder.hpp"

namespace bnc::writers {

// one end of a net: a pin of an instance of a cell, or a port of the design (instance empty)
struct SpefEnd {
    std::string instance;
    std::string pin;
    std::string cell;
    std::string port;
};

// coupling capacitance between the net and another net of the design, distributed as the pi sections
// distribute the ground capacitance: Cc/(2N) between the two end nodes and Cc/N between each pair of
// inner nodes k; both nets must have the same number of sections
struct SpefCoupling {
    std::string net;
    double total_f = 0;
};

// the ladder's wire R and C only; the receiver pin's capacitance belongs to the Liberty and is not
// written
struct SpefNet {
    std::string name;
    SpefEnd driver;
    SpefEnd receiver;
    rc::Ladder ladder;
    std::vector<SpefCoupling> coupling;
};

// constant, so that a file is reproducible from its inputs
inline constexpr const char* spef_date = "not recorded";
// the project carries no release number yet
inline constexpr const char* program_version = "0.1";

// IEEE 1481-1998 SPEF of a design of one or more nets in fF, ohm and ns. Node 0 of a net is the
// driver pin (or port), nodes 1 to N-1 are *NET:k and node N the receiver pin (or port, or *NET:N where
// the net has no receiver). Each coupling is written in both nets and counted in both totals. Names
// (design, nets, instances, pins, cells, ports) must be a letter or underscore followed by letters,
// digits and underscores; no name is escaped. A ladder without sections, a non-finite or negative
// value, a net without a driver, an end with both an instance and a port or with an instance that
// lacks its pin or cell, one instance of two cells, a port reached twice, a coupling to itself, to an
// unknown net, to a net of another section count or given from both sides, and two nets of one name
// throw rc::Error naming the net
std::string spef(const std::string& design, const std::vector<SpefNet>& nets);

// one *D_NET as read back, names resolved through the name map; values in F and ohm
struct SpefNetTotals {
    std::string name;
    double total_f = 0;
    double ground_f = 0;     // sum of the *CAP entries to ground
    double coupling_f = 0;   // sum of the coupling *CAP entries
    double resistance_ohm = 0;
    int nodes = 0;           // distinct nodes of the ground *CAP and *RES entries
    int ground_entries = 0;
    int coupling_entries = 0;
    int resistors = 0;
    std::vector<std::string> connections;   // "*I launch:Q O *D CELL", "*P clk I"
};

struct SpefFile {
    std::vector<std::string> header;   // the lines before *NAME_MAP
    std::vector<std::string> ports;    // "name DIR"
    std::vector<SpefNetTotals> nets;
};

// the subset of SPEF that spef() writes; a garbled or unknown line, an unknown unit, a name map
// index that is not defined, an entry outside a *D_NET and a *D_NET without *END throw rc::Error
// naming the source and line
SpefFile read_spef_text(const std::string& text, const std::string& source);
SpefFile read_spef(const std::filesystem::path& file);

}
