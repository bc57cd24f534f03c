#include "characterise/characterise.hpp"

#include <fstream>
#include <sstream>
#include <thread>
#include <atomic>
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>

#include "kit/netlist.hpp"
#include "test_support.hpp"

namespace characterise = bnc::characterise;
namespace spice = bnc::spice;

namespace {

const bnc::liberty::Library& plans_library()
{
    static const auto library = bnc::liberty::read_liberty_file(case_path("characterise_plans.lib"));
    return library;
}

bnc::app::ReferenceValue value_of(const std::string& related, spice::Edge edge, const std::string& side, double slew,
                                  double load, double delay, double transition)
{
    return {{"sg13g2_dfrbp_1", {related, "Q", edge, side}, "typ_1p20V_25C", {slew, load}}, 0.5, delay, transition};
}

characterise::ArcPlan reset_plan()
{
    return {"sg13g2_dfrbp_1", "RESET_B", "Q", "clear", "positive_unate", "", {spice::Edge::fall}, {0.1, 0.4}, {0.001, 0.3}};
}

// every state at the four corners of the reset plan's grid, with its delay and transition by state
template <typename Delay, typename Transition>
std::vector<bnc::app::ReferenceValue> corner_values(const std::vector<std::string>& states, Delay delay,
                                                    Transition transition)
{
    std::vector<bnc::app::ReferenceValue> values;
    for (const double slew : {0.1, 0.4})
        for (const double load : {0.001, 0.3})
            for (std::size_t state = 0; state < states.size(); ++state)
                values.push_back(value_of("RESET_B", spice::Edge::fall, states[state], slew, load, delay(state),
                                          transition(state)));
    return values;
}

}

TEST(Characterise, DelayArcTypes)
{
    for (const std::string type : {"rising_edge", "falling_edge", "clear", "preset", "combinational"})
        EXPECT_TRUE(characterise::is_delay_arc(type)) << type;
    for (const std::string type : {"setup_rising", "hold_falling", "min_pulse_width", "recovery_rising", ""})
        EXPECT_FALSE(characterise::is_delay_arc(type)) << type;
}

TEST(Characterise, ArcsOfAFlipFlopWithTheAddedLoadsMerged)
{
    const auto arcs = characterise::plan_arcs(plans_library(), "flop", {}, {0.005, 0.02, 0.012});
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].related_pin, "CLK");
    EXPECT_EQ(arcs[0].timing_type, "rising_edge");
    EXPECT_EQ(arcs[0].edges, (std::vector<spice::Edge>{spice::Edge::rise, spice::Edge::fall}));
    EXPECT_EQ(arcs[0].slews_ns, (std::vector<double>{0.1, 0.4}));
    // 0.02 is on the grid already
    EXPECT_EQ(arcs[0].loads_pf, (std::vector<double>{0.001, 0.005, 0.012, 0.02, 0.3}));
    EXPECT_EQ(arcs[1].related_pin, "RESET_B");
    EXPECT_EQ(arcs[1].timing_type, "clear");
    EXPECT_EQ(arcs[1].timing_sense, "positive_unate");
    EXPECT_EQ(arcs[1].edges, std::vector<spice::Edge>{spice::Edge::fall});
    EXPECT_EQ(arcs[1].loads_pf, (std::vector<double>{0.001, 0.005, 0.012, 0.02, 0.05, 0.3}));

    const auto latch = characterise::plan_arcs(plans_library(), "latch", {0.2}, {});
    ASSERT_EQ(latch.size(), 1u);
    EXPECT_EQ(latch[0].timing_type, "combinational");
    EXPECT_EQ(latch[0].slews_ns, (std::vector<double>{0.1, 0.2, 0.4}));
}

TEST(Characterise, ArcsThatCannotBePlannedFail)
{
    expect_contains(error_of([] { characterise::plan_arcs(plans_library(), "mixed_grid", {}, {}); }), "another grid");
    expect_contains(error_of([] { characterise::plan_arcs(plans_library(), "with_when", {}, {}); }), "no when condition");
    expect_contains(error_of([] { characterise::plan_arcs(plans_library(), "inverter", {}, {}); }), "no ff or latch group");
    expect_contains(error_of([] { characterise::plan_arcs(plans_library(), "absent", {}, {}); }), "has no cell absent");
    expect_contains(error_of([] { characterise::plan_arcs(plans_library(), "flop", {}, {0}); }),
                    "must be finite and positive");
    expect_contains(error_of([] {
                        characterise::plan_arcs(plans_library(), "flop", {std::numeric_limits<double>::infinity()}, {});
                    }),
                    "must be finite and positive");
}

