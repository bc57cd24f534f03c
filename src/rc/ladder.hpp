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

// the pi model with the same three moments (O'Brien and Savarino); where y3 is negligible against
// y2^2 / y1 (R going to zero) it is (C, 0, 0). A non-finite moment throws Error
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
Response ladder_response(const Ladder& ladder, const LinearDriver& driver, const std::vector<double>& times);
Response pi_response(const Pi& pi, double receiver_f, const LinearDriver& driver, const std::vector<double>& times);

// wire-end delay from the driver ramp's threshold crossing and wire-end slew, by the reference
// runs' measurement code at the given thresholds
spice::Timing wire_end_timing(const Response& response, const LinearDriver& driver,
                              const spice::Thresholds& thresholds);

// N doubling from 8 until the wire-end delay and slew change by less than `tolerance` (0.1%);
// reaching `max_sections` throws Error
struct SectionChoice {
    int sections = 0;
    spice::Timing timing;
};
SectionChoice choose_sections(double r_ohm, double c_f, double receiver_f, const LinearDriver& driver,
                              const spice::Thresholds& thresholds, double tolerance = 0.001,
                              int max_sections = 4096);

}
