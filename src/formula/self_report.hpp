#pragma once

#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::formula {

// the worst signed error in percent, where it was, and every case whose error is above the limit
// in size. A NaN error makes the worst NaN for good and counts as over the limit.
struct ErrorFold {
    double limit_pct = 10;
    double worst_pct = 0;
    std::string where;
    int cases = 0;
    std::vector<std::string> over_limit;

    void add(double error_pct, const std::string& case_name);
};

// Markdown whose first line names `blocknetcap self-formulas`: every formula of self_formulas()
// against the converged moment method on the thesis's grid in one medium and in two, and on every
// routing metal of the stack on its reduced medium; one section per thread, `jobs` threads
std::string self_formula_report(const kit::Stack& stack, int jobs);

}
