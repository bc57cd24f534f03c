#include "spice/reference.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>

#include "kit/itf.hpp"
#include "kit/netlist.hpp"
#include "spice/cache.hpp"

namespace bnc::spice {

namespace {

enum class Sequence { flip_flop, latch };

// gaps of the preparation in seconds: reset release and its recovery ahead of the first clock
// edge, the data change after the clock or gate has closed, and the setup ahead of the measured edge
constexpr double reset_release = 0.1e-9;
constexpr double recovery_margin = 0.5e-9;
constexpr double close_start = 0.1e-9;
constexpr double data_margin = 0.2e-9;
constexpr double setup_margin = 0.5e-9;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string short_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
    return text;
}

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

// the lines of a netlist text with continuation lines joined, as words, comments left out
std::vector<std::vector<std::string>> netlist_statements(const std::string& text)
{
    std::vector<std::vector<std::string>> statements;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> list;
        std::string word;
        while (words >> word)
            list.push_back(word);
        if (list.empty() || list.front()[0] == '*')
            continue;
        if (list.front()[0] == '+' && !statements.empty()) {
            if (list.front().size() > 1)
                statements.back().push_back(list.front().substr(1));
            statements.back().insert(statements.back().end(), list.begin() + 1, list.end());
            continue;
        }
        statements.push_back(list);
    }
    return statements;
}

void check_wire(const Wire& wire, const std::string& label)
{
    const auto check_value = [&](double value, const std::string& what) {
        if (!std::isfinite(value) || value < 0)
            throw Error(label + ": the wire's " + what + " must be finite and not negative, not " + short_number(value));
    };
    check_value(wire.r_ohm, "resistance");
    check_value(wire.c_f, "capacitance");
    check_value(wire.receiver_f, "receiver capacitance");

    const std::string& name = wire.subckt_name;
    bool good_name = !name.empty() && std::isalpha(static_cast<unsigned char>(name.front())) != 0;
    for (const char character : name)
        good_name = good_name && (std::isalnum(static_cast<unsigned char>(character)) != 0 || character == '_');
    if (!good_name)
        throw Error(label + ": the wire's subcircuit name '" + name
                    + "' must be a letter followed by letters, digits and underscores");

    const auto statements = netlist_statements(wire.subckt);
    if (statements.empty())
        throw Error(label + ": the wire's subcircuit text is empty");

    // the named definition must be there once, with the ports near and far, and closed at its own depth
    int definitions = 0;
    int depth = 0;
    int open_at = -1;
    bool closed = false;
    for (const auto& words : statements) {
        const std::string keyword = lower(words.front());
        if (keyword == ".subckt") {
            if (words.size() > 1 && lower(words[1]) == lower(name)) {
                ++definitions;
                if (words.size() != 4)
                    throw Error(label + ": the wire's subcircuit " + name + " has " + std::to_string(words.size() - 2)
                                + " ports, not two (near and far)");
                open_at = depth;
            }
            ++depth;
        } else if (keyword == ".ends") {
            if (--depth < 0)
                throw Error(label + ": the wire's subcircuit text has an .ends without its .subckt");
            if (depth == open_at) {
                closed = true;
                open_at = -1;
            }
        }
    }
    if (definitions == 0)
        throw Error(label + ": the wire's subcircuit text does not define " + name);
    if (definitions > 1)
        throw Error(label + ": the wire's subcircuit text defines " + name + " " + std::to_string(definitions) + " times");
    if (!closed)
        throw Error(label + ": the wire's subcircuit " + name + " has no .ends");
}


}

struct ArcBench::Fixture {
    std::string cell;
    Sequence sequence;
    // the clock of a flip-flop or the gate of a latch, both active high
    std::string clock_pin;
    std::string data_pin;
    // active low, empty where the cell has none
    std::string reset_pin;
    // each output with whether it inverts the stored state
    std::vector<std::pair<std::string, bool>> outputs;
};

