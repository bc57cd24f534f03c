#include "app/reference_runs.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>

#include "kit/itf.hpp"
#include "liberty/library.hpp"

namespace app = bnc::app;
namespace rc = bnc::rc;
namespace spice = bnc::spice;

namespace {

std::filesystem::path root_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / name;
}

spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, std::string(bnc::kit::default_kit)});
    return shared;
}

template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

std::string text_of(const spice::Deck& deck)
{
    std::string text;
    for (const auto& line : deck.lines)
        text += line + "\n";
    return text;
}

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

const spice::Thresholds kit_thresholds{50, 50, 50, 50, 20, 80, 20, 80, 1};
const std::string kit(bnc::kit::default_kit);
const std::string typical = "typ_1p20V_25C";
const std::string flop = "sg13g2_dfrbp_1";
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// the coarse step of 5 ps keeps the runs short, and the path and the net take it alike wherever they are compared
constexpr double coarse_step_ps = 5;
constexpr double slew_ns = 0.0966;

// the D pin's capacitance of the receiving flip-flop in the own typical Liberty, in F
double d_pin_f()
{
    static const double value = [] {
        const auto library = bnc::liberty::read_liberty_file(root_path("liberty/blocknetcap_typ_1p20V_25C.lib"));
        const auto* cell = library.cell(flop);
        if (cell == nullptr || cell->pin("D") == nullptr || !cell->pin("D")->capacitance || !library.units.capacitance)
            throw std::runtime_error("the own Liberty gives no capacitance of " + flop + " D");
        return *cell->pin("D")->capacitance * library.units.capacitance->si;
    }();
    return value;
}

// 100 Ohm and 10 fF in four sections
rc::Ladder short_ladder() { return {100, 10e-15, d_pin_f(), 4}; }

const spice::Receiver flop_d{flop, "D"};

spice::Arc clock_to_q(spice::Edge edge) { return {"CLK", "Q", edge}; }

app::NetPoint net_point(spice::Edge edge, const rc::Ladder& ladder = short_ladder())
{
    return {flop, clock_to_q(edge), typical, slew_ns, ladder};
}

app::PathPoint path_point(spice::Edge edge, const spice::Receiver& receiver = flop_d)
{
    return {net_point(edge), receiver};
}

spice::ArcSetup net_setup(spice::Edge edge = spice::Edge::fall, double step_seconds = coarse_step_ps * 1e-12)
{
    spice::ArcSetup setup{kit, flop, clock_to_q(edge), typical, kit_thresholds, step_seconds};
    setup.wire = app::ladder_wire(short_ladder());
    return setup;
}

spice::ArcSetup path_setup(const spice::Receiver& receiver, spice::Edge edge = spice::Edge::fall,
                           double step_seconds = coarse_step_ps * 1e-12)
{
    auto setup = net_setup(edge, step_seconds);
    setup.wire->receiver = receiver;
    return setup;
}

double path_pf() { return (short_ladder().c_f + short_ladder().receiver_f) * 1e12; }

std::string bench_error(const spice::ArcSetup& setup, const std::filesystem::path& deck = spice::default_path_template())
{
    return error_of([&] { spice::ArcBench bench(session(), setup, deck); });
}

}

namespace {

struct Comparison {
    app::NetValue capacitor;
    app::NetValue flip_flop;
};

// the same short wire ending at the capacitor of the D pin's Liberty capacitance and at the flip-flop's D
// pin, run once per edge and printed
const Comparison& comparison(spice::Edge edge)
{
    static std::map<spice::Edge, Comparison> runs;
    if (runs.count(edge) == 0) {
        const Comparison run{app::run_net_point(session(), kit, net_point(edge), kit_thresholds,
                                                spice::default_study_file(), nullptr, coarse_step_ps),
                             app::run_path_point(session(), kit, path_point(edge), kit_thresholds,
                                                 spice::default_study_file(), nullptr, coarse_step_ps)};
        std::cout << "CLK to Q " << spice::edge_name(edge) << " through 100 Ohm and 10 fF at typ, step "
                  << coarse_step_ps << " ps, D at " << d_pin_f() * 1e15 << " fF: capacitor " << run.capacitor.delay_ns
                  << " ns and " << run.capacitor.transition_ns << " ns, flip-flop D " << run.flip_flop.delay_ns
                  << " ns and " << run.flip_flop.transition_ns << " ns, apart by "
                  << relative(run.flip_flop.delay_ns, run.capacitor.delay_ns) << " and "
                  << relative(run.flip_flop.transition_ns, run.capacitor.transition_ns) << "\n";
        runs.emplace(edge, run);
    }
    return runs.at(edge);
}

}

TEST(PathReference, ReceiverDelayAgainstItsLibertyPinCapacitance)
{
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        const auto& run = comparison(edge);
        EXPECT_DOUBLE_EQ(run.flip_flop.step_ps, coarse_step_ps);
        EXPECT_LT(relative(run.flip_flop.delay_ns, run.capacitor.delay_ns), 0.01) << spice::edge_name(edge);
    }
}

