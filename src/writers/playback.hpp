#pragma once

#include <filesystem>
#include <string>
#include <vector>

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

// the ideal ramp before the source resistance and the voltages of both ports at the time points of
// ngspice
struct Waves {
    std::vector<double> time;
    std::vector<double> drive;
    std::vector<double> near;
    std::vector<double> far;
};

// the subcircuit (as ladder_subckt or pi_subckt writes it) driven at its near port through
// driver.source_ohm by the ramp, with the receiver capacitance at its far port, run in libngspice at
// the schedule's fixed step. The driver needs a positive ramp and source resistance; bad inputs throw
// rc::Error, a failed run spice::Error
Waves playback_waves(spice::Session& session, const std::string& subckt_text, const std::string& subckt_name,
                     double receiver_f, const rc::LinearDriver& driver, const Schedule& schedule,
                     const std::filesystem::path& deck_template = default_drive_template());

// far_timing of playback_waves
spice::Timing playback_timing(spice::Session& session, const std::string& subckt_text, const std::string& subckt_name,
                              double receiver_f, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                              const Schedule& schedule, const std::filesystem::path& deck_template = default_drive_template());

// delay from the ideal ramp's threshold crossing to the port's, and the port's slew; a failed
// measurement throws spice::Error
spice::Timing near_timing(const Waves& waves, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                          const std::string& label);
spice::Timing far_timing(const Waves& waves, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                         const std::string& label);

}
