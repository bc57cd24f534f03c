#include "spice/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>

#include "spice/deck.hpp"

namespace bnc::spice {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void check_percent(double value, const char* what)
{
    if (!std::isfinite(value) || value <= 0 || value >= 100)
        throw Error(std::string("the threshold ") + what + " must lie between 0 and 100 percent, not " + number(value));
}

double level(const Swing& swing, double percent)
{
    return swing.low_volts + percent / 100 * (swing.high_volts - swing.low_volts);
}

bool crosses(double before, double after, double value, Edge edge)
{
    return edge == Edge::rise ? before < value && after >= value : before > value && after <= value;
}

double crossing_time(const std::vector<double>& time, const std::vector<double>& wave, std::size_t index, double value)
{
    const double share = (value - wave[index - 1]) / (wave[index] - wave[index - 1]);
    return time[index - 1] + share * (time[index] - time[index - 1]);
}

struct Crossing {
    std::size_t index;
    double time;
    Edge edge;
};

// the first crossing of `value` in either direction at or after `from`
std::optional<Crossing> first_crossing(const std::vector<double>& time, const std::vector<double>& wave, double value,
                                       double from)
{
    for (std::size_t index = 1; index < wave.size(); ++index)
        for (const Edge edge : {Edge::rise, Edge::fall})
            if (crosses(wave[index - 1], wave[index], value, edge)) {
                const double at = crossing_time(time, wave, index, value);
                if (at >= from)
                    return Crossing{index, at, edge};
            }
    return std::nullopt;
}

void check_vector(const std::vector<double>& values, const std::string& name, std::size_t size, const std::string& label)
{
    if (values.size() != size)
        throw Error(label + ": the " + name + " vector holds " + std::to_string(values.size()) + " samples, the time vector "
                    + std::to_string(size));
    for (const double value : values)
        if (!std::isfinite(value))
            throw Error(label + ": the " + name + " vector holds a non-finite value");
}

}

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

Edge parse_edge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    throw Error("an edge is rise or fall, not '" + text + "'");
}

void check_thresholds(const Thresholds& thresholds)
{
    check_percent(thresholds.input_rise_pct, "input_threshold_pct_rise");
    check_percent(thresholds.input_fall_pct, "input_threshold_pct_fall");
    check_percent(thresholds.output_rise_pct, "output_threshold_pct_rise");
    check_percent(thresholds.output_fall_pct, "output_threshold_pct_fall");
    check_percent(thresholds.slew_lower_rise_pct, "slew_lower_threshold_pct_rise");
    check_percent(thresholds.slew_upper_rise_pct, "slew_upper_threshold_pct_rise");
    check_percent(thresholds.slew_lower_fall_pct, "slew_lower_threshold_pct_fall");
    check_percent(thresholds.slew_upper_fall_pct, "slew_upper_threshold_pct_fall");
    if (thresholds.slew_lower_rise_pct >= thresholds.slew_upper_rise_pct)
        throw Error("the lower slew threshold of the rise (" + number(thresholds.slew_lower_rise_pct)
                    + "%) must lie below the upper one (" + number(thresholds.slew_upper_rise_pct) + "%)");
    if (thresholds.slew_lower_fall_pct >= thresholds.slew_upper_fall_pct)
        throw Error("the lower slew threshold of the fall (" + number(thresholds.slew_lower_fall_pct)
                    + "%) must lie below the upper one (" + number(thresholds.slew_upper_fall_pct) + "%)");
    if (!std::isfinite(thresholds.slew_derate) || thresholds.slew_derate <= 0)
        throw Error("the slew derate must be finite and positive, not " + number(thresholds.slew_derate));
}

double ramp_length(double slew, Edge edge, const Thresholds& thresholds)
{
    check_thresholds(thresholds);
    if (!std::isfinite(slew) || slew <= 0)
        throw Error("an input slew must be finite and positive, not " + number(slew));
    const double span = edge == Edge::rise ? thresholds.slew_upper_rise_pct - thresholds.slew_lower_rise_pct
                                           : thresholds.slew_upper_fall_pct - thresholds.slew_lower_fall_pct;
    return slew * thresholds.slew_derate / (span / 100);
}