TEST(Characterise, KitArcsOfTheSampleCells)
{
    const auto library = bnc::liberty::read_liberty_file(bnc::kit::stdcell_liberty_path("ihp-sg13g2", "typ_1p20V_25C"));
    const auto flop = characterise::plan_arcs(library, "sg13g2_dfrbp_1", {}, {0.005, 0.012});
    ASSERT_EQ(flop.size(), 4u);
    std::vector<std::string> names;
    for (const auto& arc : flop)
        names.push_back(arc.related_pin + ">" + arc.output + ":" + arc.timing_type);
    EXPECT_EQ(names, (std::vector<std::string>{"CLK>Q:rising_edge", "RESET_B>Q:clear", "CLK>Q_N:rising_edge",
                                               "RESET_B>Q_N:preset"}));
    EXPECT_EQ(flop[0].slews_ns.size(), 7u);
    EXPECT_EQ(flop[0].loads_pf.size(), 9u);
    // four side states of the reset, one edge, 7 slews and 9 loads
    EXPECT_EQ(characterise::arc_rows(flop[1], "typ_1p20V_25C").size(), 252u);
    EXPECT_EQ(characterise::arc_rows(flop[0], "typ_1p20V_25C").size(), 126u);

    const auto latch = characterise::plan_arcs(library, "sg13g2_dlhq_1", {}, {0.005, 0.012});
    ASSERT_EQ(latch.size(), 2u);
    EXPECT_EQ(latch[0].related_pin + ":" + latch[0].timing_type, "D:combinational");
    EXPECT_EQ(latch[1].related_pin + ":" + latch[1].timing_type, "GATE:rising_edge");
}

TEST(Characterise, SlowestSideStateInBothOrders)
{
    // the state with the larger delay has the smaller transition, and is listed first, then last
    const auto plan = reset_plan();
    std::vector<bnc::app::ReferenceValue> values;
    for (const double slew : plan.slews_ns)
        for (const double load : plan.loads_pf) {
            values.push_back(value_of("RESET_B", spice::Edge::fall, "CLK=0 D=0", slew, load, 0.30, 0.07));
            values.push_back(value_of("RESET_B", spice::Edge::fall, "CLK=1 D=0", slew, load, 0.20, 0.09));
        }
    for (int order = 0; order < 2; ++order) {
        const auto tables = characterise::reduce_arc(plan, values);
        ASSERT_TRUE(tables.cell_fall);
        ASSERT_TRUE(tables.fall_transition);
        EXPECT_FALSE(tables.cell_rise);
        EXPECT_FALSE(tables.rise_transition);
        EXPECT_EQ(tables.timing_type, "clear");
        for (std::size_t slew = 0; slew < 2; ++slew)
            for (std::size_t load = 0; load < 2; ++load) {
                EXPECT_DOUBLE_EQ(tables.cell_fall->values[slew][load], 0.30) << order << " " << slew << " " << load;
                EXPECT_DOUBLE_EQ(tables.fall_transition->values[slew][load], 0.09) << order << " " << slew << " " << load;
            }
        std::reverse(values.begin(), values.end());
    }

    // where the other state is slower at one point, that point's delay is its own and the transition stays
    for (auto& value : values)
        if (value.row.arc.side == "CLK=0 D=0" && value.row.point.slew_ns == 0.1 && value.row.point.load_pf == 0.001)
            value.delay_ns = 0.10;
    for (int order = 0; order < 2; ++order) {
        const auto tables = characterise::reduce_arc(plan, values);
        EXPECT_DOUBLE_EQ(tables.cell_fall->values[0][0], 0.20) << order;
        EXPECT_DOUBLE_EQ(tables.fall_transition->values[0][0], 0.09) << order;
        EXPECT_DOUBLE_EQ(tables.cell_fall->values[1][1], 0.30) << order;
        EXPECT_DOUBLE_EQ(tables.fall_transition->values[1][1], 0.09) << order;
        std::reverse(values.begin(), values.end());
    }
}