TEST(PathReference, ReceiverSlewAgainstItsLibertyPinCapacitance)
{
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        const auto& run = comparison(edge);
        EXPECT_LT(relative(run.flip_flop.transition_ns, run.capacitor.transition_ns), 0.02) << spice::edge_name(edge);
    }
}

TEST(PathReference, ReceiverStateIsHeld)
{
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::ArcBench bench(session(), path_setup(flop_d, edge), spice::default_path_template());
        EXPECT_EQ(bench.receiver_output_nodes(), (std::vector<std::string>{"receiver_q", "receiver_q_n"}));
        const auto run = bench.run({slew_ns, path_pf()});
        const auto& q = run.run.vectors.at("v(receiver_q)");
        const auto& q_n = run.run.vectors.at("v(receiver_q_n)");
        const auto [low, high] = std::minmax_element(q.begin(), q.end());
        const auto [low_n, high_n] = std::minmax_element(q_n.begin(), q_n.end());
        std::cout << "CLK to Q " << spice::edge_name(edge) << ": receiver Q from " << *low << " V to " << *high
                  << " V, Q_N from " << *low_n << " V to " << *high_n << " V over " << q.size() << " time points\n";

        // the run checks that Q and Q_N move by less than 1% of the swing, and Q sits at a rail with Q_N at the other
        const double swing = 1.2;
        EXPECT_LT(*high - *low, 0.01 * swing);
        EXPECT_LT(*high_n - *low_n, 0.01 * swing);
        const bool stored_high = q.front() > swing / 2;
        EXPECT_LT(std::abs(q.front() - (stored_high ? swing : 0.0)), 0.05 * swing);
        EXPECT_LT(std::abs(q_n.front() - (stored_high ? 0.0 : swing)), 0.05 * swing);
    }
}

TEST(PathReference, HeldOutputPastItsShareFails)
{
    // 1% of 1.2 V is 12 mV
    const spice::Swing swing{0, 1.2};
    const auto held_error = [&](const std::vector<double>& wave) {
        return error_of([&] { spice::check_held(wave, swing, spice::receiver_hold_share, "receiver output q"); });
    };
    const double limit = 0.012;
    for (const double start : {0.0, 1.2}) {
        const double past = start == 0 ? limit * (1 + 1e-6) : start - limit * (1 + 1e-6);
        const double within = start == 0 ? limit * (1 - 1e-6) : start - limit * (1 - 1e-6);
        expect_contains(held_error({start, past, start}), "receiver output q: moves by 0.012 V, more than 0.012 V (1% of");
        expect_contains(held_error({past, start}), "more than 0.012 V");
        EXPECT_NO_THROW(spice::check_held({start, within, start}, swing, spice::receiver_hold_share, "q"));
        EXPECT_NO_THROW(spice::check_held({within, start}, swing, spice::receiver_hold_share, "q"));
    }
    expect_contains(held_error({}), "the waveform is empty");
    expect_contains(held_error({0, not_a_number, 0}), "not finite");
    expect_contains(held_error({0, std::numeric_limits<double>::infinity()}), "not finite");
}

TEST(PathReference, DeckHoldsTheReceivingCellInPlaceOfTheCapacitor)
{
    spice::ArcBench bench(session(), path_setup(flop_d), spice::default_path_template());
    const auto deck = bench.deck({slew_ns, path_pf()});
    const auto text = text_of(deck);
    expect_contains(deck.lines.front(), "sg13g2_dfrbp_1 from CLK to Q fall at typ_1p20V_25C through a wire");
    expect_contains(text, "xsg13g2_dfrbp_1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1\n");
    expect_contains(text, "xwire q wire_end wire\n");
    expect_contains(text, "xreceiver receiver_q receiver_q_n vss wire_end vdd vdd vss sg13g2_dfrbp_1\n");
    EXPECT_EQ(text.find("creceiver"), std::string::npos);
    EXPECT_EQ(text.find("cload"), std::string::npos);
    EXPECT_EQ(bench.measured_node(), "wire_end");

    // the capacitor's bench on the same wire has another deck name and no receiver outputs
    spice::ArcBench capacitor(session(), net_setup(), spice::default_net_template());
    EXPECT_NE(capacitor.deck_name(), bench.deck_name());
    EXPECT_TRUE(capacitor.receiver_output_nodes().empty());
}

TEST(PathReference, MissingReceiverCellFails)
{
    expect_contains(bench_error(path_setup({"sg13g2_nocell_1", "D"})), "the receiver cannot be placed");
    expect_contains(bench_error(path_setup({"sg13g2_nocell_1", "D"})), "sg13g2_nocell_1");
    expect_contains(bench_error(path_setup({"sg13g2_inv_1", "A"})), "the receiver sg13g2_inv_1 has no fixture");
    expect_contains(error_of([] {
                        app::run_path_point(session(), kit, path_point(spice::Edge::fall, {"sg13g2_nocell_1", "D"}),
                                            kit_thresholds, spice::default_study_file(), nullptr, coarse_step_ps);
                    }),
                    "the receiver cannot be placed");
}

