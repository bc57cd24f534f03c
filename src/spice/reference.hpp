#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "spice/corner.hpp"
#include "spice/measure.hpp"
#include "spice/session.hpp"

namespace bnc::spice {

// one delay arc of a cell, with pins named as the kit's Liberty names them
struct Arc {
    std::string related_pin;
    std::string output;
    Edge output_edge;
    // levels of the side pins during the measured edge, as "CLK=1 D=0"; empty where the arc leaves none free
    std::string side = {};
};

// time left after each edge of a point for its outputs to settle: after the preparing clock edge
// of a flip-flop and after the end of the measured ramp. at the slow corner the kit's 0.3 pF load
// gives an output time constant near 4.5 ns/pF, and the window leaves more than three of them
struct Window {
    double settle_seconds = 0.6e-9;
    double settle_seconds_per_pf = 16e-9;
};

// a kit cell whose input pin is placed at the wire's far end in place of the receiver capacitor. It
// comes from the driver's netlist, holds its state with the clock low and the reset deasserted, and
// its outputs are left open
struct Receiver {
    std::string cell;
    std::string pin;
};

// a wire from the arc's output to one receiver pin, in place of the load capacitor. The fields are
// plain so that spice does not depend on rc; the subcircuit has the ports near and far. receiver_f is
// the receiver pin's capacitance, and with a receiver cell it is that pin's capacitance in the own
// Liberty, which sizes the window and the point's load but is not placed in the deck
struct Wire {
    std::string subckt;
    std::string subckt_name;
    double r_ohm = 0;
    double c_f = 0;
    double receiver_f = 0;
    std::optional<Receiver> receiver = {};
};

struct ArcSetup {
    std::string kit;
    std::string cell;
    Arc arc;
    std::string corner;
    Thresholds thresholds;
    // largest time step of the transient, from the time-step study
    double step_seconds;
    Window window = {};
    // a netlist that holds the cell's subcircuit, in place of the kit's whole netlist where given
    std::filesystem::path netlist = {};
    // with a wire, delay and slew are taken at the wire's far end, and every point's load must be the
    // wire's C plus the receiver's
    std::optional<Wire> wire = {};
};

struct Point {
    double slew_ns;
    double load_pf;
};

struct PointResult {
    Point point;
    double delay_ns;
    double transition_ns;
};

// times of one point's waveforms in seconds
struct Schedule {
    // start of the measured ramp of the related pin
    double edge_start;
    double ramp;
    double stop;
};

struct PointRun {
    Schedule schedule;
    // in seconds
    Timing timing;
    Run run;
};

// full length of the ramps that prepare the state ahead of the measured edge
inline constexpr double preparation_ramp_seconds = 50e-12;
// the output must sit within this share of the swing from its starting rail when the measured edge begins
inline constexpr double start_rail_share = 0.05;

// the deck of one arc at one corner, loaded once into a session; each point then changes the
// related pin's ramp, the load and the window by alter and runs tran. an unknown cell or arc,
// a cell whose ports differ from the fixture's, or a garbled setup throws Error. With a wire the
// deck template must be decks/cell_net.sp, or decks/cell_path.sp with a receiver cell, and a wire
// with a resistance, capacitance or receiver that is not finite or is negative, an empty subcircuit
// text, or a text that does not define the named subcircuit once with two ports and its .ends throws
// Error. A receiver cell that the netlist does not hold or that has no fixture, or a pin other than
// the fixture's data pin of that cell, throws Error
class ArcBench {
public:
    ArcBench(Session& session, const ArcSetup& setup, const std::filesystem::path& deck_template);
    ~ArcBench();

    ArcBench(const ArcBench&) = delete;
    ArcBench& operator=(const ArcBench&) = delete;

    // loads the deck unless it is loaded; run does it when needed
    void load();

    // a failed run or measurement, or an output that is not at its starting rail when the
    // measured edge begins, throws Error naming the deck and the point. With a wire, a point whose
    // load differs from the wire's C plus the receiver's by more than 1e-9 of it throws Error, and
    // so does a receiver cell whose output moves by more than receiver_hold_share of the swing
    PointRun run(const Point& point, const std::vector<std::string>& measures = {});
    // the same point from its own rendered deck, loaded afresh and removed after the run;
    // the arc's deck is loaded again for the next run
    PointRun run_fresh(const Point& point);

    // the time step of the following runs
    void set_step(double seconds);

