#include "timing/ceff.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace bnc::timing {

namespace {

const std::string load_variable = "total_output_net_capacitance";

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

void require_positive(double value, const std::string& what)
{
    if (!std::isfinite(value) || value <= 0)
        throw Error(what + " is " + exact(value) + ", not finite and positive");
}

void require_finite_pi(const rc::Pi& pi)
{
    const double parts[3] = {pi.c_near_f, pi.r_ohm, pi.c_far_f};
    const char* names[3] = {"near capacitance", "resistance", "far capacitance"};
    for (int k = 0; k < 3; ++k)
        if (!std::isfinite(parts[k]) || parts[k] < 0)
            throw Error(std::string("the pi model's ") + names[k] + " is " + exact(parts[k])
                        + ", not finite and at or above zero");
    require_positive(pi.c_near_f + pi.c_far_f, "the pi model's total capacitance");
}

const liberty::Table& table_of(const liberty::Timing& arc, const std::string& type)
{
    const liberty::Table* table = arc.table(type);
    if (table == nullptr)
        throw Error("the " + arc.related_pin + " arc has no " + type + " table");
    return *table;
}

std::string delay_type(spice::Edge edge)
{
    return edge == spice::Edge::rise ? "cell_rise" : "cell_fall";
}

std::string slew_type(spice::Edge edge)
{
    return edge == spice::Edge::rise ? "rise_transition" : "fall_transition";
}

const liberty::Axis& load_axis(const liberty::Table& table)
{
    for (const auto& axis : table.axes)
        if (axis.variable == load_variable)
            return axis;
    throw Error(table.where + ": " + table.type + " has no " + load_variable + " axis");
}

// every value, also those that no read reaches, because a garbled table is not to be trusted anywhere
void require_finite_table(const liberty::Table& table)
{
    for (std::size_t k = 0; k < table.values.size(); ++k)
        if (!std::isfinite(table.values[k]))
            throw Error(table.where + ": " + table.type + " holds " + exact(table.values[k]) + " at value "
                        + std::to_string(k + 1) + ", not finite");
}

// a point outside the grid on any axis is refused rather than extrapolated
double read_on_grid(const liberty::Table& table, double input_slew, double load)
{
    for (const auto& axis : table.axes) {
        const double value = axis.variable == load_variable ? load : input_slew;
        if (!std::isfinite(value))
            throw Error(table.where + ": " + table.type + " read at a non-finite " + axis.variable);
        if (axis.values.empty() || value < axis.values.front() || value > axis.values.back())
            throw Error(table.where + ": " + table.type + " read at " + axis.variable + " " + exact(value)
                        + ", outside its grid from " + exact(axis.values.front()) + " to "
                        + exact(axis.values.back()) + ", which is not extrapolated");
    }
    double value = 0;
    try {
        value = table.lookup(input_slew, load);
    } catch (const liberty::Error& error) {
        throw Error(error.what());
    }
    if (!std::isfinite(value) || value <= 0)
        throw Error(table.where + ": " + table.type + " gives " + exact(value) + " at input slew "
                    + exact(input_slew) + " and load " + exact(load) + ", not finite and positive");
    return value;
}

// share of the swing that the output has covered when it crosses `pct` of the supply; a falling
// output is the mirror of a rising one
double progress(spice::Edge edge, double pct)
{
    return edge == spice::Edge::rise ? pct / 100 : 1 - pct / 100;
}

double threshold_fraction(spice::Edge edge, const spice::Thresholds& thresholds)
{
    return progress(edge, edge == spice::Edge::rise ? thresholds.output_rise_pct : thresholds.output_fall_pct);
}

// x + e^-x - 1, by its series where the two terms cancel
double ramp_lag(double x)
{
    if (x < 1e-3)
        return x * x * (0.5 - x * (1.0 / 6 - x / 24));
    return x + std::expm1(-x);
}

}

TableUnits table_units(const liberty::Library& library)
{
    if (!library.units.time)
        throw Error(library.source.string() + " gives no time unit");
    if (!library.units.capacitance)
        throw Error(library.source.string() + " gives no capacitance unit");
    const TableUnits units{library.units.time->si, library.units.capacitance->si};
    require_positive(units.time_s, library.source.string() + ": the time unit");
    require_positive(units.capacitance_f, library.source.string() + ": the capacitance unit");
    return units;
}

spice::Thresholds measurement_thresholds(const liberty::Thresholds& header)
{
    const spice::Thresholds thresholds{header.input_rise,      header.input_fall,      header.output_rise,
                                       header.output_fall,     header.slew_lower_rise, header.slew_upper_rise,
                                       header.slew_lower_fall, header.slew_upper_fall, header.slew_derate};
    try {
        spice::check_thresholds(thresholds);
    } catch (const std::exception& error) {
        throw Error(error.what());
    }
    return thresholds;
}

