#include "spice/reference.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>

#include "kit/itf.hpp"
#include "kit/netlist.hpp"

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


}

struct ArcBench::Fixture {
    std::string cell;
    std::string related_pin;
    std::string output;
    Sequence sequence;
    // the output follows this pin without inversion
    std::string data_pin;
    // active low, empty where the cell has none
    std::string reset_pin;
    // outputs that carry no added load
    std::vector<std::string> free_outputs;
};

namespace {

const std::vector<ArcBench::Fixture>& fixtures()
{
    static const std::vector<ArcBench::Fixture> list = {
        {"sg13g2_dfrbp_1", "CLK", "Q", Sequence::flip_flop, "D", "RESET_B", {"Q_N"}},
        {"sg13g2_dlhq_1", "GATE", "Q", Sequence::latch, "D", "", {}},
    };
    return list;
}

const std::string supply_pin = "VDD";
const std::string ground_pin = "VSS";

}

bool has_fixture(const std::string& cell, const std::string& related_pin, const std::string& output)
{
    for (const auto& fixture : fixtures())
        if (fixture.cell == cell && fixture.related_pin == related_pin && fixture.output == output)
            return true;
    return false;
}

std::filesystem::path mos_corner_library(const std::string& kit)
{
    return kit_file(kit, std::filesystem::path("libs.tech") / "ngspice" / "models" / "cornerMOSlv.lib",
                    "MOS corner library");
}

std::filesystem::path default_arc_template()
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "decks" / "cell_arc.sp";
}

ArcBench::ArcBench(Session& session, const ArcSetup& setup, const std::filesystem::path& deck_template)
    : session_(session), setup_(setup), corner_(corner(setup.corner)), fixture_(nullptr), template_(deck_template)
{
    for (const auto& fixture : fixtures())
        if (fixture.cell == setup.cell && fixture.related_pin == setup.arc.related_pin && fixture.output == setup.arc.output)
            fixture_ = &fixture;
    if (fixture_ == nullptr)
        throw Error("no fixture for the arc " + setup.arc.related_pin + " to " + setup.arc.output + " of the cell '"
                    + setup.cell + "'");
    check_thresholds(setup.thresholds);
    set_step(setup.step_seconds);
    if (!std::isfinite(setup.window.settle_seconds) || setup.window.settle_seconds <= 0
        || !std::isfinite(setup.window.settle_seconds_per_pf) || setup.window.settle_seconds_per_pf < 0)
        throw Error("the settling window of " + setup.cell + " needs a positive time and a per-load time of at least 0");

    try {
        netlist_ = kit::stdcell_netlist_path(setup.kit);
        ports_ = kit::subcircuit_ports(netlist_, setup.cell);
    } catch (const kit::Error& error) {
        throw Error(error.what());
    }
    models_ = mos_corner_library(setup.kit);

    // every port must have its part in the fixture
    std::set<std::string> known = {supply_pin, ground_pin, fixture_->related_pin, fixture_->output, fixture_->data_pin};
    if (!fixture_->reset_pin.empty())
        known.insert(fixture_->reset_pin);
    known.insert(fixture_->free_outputs.begin(), fixture_->free_outputs.end());
    const std::set<std::string> present(ports_.begin(), ports_.end());
    for (const auto& port : ports_)
        if (known.count(port) == 0)
            throw Error("the cell " + setup.cell + " has the port " + port + ", which its fixture does not drive or name");
    for (const auto& pin : known)
        if (present.count(pin) == 0)
            throw Error("the cell " + setup.cell + " has no port " + pin + " in " + netlist_.string());

    name_ = lower(setup.cell + "_" + setup.arc.related_pin + "_" + setup.arc.output + "_"
                  + edge_name(setup.arc.output_edge)) + "_" + setup.corner;
    // the deck text is checked once, before any point runs
    deck(loading_point);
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
    return setup_.window.settle_seconds + setup_.window.settle_seconds_per_pf * load_pf;
}

double ArcBench::preparation_settle(double load_pf) const
{
    return settle(setup_.arc.output_edge == Edge::fall ? load_pf : 0);
}

