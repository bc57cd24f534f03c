#include "app/reference_runs.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>

#include "kit/itf.hpp"
#include "writers/subckt.hpp"

namespace app = bnc::app;
namespace rc = bnc::rc;
namespace spice = bnc::spice;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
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
const std::string slow = "slow_1p08V_125C";
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

// the coarse step of 5 ps keeps the runs short, and bare cell and net take it alike wherever they are compared
constexpr double coarse_step_ps = 5;
constexpr double slew_ns = 0.0966;

// a round receiver near the D pin of sg13g2_dfrbp_1 (1.72 fF in the own typical Liberty)
constexpr double receiver_f = 2e-15;

// N as the section choice gives it behind the flip-flop's source resistance of 3.17 kOhm and a step,
// the fastest drive it takes
rc::Ladder chosen_ladder(double r_ohm, double c_f)
{
    const rc::LinearDriver step{1.2, 0, 3170};
    return {r_ohm, c_f, receiver_f, rc::choose_sections(r_ohm, c_f, receiver_f, step, kit_thresholds).sections};
}

const rc::Ladder resistive = chosen_ladder(2000, 0.1e-12);

spice::Arc clock_to_q(spice::Edge edge) { return {"CLK", "Q", edge}; }

spice::ArcSetup bare_setup(spice::Edge edge, const std::string& corner, double step_seconds)
{
    return {kit, "sg13g2_dfrbp_1", clock_to_q(edge), corner, kit_thresholds, step_seconds};
}

spice::ArcSetup net_setup(const spice::Wire& wire, spice::Edge edge = spice::Edge::fall)
{
    auto setup = bare_setup(edge, typical, coarse_step_ps * 1e-12);
    setup.wire = wire;
    return setup;
}

spice::Wire plain_wire() { return app::ladder_wire({100, 10e-15, receiver_f, 4}); }

double wire_pf(const spice::Wire& wire) { return (wire.c_f + wire.receiver_f) * 1e12; }

app::NetPoint net_point(spice::Edge edge, const rc::Ladder& ladder, const std::string& corner = typical)
{
    return {"sg13g2_dfrbp_1", clock_to_q(edge), corner, slew_ns, ladder};
}

std::string bench_error(const spice::ArcSetup& setup, const std::filesystem::path& deck = spice::default_net_template())
{
    return error_of([&] { spice::ArcBench bench(session(), setup, deck); });
}

}

TEST(NetReference, NegligibleWireGivesTheBareCellFigures)
{
    // 1 mOhm in four sections, and C plus the receiver equal to the bare cell's 0.0234 pF
    const rc::Ladder negligible{1e-3, 0.0234e-12 - receiver_f, receiver_f, 4};
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::ArcBench bare(session(), bare_setup(edge, typical, coarse_step_ps * 1e-12), spice::default_arc_template());
        const auto cell = bare.run({slew_ns, 0.0234});
        const auto net = app::run_net_point(session(), kit, net_point(edge, negligible), kit_thresholds,
                                            spice::default_study_file(), nullptr, coarse_step_ps);
        std::cout << "CLK to Q " << spice::edge_name(edge) << ", 0.0234 pF: bare cell " << cell.timing.delay * 1e9
                  << " ns and " << cell.timing.slew * 1e9 << " ns, wire end of 1 mOhm " << net.delay_ns << " ns and "
                  << net.transition_ns << " ns, apart by " << relative(net.delay_ns, cell.timing.delay * 1e9) << " and "
                  << relative(net.transition_ns, cell.timing.slew * 1e9) << " of the bare cell's\n";
        EXPECT_DOUBLE_EQ(net.step_ps, coarse_step_ps);
        EXPECT_LT(relative(net.delay_ns, cell.timing.delay * 1e9), 0.001);
        EXPECT_LT(relative(net.transition_ns, cell.timing.slew * 1e9), 0.001);
    }
}

TEST(NetReference, ResistiveWireIsSlowerAtTheWireEnd)
{
    const double total_pf = (resistive.c_f + resistive.receiver_f) * 1e12;
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::ArcBench bare(session(), bare_setup(edge, typical, coarse_step_ps * 1e-12), spice::default_arc_template());
        const auto cell = bare.run({slew_ns, total_pf});
        const auto net = app::run_net_point(session(), kit, net_point(edge, resistive), kit_thresholds,
                                            spice::default_study_file(), nullptr, coarse_step_ps);
        std::cout << "CLK to Q " << spice::edge_name(edge) << ", " << total_pf << " pF: bare cell "
                  << cell.timing.delay * 1e9 << " ns and " << cell.timing.slew * 1e9
                  << " ns, wire end of 2 kOhm and 0.1 pF " << net.delay_ns << " ns and " << net.transition_ns << " ns\n";
        EXPECT_GT(net.delay_ns, cell.timing.delay * 1e9);
        EXPECT_GT(net.transition_ns, cell.timing.slew * 1e9);
    }
}

