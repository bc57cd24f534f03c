#pragma once

#include <string>
#include <vector>

namespace bnc::spice {

enum class Edge { rise, fall };

std::string edge_name(Edge edge);
// "rise" or "fall"; anything else throws Error
Edge parse_edge(const std::string& text);

// the Liberty header's thresholds in percent of the swing, and its slew derate
struct Thresholds {
    double input_rise_pct;
    double input_fall_pct;
    double output_rise_pct;
    double output_fall_pct;
    double slew_lower_rise_pct;
    double slew_upper_rise_pct;
    double slew_lower_fall_pct;
    double slew_upper_fall_pct;
    double slew_derate;
};

// a percentage outside (0, 100), a lower slew threshold at or above its upper one, or a
// derate that is not finite and positive throws Error
void check_thresholds(const Thresholds& thresholds);

// the full length of a straight ramp whose time between the slew thresholds of its edge,
// divided by the derate, is `slew`
double ramp_length(double slew, Edge edge, const Thresholds& thresholds);

struct Swing {
    double low_volts;
    double high_volts;
};

// times in the unit of the time vector
struct Timing {
    // the related pin's and the output's threshold crossings
    double input_time;
    double output_time;
    double delay;
    // the output's crossings of the slew thresholds, near one first
    double near_time;
    double far_time;
    double slew;
};

// delay and slew of one arc by linear interpolation between samples. the input edge is the
// related pin's first crossing of its threshold in `input_edge` at or after `from`, and the
// output's first crossing of its threshold after that must go in `output_edge`. the slew runs
// from the output's last crossing of the near slew threshold before its delay crossing to its
// first crossing of the far one after it, and the output must stay past the far one to the end
// of the samples. anything else (no crossing, a crossing the wrong way, an output that stops
// short of the far threshold or falls back over it, unequal or garbled vectors) throws Error
// that begins with `label`
Timing measure_timing(const std::vector<double>& time, const std::vector<double>& input,
                      const std::vector<double>& output, const Swing& swing, Edge input_edge, Edge output_edge,
                      const Thresholds& thresholds, double from, const std::string& label);

// the wave at `at` by linear interpolation, its end values outside the samples
double value_at(const std::vector<double>& time, const std::vector<double>& wave, double at);

// the wave at `at` must lie within `share` of the swing from `rail`, or Error begins with `label`
void check_rail(const std::vector<double>& time, const std::vector<double>& wave, double at, double rail,
                const Swing& swing, double share, const std::string& label);

}