std::string ArcBench::related_node() const { return lower(fixture_->related_pin); }

std::string ArcBench::output_node() const { return lower(fixture_->output); }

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
    } else {
        times.data_change = close_start + step + data_margin;
    }
    times.schedule.edge_start = times.data_change + step + setup_margin;
    times.schedule.ramp = ramp_length(point.slew_ns * 1e-9, Edge::rise, setup_.thresholds);
    times.schedule.stop = times.schedule.edge_start + times.schedule.ramp + settle(point.load_pf);
    return times;
}

Schedule ArcBench::schedule(const Point& point) const { return times(point).schedule; }

std::vector<ArcBench::Source> ArcBench::sources(const Point& point) const
{
    const Times at = times(point);
    const double high = corner_.volts;
    const double step = preparation_ramp_seconds;
    const bool rises = setup_.arc.output_edge == Edge::rise;
    const double data_before = rises ? 0 : high;
    const double data_after = rises ? high : 0;
    const double edge_start = at.schedule.edge_start;
    const double edge_end = edge_start + at.schedule.ramp;

    std::vector<Source> list;
    const auto add = [&](const std::string& pin, std::vector<double> pwl) {
        list.push_back({"v" + lower(pin), lower(pin), std::move(pwl)});
    };
    add(fixture_->data_pin, {0, data_before, at.data_change, data_before, at.data_change + step, data_after});
    if (fixture_->sequence == Sequence::flip_flop) {
        // reset sets the output low, and an earlier clock edge stores the opposite of the data
        add(fixture_->reset_pin, {0, 0, reset_release, 0, reset_release + step, high});
        add(fixture_->related_pin, {0, 0, at.clock_rise, 0, at.clock_rise + step, high, at.clock_fall, high,
                                    at.clock_fall + step, 0, edge_start, 0, edge_end, high});
    } else {
        // the open latch holds the opposite of the data from the operating point on
        add(fixture_->related_pin, {0, high, close_start, high, close_start + step, 0, edge_start, 0, edge_end, high});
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

    Deck rendered = load_deck(template_, {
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
        {"load", number(point.load_pf * 1e-12)},
        {"step", number(setup_.step_seconds)},
        {"stop", number(times.stop)},
    });
    rendered.name = name_;
    return rendered;
}

PointRun ArcBench::measure(const Point& point, const Schedule& times, Run run) const
{
    const std::string label = "deck " + name_ + ", point " + point_label(point);
    const auto& time = run.vectors.at("time");
    const auto& input = run.vectors.at("v(" + related_node() + ")");
    const auto& output = run.vectors.at("v(" + output_node() + ")");

    // the preparation must have left the output at the rail it starts from
    const double start_rail = setup_.arc.output_edge == Edge::rise ? 0 : corner_.volts;
    check_rail(time, output, times.edge_start, start_rail, swing(), start_rail_share, label + ", start of the measured edge");

    PointRun result;
    result.schedule = times;
    result.timing = measure_timing(time, input, output, swing(), Edge::rise, setup_.arc.output_edge, setup_.thresholds,
                                   times.edge_start, label);
    result.run = std::move(run);
    return result;
}

void ArcBench::load()
{
    if (session_.loaded() != name_)
        session_.load(deck(loading_point));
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
    commands.push_back("alter cload c = " + number(point.load_pf * 1e-12));
    const std::string analysis =
        "tran " + number(setup_.step_seconds) + " " + number(times.stop) + " 0 " + number(setup_.step_seconds);

    Run run = session_.run_loaded(commands, analysis, {"time", "v(" + related_node() + ")", "v(" + output_node() + ")"},
                                  measures, point_label(point));
    return measure(point, times, std::move(run));
}

PointRun ArcBench::run_fresh(const Point& point)
{
    const Schedule times = schedule(point);
    Run run = session_.tran(deck(point), {"time", "v(" + related_node() + ")", "v(" + output_node() + ")"});
    return measure(point, times, std::move(run));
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