    Schedule schedule(const Point& point) const;
    Deck deck(const Point& point) const;
    const std::string& deck_name() const { return name_; }
    const std::filesystem::path& netlist() const { return netlist_; }
    Swing swing() const { return {0, corner_.volts}; }
    // node names of the related pin and the output in the deck
    std::string related_node() const;
    std::string output_node() const;
    // the node where the output edge is measured: the wire's far end, or else the output
    std::string measured_node() const;
    // the wire's own settling time, 0 without a wire
    double wire_seconds() const;
    // node names of the receiver cell's outputs, which a run keeps; empty without a receiver cell
    std::vector<std::string> receiver_output_nodes() const;

    struct Fixture;
    enum class Kind { clock, reset, data };

private:
    struct Times {
        Schedule schedule;
        double clock_rise = 0;
        double clock_fall = 0;
        // a flip-flop's clock raised again ahead of a reset edge taken with the clock high
        double clock_rise_again = 0;
        double data_change = 0;
    };

    struct Source {
        std::string name;
        std::string node;
        std::vector<double> pwl;
    };

    Times times(const Point& point) const;
    std::vector<Source> sources(const Point& point) const;
    PointRun measure(const Point& point, const Schedule& schedule, Run run) const;
    std::string point_label(const Point& point) const;
    void check_point(const Point& point) const;
    // a point whose deck stands for every point until they alter it
    Point loading_point() const;
    // the waveforms that a run keeps
    std::vector<std::string> vectors() const;
    double settle(double load_pf) const;
    // settling time after the preparing clock edge, which moves the measured output only where it
    // stores a 1
    double preparation_settle(double load_pf) const;
    // the stored state after the measured edge
    bool stores_high_after() const;
    // the level that the side state gives the pin
    bool side_level(const std::string& pin) const;
    // the instance line of the receiver cell
    std::string receiver_instance() const;
    void check_receiver(const std::string& label);

    Session& session_;
    ArcSetup setup_;
    Corner corner_;
    const Fixture* fixture_;
    Kind kind_;
    bool inverted_;
    Edge input_edge_;
    std::vector<std::pair<std::string, bool>> side_;
    std::filesystem::path template_;
    std::filesystem::path models_;
    std::filesystem::path netlist_;
    std::vector<std::string> ports_;
    std::vector<std::string> receiver_ports_;
    std::string name_;
};

// delay and slew of every point of one arc, run in one load of its deck; the first failed
// point throws Error naming the deck and the point
std::vector<PointResult> reference_points(Session& session, const ArcSetup& setup, const std::vector<Point>& points,
                                          const std::filesystem::path& deck_template);

// whether a deck fixture sets up this arc of this cell
bool has_fixture(const std::string& cell, const std::string& related_pin, const std::string& output);

// the side states under which the fixture can run the arc's output edge: one empty state where the
// arc leaves no side pin free, else every level of every free pin. An arc without a fixture, or an
// edge that the related pin cannot cause, throws Error
std::vector<std::string> side_states(const std::string& cell, const std::string& related_pin,
                                     const std::string& output, Edge output_edge);

// the edge of the related pin that makes the arc's output edge
Edge related_edge(const std::string& cell, const Arc& arc);

// the input pins of a cell with a fixture, in the fixture's order
std::vector<std::string> fixture_inputs(const std::string& cell);

// the part each pin plays in a cell's fixture
struct CellRoles {
    bool flip_flop = false;
    // the clock of a flip-flop or the gate of a latch, both active high
    std::string clock_pin;
    std::string data_pin;
    // active low, empty where the cell has none
    std::string reset_pin;
    // each output with whether it inverts the stored state
    std::vector<std::pair<std::string, bool>> outputs;
};

// a cell without a fixture throws Error
CellRoles cell_roles(const std::string& cell);

// the kit's low-voltage MOS corner library; an unknown kit or a missing file throws Error
std::filesystem::path mos_corner_library(const std::string& kit);

// decks/cell_arc.sp under $BLOCKNETCAP_ROOT, or relative to the working folder
std::filesystem::path default_arc_template();

// decks/cell_net.sp, found in the same way
std::filesystem::path default_net_template();

// decks/cell_path.sp, found in the same way
std::filesystem::path default_path_template();

// tolerance on the relative difference of a point's load from a wire's C plus the receiver's
inline constexpr double wire_load_tolerance = 1e-9;

// largest move of a receiver cell's output over a run, as a share of the swing
inline constexpr double receiver_hold_share = 0.01;

// a waveform that moves by more than the share of the swing from its lowest to its highest value,
// or one that is empty or not finite, throws Error naming the label
void check_held(const std::vector<double>& wave, const Swing& swing, double share, const std::string& label);

}
