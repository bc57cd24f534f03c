#include "rc/ladder.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include <Eigen/Dense>

#include "spice/deck.hpp"

namespace bnc::rc {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void check_size(double value, const std::string& what)
{
    if (!std::isfinite(value) || value < 0)
        throw Error("the " + what + " must be finite and not negative, not " + number(value));
}

void check_ladder(const Ladder& ladder)
{
    check_size(ladder.r_ohm, "wire resistance");
    check_size(ladder.c_f, "wire capacitance");
    check_size(ladder.receiver_f, "receiver capacitance");
    if (ladder.sections < 1)
        throw Error("a ladder needs at least one section, not " + std::to_string(ladder.sections));
}

void check_driver(const LinearDriver& driver)
{
    if (!std::isfinite(driver.volts) || driver.volts <= 0)
        throw Error("the driver swing must be finite and positive, not " + number(driver.volts));
    check_size(driver.ramp_seconds, "driver ramp");
    check_size(driver.source_ohm, "driver resistance");
}

void check_times(const std::vector<double>& times)
{
    if (times.empty())
        throw Error("a response needs at least one time");
    for (std::size_t index = 0; index < times.size(); ++index) {
        if (!std::isfinite(times[index]) || times[index] < 0)
            throw Error("the time " + number(times[index]) + " at sample " + std::to_string(index)
                        + " is not finite and at or after 0");
        if (index > 0 && !(times[index] > times[index - 1]))
            throw Error("the times do not increase at sample " + std::to_string(index));
    }
}

// nodes from the driven end, each with its capacitance to ground; resistance[k] joins node k and k + 1
struct Chain {
    std::vector<double> capacitance;
    std::vector<double> resistance;
};

Chain ladder_chain(const Ladder& ladder)
{
    const double section_r = ladder.r_ohm / ladder.sections;
    const double half_c = ladder.c_f / (2.0 * ladder.sections);
    Chain chain;
    chain.capacitance.assign(ladder.sections + 1, 2 * half_c);
    chain.capacitance.front() = half_c;
    chain.capacitance.back() = half_c + ladder.receiver_f;
    chain.resistance.assign(ladder.sections, section_r);
    return chain;
}

// the driven chain in modal form: v(t) = sum over modes of weight * w(rate, t) at the near and far node,
// where w is the mode's response to the unit-free ramp
struct Modes {
    bool near_driven = false;
    bool far_driven = false;
    Eigen::VectorXd rate;
    Eigen::VectorXd near_weight;
    Eigen::VectorXd far_weight;
};

Modes solve_modes(const Chain& chain, const LinearDriver& driver)
{
    // merge nodes joined by zero resistance
    std::vector<double> capacitance{chain.capacitance.front()};
    std::vector<double> resistance;
    for (std::size_t k = 0; k < chain.resistance.size(); ++k) {
        if (chain.resistance[k] == 0) {
            capacitance.back() += chain.capacitance[k + 1];
        } else {
            resistance.push_back(chain.resistance[k]);
            capacitance.push_back(chain.capacitance[k + 1]);
        }
    }

    // with no source resistance the near node is the ramp and drops out of the unknowns
    Modes modes;
    const bool direct = driver.source_ohm == 0;
    const int first = direct ? 1 : 0;
    const int count = static_cast<int>(capacitance.size()) - first;
    modes.near_driven = direct;
    modes.far_driven = count == 0;
    if (count == 0)
        return modes;

    for (int node = 0; node < count; ++node)
        if (!(capacitance[first + node] > 0))
            throw Error("node " + std::to_string(first + node) + " of the chain carries no capacitance, so its "
                        "capacitance matrix is not positive definite");

    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(count, count);
    Eigen::MatrixXd capacitance_matrix = Eigen::MatrixXd::Zero(count, count);
    Eigen::VectorXd drive = Eigen::VectorXd::Zero(count);
    for (int node = 0; node < count; ++node)
        capacitance_matrix(node, node) = capacitance[first + node];
    for (std::size_t k = first; k < resistance.size(); ++k) {
        const double g = 1 / resistance[k];
        const int from = static_cast<int>(k) - first;
        conductance(from, from) += g;
        conductance(from + 1, from + 1) += g;
        conductance(from, from + 1) -= g;
        conductance(from + 1, from) -= g;
    }
    if (direct) {
        conductance(0, 0) += 1 / resistance.front();
        drive(0) = 1 / resistance.front();
    } else {
        conductance(0, 0) += 1 / driver.source_ohm;
        drive(0) = 1 / driver.source_ohm;
    }

    Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::MatrixXd> solver(conductance, capacitance_matrix,
                                                                    Eigen::ComputeEigenvectors | Eigen::Ax_lBx);
    if (solver.info() != Eigen::Success)
        throw Error("the eigenproblem of the chain's conductance and capacitance did not converge");
    const Eigen::MatrixXd& shapes = solver.eigenvectors();

    // the solver's rates are off by about 1e-16 of the fastest one, which swamps the slowest where the
    // sections are far stiffer than the source, so each rate is the Rayleigh quotient of its shape
    // summed branch by branch, which has no cancellation
    modes.rate.resize(count);
    for (int mode = 0; mode < count; ++mode) {
        const auto shape = shapes.col(mode);
        double stored = drive(0) * shape(0) * shape(0);
        double charge = 0;
        for (int node = 0; node < count; ++node)
            charge += capacitance[first + node] * shape(node) * shape(node);
        for (int node = 0; node + 1 < count; ++node) {
            const double across = shape(node) - shape(node + 1);
            stored += across * across / resistance[first + node];
        }
        modes.rate(mode) = stored / charge;
        if (!std::isfinite(modes.rate(mode)) || !(modes.rate(mode) > 0))
            throw Error("the chain has the mode rate " + number(modes.rate(mode)) + " 1/s, not finite and positive");
    }

    const Eigen::VectorXd excitation = shapes.transpose() * drive;
    modes.near_weight = shapes.row(0).transpose().cwiseProduct(excitation);
    modes.far_weight = shapes.row(count - 1).transpose().cwiseProduct(excitation);
    if (!modes.near_weight.allFinite() || !modes.far_weight.allFinite())
        throw Error("the chain's mode shapes are not finite");

    // at rest every node sits at the swing, so the modes must add up to 1 there
    const double near_miss = std::abs(modes.near_weight.cwiseQuotient(modes.rate).sum() - 1);
    const double far_miss = std::abs(modes.far_weight.cwiseQuotient(modes.rate).sum() - 1);
    if (near_miss > 1e-9 || far_miss > 1e-9)
        throw Error("at rest the chain's modes miss the swing by " + number(std::max(near_miss, far_miss))
                    + " of it, so its resistances lie too far apart for double precision");
    return modes;
}

// (1 - e^-x) / x
double phi1(double x)
{
    return x == 0 ? 1 : -std::expm1(-x) / x;
}

// (x - 1 + e^-x) / x^2, by its series where the direct form cancels
double phi2(double x)
{
    if (x < 0.01)
        return 1.0 / 2 - x / 6 + x * x / 24 - x * x * x / 120 + x * x * x * x / 720 - x * x * x * x * x / 5040;
    return (x + std::expm1(-x)) / (x * x);
}

double ramp_value(const LinearDriver& driver, double t)
{
    if (driver.ramp_seconds == 0)
        return t > 0 ? driver.volts : 0;
    return driver.volts * std::min(t / driver.ramp_seconds, 1.0);
}

// integral of e^(-rate (t - s)) u(s) ds from 0 to t for the saturated ramp u
double mode_response(const LinearDriver& driver, double rate, double t)
{
    const double ramp = driver.ramp_seconds;
    if (ramp == 0)
        return driver.volts * t * phi1(rate * t);
    if (t <= ramp)
        return driver.volts / ramp * t * t * phi2(rate * t);
    return driver.volts / rate * (1 - std::exp(-rate * (t - ramp)) * phi1(rate * ramp));
}

Response chain_response(const Chain& chain, const LinearDriver& driver, const std::vector<double>& times)
{
    check_driver(driver);
    check_times(times);
    const Modes modes = solve_modes(chain, driver);

    Response response;
    response.time = times;
    response.near.reserve(times.size());
    response.far.reserve(times.size());
    for (const double t : times) {
        double near = 0;
        double far = 0;
        for (Eigen::Index mode = 0; mode < modes.rate.size(); ++mode) {
            const double w = mode_response(driver, modes.rate(mode), t);
            near += modes.near_weight(mode) * w;
            far += modes.far_weight(mode) * w;
        }
        const double input = ramp_value(driver, t);
        response.near.push_back(modes.near_driven ? input : near);
        response.far.push_back(modes.far_driven ? input : far);
    }
    return response;
}

bool settled(double previous, double current, double tolerance)
{
    return previous == current || std::abs(current - previous) < tolerance * std::abs(current);
}

}