TEST(Characterise, EveryPointIsTheLargestOfItsStates)
{
    auto plan = reset_plan();
    plan.slews_ns = {0.1, 0.2, 0.4};
    plan.loads_pf = {0.001, 0.01, 0.3};
    const std::vector<std::string> states = {"CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0"};

    // each point has its own figures, and the state with the largest delay and the one with the largest
    // transition move from point to point and differ at most points
    const auto delay_at = [](std::size_t state, std::size_t slew, std::size_t load) {
        return 0.1 + 0.01 * static_cast<double>(3 * slew + load) + 0.001 * static_cast<double>((state + slew + load) % 3);
    };
    const auto transition_at = [](std::size_t state, std::size_t slew, std::size_t load) {
        return 0.05 + 0.01 * static_cast<double>(3 * slew + load)
               + 0.001 * static_cast<double>((state + 2 * slew + 2 * load + 1) % 3);
    };
    std::vector<bnc::app::ReferenceValue> values;
    for (std::size_t slew = 0; slew < 3; ++slew)
        for (std::size_t load = 0; load < 3; ++load)
            for (std::size_t state = 0; state < states.size(); ++state)
                values.push_back(value_of("RESET_B", spice::Edge::fall, states[state], plan.slews_ns[slew],
                                          plan.loads_pf[load], delay_at(state, slew, load), transition_at(state, slew, load)));

    for (int order = 0; order < 2; ++order) {
        const auto tables = characterise::reduce_arc(plan, values);
        ASSERT_TRUE(tables.cell_fall);
        ASSERT_TRUE(tables.fall_transition);
        int apart = 0;
        for (std::size_t slew = 0; slew < 3; ++slew)
            for (std::size_t load = 0; load < 3; ++load) {
                double delay = 0;
                double transition = 0;
                std::size_t slowest = 0;
                std::size_t longest = 0;
                for (std::size_t state = 0; state < states.size(); ++state) {
                    if (delay_at(state, slew, load) > delay) {
                        delay = delay_at(state, slew, load);
                        slowest = state;
                    }
                    if (transition_at(state, slew, load) > transition) {
                        transition = transition_at(state, slew, load);
                        longest = state;
                    }
                }
                apart += slowest != longest;
                EXPECT_DOUBLE_EQ(tables.cell_fall->values[slew][load], delay) << order << " " << slew << " " << load;
                EXPECT_DOUBLE_EQ(tables.fall_transition->values[slew][load], transition)
                    << order << " " << slew << " " << load;
            }
        EXPECT_GE(apart, 6);
        std::reverse(values.begin(), values.end());
    }
}

TEST(Characterise, MissingOffGridAndGarbledValuesFail)
{
    const auto plan = reset_plan();
    std::vector<bnc::app::ReferenceValue> values;
    for (const double slew : plan.slews_ns)
        for (const double load : plan.loads_pf)
            values.push_back(value_of("RESET_B", spice::Edge::fall, "CLK=0 D=0", slew, load, 0.3, 0.07));
    EXPECT_NO_THROW(characterise::reduce_arc(plan, values));

    auto missing = values;
    missing.pop_back();
    expect_contains(error_of([&] { characterise::reduce_arc(plan, missing); }), "no value for the fall at slew 0.4 ns, load 0.3 pF");
    auto off_grid = values;
    off_grid[1].row.point.load_pf = 0.2;
    expect_contains(error_of([&] { characterise::reduce_arc(plan, off_grid); }), "off the grid");
    auto not_finite = values;
    not_finite[2].delay_ns = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { characterise::reduce_arc(plan, not_finite); }), "no finite positive delay");
    auto transition_not_finite = values;
    transition_not_finite[2].transition_ns = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { characterise::reduce_arc(plan, transition_not_finite); }),
                    "no finite positive delay and transition");
    auto transition_zero = values;
    transition_zero[3].transition_ns = 0;
    expect_contains(error_of([&] { characterise::reduce_arc(plan, transition_zero); }),
                    "no finite positive delay and transition");

    // a garbled value fails even beside a larger one of another state at the same point
    auto beside = values;
    beside.push_back(value_of("RESET_B", spice::Edge::fall, "CLK=1 D=0", 0.1, 0.001, 0.4, 0.09));
    EXPECT_NO_THROW(characterise::reduce_arc(plan, beside));
    beside[0].transition_ns = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { characterise::reduce_arc(plan, beside); }), "no finite positive delay and transition");

    auto other_arc = values;
    other_arc[3].row.arc.related_pin = "CLK";
    expect_contains(error_of([&] { characterise::reduce_arc(plan, other_arc); }), "is among its values");
}