namespace {

const std::vector<ArcBench::Fixture>& fixtures()
{
    static const std::vector<ArcBench::Fixture> list = {
        {"sg13g2_dfrbp_1", Sequence::flip_flop, "CLK", "D", "RESET_B", {{"Q", false}, {"Q_N", true}}},
        {"sg13g2_dlhq_1", Sequence::latch, "GATE", "D", "", {{"Q", false}}},
    };
    return list;
}

const std::string supply_pin = "VDD";
const std::string ground_pin = "VSS";

const ArcBench::Fixture* find_fixture(const std::string& cell)
{
    for (const auto& fixture : fixtures())
        if (fixture.cell == cell)
            return &fixture;
    return nullptr;
}

// the fixture, the kind of arc and whether the output inverts the stored state; an arc that no
// fixture sets up throws Error
struct Resolved {
    const ArcBench::Fixture* fixture;
    ArcBench::Kind kind;
    bool inverted;
};

Resolved resolve(const std::string& cell, const std::string& related_pin, const std::string& output)
{
    const auto* fixture = find_fixture(cell);
    const std::string label = "no fixture for the arc " + related_pin + " to " + output + " of the cell '" + cell + "'";
    if (fixture == nullptr)
        throw Error(label);
    const auto found = std::find_if(fixture->outputs.begin(), fixture->outputs.end(),
                                    [&](const auto& one) { return one.first == output; });
    if (found == fixture->outputs.end())
        throw Error(label);
    if (related_pin == fixture->clock_pin)
        return {fixture, ArcBench::Kind::clock, found->second};
    if (!fixture->reset_pin.empty() && related_pin == fixture->reset_pin)
        return {fixture, ArcBench::Kind::reset, found->second};
    if (fixture->sequence == Sequence::latch && related_pin == fixture->data_pin)
        return {fixture, ArcBench::Kind::data, found->second};
    throw Error(label);
}

// a reset clears the stored state, so it can only make a following output fall and an inverting one rise
void check_edge(const Resolved& resolved, const std::string& cell, const std::string& related_pin,
                const std::string& output, Edge output_edge)
{
    const Edge cleared = resolved.inverted ? Edge::rise : Edge::fall;
    if (resolved.kind == ArcBench::Kind::reset && output_edge != cleared)
        throw Error("the reset " + related_pin + " of " + cell + " cannot make " + output + " " + edge_name(output_edge));
}

std::string side_text(const std::vector<std::pair<std::string, bool>>& levels)
{
    std::string text;
    for (const auto& [pin, high] : levels)
        text += (text.empty() ? "" : " ") + pin + "=" + (high ? "1" : "0");
    return text;
}

std::vector<std::pair<std::string, bool>> parse_side(const std::string& text, const std::string& label)
{
    std::vector<std::pair<std::string, bool>> levels;
    std::istringstream words(text);
    std::string word;
    while (words >> word) {
        const auto equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || word.size() != equals + 2
            || (word[equals + 1] != '0' && word[equals + 1] != '1'))
            throw Error(label + ": the side state '" + text + "' is not a list of PIN=0 or PIN=1");
        levels.emplace_back(word.substr(0, equals), word[equals + 1] == '1');
    }
    return levels;
}

}

bool has_fixture(const std::string& cell, const std::string& related_pin, const std::string& output)
{
    try {
        resolve(cell, related_pin, output);
        return true;
    } catch (const Error&) {
        return false;
    }
}

std::vector<std::string> side_states(const std::string& cell, const std::string& related_pin,
                                     const std::string& output, Edge output_edge)
{
    const Resolved resolved = resolve(cell, related_pin, output);
    check_edge(resolved, cell, related_pin, output, output_edge);
    if (resolved.kind != ArcBench::Kind::reset)
        return {""};

    // the clock and the data are free while a reset acts
    std::vector<std::string> states;
    for (const bool clock : {false, true})
        for (const bool data : {false, true})
            states.push_back(side_text({{resolved.fixture->clock_pin, clock}, {resolved.fixture->data_pin, data}}));
    return states;
}

Edge related_edge(const std::string& cell, const Arc& arc)
{
    const Resolved resolved = resolve(cell, arc.related_pin, arc.output);
    check_edge(resolved, cell, arc.related_pin, arc.output, arc.output_edge);
    switch (resolved.kind) {
    case ArcBench::Kind::clock:
        return Edge::rise;
    case ArcBench::Kind::reset:
        return Edge::fall;
    case ArcBench::Kind::data:
        break;
    }
    const bool output_rises = arc.output_edge == Edge::rise;
    return output_rises != resolved.inverted ? Edge::rise : Edge::fall;
}