Moments ladder_moments(const Ladder& ladder)
{
    check_ladder(ladder);
    const double section_r = ladder.r_ohm / ladder.sections;
    const double half_c = ladder.c_f / (2.0 * ladder.sections);

    // from the far end: through each section's resistance, then its near capacitance
    Moments moments{half_c + ladder.receiver_f, 0, 0};
    for (int section = 0; section < ladder.sections; ++section) {
        const double y1 = moments.y1;
        const double y2 = moments.y2;
        moments.y2 = y2 - section_r * y1 * y1;
        moments.y3 = moments.y3 - 2 * section_r * y1 * y2 + section_r * section_r * y1 * y1 * y1;
        moments.y1 += section + 1 == ladder.sections ? half_c : 2 * half_c;
    }
    return moments;
}

Moments line_moments(double r_ohm, double c_f)
{
    check_size(r_ohm, "wire resistance");
    check_size(c_f, "wire capacitance");
    return {c_f, -r_ohm * c_f * c_f / 3, 2 * r_ohm * r_ohm * c_f * c_f * c_f / 15};
}

Pi pi_model(const Moments& moments)
{
    const double y1 = moments.y1;
    const double y2 = moments.y2;
    const double y3 = moments.y3;
    if (!std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3))
        throw Error("the moments (" + number(y1) + ", " + number(y2) + ", " + number(y3) + ") are not all finite");
    if (y1 < 0 || y2 > 0 || y3 < 0)
        throw Error("the moments (" + number(y1) + ", " + number(y2) + ", " + number(y3)
                    + ") need y1 >= 0, y2 <= 0 and y3 >= 0");

    if (y2 == 0) {
        if (y3 != 0)
            throw Error("the moment y3 = " + number(y3) + " goes with y2 = 0, which no RC ladder has");
        return {y1, 0, 0};
    }

    // ratios first, so that y2^2 and y2^3 never leave the double range
    const double ratio = (y3 / y2) * (y1 / y2);
    if (ratio < 1 - 1e-9)
        throw Error("the moments give y3 y1 / y2^2 = " + number(ratio)
                    + ", below 1, so the pi model's near capacitance would be negative");
    if (-y2 / y1 < negligible_time_constant_s)
        return {y1, 0, 0};

    const double c_far = ratio <= 1 ? y1 : y1 / ratio;
    const double r_ohm = (y3 / y2) * (y3 / y2) / -y2;
    return {y1 - c_far, r_ohm, c_far};
}