TEST(Characterise, PreparedNetlistHoldsTheKitsSubcircuits)
{
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_characterise_netlist";
    std::filesystem::remove_all(folder);
    const auto kit_netlist = bnc::kit::stdcell_netlist_path("ihp-sg13g2");
    for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"}) {
        const auto path = characterise::prepare_netlist("ihp-sg13g2", cell, folder);
        EXPECT_EQ(path.filename().string().rfind(cell + "_", 0), 0u);
        EXPECT_EQ(path.extension(), ".spice");
        // the same text gives the same file
        EXPECT_EQ(characterise::prepare_netlist("ihp-sg13g2", cell, folder), path);
        EXPECT_EQ(bnc::kit::subcircuit_text(path, cell), bnc::kit::subcircuit_text(kit_netlist, cell));
        EXPECT_EQ(bnc::kit::subcircuit_ports(path, cell), bnc::kit::subcircuit_ports(kit_netlist, cell));
        EXPECT_EQ(bnc::kit::read_subcircuits(path).subcircuits.size(), 1u);
    }
    EXPECT_THROW(characterise::prepare_netlist("ihp-sg13g2", "sg13g2_nothing_1", folder), std::exception);
    EXPECT_THROW(characterise::prepare_netlist("nokit", "sg13g2_dlhq_1", folder), std::exception);
    std::filesystem::remove_all(folder);
}

TEST(Characterise, PreparedNetlistIsNeverSeenHalfWritten)
{
    // writers and a reader at once, as signoff's fault copies are; a damaged file is written again
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_characterise_netlist_race";
    std::filesystem::remove_all(folder);
    const auto path = characterise::prepare_netlist("ihp-sg13g2", "sg13g2_dfrbp_1", folder);
    std::stringstream expected;
    expected << std::ifstream(path).rdbuf();
    std::ofstream(path) << "* damaged";
    EXPECT_EQ(characterise::prepare_netlist("ihp-sg13g2", "sg13g2_dfrbp_1", folder), path);

    // each round starts without the file, and every thread reads it right after its own preparation, as a
    // worker's deck includes it
    std::atomic<int> torn{0};
    for (int round = 0; round < 50; ++round) {
        std::filesystem::remove(path);
        std::vector<std::thread> workers;
        for (int worker = 0; worker < 4; ++worker)
            workers.emplace_back([&] {
                characterise::prepare_netlist("ihp-sg13g2", "sg13g2_dfrbp_1", folder);
                std::stringstream seen;
                seen << std::ifstream(path).rdbuf();
                if (seen.str() != expected.str())
                    ++torn;
            });
        for (auto& worker : workers)
            worker.join();
    }
    EXPECT_EQ(torn.load(), 0);
    std::filesystem::remove_all(folder);
}

TEST(Characterise, GridCorners)
{
    const auto plan = reset_plan();
    EXPECT_TRUE(characterise::at_grid_corner(plan, {0.1, 0.001}));
    EXPECT_TRUE(characterise::at_grid_corner(plan, {0.4, 0.3}));
    EXPECT_FALSE(characterise::at_grid_corner(plan, {0.2, 0.3}));
    EXPECT_FALSE(characterise::at_grid_corner(plan, {0.4, 0.01}));
}