TEST(NetReference, WireEndIsMeasuredAndTheOutputIsKept)
{
    spice::ArcBench bench(session(), net_setup(app::ladder_wire(resistive)), spice::default_net_template());
    const spice::Point point{slew_ns, (resistive.c_f + resistive.receiver_f) * 1e12};
    const auto run = bench.run(point);
    const auto& time = run.run.vectors.at("time");
    const auto& output = run.run.vectors.at("v(q)");
    const auto& far = run.run.vectors.at("v(wire_end)");

    // the output passes 50% ahead of the wire end, and the measured crossing is the wire end's
    const double half = 0.6;
    double output_time = 0;
    for (std::size_t index = 1; index < time.size(); ++index)
        if (time[index] > run.schedule.edge_start && output[index - 1] > half && output[index] <= half) {
            output_time = time[index];
            break;
        }
    EXPECT_GT(output_time, run.timing.input_time);
    EXPECT_LT(output_time, run.timing.output_time);
    EXPECT_NEAR(spice::value_at(time, far, run.timing.output_time), half, 1e-6);
}

TEST(NetReference, UnsettledWireEndFails)
{
    // the bare cell's window puts the preparing clock edge 3.1 ns ahead of the measured fall, and
    // 100 kOhm with 0.1 pF give the far end a slowest time constant of 4.5 ns behind 3.17 kOhm
    const rc::Ladder slow_wire{100e3, 0.1e-12, receiver_f, 16};
    spice::ArcBench bench(session(), net_setup(app::ladder_wire(slow_wire)), spice::default_net_template());
    const auto message = error_of([&] { bench.run({slew_ns, (slow_wire.c_f + slow_wire.receiver_f) * 1e12}); });
    expect_contains(message, "start of the measured edge at the wire end");
    expect_contains(message, "not within 5% of the swing from 1.2 V");
}

TEST(NetReference, DeckHoldsTheWireAndTheReceiverInPlaceOfTheLoad)
{
    const auto wire = plain_wire();
    spice::ArcBench bench(session(), net_setup(wire), spice::default_net_template());
    const auto deck = bench.deck({slew_ns, wire_pf(wire)});
    const auto text = text_of(deck);
    expect_contains(deck.lines.front(), "sg13g2_dfrbp_1 from CLK to Q fall at typ_1p20V_25C through a wire");
    expect_contains(text, ".subckt wire near far\n");
    expect_contains(text, "r4 n3 far 25\n");
    expect_contains(text, "xsg13g2_dfrbp_1 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1\n");
    expect_contains(text, "xwire q wire_end wire\n");
    expect_contains(text, "creceiver wire_end 0 2e-15\n");
    EXPECT_EQ(text.find("cload"), std::string::npos);
    EXPECT_EQ(bench.measured_node(), "wire_end");
    EXPECT_EQ(bench.output_node(), "q");

    // the deck's name carries the wire's name and a hash of the wire
    const std::string bare_name = "sg13g2_dfrbp_1_clk_q_fall_typ_1p20V_25C";
    EXPECT_EQ(bench.deck_name().rfind(bare_name + "_wire_wire_", 0), 0u) << bench.deck_name();
    EXPECT_EQ(deck.name, bench.deck_name());
}

TEST(NetReference, TwoWiresNeverShareADeckName)
{
    const auto name_of = [](const spice::Wire& wire) {
        return spice::ArcBench(session(), net_setup(wire), spice::default_net_template()).deck_name();
    };
    const auto wire = plain_wire();
    EXPECT_EQ(name_of(wire), name_of(plain_wire()));

    auto other_resistance = app::ladder_wire({101, 10e-15, receiver_f, 4});
    EXPECT_NE(name_of(other_resistance), name_of(wire));
    auto other_receiver = wire;
    other_receiver.receiver_f = 3e-15;
    EXPECT_NE(name_of(other_receiver), name_of(wire));
    auto other_sections = app::ladder_wire({100, 10e-15, receiver_f, 8});
    EXPECT_NE(name_of(other_sections), name_of(wire));
}