Response ladder_response(const Ladder& ladder, const LinearDriver& driver, const std::vector<double>& times)
{
    check_ladder(ladder);
    return chain_response(ladder_chain(ladder), driver, times);
}

Response pi_response(const Pi& pi, double receiver_f, const LinearDriver& driver, const std::vector<double>& times)
{
    check_size(pi.c_near_f, "pi model's near capacitance");
    check_size(pi.r_ohm, "pi model's resistance");
    check_size(pi.c_far_f, "pi model's far capacitance");
    check_size(receiver_f, "receiver capacitance");
    return chain_response({{pi.c_near_f, pi.c_far_f + receiver_f}, {pi.r_ohm}}, driver, times);
}

double slowest_time_constant(const Ladder& ladder, const LinearDriver& driver)
{
    check_ladder(ladder);
    check_driver(driver);
    const Modes modes = solve_modes(ladder_chain(ladder), driver);
    if (modes.rate.size() == 0)
        throw Error("the ladder has no resistance and is driven without one, so no node is left to charge");
    return 1 / modes.rate.minCoeff();
}

std::vector<double> response_times(const Ladder& ladder, const LinearDriver& driver, int intervals)
{
    check_ladder(ladder);
    check_driver(driver);
    if (intervals < 2)
        throw Error("a response grid needs at least 2 intervals, not " + std::to_string(intervals));
    const Modes modes = solve_modes(ladder_chain(ladder), driver);
    if (modes.rate.size() == 0 && driver.ramp_seconds == 0)
        throw Error("a step into a wire without resistance, driven without one, has no time scale to resolve");
    const double settle = modes.rate.size() == 0 ? driver.ramp_seconds : 10 / modes.rate.minCoeff();
    const double end = driver.ramp_seconds + settle;

    std::vector<double> times;
    times.reserve(intervals + 3);
    for (int index = 0; index <= intervals; ++index)
        times.push_back(end * index / intervals);
    if (driver.ramp_seconds == 0)
        times.push_back(end * 1e-9);
    else
        times.push_back(driver.ramp_seconds);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    return times;
}

