#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "app/compare.hpp"
#include "fdm/fdm.hpp"
#include "kit/itf.hpp"

namespace bnc::app {

// one ground or coupling value of a section, reduced medium against the full stack
struct MediumEntry {
    std::string label;           // "C0" for a ground value, "C0,1" for a coupling
    bool coupling = false;
    double reduced = 0;
    double full = 0;
    double reduced_estimate = 0; // each run's own estimate, absolute
    double full_estimate = 0;
    double error_pct = 0;        // |reduced - full| / full
    bool converged = false;      // both estimates within a fifth of the bound
};

// a value whose estimate in either run exceeds a fifth of its bound is unconverged
std::vector<MediumEntry> compare_media(const fdm::Result& reduced, const fdm::Result& full, const Bounds& bounds);

struct MediumRun {
    geometry::Section reduced;
    geometry::Section full;
    std::string layer;
    fdm::Result reduced_result;
    fdm::Result full_result;
    double seconds = 0;
    std::string failure;         // empty when both runs finished
    std::vector<MediumEntry> entries;
};

// worst differences of one routing metal over its sections
struct LayerFigures {
    std::string layer;
    double self_error_pct = 0;
    std::string self_where;
    double coupling_error_pct = 0;
    std::string coupling_where;
};

// every metal in the given order; a NaN wins, a failed run makes its layer NaN, and a layer
// without a ground or a coupling value is NaN there
std::vector<LayerFigures> fold_layers(const std::vector<std::string>& metals, const std::vector<MediumRun>& runs);

struct StackBench {
    std::vector<MediumRun> runs;
    std::vector<LayerFigures> layers;   // the stack's routing metals, bottom up
    std::vector<std::string> failures;  // a run that did not finish, an unconverged value, a non-finite figure
    double seconds = 0;                 // both runs of every section, summed
};

// each section with the reduced medium and again with every layer of the stack, on `jobs` threads;
// a section's medium must be the reduced one of its layer
StackBench run_stack_bench(const std::vector<geometry::Section>& sections, const kit::Stack& stack, int jobs,
                           const Bounds& bounds = {});

// metal1_self_error_pct and the like
std::string figure_name(const std::string& layer, bool coupling);

void write_stack_report(const StackBench& bench, const std::string& command_line, const std::filesystem::path& file);

}
