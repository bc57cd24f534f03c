#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/compare.hpp"
#include "fdm/fdm.hpp"
#include "kit/itf.hpp"
#include "mom/solver.hpp"

namespace bnc::app {

struct SectionRun {
    geometry::Section section;
    mom::Result mom;
    fdm::Result reference;
    double mom_seconds = 0;
    double reference_seconds = 0;
    std::string failure;    // empty when both solvers ran
    SectionComparison comparison;
};

struct Cap2d {
    std::vector<SectionRun> runs;
    Worst worst;
    double wide_plate_ratio = 0;
    double mom_seconds = 0;
    double reference_seconds = 0;
    std::vector<std::string> failures;   // a section that did not run, or an unconverged reference
};

// moment method capacitance of a thin plate at w/h = 1000 over eps w / h
double wide_plate_ratio(const mom::Options& options = {});

// every section through both solvers on `jobs` threads, one section per thread at a time
Cap2d run_cap2d(const std::vector<geometry::Section>& sections, const Bounds& bounds, int jobs);

void write_cap2d_report(const Cap2d& result, const std::string& command_line, const std::filesystem::path& file);

// per-section table of the moment method alone
std::string capacitance_table(const std::vector<geometry::Section>& sections);

// every ground and coupling capacitance of each section, in aF/um and in units of the vacuum
// permittivity, by the moment method at a fixed subdivision (per_side > 0) or converged, and by
// the reference when asked
std::string capacitance_matrix(const std::vector<geometry::Section>& sections, int per_side, bool reference);

}