spice::Timing wire_end_timing(const Response& response, const LinearDriver& driver,
                              const spice::Thresholds& thresholds)
{
    check_driver(driver);
    std::vector<double> input;
    input.reserve(response.time.size());
    for (const double t : response.time)
        input.push_back(ramp_value(driver, t));
    try {
        return spice::measure_timing(response.time, input, response.far, {0, driver.volts}, spice::Edge::rise,
                                     spice::Edge::rise, thresholds, 0, "wire end");
    } catch (const spice::Error& error) {
        throw Error(error.what());
    }
}

SectionChoice choose_sections(double r_ohm, double c_f, double receiver_f, const LinearDriver& driver,
                              const spice::Thresholds& thresholds, double tolerance, int max_sections)
{
    if (!std::isfinite(tolerance) || tolerance <= 0)
        throw Error("the section tolerance must be finite and positive, not " + number(tolerance));

    const auto timing_at = [&](int sections) {
        const Ladder ladder{r_ohm, c_f, receiver_f, sections};
        return wire_end_timing(ladder_response(ladder, driver, response_times(ladder, driver)), driver, thresholds);
    };

    int sections = 8;
    if (sections * 2 > max_sections)
        throw Error("max_sections " + std::to_string(max_sections) + " leaves no doubling from 8 sections");
    spice::Timing previous = timing_at(sections);
    double delay_change = 0;
    double slew_change = 0;
    while (sections * 2 <= max_sections) {
        sections *= 2;
        const spice::Timing current = timing_at(sections);
        if (settled(previous.delay, current.delay, tolerance) && settled(previous.slew, current.slew, tolerance))
            return {sections, current};
        delay_change = std::abs(current.delay - previous.delay) / std::abs(current.delay);
        slew_change = std::abs(current.slew - previous.slew) / std::abs(current.slew);
        previous = current;
    }
    throw Error("at " + std::to_string(sections) + " sections, the most that max_sections " + std::to_string(max_sections)
                + " allows, the wire-end delay still changes by " + number(100 * delay_change) + "% and the slew by "
                + number(100 * slew_change) + "% from half as many");
}

}
