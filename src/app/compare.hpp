#pragma once

#include <string>
#include <vector>

#include "fdm/fdm.hpp"
#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"

namespace bnc::app {

struct Bounds {
    double self_pct = 2;
    double coupling_pct = 5;
};

// one ground or coupling value of a section, moment method against the reference
struct Entry {
    std::string label;          // "C0" for a ground value, "C0,1" for a coupling
    bool coupling = false;
    double mom = 0;
    double reference = 0;
    double reference_error = 0; // the reference's own estimate, absolute
    double error_pct = 0;       // |mom - reference| / reference
    bool reference_converged = false;
};

struct SectionComparison {
    std::string section;
    std::vector<Entry> entries;
    double self_error_pct = 0;
    double coupling_error_pct = 0;
    // entries whose reference estimate exceeds a fifth of the bound
    std::vector<std::string> unconverged;
};

SectionComparison compare(const std::string& section, const geometry::Capacitance& mom,
                          const fdm::Result& reference, const Bounds& bounds);

// worst over sections; a non-finite error stays non-finite rather than dropping out, and a
// kind of value that no section has is NaN, since no comparison stands behind it
struct Worst {
    double self_error_pct = 0;
    std::string self_where;
    double coupling_error_pct = 0;
    std::string coupling_where;
};

Worst worst(const std::vector<SectionComparison>& comparisons);

}
