#pragma once

#include <filesystem>
#include <string>

#include "rc/ladder.hpp"
#include "spice/measure.hpp"
#include "spice/session.hpp"

namespace bnc::writers {

// fixed time step and stop time of a playback run
struct Schedule {
    double step_seconds = 0;
    double stop_seconds = 0;
};

// steps per time constant and time constants after the ramp
inline constexpr double steps_per_time_constant = 1000;
inline constexpr double settling_time_constants = 10;

// the slowest time constant of the net is at most (source + wire resistance) times (wire + receiver
// capacitance). The step is a thousandth of the shorter of that bound and the ramp, and the run
// stops ten bounds after the ramp ends. A value that is not finite and positive (the capacitances
// may be zero, not all of them) throws rc::Error
Schedule playback_schedule(double r_ohm, double c_f, double receiver_f, const rc::LinearDriver& driver);

// decks/rc_drive.sp under $BLOCKNETCAP_ROOT, or relative to the working folder
std::filesystem::path default_drive_template();

// the subcircuit (as ladder_subckt or pi_subckt writes it) driven at its near port through
// driver.source_ohm by the ramp, with the receiver capacitance at its far port, run in libngspice at
// the schedule's fixed step. Delay runs from the ideal ramp's threshold crossing before the source
// resistance to the far port's, and slew is the far port's. The driver needs a positive ramp and
// source resistance; bad inputs throw rc::Error, a failed run or measurement spice::Error
spice::Timing playback_timing(spice::Session& session, const std::string& subckt_text, const std::string& subckt_name,
                              double receiver_f, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                              const Schedule& schedule, const std::filesystem::path& deck_template = default_drive_template());

}