std::vector<std::string> fixture_inputs(const std::string& cell)
{
    const auto* fixture = find_fixture(cell);
    if (fixture == nullptr)
        throw Error("no fixture for the cell '" + cell + "'");
    std::vector<std::string> inputs = {fixture->clock_pin, fixture->data_pin};
    if (!fixture->reset_pin.empty())
        inputs.push_back(fixture->reset_pin);
    return inputs;
}

CellRoles cell_roles(const std::string& cell)
{
    const auto* fixture = find_fixture(cell);
    if (fixture == nullptr)
        throw Error("no fixture for the cell '" + cell + "'");
    return {fixture->sequence == Sequence::flip_flop, fixture->clock_pin, fixture->data_pin, fixture->reset_pin,
            fixture->outputs};
}

std::filesystem::path mos_corner_library(const std::string& kit)
{
    return kit_file(kit, std::filesystem::path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib",
                    "MOS corner library");
}

namespace {

std::filesystem::path deck_file(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "decks" / name;
}

}

std::filesystem::path default_arc_template() { return deck_file("cell_arc.sp"); }

std::filesystem::path default_net_template() { return deck_file("cell_net.sp"); }

std::filesystem::path default_path_template() { return deck_file("cell_path.sp"); }

ArcBench::ArcBench(Session& session, const ArcSetup& setup, const std::filesystem::path& deck_template)
    : session_(session), setup_(setup), corner_(corner(setup.corner)), fixture_(nullptr), kind_(Kind::clock),
      inverted_(false), input_edge_(Edge::rise), template_(deck_template)
{
    const Resolved resolved = resolve(setup.cell, setup.arc.related_pin, setup.arc.output);
    fixture_ = resolved.fixture;
    kind_ = resolved.kind;
    inverted_ = resolved.inverted;
    input_edge_ = related_edge(setup.cell, setup.arc);

    // the side state must be one that the fixture runs, pins in its order
    const std::string label = "the arc " + setup.arc.related_pin + " to " + setup.arc.output + " of " + setup.cell;
    side_ = parse_side(setup.arc.side, label);
    const auto allowed = side_states(setup.cell, setup.arc.related_pin, setup.arc.output, setup.arc.output_edge);
    if (std::find(allowed.begin(), allowed.end(), side_text(side_)) == allowed.end()) {
        std::string list;
        for (const auto& one : allowed)
            list += (list.empty() ? "" : ", ") + ("'" + one + "'");
        throw Error(label + " runs under the side states " + list + ", not '" + setup.arc.side + "'");
    }

    check_thresholds(setup.thresholds);
    set_step(setup.step_seconds);
    if (!std::isfinite(setup.window.settle_seconds) || setup.window.settle_seconds <= 0
        || !std::isfinite(setup.window.settle_seconds_per_pf) || setup.window.settle_seconds_per_pf < 0)
        throw Error("the settling window of " + setup.cell + " needs a positive time and a per-load time of at least 0");
    if (setup.wire)
        check_wire(*setup.wire, label);

    try {
        netlist_ = setup.netlist.empty() ? kit::stdcell_netlist_path(setup.kit) : setup.netlist;
        ports_ = kit::subcircuit_ports(netlist_, setup.cell);
    } catch (const kit::Error& error) {
        throw Error(error.what());
    }
    models_ = mos_corner_library(setup.kit);

    // every port must have its part in the fixture
    std::set<std::string> known = {supply_pin, ground_pin, fixture_->clock_pin, fixture_->data_pin};
    if (!fixture_->reset_pin.empty())
        known.insert(fixture_->reset_pin);
    for (const auto& output : fixture_->outputs)
        known.insert(output.first);
    const std::set<std::string> present(ports_.begin(), ports_.end());
    for (const auto& port : ports_)
        if (known.count(port) == 0)
            throw Error("the cell " + setup.cell + " has the port " + port + ", which its fixture does not drive or name");
    for (const auto& pin : known)
        if (present.count(pin) == 0)
            throw Error("the cell " + setup.cell + " has no port " + pin + " in " + netlist_.string());

    if (setup.wire && setup.wire->receiver)
        check_receiver(label);

    std::string side_name;
    for (const auto& [pin, high] : side_)
        side_name += "_" + pin + (high ? "1" : "0");
    name_ = lower(setup.cell + "_" + setup.arc.related_pin + "_" + setup.arc.output + "_"
                  + edge_name(setup.arc.output_edge) + side_name) + "_" + setup.corner;

    // two wires of the same name differ in their hash, so no net runs on another net's loaded deck
    if (setup.wire) {
        const Wire& wire = *setup.wire;
        std::string identity = wire.subckt + "\n" + wire.subckt_name + " " + exact(wire.r_ohm) + " "
                               + exact(wire.c_f) + " " + exact(wire.receiver_f);
        if (wire.receiver)
            identity += " receiver " + wire.receiver->cell + " " + wire.receiver->pin;
        name_ += "_wire_" + lower(wire.subckt_name) + "_" + sha256_hex(identity).substr(0, 12);
    }

    // the deck text is checked once, before any point runs
    deck(loading_point());
}

