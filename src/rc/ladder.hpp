#pragma once

#include <vector>

#include "rc/net.hpp"
#include "spice/measure.hpp"

namespace bnc::rc {

// N equal pi sections of a wire of total resistance R and capacitance C: section k has R/N in series
// and C/(2N) to ground at each end, and the receiver pin's capacitance loads the far end
struct Ladder {
    double r_ohm = 0;
    double c_f = 0;
    double receiver_f = 0;
    int sections = 0;
};

// the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., with y1 the total capacitance
struct Moments {
    double y1 = 0;
    double y2 = 0;
    double y3 = 0;
};

// near capacitance, series resistance and far capacitance
struct Pi {
    double c_near_f = 0;
    double r_ohm = 0;
    double c_far_f = 0;
};

// the first three moments of the ladder; a non-finite or negative input, or a ladder without
// sections, throws Error
Moments ladder_moments(const Ladder& ladder);

// the moments of a uniform distributed line of total R and C, in closed form
Moments line_moments(double r_ohm, double c_f);

// below this moment time constant -y2 / y1 (RC/3 on a bare line) the wire's resistance is taken as
// zero. The ratio y3 y1 / y2^2 cannot mark R going to zero, since it does not depend on R (6/5 on every
// bare line). One attosecond is a millionth of the picosecond that delays are given in, and above it
// y3, of order y1 (y2 / y1)^2, stays far from the smallest normal double
constexpr double negligible_time_constant_s = 1e-18;

// the pi model with the same three moments (O'Brien and Savarino): C_far = y2^2 / y3,
// C_near = y1 - C_far, R = -y3^2 / y2^3. Where y2 is zero or -y2 / y1 lies below
// negligible_time_constant_s (R going to zero) it is (y1, 0, 0). A non-finite moment, y1 or y3
// below zero, y2 above zero, and moments with y3 y1 / y2^2 below 1 - 1e-9 (a negative near
// capacitance, which no RC ladder has) throw Error. A ratio from 1 - 1e-9 to 1 is rounding of a
// ladder whose capacitance all sits at its far end and gives C_near = 0
Pi pi_model(const Moments& moments);

// a saturated ramp from 0 to `volts` whose full rise takes `ramp_seconds`, starting at t = 0,
// behind a resistance
struct LinearDriver {
    double volts = 1;
    double ramp_seconds = 0;
    double source_ohm = 0;
};

// the exact voltage of the far end (and of the driving point) of the ladder at the given times, from
// the generalised symmetric eigenproblem of its conductance and capacitance matrices
struct Response {
    std::vector<double> time;
    std::vector<double> near;
    std::vector<double> far;
};
// nodes joined by a zero resistance are one node, and with a zero source resistance the near end is
// the ramp itself. Every other node must carry capacitance, the times must be finite, at or after 0
// and increasing, or Error is thrown. The ramp's value at t = 0 is 0, also for a step
Response ladder_response(const Ladder& ladder, const LinearDriver& driver, const std::vector<double>& times);
Response pi_response(const Pi& pi, double receiver_f, const LinearDriver& driver, const std::vector<double>& times);

// the slowest time constant of the driven ladder, 1 / (least lambda of G x = lambda C x); Error where
// no node is left to charge (no resistance anywhere)
double slowest_time_constant(const Ladder& ladder, const LinearDriver& driver);

// `intervals` equal steps from 0 to the ramp plus ten slowest time constants, where the far end lies
// within e^-10 of its final value. The ramp's end is added as a sample, so the linear interpolation of
// the input crossing is exact, and a step gets a second sample at 1e-9 of the window, since its sampled
// crossing lies halfway to it. Where no node is left to charge, a ramp gets a window of twice its
// length and a step, which has no time scale, throws Error
std::vector<double> response_times(const Ladder& ladder, const LinearDriver& driver, int intervals = 4000);

// wire-end delay from the driver ramp's threshold crossing and wire-end slew, by the reference
// runs' measurement code at the given thresholds
spice::Timing wire_end_timing(const Response& response, const LinearDriver& driver,
                              const spice::Thresholds& thresholds);

// N doubling from 8 until the wire-end delay and slew change by less than `tolerance` (0.1%) from
// N / 2, each on the times of response_times; N never exceeds `max_sections`, and where the change
// is still too large there Error is thrown
struct SectionChoice {
    int sections = 0;
    spice::Timing timing;
};
SectionChoice choose_sections(double r_ohm, double c_f, double receiver_f, const LinearDriver& driver,
                              const spice::Thresholds& thresholds, double tolerance = 0.001,
                              int max_sections = 4096);

}