Timing measure_timing(const std::vector<double>& time, const std::vector<double>& input,
                      const std::vector<double>& output, const Swing& swing, Edge input_edge, Edge output_edge,
                      const Thresholds& thresholds, double from, const std::string& label)
{
    check_thresholds(thresholds);
    if (!std::isfinite(swing.low_volts) || !std::isfinite(swing.high_volts) || swing.high_volts <= swing.low_volts)
        throw Error(label + ": the swing from " + number(swing.low_volts) + " V to " + number(swing.high_volts)
                    + " V is empty");
    if (time.size() < 2)
        throw Error(label + ": the run holds " + std::to_string(time.size()) + " time points");
    check_vector(time, "time", time.size(), label);
    check_vector(input, "input", time.size(), label);
    check_vector(output, "output", time.size(), label);
    for (std::size_t index = 1; index < time.size(); ++index)
        if (!(time[index] > time[index - 1]))
            throw Error(label + ": the time vector does not increase at sample " + std::to_string(index));

    const bool output_rises = output_edge == Edge::rise;
    const double input_level =
        level(swing, input_edge == Edge::rise ? thresholds.input_rise_pct : thresholds.input_fall_pct);
    const double output_level = level(swing, output_rises ? thresholds.output_rise_pct : thresholds.output_fall_pct);
    const double lower = level(swing, output_rises ? thresholds.slew_lower_rise_pct : thresholds.slew_lower_fall_pct);
    const double upper = level(swing, output_rises ? thresholds.slew_upper_rise_pct : thresholds.slew_upper_fall_pct);
    const double near = output_rises ? lower : upper;
    const double far = output_rises ? upper : lower;
    const std::string edge = edge_name(output_edge);

    // input edge
    std::optional<Crossing> input_crossing;
    for (std::size_t index = 1; index < time.size() && !input_crossing; ++index)
        if (crosses(input[index - 1], input[index], input_level, input_edge)) {
            const double at = crossing_time(time, input, index, input_level);
            if (at >= from)
                input_crossing = Crossing{index, at, input_edge};
        }
    if (!input_crossing)
        throw Error(label + ": the related pin has no " + edge_name(input_edge) + " through " + number(input_level)
                    + " V at or after " + number(from));

    // output threshold
    const auto output_crossing = first_crossing(time, output, output_level, input_crossing->time);
    if (!output_crossing)
        throw Error(label + ": the output never crosses " + number(output_level) + " V after the input edge at "
                    + number(input_crossing->time));
    if (output_crossing->edge != output_edge)
        throw Error(label + ": the output crosses " + number(output_level) + " V the wrong way at "
                    + number(output_crossing->time) + " (a " + edge_name(output_crossing->edge) + " where a " + edge
                    + " is measured)");

    // near slew threshold, searched back from the delay crossing
    std::optional<double> near_time;
    for (std::size_t index = output_crossing->index; index >= 1 && !near_time; --index)
        if (crosses(output[index - 1], output[index], near, output_edge))
            near_time = crossing_time(time, output, index, near);
    if (!near_time)
        throw Error(label + ": the output starts past the near slew threshold " + number(near) + " V of its " + edge);

    // far slew threshold
    std::optional<Crossing> far_crossing;
    for (std::size_t index = output_crossing->index; index < time.size() && !far_crossing; ++index)
        if (crosses(output[index - 1], output[index], far, output_edge))
            far_crossing = Crossing{index, crossing_time(time, output, index, far), output_edge};
    if (!far_crossing)
        throw Error(label + ": the output stops short of the far slew threshold " + number(far) + " V of its " + edge
                    + " (last value " + number(output.back()) + " V at " + number(time.back())
                    + "), so the window is too short or the output does not switch");

    const Edge back = output_rises ? Edge::fall : Edge::rise;
    for (std::size_t index = far_crossing->index + 1; index < time.size(); ++index)
        if (crosses(output[index - 1], output[index], far, back))
            throw Error(label + ": the output goes back over the far slew threshold " + number(far) + " V at "
                        + number(crossing_time(time, output, index, far)) + ", so it has not settled");

    Timing timing;
    timing.input_time = input_crossing->time;
    timing.output_time = output_crossing->time;
    timing.delay = timing.output_time - timing.input_time;
    timing.near_time = *near_time;
    timing.far_time = far_crossing->time;
    timing.slew = (timing.far_time - timing.near_time) / thresholds.slew_derate;
    return timing;
}

double value_at(const std::vector<double>& time, const std::vector<double>& wave, double at)
{
    if (time.empty() || time.size() != wave.size())
        throw Error("a wave of " + std::to_string(wave.size()) + " samples against " + std::to_string(time.size())
                    + " time points");
    const auto after = std::lower_bound(time.begin(), time.end(), at);
    if (after == time.begin())
        return wave.front();
    if (after == time.end())
        return wave.back();
    const auto index = static_cast<std::size_t>(after - time.begin());
    const double share = (at - time[index - 1]) / (time[index] - time[index - 1]);
    return wave[index - 1] + share * (wave[index] - wave[index - 1]);
}

void check_rail(const std::vector<double>& time, const std::vector<double>& wave, double at, double rail,
                const Swing& swing, double share, const std::string& label)
{
    const double value = value_at(time, wave, at);
    const double span = swing.high_volts - swing.low_volts;
    if (!std::isfinite(value) || !(std::abs(value - rail) <= share * span))
        throw Error(label + ": the output is at " + number(value) + " V at " + number(at) + ", not within "
                    + number(100 * share) + "% of the swing from " + number(rail) + " V");
}

}
