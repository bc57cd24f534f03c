#include "spice/pin_capacitance.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "kit/netlist.hpp"
#include "spice/corner.hpp"
#include "spice/reference.hpp"

namespace bnc::spice {

namespace {

// the reset ahead of the first edge, the two edges of the pin, and the time each is given to settle
constexpr double reset_release = 0.1e-9;
constexpr double first_edge = 1e-9;
constexpr double edge_gap = 2e-9;
constexpr double release_ramp = 50e-12;
// an output must stay within this share of the swing while the pin moves
constexpr double output_share = 0.1;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
    return text;
}

struct Drive {
    std::string pin;
    std::vector<double> pwl;
};

struct Plan {
    std::vector<Drive> drives;
    std::filesystem::path netlist;
    std::vector<std::string> ports;
    std::vector<std::string> outputs;
    // the level the measured pin starts at
    bool starts_high = false;
    double ramp = 0;
    double stop = 0;
};

Plan plan_of(const PinSetup& setup)
{
    const CellRoles roles = cell_roles(setup.cell);
    const Corner& at = corner(setup.corner);
    check_thresholds(setup.thresholds);
    if (!std::isfinite(setup.slew_ns) || setup.slew_ns <= 0)
        throw Error("the slew of " + setup.cell + " pin " + setup.pin + " must be finite and positive");
    if (!std::isfinite(setup.step_seconds) || setup.step_seconds <= 0)
        throw Error("the time step of " + setup.cell + " pin " + setup.pin + " must be finite and positive");
    const auto inputs = fixture_inputs(setup.cell);
    if (std::find(inputs.begin(), inputs.end(), setup.pin) == inputs.end())
        throw Error("the cell " + setup.cell + " has no input " + setup.pin + " in its fixture");

    Plan plan;
    const double high = at.volts;
    // a latch's gate starts open so that the data sets the state, and closes with the first edge
    plan.starts_high = !roles.flip_flop && setup.pin == roles.clock_pin;
    plan.ramp = ramp_length(setup.slew_ns * 1e-9, plan.starts_high ? Edge::fall : Edge::rise, setup.thresholds);
    const double second_edge = first_edge + edge_gap;
    plan.stop = second_edge + edge_gap;

    const double start = plan.starts_high ? high : 0;
    const double other = high - start;
    for (const auto& input : inputs) {
        if (input == setup.pin) {
            plan.drives.push_back({input, {0, start, first_edge, start, first_edge + plan.ramp, other, second_edge, other,
                                           second_edge + plan.ramp, start}});
        } else if (input == roles.reset_pin) {
            plan.drives.push_back({input, {0, 0, reset_release, 0, reset_release + release_ramp, high}});
        } else {
            // data low, a flip-flop's clock low, a latch's gate shut
            plan.drives.push_back({input, {0, 0, plan.stop, 0}});
        }
    }
    for (const auto& output : roles.outputs)
        plan.outputs.push_back(output.first);

    try {
        plan.netlist = setup.netlist.empty() ? kit::stdcell_netlist_path(setup.kit) : setup.netlist;
        plan.ports = kit::subcircuit_ports(plan.netlist, setup.cell);
    } catch (const kit::Error& error) {
        throw Error(error.what());
    }
    return plan;
}

}

double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to)
{
    if (time.size() != current.size() || time.size() < 2)
        throw Error("charge: time and current must be of one length, at least two samples");
    if (!std::isfinite(from) || !std::isfinite(to) || from >= to || from < time.front() || to > time.back())
        throw Error("charge: the window must lie within the samples and end after it starts");
    double total = 0;
    for (std::size_t index = 1; index < time.size(); ++index) {
        if (!std::isfinite(time[index]) || !std::isfinite(current[index]) || time[index] < time[index - 1])
            throw Error("charge: the samples must be finite and in time order");
        const double left = std::max(time[index - 1], from);
        const double right = std::min(time[index], to);
        if (right <= left)
            continue;
        const double span = time[index] - time[index - 1];
        const auto at = [&](double t) {
            return current[index - 1] + (current[index] - current[index - 1]) * (t - time[index - 1]) / span;
        };
        total += 0.5 * (at(left) + at(right)) * (right - left);
    }
    return total;
}