TEST(Characterise, SlowestSideStatesAtTheGridCorners)
{
    auto plan = reset_plan();
    plan.slews_ns = {0.1, 0.2, 0.4};
    const auto states = spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q", spice::Edge::fall);
    ASSERT_EQ(states.size(), 4u);
    using States = std::vector<std::string>;
    const auto chosen = [&](const std::vector<bnc::app::ReferenceValue>& values) {
        return characterise::slowest_side_states(plan, values).at(spice::Edge::fall);
    };
    // the third state is slowest everywhere, listed before and after the others
    const auto third_slowest = [](std::size_t state) { return state == 2 ? 0.5 : 0.3 + 0.01 * static_cast<double>(state); };
    const auto same_transition = [](std::size_t) { return 0.07; };
    auto values = corner_values(states, third_slowest, same_transition);
    EXPECT_EQ(chosen(values), States{states[2]});
    std::reverse(values.begin(), values.end());
    EXPECT_EQ(chosen(values), States{states[2]});

    // a state slower at one corner by 0.09% leaves the choice, and by 0.11% joins it
    const auto set_last = [&](double delay) {
        for (auto& value : values)
            if (value.row.point.slew_ns == 0.4 && value.row.point.load_pf == 0.3 && value.row.arc.side == states[3])
                value.delay_ns = delay;
    };
    set_last(0.5 * 1.0009);
    EXPECT_EQ(chosen(values), States{states[2]});
    set_last(0.5 * 1.0011);
    EXPECT_EQ(chosen(values), (States{states[2], states[3]}));

    // of two states within 0.1% everywhere, the one with the larger delays, in both orders
    for (auto& value : values)
        if (value.row.arc.side == states[3])
            value.delay_ns = 0.4996;
    EXPECT_EQ(chosen(values), States{states[2]});
    for (auto& value : values)
        if (value.row.arc.side == states[3])
            value.delay_ns = 0.5004;
    EXPECT_EQ(chosen(values), States{states[3]});

    // a corner without every state cannot decide
    values.pop_back();
    expect_contains(error_of([&] { characterise::slowest_side_states(plan, values); }), "3 values for 4 side states");
}

TEST(Characterise, SideStateWithTheLargestTransitionJoinsTheChoice)
{
    auto plan = reset_plan();
    plan.slews_ns = {0.1, 0.2, 0.4};
    const auto states = spice::side_states("sg13g2_dfrbp_1", "RESET_B", "Q", spice::Edge::fall);
    ASSERT_EQ(states.size(), 4u);
    using States = std::vector<std::string>;
    const auto chosen = [&](const std::vector<bnc::app::ReferenceValue>& values) {
        return characterise::slowest_side_states(plan, values).at(spice::Edge::fall);
    };

    // the third state is slowest in delay everywhere, and the joining state, never slowest in delay, has
    // the larger transition at one corner only; it is taken from before and from after the third
    for (const std::size_t joining : {std::size_t{0}, std::size_t{3}}) {
        auto values = corner_values(
            states, [](std::size_t state) { return state == 2 ? 0.5 : 0.3 + 0.01 * static_cast<double>(state); },
            [](std::size_t) { return 0.07; });
        const auto set_transition = [&](double transition) {
            for (auto& value : values)
                if (value.row.point.slew_ns == 0.1 && value.row.point.load_pf == 0.3
                    && value.row.arc.side == states[joining])
                    value.transition_ns = transition;
        };
        for (int order = 0; order < 2; ++order) {
            set_transition(0.07 * 1.0009);
            EXPECT_EQ(chosen(values), States{states[2]}) << joining << " " << order;
            set_transition(0.07 * 1.0011);
            EXPECT_EQ(chosen(values), (States{states[2], states[joining]})) << joining << " " << order;
            std::reverse(values.begin(), values.end());
        }
    }

    // one state with both the largest delay and the largest transition is chosen alone
    auto values = corner_values(
        states, [](std::size_t state) { return state == 1 ? 0.5 : 0.3; },
        [](std::size_t state) { return state == 1 ? 0.09 : 0.07 + 0.001 * static_cast<double>(state); });
    EXPECT_EQ(chosen(values), States{states[1]});
    std::reverse(values.begin(), values.end());
    EXPECT_EQ(chosen(values), States{states[1]});

    // a transition that is not a number or zero at a corner fails
    auto not_finite = values;
    not_finite[5].transition_ns = std::numeric_limits<double>::quiet_NaN();
    expect_contains(error_of([&] { characterise::slowest_side_states(plan, not_finite); }),
                    "has no finite positive delay and transition");
    auto zero = values;
    zero[6].transition_ns = 0;
    expect_contains(error_of([&] { characterise::slowest_side_states(plan, zero); }),
                    "has no finite positive delay and transition");
    auto missing = values;
    missing.erase(missing.begin() + 9);
    expect_contains(error_of([&] { characterise::slowest_side_states(plan, missing); }), "3 values for 4 side states");
}
