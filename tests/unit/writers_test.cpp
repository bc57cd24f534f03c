#include "writers/playback.hpp"
#include "writers/subckt.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

namespace rc = bnc::rc;
namespace writers = bnc::writers;

namespace {

const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

// the value field of every element line, read back
std::vector<double> values_of(const std::string& text)
{
    std::vector<double> values;
    for (const auto& line : lines_of(text)) {
        if (line.empty() || line[0] == '*' || line[0] == '.')
            continue;
        values.push_back(std::strtod(line.substr(line.rfind(' ') + 1).c_str(), nullptr));
    }
    return values;
}

}

TEST(LadderSubckt, TwoSections)
{
    const rc::Ladder ladder{100, 4e-15, 1e-15, 2};
    const std::vector<std::string> expected{
        "* net1 on Metal2, 2 sections",
        ".subckt net1 near far",
        "r1 near n1 50",
        "r2 n1 far 50",
        "c0 near 0 1e-15",
        "c1 n1 0 2e-15",
        "c2 far 0 1e-15",
        ".ends",
    };
    EXPECT_EQ(lines_of(writers::ladder_subckt(ladder, "net1", "net1 on Metal2, 2 sections")), expected);
}

TEST(LadderSubckt, OneSectionAndManySections)
{
    const auto one = lines_of(writers::ladder_subckt({300, 6e-15, 0, 1}, "w", "one"));
    const std::vector<std::string> expected{"* one", ".subckt w near far", "r1 near far 300", "c0 near 0 3e-15",
                                            "c1 far 0 3e-15", ".ends"};
    EXPECT_EQ(one, expected);

    // 64 resistors and 65 capacitors that add up to the wire
    const rc::Ladder ladder{1700, 4e-13, 0, 64};
    const std::string text = writers::ladder_subckt(ladder, "long", "long");
    double ohm = 0;
    double farad = 0;
    int resistors = 0;
    int capacitors = 0;
    for (const auto& line : lines_of(text)) {
        const double value = std::strtod(line.substr(line.rfind(' ') + 1).c_str(), nullptr);
        if (line[0] == 'r') {
            ohm += value;
            ++resistors;
        } else if (line[0] == 'c') {
            farad += value;
            ++capacitors;
        }
    }
    EXPECT_EQ(resistors, 64);
    EXPECT_EQ(capacitors, 65);
    EXPECT_NEAR(ohm, 1700, 1e-12 * 1700);
    EXPECT_NEAR(farad, 4e-13, 1e-12 * 4e-13);
}

TEST(LadderSubckt, ZeroResistanceIsOneNode)
{
    const std::vector<std::string> expected{"* short", ".subckt s near far", "vshort near far 0", "c0 near 0 5e-15",
                                            ".ends"};
    EXPECT_EQ(lines_of(writers::ladder_subckt({0, 5e-15, 0, 8}, "s", "short")), expected);
}

TEST(LadderSubckt, NumbersReadBackExactly)
{
    const rc::Ladder ladder{1234.5678901234567, 3.3333333333333333e-13, 0, 3};
    const auto values = values_of(writers::ladder_subckt(ladder, "odd", "odd values"));
    ASSERT_EQ(values.size(), 7u);
    for (int k = 0; k < 3; ++k)
        EXPECT_EQ(values[k], ladder.r_ohm / 3);
    EXPECT_EQ(values[3], ladder.c_f / 6);
    EXPECT_EQ(values[4], ladder.c_f / 3);
    EXPECT_EQ(values[6], ladder.c_f / 6);
}

TEST(SpiceNumber, ShortestTextThatReadsBack)
{
    EXPECT_EQ(writers::spice_number(0.1), "0.1");
    EXPECT_EQ(writers::spice_number(480), "480");
    EXPECT_EQ(writers::spice_number(2.5e-15), "2.5e-15");
    for (const double value : {1.0 / 3, 2.0 / 3 * 1e-15, 1e-15 / 7, 123456.78901234567, 5e-324, 1.7976931348623157e308})
        EXPECT_EQ(std::strtod(writers::spice_number(value).c_str(), nullptr), value) << value;
    EXPECT_EQ(writers::spice_number(1.0 / 3).size(), 18u);
}

TEST(LadderSubckt, BadLaddersFail)
{
    EXPECT_THROW(writers::ladder_subckt({100, 1e-15, 0, 0}, "n", "t"), rc::Error);
    EXPECT_THROW(writers::ladder_subckt({100, 1e-15, 0, -1}, "n", "t"), rc::Error);
    EXPECT_NO_THROW(writers::ladder_subckt({100, 1e-15, 0, 1}, "n", "t"));
    for (const double bad : {not_a_number, infinity, -infinity, -1e-300}) {
        EXPECT_THROW(writers::ladder_subckt({bad, 1e-15, 0, 4}, "n", "t"), rc::Error) << bad;
        EXPECT_THROW(writers::ladder_subckt({100, bad, 0, 4}, "n", "t"), rc::Error) << bad;
    }
    EXPECT_NO_THROW(writers::ladder_subckt({100, 0, 0, 4}, "n", "t"));
}