void ArcBench::check_receiver(const std::string& label)
{
    const Receiver& receiver = *setup_.wire->receiver;
    if (receiver.cell.empty() || receiver.pin.empty())
        throw Error(label + ": the receiver needs a cell and a pin, not '" + receiver.cell + "' and '" + receiver.pin
                    + "'");
    try {
        receiver_ports_ = kit::subcircuit_ports(netlist_, receiver.cell);
    } catch (const kit::Error& error) {
        throw Error(label + ": the receiver cannot be placed (" + error.what() + ")");
    }
    const auto* fixture = find_fixture(receiver.cell);
    if (fixture == nullptr)
        throw Error(label + ": the receiver " + receiver.cell + " has no fixture that holds its state");
    if (std::find(receiver_ports_.begin(), receiver_ports_.end(), receiver.pin) == receiver_ports_.end())
        throw Error(label + ": the receiver " + receiver.cell + " has no pin " + receiver.pin + " in "
                    + netlist_.string());
    if (receiver.pin != fixture->data_pin)
        throw Error(label + ": the receiver " + receiver.cell + " takes the wire on its data pin " + fixture->data_pin
                    + ", not on " + receiver.pin);

    // every port must be held, supplied or left open
    for (const auto& port : receiver_ports_) {
        const bool output = std::any_of(fixture->outputs.begin(), fixture->outputs.end(),
                                        [&](const auto& one) { return one.first == port; });
        if (!output && port != supply_pin && port != ground_pin && port != fixture->clock_pin
            && port != fixture->data_pin && port != fixture->reset_pin)
            throw Error(label + ": the receiver " + receiver.cell + " has the port " + port
                        + ", which its fixture does not hold or name");
    }
}

std::string ArcBench::receiver_instance() const
{
    const Receiver& receiver = *setup_.wire->receiver;
    const auto* fixture = find_fixture(receiver.cell);

    // the clock or gate is tied low and the reset high, so the stored state holds through the run
    std::string line = "xreceiver";
    for (const auto& port : receiver_ports_) {
        std::string node = "receiver_" + lower(port);
        if (port == receiver.pin)
            node = measured_node();
        else if (port == supply_pin || port == fixture->reset_pin)
            node = "vdd";
        else if (port == ground_pin || port == fixture->clock_pin)
            node = "vss";
        line += " " + node;
    }
    return line + " " + receiver.cell;
}

std::vector<std::string> ArcBench::receiver_output_nodes() const
{
    if (!setup_.wire || !setup_.wire->receiver)
        return {};
    const auto* fixture = find_fixture(setup_.wire->receiver->cell);
    std::vector<std::string> nodes;
    for (const auto& port : receiver_ports_)
        if (std::any_of(fixture->outputs.begin(), fixture->outputs.end(),
                        [&](const auto& one) { return one.first == port; }))
            nodes.push_back("receiver_" + lower(port));
    return nodes;
}

ArcBench::~ArcBench()
{
    if (session_.loaded() == name_)
        session_.unload();
}