void check_output_still(const std::vector<double>& time, const std::vector<double>& wave, double from,
                        double limit_volts, const std::string& label)
{
    if (time.size() != wave.size())
        throw Error(label + ": time and wave must be of one length");
    double lowest = 0;
    double highest = 0;
    bool first = true;
    for (std::size_t index = 0; index < time.size(); ++index)
        if (time[index] >= from) {
            lowest = first ? wave[index] : std::min(lowest, wave[index]);
            highest = first ? wave[index] : std::max(highest, wave[index]);
            first = false;
        }
    if (first)
        throw Error(label + " has no sample after " + number(from) + " s");
    if (!(highest - lowest <= limit_volts))
        throw Error(label + " moves by " + number(highest - lowest) + " V while the pin switches, more than "
                    + number(limit_volts) + " V, so the state does not hold it");
}

std::filesystem::path default_pin_template()
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "decks" / "pin_capacitance.sp";
}

Deck pin_capacitance_deck(const PinSetup& setup, const std::filesystem::path& deck_template)
{
    const Plan plan = plan_of(setup);
    const Corner& at = corner(setup.corner);

    std::string sources;
    for (const auto& drive : plan.drives) {
        sources += "v" + lower(drive.pin) + " " + lower(drive.pin) + " 0 pwl(";
        for (std::size_t index = 0; index < drive.pwl.size(); ++index)
            sources += (index == 0 ? "" : " ") + number(drive.pwl[index]);
        sources += ")\n";
    }
    sources.pop_back();

    std::string instance = "x" + lower(setup.cell);
    for (const auto& port : plan.ports)
        instance += " " + lower(port);
    instance += " " + setup.cell;

    Deck deck = load_deck(deck_template, {
        {"cell", setup.cell},
        {"pin", setup.pin},
        {"corner", at.name},
        {"models", mos_corner_library(setup.kit).string()},
        {"section", at.model_section},
        {"netlist", plan.netlist.string()},
        {"celsius", number(at.celsius)},
        {"volts", number(at.volts)},
        {"sources", sources},
        {"instance", instance},
        {"step", number(setup.step_seconds)},
        {"stop", number(plan.stop)},
    });
    deck.name = lower(setup.cell + "_" + setup.pin) + "_capacitance_" + at.name;
    return deck;
}

PinCapacitance measure_pin_capacitance(Session& session, const PinSetup& setup,
                                       const std::filesystem::path& deck_template)
{
    const Plan plan = plan_of(setup);
    const Corner& at = corner(setup.corner);
    const std::string label = setup.cell + " pin " + setup.pin + " at " + at.name;
    const std::string current_vector = "v" + lower(setup.pin) + "#branch";
    std::vector<std::string> vectors = {"time", current_vector};
    for (const auto& output : plan.outputs)
        vectors.push_back("v(" + lower(output) + ")");
    const Run run = session.tran(pin_capacitance_deck(setup, deck_template), vectors);

    const auto& time = run.vectors.at("time");
    for (const auto& output : plan.outputs)
        check_output_still(time, run.vectors.at("v(" + lower(output) + ")"), first_edge, output_share * at.volts,
                           label + ": the output " + output);

    // the source's branch current flows out of the pin, so the charge into the pin is its negative
    std::vector<double> into_pin = run.vectors.at(current_vector);
    for (auto& value : into_pin)
        value = -value;
    const double second_edge = first_edge + edge_gap;
    const double first_charge = charge(time, into_pin, first_edge, second_edge);
    const double second_charge = charge(time, into_pin, second_edge, plan.stop);

    // the first edge rises from low, or falls where the pin starts high
    const double rise_charge = plan.starts_high ? second_charge : first_charge;
    const double fall_charge = plan.starts_high ? first_charge : second_charge;
    PinCapacitance result{setup.pin, rise_charge / at.volts * 1e12, -fall_charge / at.volts * 1e12};
    if (!std::isfinite(result.rise_pf) || !std::isfinite(result.fall_pf) || result.rise_pf <= 0 || result.fall_pf <= 0)
        throw Error(label + ": the charge over swing is not positive (rise " + number(result.rise_pf) + " pF, fall "
                    + number(result.fall_pf) + " pF)");
    return result;
}

}