TEST(LadderSubckt, BadNamesAndTitlesFail)
{
    const rc::Ladder ladder{100, 1e-15, 0, 2};
    for (const std::string bad : {"", "1net", "net 1", "net-1", "net.1", "_net", "net\n"})
        EXPECT_THROW(writers::ladder_subckt(ladder, bad, "t"), rc::Error) << bad;
    EXPECT_NO_THROW(writers::ladder_subckt(ladder, "Net_1a", "t"));
    EXPECT_THROW(writers::ladder_subckt(ladder, "n", "two\nlines"), rc::Error);
    EXPECT_THROW(writers::ladder_subckt(ladder, "n", "carriage\rreturn"), rc::Error);
    EXPECT_THROW(writers::pi_subckt({1e-15, 10, 1e-15}, "n-1", "t"), rc::Error);
    EXPECT_THROW(writers::pi_subckt({1e-15, 10, 1e-15}, "n", "a\nb"), rc::Error);
}

TEST(PiSubckt, ModelOfAUniformLine)
{
    // the uniform line of 1 kohm and 6 fF: C/6, 12R/25 and 5C/6
    const rc::Pi pi{1e-15, 480, 5e-15};
    const std::vector<std::string> expected{"* pi of net1", ".subckt net1_pi near far", "r1 near far 480",
                                            "cnear near 0 1e-15", "cfar far 0 5e-15", ".ends"};
    EXPECT_EQ(lines_of(writers::pi_subckt(pi, "net1_pi", "pi of net1")), expected);
}

TEST(PiSubckt, ZeroResistanceIsAShort)
{
    const std::vector<std::string> expected{"* lumped", ".subckt lumped near far", "vshort near far 0",
                                            "cnear near 0 6e-15", ".ends"};
    EXPECT_EQ(lines_of(writers::pi_subckt({6e-15, 0, 0}, "lumped", "lumped")), expected);
    EXPECT_EQ(lines_of(writers::pi_subckt({6e-15, 1e-300, 0}, "lumped", "lumped"))[2], "r1 near far 1e-300");
}

TEST(PiSubckt, BadValuesFail)
{
    for (const double bad : {not_a_number, infinity, -infinity, -1e-300}) {
        EXPECT_THROW(writers::pi_subckt({bad, 480, 5e-15}, "n", "t"), rc::Error) << bad;
        EXPECT_THROW(writers::pi_subckt({1e-15, bad, 5e-15}, "n", "t"), rc::Error) << bad;
        EXPECT_THROW(writers::pi_subckt({1e-15, 480, bad}, "n", "t"), rc::Error) << bad;
    }
    EXPECT_NO_THROW(writers::pi_subckt({0, 0, 0}, "n", "t"));
}

TEST(PlaybackSchedule, ShorterOfRampAndTimeConstant)
{
    // (500 + 1000) ohm times (100 + 50) fF is 225 ps, longer than the 75 ps ramp
    const auto slow = writers::playback_schedule(1000, 100e-15, 50e-15, {1, 75e-12, 500});
    EXPECT_NEAR(slow.step_seconds, 75e-15, 1e-12 * 75e-15);
    EXPECT_NEAR(slow.stop_seconds, 75e-12 + 2.25e-9, 1e-12 * 2.25e-9);

    // and shorter than a 900 ps ramp
    const auto fast = writers::playback_schedule(1000, 100e-15, 50e-15, {1, 900e-12, 500});
    EXPECT_NEAR(fast.step_seconds, 225e-15, 1e-12 * 225e-15);
    EXPECT_NEAR(fast.stop_seconds, 900e-12 + 2.25e-9, 1e-12 * 2.25e-9);
}

TEST(PlaybackSchedule, BadValuesFail)
{
    const rc::LinearDriver driver{1, 75e-12, 500};
    for (const double bad : {not_a_number, infinity, -1e-300}) {
        EXPECT_THROW(writers::playback_schedule(bad, 1e-15, 1e-15, driver), rc::Error) << bad;
        EXPECT_THROW(writers::playback_schedule(100, bad, 1e-15, driver), rc::Error) << bad;
        EXPECT_THROW(writers::playback_schedule(100, 1e-15, bad, driver), rc::Error) << bad;
    }
    EXPECT_THROW(writers::playback_schedule(100, 0, 0, driver), rc::Error);
    EXPECT_NO_THROW(writers::playback_schedule(0, 0, 1e-15, driver));
    EXPECT_THROW(writers::playback_schedule(100, 1e-15, 0, {1, 0, 500}), rc::Error);
    EXPECT_THROW(writers::playback_schedule(100, 1e-15, 0, {1, 75e-12, 0}), rc::Error);
}