void ArcBench::set_step(double seconds)
{
    if (!std::isfinite(seconds) || seconds <= 0)
        throw Error("the time step of " + setup_.cell + " must be finite and positive, not " + short_number(seconds));
    setup_.step_seconds = seconds;
}

double ArcBench::settle(double load_pf) const
{
    return setup_.window.settle_seconds + setup_.window.settle_seconds_per_pf * load_pf + wire_seconds();
}

double ArcBench::wire_seconds() const
{
    if (!setup_.wire)
        return 0;

    // the far end trails the output by about the wire's Elmore time, and five of them take a single pole within 1%
    const Wire& wire = *setup_.wire;
    return 5 * wire.r_ohm * (wire.c_f / 2 + wire.receiver_f);
}

Point ArcBench::loading_point() const
{
    if (!setup_.wire)
        return {0.1, 0.01};
    return {0.1, (setup_.wire->c_f + setup_.wire->receiver_f) * 1e12};
}

bool ArcBench::stores_high_after() const
{
    if (kind_ == Kind::reset)
        return false;
    return (setup_.arc.output_edge == Edge::rise) != inverted_;
}

bool ArcBench::side_level(const std::string& pin) const
{
    for (const auto& [name, high] : side_)
        if (name == pin)
            return high;
    throw Error("deck " + name_ + ": the side state gives no level to " + pin);
}

double ArcBench::preparation_settle(double load_pf) const
{
    // the reset leaves a 0 stored, so a preparing edge that stores a 1 moves every output. The window
    // ahead of the measured edge is the bare cell's also with a wire, and the start-rail check at
    // the wire end fails a wire that needs more
    const bool stores_high = kind_ == Kind::reset || !stores_high_after();
    return setup_.window.settle_seconds + (stores_high ? setup_.window.settle_seconds_per_pf * load_pf : 0);
}

std::string ArcBench::related_node() const { return lower(setup_.arc.related_pin); }

std::string ArcBench::output_node() const { return lower(setup_.arc.output); }

std::string ArcBench::measured_node() const { return setup_.wire ? "wire_end" : output_node(); }

std::string ArcBench::point_label(const Point& point) const
{
    return "slew " + short_number(point.slew_ns) + " ns, load " + short_number(point.load_pf) + " pF";
}

void ArcBench::check_point(const Point& point) const
{
    if (!std::isfinite(point.slew_ns) || point.slew_ns <= 0)
        throw Error("deck " + name_ + ": the input slew must be finite and positive, not " + short_number(point.slew_ns)
                    + " ns");
    if (!std::isfinite(point.load_pf) || point.load_pf <= 0)
        throw Error("deck " + name_ + ": the load must be finite and positive, not " + short_number(point.load_pf) + " pF");
    if (!setup_.wire)
        return;

    const double wire_pf = (setup_.wire->c_f + setup_.wire->receiver_f) * 1e12;
    if (!(std::abs(point.load_pf - wire_pf) <= wire_load_tolerance * wire_pf))
        throw Error("deck " + name_ + ": the load " + number(point.load_pf) + " pF is not the wire's C plus the receiver's, "
                    + number(wire_pf) + " pF, within " + short_number(wire_load_tolerance) + " of it");
}

ArcBench::Times ArcBench::times(const Point& point) const
{
    check_point(point);
    const double step = preparation_ramp_seconds;
    Times times;
    if (fixture_->sequence == Sequence::flip_flop) {
        times.clock_rise = reset_release + step + recovery_margin;
        times.clock_fall = times.clock_rise + step + preparation_settle(point.load_pf);
        times.data_change = times.clock_fall + step + data_margin;
        if (kind_ == Kind::reset && side_level(fixture_->clock_pin)) {
            times.clock_rise_again = times.data_change;
            times.data_change = times.clock_rise_again + step + data_margin;
        }
    } else {
        times.data_change = close_start + step + data_margin;
    }
    times.schedule.edge_start = times.data_change + step + setup_margin;
    times.schedule.ramp = ramp_length(point.slew_ns * 1e-9, input_edge_, setup_.thresholds);
    times.schedule.stop = times.schedule.edge_start + times.schedule.ramp + settle(point.load_pf);
    return times;
}

Schedule ArcBench::schedule(const Point& point) const { return times(point).schedule; }

