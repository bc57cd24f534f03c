#pragma once

#include <filesystem>

#include "spice/session.hpp"

namespace bnc::spice {

struct Drive {
    double volts = 1;
    double source_ohm = 1;
    // run length in time constants (source and wire resistance times wire capacitance)
    int time_constants = 30;
};

// limits of the playback ladder
inline constexpr int max_sections = 1000;
// the far end must be within this fraction of the step when the run stops
inline constexpr double settle_fraction = 1e-4;

// charge in aC that a wire of length_um draws from a voltage step, found by a transient run of
// a pi ladder of `sections` sections built from r_ohm_per_um and c_af_per_um and integrating
// the source current up to the stop time. a wire that has not settled by then throws Error
double playback_charge(Session& session, double r_ohm_per_um, double c_af_per_um, double length_um, int sections,
                       const std::filesystem::path& deck_template, const Drive& drive = {});

// relative difference of the playback charge from c_af_per_um * length_um * volts
double playback_error(Session& session, double r_ohm_per_um, double c_af_per_um, double length_um, int sections,
                      const std::filesystem::path& deck_template, const Drive& drive = {});

}