TEST(NetReference, WindowGrowsByTheWireTimeAfterTheEdgeOnly)
{
    const auto wire = app::ladder_wire(resistive);
    const double total_pf = wire_pf(wire);
    for (const auto edge : {spice::Edge::rise, spice::Edge::fall}) {
        spice::ArcBench bare(session(), bare_setup(edge, typical, coarse_step_ps * 1e-12), spice::default_arc_template());
        spice::ArcBench net(session(), net_setup(wire, edge), spice::default_net_template());
        const auto bare_times = bare.schedule({slew_ns, total_pf});
        const auto net_times = net.schedule({slew_ns, total_pf});

        // 5 x 2 kOhm x (0.05 pF + 0.002 pF) = 0.52 ns
        EXPECT_NEAR(net.wire_seconds(), 0.52e-9, 1e-21);
        EXPECT_DOUBLE_EQ(net_times.edge_start, bare_times.edge_start);
        EXPECT_DOUBLE_EQ(net_times.ramp, bare_times.ramp);
        EXPECT_NEAR(net_times.stop - bare_times.stop, 0.52e-9, 1e-18);
    }
    spice::ArcBench bare(session(), bare_setup(spice::Edge::fall, typical, 1e-12), spice::default_arc_template());
    EXPECT_EQ(bare.wire_seconds(), 0);
    EXPECT_EQ(bare.measured_node(), "q");
}

TEST(NetReference, LoadMustBeTheWireAndTheReceiver)
{
    const auto wire = plain_wire();
    spice::ArcBench bench(session(), net_setup(wire), spice::default_net_template());
    const double total = wire_pf(wire);
    const auto schedule_error = [&](double load_pf) { return error_of([&] { bench.schedule({slew_ns, load_pf}); }); };

    // 1e-6 off, and just past 1e-9, fail on either side
    for (const double share : {1e-6, -1e-6, 2e-9, -2e-9})
        expect_contains(schedule_error(total * (1 + share)), "is not the wire's C plus the receiver's, 0.012 pF, within 1e-09");
    for (const double share : {0.5e-9, -0.5e-9, 0.0})
        EXPECT_NO_THROW(bench.schedule({slew_ns, total * (1 + share)}));
    expect_contains(schedule_error(not_a_number), "load must be finite and positive");
    expect_contains(schedule_error(infinity), "load must be finite and positive");
    expect_contains(error_of([&] { bench.run({slew_ns, total * (1 + 1e-6)}); }), "is not the wire's C plus");
}

TEST(NetReference, WireValuesPastTheirLimitsFail)
{
    const auto with = [](double r_ohm, double c_f, double receiver) {
        auto wire = plain_wire();
        wire.r_ohm = r_ohm;
        wire.c_f = c_f;
        wire.receiver_f = receiver;
        return net_setup(wire);
    };
    for (const double bad : {not_a_number, infinity, -infinity, -1e-30}) {
        expect_contains(bench_error(with(bad, 10e-15, receiver_f)), "the wire's resistance must be finite and not negative");
        expect_contains(bench_error(with(100, bad, receiver_f)), "the wire's capacitance must be finite and not negative");
        expect_contains(bench_error(with(100, 10e-15, bad)),
                        "the wire's receiver capacitance must be finite and not negative");
    }

    // zero is the limit of each, and a wire without C or a receiver without C still runs with the other
    EXPECT_NO_THROW(spice::ArcBench(session(), with(0, 10e-15, receiver_f), spice::default_net_template()));
    EXPECT_NO_THROW(spice::ArcBench(session(), with(100, 0, receiver_f), spice::default_net_template()));
    EXPECT_NO_THROW(spice::ArcBench(session(), with(100, 10e-15, 0), spice::default_net_template()));
    expect_contains(bench_error(with(100, 0, 0)), "load must be finite and positive");
}

