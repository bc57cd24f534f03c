#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/measure.hpp"
#include "spice/session.hpp"

namespace bnc::spice {

// charge over swing of one input's rising and falling edge, in pF
struct PinCapacitance {
    std::string pin;
    double rise_pf = 0;
    double fall_pf = 0;
    double mean_pf() const { return (rise_pf + fall_pf) / 2; }
};

struct PinSetup {
    std::string kit;
    std::string cell;
    std::string pin;
    std::string corner;
    Thresholds thresholds;
    // 20-80% time of both edges of the pin
    double slew_ns;
    double step_seconds;
    // a netlist that holds the cell's subcircuit, in place of the kit's whole netlist where given
    std::filesystem::path netlist = {};
};

// the charge delivered into `pin` between `from` and `to` by the trapezoid rule, from the current
// that flows into the circuit; unequal or garbled vectors, or a window outside the samples, throw Error
double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to);

// the output's largest and smallest sample from `from` on must lie within `limit_volts` of each other, or
// Error begins with `label`; no sample from `from` on, or unequal vectors, throw as well
void check_output_still(const std::vector<double>& time, const std::vector<double>& wave, double from,
                        double limit_volts, const std::string& label);

// the deck of one input: the other inputs hold a state in which the pin's edges move no output (a
// flip-flop's data or clock low after a reset, a latch's data low under an open gate, or its gate shut
// on the state of the operating point), and the pin goes to its other level and back. a cell without a fixture, an unknown pin or a garbled
// setup throws Error
Deck pin_capacitance_deck(const PinSetup& setup, const std::filesystem::path& deck_template);

// the deck run in the session; a failed run, an output that moves by more than a tenth of the swing
// or a charge that is not finite and positive throws Error naming the cell and pin
PinCapacitance measure_pin_capacitance(Session& session, const PinSetup& setup,
                                       const std::filesystem::path& deck_template);

// decks/pin_capacitance.sp under $BLOCKNETCAP_ROOT, or relative to the working folder
std::filesystem::path default_pin_template();

}