std::vector<ArcBench::Source> ArcBench::sources(const Point& point) const
{
    const Times at = times(point);
    const double high = corner_.volts;
    const double step = preparation_ramp_seconds;
    const double edge_start = at.schedule.edge_start;
    const double edge_end = edge_start + at.schedule.ramp;
    const auto level = [&](bool is_high) { return is_high ? high : 0.0; };

    std::vector<Source> list;
    const auto add = [&](const std::string& pin, std::vector<double> pwl) {
        list.push_back({"v" + lower(pin), lower(pin), std::move(pwl)});
    };

    if (kind_ == Kind::reset) {
        // reset, a clock edge that stores a 1, the side levels, then the reset edge
        const double data_after = level(side_level(fixture_->data_pin));
        add(fixture_->data_pin, {0, high, at.data_change, high, at.data_change + step, data_after});
        add(fixture_->reset_pin, {0, 0, reset_release, 0, reset_release + step, high, edge_start, high, edge_end, 0});
        std::vector<double> clock = {0, 0, at.clock_rise, 0, at.clock_rise + step, high, at.clock_fall, high,
                                     at.clock_fall + step, 0};
        if (side_level(fixture_->clock_pin))
            clock.insert(clock.end(), {at.clock_rise_again, 0, at.clock_rise_again + step, high});
        add(fixture_->clock_pin, clock);
        return list;
    }

    const double data_after = level(stores_high_after());
    const double data_before = level(!stores_high_after());
    if (kind_ == Kind::data) {
        // the open latch follows the data from the operating point on
        add(fixture_->data_pin, {0, data_before, edge_start, data_before, edge_end, data_after});
        add(fixture_->clock_pin, {0, high, edge_end, high});
        return list;
    }

    add(fixture_->data_pin, {0, data_before, at.data_change, data_before, at.data_change + step, data_after});
    if (fixture_->sequence == Sequence::flip_flop) {
        // reset clears the state, and an earlier clock edge stores the opposite of the data
        add(fixture_->reset_pin, {0, 0, reset_release, 0, reset_release + step, high});
        add(fixture_->clock_pin, {0, 0, at.clock_rise, 0, at.clock_rise + step, high, at.clock_fall, high,
                                  at.clock_fall + step, 0, edge_start, 0, edge_end, high});
    } else {
        // the open latch holds the opposite of the data from the operating point on
        add(fixture_->clock_pin, {0, high, close_start, high, close_start + step, 0, edge_start, 0, edge_end, high});
    }
    return list;
}

Deck ArcBench::deck(const Point& point) const
{
    const Schedule times = schedule(point);
    std::string source_lines;
    for (const auto& source : sources(point)) {
        source_lines += source.name + " " + source.node + " 0 pwl(";
        for (std::size_t index = 0; index < source.pwl.size(); ++index)
            source_lines += (index == 0 ? "" : " ") + number(source.pwl[index]);
        source_lines += ")\n";
    }
    source_lines.pop_back();

    std::string instance = "x" + lower(setup_.cell);
    for (const auto& port : ports_)
        instance += " " + lower(port);
    instance += " " + setup_.cell;

    Values values = {
        {"cell", setup_.cell},
        {"related_pin", setup_.arc.related_pin},
        {"output", setup_.arc.output},
        {"edge", edge_name(setup_.arc.output_edge)},
        {"corner", corner_.name},
        {"models", models_.string()},
        {"section", corner_.model_section},
        {"netlist", netlist_.string()},
        {"celsius", number(corner_.celsius)},
        {"volts", number(corner_.volts)},
        {"sources", source_lines},
        {"instance", instance},
        {"output_node", output_node()},
        {"step", number(setup_.step_seconds)},
        {"stop", number(times.stop)},
    };
    if (setup_.wire) {
        std::string subckt = setup_.wire->subckt;
        while (!subckt.empty() && (subckt.back() == '\n' || subckt.back() == '\r'))
            subckt.pop_back();
        values["wire_subckt"] = subckt;
        values["wire_name"] = setup_.wire->subckt_name;
        values["wire_end"] = measured_node();
        if (setup_.wire->receiver)
            values["receiver_instance"] = receiver_instance();
        else
            values["receiver"] = number(setup_.wire->receiver_f);
    } else {
        values["load"] = number(point.load_pf * 1e-12);
    }

    Deck rendered = load_deck(template_, values);
    rendered.name = name_;
    return rendered;
}