TEST(NetReference, SubcircuitTextMustDefineTheNamedWire)
{
    const auto with_text = [](const std::string& text, const std::string& name = "wire") {
        auto wire = plain_wire();
        wire.subckt = text;
        wire.subckt_name = name;
        return net_setup(wire);
    };
    const std::string body = "r1 near far 100\nc1 far 0 10f\n";

    expect_contains(bench_error(with_text("")), "the wire's subcircuit text is empty");
    expect_contains(bench_error(with_text("* a title\n\n   \n")), "the wire's subcircuit text is empty");
    expect_contains(bench_error(with_text(".subckt other near far\n" + body + ".ends\n")),
                    "the wire's subcircuit text does not define wire");
    expect_contains(bench_error(with_text("* .subckt wire near far\n" + body)),
                    "does not define wire");
    expect_contains(bench_error(with_text(".subckt wire near far\n" + body + ".ends\n.subckt wire near far\n" + body
                                          + ".ends\n")),
                    "defines wire 2 times");
    expect_contains(bench_error(with_text(".subckt wire near far extra\n" + body + ".ends\n")),
                    "has 3 ports, not two");
    expect_contains(bench_error(with_text(".subckt wire near\n" + body + ".ends\n")), "has 1 ports, not two");
    expect_contains(bench_error(with_text(".subckt wire near far\n" + body)), "wire has no .ends");
    expect_contains(bench_error(with_text(".ends\n.subckt wire near far\n" + body)), "an .ends without its .subckt");
    expect_contains(bench_error(with_text(".subckt wire near far\n" + body + ".ends\n.ends\n")),
                    "an .ends without its .subckt");
    // an inner definition's .ends does not close the wire
    expect_contains(bench_error(with_text(".subckt wire near far\n.subckt inner a b\nr1 a b 1\n.ends\n" + body)),
                    "wire has no .ends");
    for (const std::string name : {"", "2wire", "wi re", "wire-1"})
        expect_contains(bench_error(with_text(".subckt wire near far\n" + body + ".ends\n", name)),
                        "must be a letter followed by letters, digits and underscores");

    // SPICE names are case-blind, and a port can stand on a continuation line
    EXPECT_NO_THROW(spice::ArcBench(session(), with_text(".SUBCKT WIRE near far\n" + body + ".ENDS WIRE\n"),
                                    spice::default_net_template()));
    EXPECT_NO_THROW(spice::ArcBench(session(), with_text(".subckt wire near\n+ far\n" + body + ".ends\n"),
                                    spice::default_net_template()));
    EXPECT_NO_THROW(spice::ArcBench(session(), with_text(".subckt inner a b\nr1 a b 1\n.ends\n.subckt wire near far\n"
                                                         + body + ".ends\n"),
                                    spice::default_net_template()));
}

TEST(NetReference, TemplateMustMatchTheSetup)
{
    expect_contains(bench_error(net_setup(plain_wire()), spice::default_arc_template()),
                    "no value is given for the placeholder {load}");
    expect_contains(bench_error(bare_setup(spice::Edge::fall, typical, 1e-12), spice::default_net_template()),
                    "no value is given for the placeholder {wire_subckt}");
}

TEST(NetReference, LadderRefusedByTheWriterFails)
{
    expect_contains(error_of([] { app::ladder_wire({100, 10e-15, receiver_f, 0}); }), "at least one section");
    expect_contains(error_of([] { app::ladder_wire({not_a_number, 10e-15, receiver_f, 4}); }), "resistance must be finite");
    expect_contains(error_of([] { app::ladder_wire({100, -1e-30, receiver_f, 4}); }), "capacitance must be finite");
    expect_contains(error_of([] {
                        app::run_net_point(session(), kit, net_point(spice::Edge::fall, {100, 10e-15, not_a_number, 4}),
                                           kit_thresholds, spice::default_study_file(), nullptr, coarse_step_ps);
                    }),
                    "receiver capacitance must be finite");
}

TEST(NetReference, AnotherResistanceIsAnotherKey)
{
    const auto key = [](const rc::Ladder& ladder, spice::Edge edge = spice::Edge::fall) {
        return app::net_point_key(session(), kit, net_point(edge, ladder), kit_thresholds, 1e-12);
    };
    const rc::Ladder first = resistive;
    auto higher = first;
    higher.r_ohm = 2000.5;
    auto lower = first;
    lower.r_ohm = 1999.5;
    auto more_sections = first;
    more_sections.sections *= 2;
    auto other_receiver = first;
    other_receiver.receiver_f = 3e-15;
    EXPECT_EQ(key(first), key(first));
    EXPECT_NE(key(higher), key(first));
    EXPECT_NE(key(first), key(lower));
    EXPECT_NE(key(more_sections), key(first));
    EXPECT_NE(key(other_receiver), key(first));
    EXPECT_NE(key(first, spice::Edge::rise), key(first));
    EXPECT_NE(app::net_point_key(session(), kit, net_point(spice::Edge::fall, first), kit_thresholds, 2e-12), key(first));
}

