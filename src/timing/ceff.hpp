#pragma once

#include <stdexcept>

#include "liberty/library.hpp"
#include "rc/ladder.hpp"
#include "spice/measure.hpp"

namespace bnc::timing {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// seconds and farads per unit of the library's time and capacitance; a missing unit throws Error
struct TableUnits {
    double time_s = 0;
    double capacitance_f = 0;
};
TableUnits table_units(const liberty::Library& library);

// the header's thresholds in the form that the measurement code takes; bad thresholds throw Error
spice::Thresholds measurement_thresholds(const liberty::Thresholds& thresholds);

// delay and slew of one arc's output edge at an input slew and a load, in seconds. Each read must lie
// on the table's grid in both axes, because a Ceff outside it would rest on extrapolated data. A missing
// table, a point outside the grid, and a non-finite or non-positive value throw Error
struct ArcTiming {
    double delay_s = 0;
    double slew_s = 0;
};
ArcTiming arc_timing(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                     double input_slew_s, double load_f);

// the drive resistance of the Thevenin source: ln 2 times the slope of the delay table over load, on
// the load interval that holds `total_f` (the last one at or past the grid's last load), as OpenSTA's
// delay calculator after Dartu, Menezes and Pileggi takes it. A table that does not rise with load
// throws Error
double drive_resistance(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                        double input_slew_s, double total_f);

// a ramp from 0 to `volts` behind `source_ohm` that, into a lone capacitor of `load_f`, crosses the
// output threshold at `delay_s` and spans the slew thresholds in `slew_s` (the measured span, derate
// applied). The start is taken from the related pin's threshold crossing and can be negative. A span
// below the step's, R C ln((1 - lower) / (1 - upper)), has no such ramp and throws Error
struct TheveninSource {
    rc::LinearDriver driver;
    double start_s = 0;
};
TheveninSource fit_thevenin(double delay_s, double slew_s, double source_ohm, double load_f, spice::Edge output_edge,
                            const spice::Thresholds& thresholds, double volts);

// charge that a ramp behind a resistance (driver.volts, driver.ramp_seconds, driver.source_ohm) has
// put into the pi model `time_s` after the ramp's start
double pi_charge(const rc::Pi& pi, const rc::LinearDriver& driver, double time_s);

// Ceff after Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with
// RC loads": the Thevenin source fitted to the tables' delay and slew at Ceff must put the same charge
// into the pi model as into Ceff over the ramp's time, the table's slew over the span of the slew
// thresholds, at most 1.4 times the fitted ramp (the window of OpenSTA's form). The iteration starts at
// the total capacitance and stops once Ceff moves by less than 0.1%; no convergence within
// `max_iterations`, a non-finite input, a fit or a table read that fails throws Error
struct CeffResult {
    double ceff_f = 0;
    int iterations = 0;
    double delay_s = 0;
    double slew_s = 0;
};
CeffResult effective_capacitance(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                                 double input_slew_s, const rc::Pi& pi, const liberty::Thresholds& thresholds,
                                 double source_ohm, int max_iterations = 50);

// fraction of the swing that a saturated ramp of length `ramp_s` behind a resistance, charging a lone
// capacitor with time constant `tau_s`, has reached `time_s` after the ramp's start
double ramp_rc_fraction(double ramp_s, double tau_s, double time_s);

// the time after the ramp's start at which that fraction reaches `level` (between 0 and 1)
double ramp_rc_crossing(double ramp_s, double tau_s, double level);

// the source fitted at Ceff: fit_thevenin at the tables' delay and slew there
TheveninSource thevenin_source(const CeffResult& ceff, double source_ohm, spice::Edge output_edge,
                               const liberty::Thresholds& thresholds, double volts);

}