TEST(PathReference, ReceiverPinTheCellDoesNotHaveFails)
{
    expect_contains(bench_error(path_setup({flop, "E"})), "the receiver sg13g2_dfrbp_1 has no pin E");
    expect_contains(bench_error(path_setup({flop, "d"})), "has no pin d");
    expect_contains(bench_error(path_setup({flop, "CLK"})), "takes the wire on its data pin D, not on CLK");
    expect_contains(bench_error(path_setup({flop, "Q"})), "takes the wire on its data pin D, not on Q");
    EXPECT_NO_THROW(spice::ArcBench(session(), path_setup({"sg13g2_dlhq_1", "D"}), spice::default_path_template()));
}

TEST(PathReference, GarbledSetupFails)
{
    expect_contains(bench_error(path_setup({"", "D"})), "the receiver needs a cell and a pin, not '' and 'D'");
    expect_contains(bench_error(path_setup({flop, ""})), "the receiver needs a cell and a pin");

    // each template takes only its own wire end
    expect_contains(bench_error(path_setup(flop_d), spice::default_net_template()),
                    "no value is given for the placeholder {receiver}");
    expect_contains(bench_error(net_setup()), "no value is given for the placeholder {receiver_instance}");

    auto no_pin_capacitance = path_setup(flop_d);
    no_pin_capacitance.wire->receiver_f = not_a_number;
    expect_contains(bench_error(no_pin_capacitance), "receiver capacitance must be finite");

    // the load is the wire's C plus the Liberty's pin capacitance, just past 1e-9 failing on either side
    spice::ArcBench bench(session(), path_setup(flop_d), spice::default_path_template());
    for (const double share : {2e-9, -2e-9})
        expect_contains(error_of([&] { bench.schedule({slew_ns, path_pf() * (1 + share)}); }),
                        "is not the wire's C plus the receiver's");
    for (const double share : {0.5e-9, -0.5e-9, 0.0})
        EXPECT_NO_THROW(bench.schedule({slew_ns, path_pf() * (1 + share)}));
}

TEST(PathReference, KeyDiffersFromTheCapacitorsForTheSameWire)
{
    const double step = coarse_step_ps * 1e-12;
    const auto path_key = app::path_point_key(session(), kit, path_point(spice::Edge::fall), kit_thresholds, step);
    const auto net_key = app::net_point_key(session(), kit, net_point(spice::Edge::fall), kit_thresholds, step);
    EXPECT_EQ(app::path_point_key(session(), kit, path_point(spice::Edge::fall), kit_thresholds, step), path_key);
    EXPECT_NE(path_key, net_key);
    EXPECT_NE(app::path_point_key(session(), kit, path_point(spice::Edge::rise), kit_thresholds, step), path_key);
    auto other_capacitance = path_point(spice::Edge::fall);
    other_capacitance.net.ladder.receiver_f *= 1.5;
    EXPECT_NE(app::path_point_key(session(), kit, other_capacitance, kit_thresholds, step), path_key);

    // a run stores under the path's key, and the capacitor's key is then no hit
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_path_reference_cache_test";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const auto first = app::run_path_point(session(), kit, path_point(spice::Edge::fall), kit_thresholds,
                                           spice::default_study_file(), &cache, coarse_step_ps);
    const auto second = app::run_path_point(session(), kit, path_point(spice::Edge::fall), kit_thresholds,
                                            spice::default_study_file(), &cache, coarse_step_ps);
    EXPECT_FALSE(first.cached);
    EXPECT_TRUE(second.cached);
    EXPECT_EQ(second.delay_ns, first.delay_ns);
    EXPECT_TRUE(cache.find(path_key).has_value());
    EXPECT_FALSE(cache.find(net_key).has_value());
    std::filesystem::remove_all(folder);
}

// one path point and the net point with the capacitor at the study's step, timed in this run and printed
TEST(PathReference, TimeOfOnePathPointAgainstTheNetPoint)
{
    const double step = spice::study_step_seconds(spice::default_study_file(), flop, typical);
    const auto timed = [&](spice::ArcBench& bench) {
        bench.load();
        const auto start = std::chrono::steady_clock::now();
        const auto run = bench.run({slew_ns, path_pf()});
        const std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
        return std::make_pair(run, seconds.count());
    };
    spice::ArcBench capacitor(session(), net_setup(spice::Edge::fall, step), spice::default_net_template());
    spice::ArcBench receiver(session(), path_setup(flop_d, spice::Edge::fall, step), spice::default_path_template());
    const auto [net_run, net_seconds] = timed(capacitor);
    const auto [path_run, path_seconds] = timed(receiver);

    std::cout << "sg13g2_dfrbp_1 CLK to Q fall at typ, " << slew_ns << " ns, 100 Ohm and 10 fF in four sections, step "
              << step * 1e12 << " ps, decks loaded once: capacitor " << net_seconds << " s, "
              << net_run.run.vectors.at("time").size() << " time points (delay " << net_run.timing.delay * 1e9
              << " ns), flip-flop D " << path_seconds << " s, " << path_run.run.vectors.at("time").size()
              << " time points (delay " << path_run.timing.delay * 1e9 << " ns), ratio " << path_seconds / net_seconds
              << "\n";
    EXPECT_GT(path_seconds, 0);
}
