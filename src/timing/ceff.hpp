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

// charge pushed into the pi model from the start of a saturated ramp from 0 to `volts` of full
// length `ramp_s`, with the near end held at the ramp, up to `time_s` after the ramp's start
double pi_ramp_charge(const rc::Pi& pi, double volts, double ramp_s, double time_s);

// the capacitance that takes the same charge as the pi model from the start of a ramp of length
// `ramp_s` to the ramp's crossing of `fraction` of its swing
double charge_matched_capacitance(const rc::Pi& pi, double ramp_s, double fraction);

// Ceff with the delay and slew of the arc read at it. The ramp of the tables' slew at Ceff must put
// the same charge into the pi model as into Ceff up to its own output-threshold crossing. The iteration
// starts at the total capacitance and stops once Ceff moves by less than 0.1%; no convergence within
// `max_iterations`, a non-finite input, or a table read that fails throws Error
struct CeffResult {
    double ceff_f = 0;
    int iterations = 0;
    double delay_s = 0;
    double slew_s = 0;
};
CeffResult effective_capacitance(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                                 double input_slew_s, const rc::Pi& pi, const liberty::Thresholds& thresholds,
                                 int max_iterations = 50);

// fraction of the swing that a saturated ramp of length `ramp_s` behind a resistance, charging a lone
// capacitor with time constant `tau_s`, has reached `time_s` after the ramp's start
double ramp_rc_fraction(double ramp_s, double tau_s, double time_s);

// the time after the ramp's start at which that fraction reaches `level` (between 0 and 1)
double ramp_rc_crossing(double ramp_s, double tau_s, double level);

// a ramp behind a resistance that, into a lone capacitor of Ceff, crosses the output threshold at
// the table's delay and spans the slew thresholds in the table's slew. The resistance is the slope of
// the slew table over load at Ceff divided by ln((1 - lower) / (1 - upper)) (ln 4 at 20-80%), the growth
// of an RC step's slew. The ramp's length then follows from the slew and its start from the delay. The
// start is taken from the related pin's threshold crossing and can be negative. A slew below the step's
// R Ceff ln 4 has no such ramp and throws Error
struct TheveninSource {
    rc::LinearDriver driver;
    double start_s = 0;
};
TheveninSource thevenin_source(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                               double input_slew_s, const CeffResult& ceff, const liberty::Thresholds& thresholds,
                               double volts);

}