ArcTiming arc_timing(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                     double input_slew_s, double load_f)
{
    require_positive(units.time_s, "the time unit");
    require_positive(units.capacitance_f, "the capacitance unit");
    require_positive(input_slew_s, "the input slew");
    require_positive(load_f, "the load");

    const double slew = input_slew_s / units.time_s;
    const double load = load_f / units.capacitance_f;
    return {read_on_grid(table_of(arc, delay_type(output_edge)), slew, load) * units.time_s,
            read_on_grid(table_of(arc, slew_type(output_edge)), slew, load) * units.time_s};
}

double ramp_rc_fraction(double ramp_s, double tau_s, double time_s)
{
    if (!std::isfinite(ramp_s) || ramp_s < 0 || !std::isfinite(tau_s) || tau_s < 0 || !std::isfinite(time_s))
        throw Error("a ramp of " + exact(ramp_s) + " s into a time constant of " + exact(tau_s)
                    + " s, read at " + exact(time_s) + " s, is not finite and at or above zero");
    if (ramp_s == 0 && tau_s == 0)
        throw Error("a step into no time constant has no waveform");
    if (time_s <= 0)
        return 0;

    if (tau_s == 0)
        return std::min(time_s / ramp_s, 1.0);
    if (ramp_s == 0)
        return -std::expm1(-time_s / tau_s);
    if (time_s <= ramp_s)
        return tau_s * ramp_lag(time_s / tau_s) / ramp_s;

    // past the ramp's end the lag of the ramp decays with the time constant
    return 1 + tau_s / ramp_s * std::exp(-(time_s - ramp_s) / tau_s) * std::expm1(-ramp_s / tau_s);
}

double ramp_rc_crossing(double ramp_s, double tau_s, double level)
{
    if (!std::isfinite(level) || level <= 0 || level >= 1)
        throw Error("a crossing level of " + exact(level) + " lies outside (0, 1)");
    ramp_rc_fraction(ramp_s, tau_s, 0);

    // by the ramp's end plus the time that a step takes to the level, the level is passed
    double low = 0;
    double high = ramp_s - tau_s * std::log1p(-level);
    for (int step = 0; step < 200 && high - low > 1e-15 * high; ++step) {
        const double middle = (low + high) / 2;
        (ramp_rc_fraction(ramp_s, tau_s, middle) < level ? low : high) = middle;
    }
    return (low + high) / 2;
}

double drive_resistance(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                        double input_slew_s, double total_f)
{
    require_positive(total_f, "the total capacitance");
    const liberty::Table& delays = table_of(arc, delay_type(output_edge));
    require_finite_table(delays);
    const std::vector<double>& loads = load_axis(delays).values;
    if (loads.size() < 2)
        throw Error(delays.where + ": " + delays.type + " needs two loads for a drive resistance");

    const double load = total_f / units.capacitance_f;
    std::size_t lower = 0;
    while (lower + 2 < loads.size() && load >= loads[lower + 1])
        ++lower;
    const ArcTiming at_lower = arc_timing(arc, units, output_edge, input_slew_s, loads[lower] * units.capacitance_f);
    const ArcTiming at_upper = arc_timing(arc, units, output_edge, input_slew_s, loads[lower + 1] * units.capacitance_f);
    const double slope =
        (at_upper.delay_s - at_lower.delay_s) / ((loads[lower + 1] - loads[lower]) * units.capacitance_f);
    const double source_ohm = std::log(2.0) * slope;
    require_positive(source_ohm, delays.where + ": the drive resistance from " + delays.type);
    return source_ohm;
}

TheveninSource fit_thevenin(double delay_s, double slew_s, double source_ohm, double load_f, spice::Edge output_edge,
                            const spice::Thresholds& thresholds, double volts)
{
    require_positive(volts, "the swing");
    require_positive(source_ohm, "the drive resistance");
    require_positive(load_f, "the load");
    require_positive(slew_s, "the slew");
    if (!std::isfinite(delay_s))
        throw Error("the delay " + exact(delay_s) + " s is not finite");

    // levels of the slew thresholds in the share of the swing covered
    const bool rise = output_edge == spice::Edge::rise;
    const double first = progress(output_edge, rise ? thresholds.slew_lower_rise_pct : thresholds.slew_lower_fall_pct);
    const double second = progress(output_edge, rise ? thresholds.slew_upper_rise_pct : thresholds.slew_upper_fall_pct);
    const double early = std::min(first, second);
    const double late = std::max(first, second);
    const double tau_s = source_ohm * load_f;

    // the span grows with the ramp from the step's R C ln((1 - early) / (1 - late))
    auto span = [&](double ramp_s) {
        return ramp_rc_crossing(ramp_s, tau_s, late) - ramp_rc_crossing(ramp_s, tau_s, early);
    };
    const double step_span = span(0);
    if (slew_s < step_span)
        throw Error("a slew of " + exact(slew_s) + " s at " + exact(load_f) + " F is faster than a step behind "
                    + exact(source_ohm) + " ohm gives (" + exact(step_span) + " s)");

    // the smoothed ramp spans the thresholds in at least the bare ramp's time
    double low = 0;
    double high = slew_s / (late - early);
    for (int step = 0; step < 200 && high - low > 1e-15 * high; ++step) {
        const double middle = (low + high) / 2;
        (span(middle) < slew_s ? low : high) = middle;
    }
    const double ramp_s = (low + high) / 2;

    const double output_time = ramp_rc_crossing(ramp_s, tau_s, threshold_fraction(output_edge, thresholds));
    return {rc::LinearDriver{volts, ramp_s, source_ohm}, delay_s - output_time};
}