PointRun ArcBench::measure(const Point& point, const Schedule& times, Run run) const
{
    const std::string label = "deck " + name_ + ", point " + point_label(point);
    const auto& time = run.vectors.at("time");
    const auto& input = run.vectors.at("v(" + related_node() + ")");
    const auto& output = run.vectors.at("v(" + measured_node() + ")");

    // the preparation must have left the output, and the wire end, at the rail it starts from
    const double start_rail = setup_.arc.output_edge == Edge::rise ? 0 : corner_.volts;
    if (setup_.wire)
        check_rail(time, run.vectors.at("v(" + output_node() + ")"), times.edge_start, start_rail, swing(),
                   start_rail_share, label + ", start of the measured edge at the output");
    check_rail(time, output, times.edge_start, start_rail, swing(), start_rail_share,
               label + (setup_.wire ? ", start of the measured edge at the wire end" : ", start of the measured edge"));

    // the receiver's stored state must hold, so that its pin stays the one of the own Liberty
    for (const auto& node : receiver_output_nodes())
        check_held(run.vectors.at("v(" + node + ")"), swing(), receiver_hold_share, label + ", receiver output " + node);

    PointRun result;
    result.schedule = times;
    result.timing = measure_timing(time, input, output, swing(), input_edge_, setup_.arc.output_edge, setup_.thresholds,
                                   times.edge_start, label);
    result.run = std::move(run);
    return result;
}

void ArcBench::load()
{
    if (session_.loaded() != name_)
        session_.load(deck(loading_point()));
}

PointRun ArcBench::run(const Point& point, const std::vector<std::string>& measures)
{
    const Schedule times = schedule(point);
    load();

    std::vector<std::string> commands;
    for (const auto& source : sources(point)) {
        std::string text = "alter @" + source.name + "[pwl] = [";
        for (const double value : source.pwl)
            text += " " + number(value);
        commands.push_back(text + " ]");
    }
    if (!setup_.wire)
        commands.push_back("alter cload c = " + number(point.load_pf * 1e-12));
    const std::string analysis =
        "tran " + number(setup_.step_seconds) + " " + number(times.stop) + " 0 " + number(setup_.step_seconds);

    Run run = session_.run_loaded(commands, analysis, vectors(), measures, point_label(point));
    return measure(point, times, std::move(run));
}

std::vector<std::string> ArcBench::vectors() const
{
    std::vector<std::string> list = {"time", "v(" + related_node() + ")", "v(" + output_node() + ")"};
    if (setup_.wire)
        list.push_back("v(" + measured_node() + ")");
    for (const auto& node : receiver_output_nodes())
        list.push_back("v(" + node + ")");
    return list;
}

PointRun ArcBench::run_fresh(const Point& point)
{
    const Schedule times = schedule(point);
    Run run = session_.tran(deck(point), vectors());
    return measure(point, times, std::move(run));
}

void check_held(const std::vector<double>& wave, const Swing& swing, double share, const std::string& label)
{
    if (wave.empty())
        throw Error(label + ": the waveform is empty");
    for (const double value : wave)
        if (!std::isfinite(value))
            throw Error(label + ": the waveform holds a value that is not finite");
    const auto [low, high] = std::minmax_element(wave.begin(), wave.end());
    const double limit = share * (swing.high_volts - swing.low_volts);
    if (!(*high - *low <= limit))
        throw Error(label + ": moves by " + short_number(*high - *low) + " V, more than " + short_number(limit)
                    + " V (" + short_number(share * 100) + "% of the swing)");
}

std::vector<PointResult> reference_points(Session& session, const ArcSetup& setup, const std::vector<Point>& points,
                                          const std::filesystem::path& deck_template)
{
    ArcBench bench(session, setup, deck_template);
    std::vector<PointResult> results;
    for (const auto& point : points) {
        const PointRun run = bench.run(point);
        results.push_back({point, run.timing.delay * 1e9, run.timing.slew * 1e9});
    }
    return results;
}

}