TEST(NetReference, SecondRunOfTheSamePointIsACacheHit)
{
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_net_reference_cache_test";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const auto point = net_point(spice::Edge::rise, resistive);

    const auto first = app::run_net_point(session(), kit, point, kit_thresholds, spice::default_study_file(), &cache,
                                          coarse_step_ps);
    const auto second = app::run_net_point(session(), kit, point, kit_thresholds, spice::default_study_file(), &cache,
                                           coarse_step_ps);
    EXPECT_FALSE(first.cached);
    EXPECT_TRUE(second.cached);
    EXPECT_EQ(second.delay_ns, first.delay_ns);
    EXPECT_EQ(second.transition_ns, first.transition_ns);
    EXPECT_EQ(second.step_ps, first.step_ps);

    // the stored entry is the point's own key, and another resistance is not a hit
    const auto key = app::net_point_key(session(), kit, point, kit_thresholds, coarse_step_ps * 1e-12);
    EXPECT_TRUE(cache.find(key).has_value());
    auto other = point;
    other.ladder.r_ohm = 2001;
    EXPECT_FALSE(cache.find(app::net_point_key(session(), kit, other, kit_thresholds, coarse_step_ps * 1e-12)));
    std::filesystem::remove_all(folder);
}

TEST(NetReference, GarbledCacheEntryFails)
{
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_net_reference_garbled_cache_test";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const auto point = net_point(spice::Edge::fall, resistive);
    const auto key = app::net_point_key(session(), kit, point, kit_thresholds, coarse_step_ps * 1e-12);
    for (const std::string stored : {"", "0.3\n", "delay 0.1\n", "nan 0.1\n", "0.3 inf\n"}) {
        cache.store(key, stored);
        expect_contains(error_of([&] {
                            app::run_net_point(session(), kit, point, kit_thresholds, spice::default_study_file(),
                                               &cache, coarse_step_ps);
                        }),
                        "is garbled");
    }
    std::filesystem::remove_all(folder);
}

TEST(NetReference, StepOfTheStudyAndAMissingRow)
{
    // an entry stored under the key at the study's step is found by a run that gives no step
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_net_reference_study_cache_test";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const auto point = net_point(spice::Edge::fall, resistive, slow);
    const double step = spice::study_step_seconds(spice::default_study_file(), "sg13g2_dfrbp_1", slow);
    cache.store(app::net_point_key(session(), kit, point, kit_thresholds, step), "0.75 0.5\n");
    const auto value = app::run_net_point(session(), kit, point, kit_thresholds, spice::default_study_file(), &cache);
    EXPECT_TRUE(value.cached);
    EXPECT_DOUBLE_EQ(value.step_ps, 1);
    EXPECT_EQ(value.delay_ns, 0.75);
    EXPECT_EQ(value.transition_ns, 0.5);
    std::filesystem::remove_all(folder);

    // a cell without a chosen row fails before any run
    const auto missing = error_of([] {
        app::run_net_point(session(), kit,
                           {"sg13g2_dlhq_1", {"GATE", "Q", spice::Edge::fall}, typical, slew_ns, resistive},
                           kit_thresholds, case_path("timestep_study_one_cell.csv"));
    });
    expect_contains(missing, "has no chosen step for sg13g2_dlhq_1 at typ_1p20V_25C");
}

// one net point and the bare cell at the same load and the study's step, timed in this run and printed
TEST(NetReference, TimeOfOneNetPointAgainstTheBareCell)
{
    const double total_pf = (resistive.c_f + resistive.receiver_f) * 1e12;
    for (const auto& corner : {typical, slow}) {
        const double step = spice::study_step_seconds(spice::default_study_file(), "sg13g2_dfrbp_1", corner);
        const auto timed = [&](spice::ArcBench& bench) {
            bench.load();
            const auto start = std::chrono::steady_clock::now();
            const auto run = bench.run({slew_ns, total_pf});
            const std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
            return std::make_pair(run, seconds.count());
        };
        auto with_wire = bare_setup(spice::Edge::fall, corner, step);
        with_wire.wire = app::ladder_wire(resistive);
        spice::ArcBench bare(session(), bare_setup(spice::Edge::fall, corner, step), spice::default_arc_template());
        spice::ArcBench net(session(), with_wire, spice::default_net_template());
        const auto [cell, bare_seconds] = timed(bare);
        const auto [wire_end, net_seconds] = timed(net);

        std::cout << "sg13g2_dfrbp_1 CLK to Q fall at " << corner << ", " << slew_ns << " ns, " << total_pf
                  << " pF, step " << step * 1e12 << " ps, decks loaded once: bare cell " << bare_seconds
                  << " s, " << cell.run.vectors.at("time").size() << " time points (delay " << cell.timing.delay * 1e9
                  << " ns), net of 2 kOhm and 0.1 pF in " << resistive.sections << " sections " << net_seconds << " s, "
                  << wire_end.run.vectors.at("time").size() << " time points (delay " << wire_end.timing.delay * 1e9
                  << " ns), ratio " << net_seconds / bare_seconds << "\n";
        EXPECT_GT(wire_end.timing.delay, cell.timing.delay);
    }
}