double pi_charge(const rc::Pi& pi, const rc::LinearDriver& driver, double time_s)
{
    require_finite_pi(pi);
    if (!std::isfinite(time_s))
        throw Error("the charge of the pi model read at a non-finite time");
    if (time_s <= 0)
        return 0;
    try {
        const rc::Response response = rc::pi_response(pi, 0, driver, {0.0, time_s});
        return pi.c_near_f * response.near.back() + pi.c_far_f * response.far.back();
    } catch (const rc::Error& error) {
        throw Error(error.what());
    }
}

CeffResult effective_capacitance(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                                 double input_slew_s, const rc::Pi& pi, const liberty::Thresholds& header,
                                 double source_ohm, int max_iterations)
{
    require_finite_pi(pi);
    require_positive(input_slew_s, "the input slew");
    require_positive(source_ohm, "the drive resistance");
    if (max_iterations < 1)
        throw Error("Ceff needs at least one iteration, not " + std::to_string(max_iterations));
    const spice::Thresholds thresholds = measurement_thresholds(header);
    require_finite_table(table_of(arc, delay_type(output_edge)));
    require_finite_table(table_of(arc, slew_type(output_edge)));
    const bool rise = output_edge == spice::Edge::rise;
    const double slew_span = std::abs(rise ? thresholds.slew_upper_rise_pct - thresholds.slew_lower_rise_pct
                                           : thresholds.slew_upper_fall_pct - thresholds.slew_lower_fall_pct)
                             / 100;

    // a unit swing, since both charges scale with it
    double ceff = pi.c_near_f + pi.c_far_f;
    for (int iteration = 1; iteration <= max_iterations; ++iteration) {
        const ArcTiming at_ceff = arc_timing(arc, units, output_edge, input_slew_s, ceff);
        const double measured_slew = at_ceff.slew_s * thresholds.slew_derate;
        const TheveninSource source =
            fit_thevenin(at_ceff.delay_s, measured_slew, source_ohm, ceff, output_edge, thresholds, 1);
        const double window = std::min(measured_slew / slew_span, 1.4 * source.driver.ramp_seconds);
        const double covered = ramp_rc_fraction(source.driver.ramp_seconds, source_ohm * ceff, window);
        require_positive(covered, "the share of the swing that Ceff reaches in its window");
        double next = pi_charge(pi, source.driver, window) / covered;
        require_positive(next, "Ceff");

        // the two charges take different routes, so a pi model without resistance can come out a few
        // ulps above its total, which would read past a table's last load
        const double total = pi.c_near_f + pi.c_far_f;
        if (next > total * (1 + 1e-9))
            throw Error("Ceff of " + exact(next) + " F lies above the total capacitance of " + exact(total) + " F");
        next = std::min(next, total);

        if (std::abs(next - ceff) < 1e-3 * ceff) {
            const ArcTiming at_next = arc_timing(arc, units, output_edge, input_slew_s, next);
            return {next, iteration, at_next.delay_s, at_next.slew_s};
        }
        ceff = next;
    }
    throw Error("Ceff of the " + arc.related_pin + " arc did not settle to 0.1% within "
                + std::to_string(max_iterations) + " iterations, last at " + exact(ceff) + " F");
}

TheveninSource thevenin_source(const CeffResult& ceff, double source_ohm, spice::Edge output_edge,
                               const liberty::Thresholds& header, double volts)
{
    require_positive(ceff.ceff_f, "Ceff");
    const spice::Thresholds thresholds = measurement_thresholds(header);
    return fit_thevenin(ceff.delay_s, ceff.slew_s * thresholds.slew_derate, source_ohm, ceff.ceff_f, output_edge,
                        thresholds, volts);
}

}
