#include "writers/spef.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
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

writers::SpefNet flop_net(const std::string& name, const rc::Ladder& ladder)
{
    writers::SpefNet net;
    net.name = name;
    net.driver = {"launch", "Q", "sg13g2_dfrbp_1", ""};
    net.receiver = {"capture", "D", "sg13g2_dfrbp_1", ""};
    net.ladder = ladder;
    return net;
}

double relative(double value, double expected)
{
    return std::abs(value - expected) / std::abs(expected);
}

void expect_refused(const std::vector<writers::SpefNet>& nets, const std::string& words)
{
    try {
        writers::spef("design1", nets);
        ADD_FAILURE() << "written although " << words;
    } catch (const rc::Error& error) {
        EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
}

void expect_garbled(const std::string& text, const std::string& words)
{
    try {
        writers::read_spef_text(text, "case.spef");
        ADD_FAILURE() << "read although " << words;
    } catch (const rc::Error& error) {
        EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
}

// 1.5 mm of minimum-width Metal1 at typ, with values that do not divide evenly
const rc::Ladder long_wire{1019.7315234, 1.2072615e-13, 2.5e-15, 16};

}

TEST(Spef, HeaderLinesExactly)
{
    const auto file = writers::read_spef_text(writers::spef("net01", {flop_net("net01", long_wire)}), "net01.spef");
    const std::vector<std::string> expected{
        "*SPEF \"IEEE 1481-1998\"",
        "*DESIGN \"net01\"",
        "*DATE \"not recorded\"",
        "*VENDOR \"BlockNetCap\"",
        "*PROGRAM \"blocknetcap\"",
        "*VERSION \"0.1\"",
        "*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"",
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    };
    EXPECT_EQ(file.header, expected);
}

TEST(Spef, ReadBackGivesTheLadder)
{
    for (const int sections : {1, 2, 16, 37}) {
        rc::Ladder ladder = long_wire;
        ladder.sections = sections;
        const auto file = writers::read_spef_text(writers::spef("net01", {flop_net("net01", ladder)}), "net01.spef");
        ASSERT_EQ(file.nets.size(), 1u);
        const auto& net = file.nets.front();
        EXPECT_EQ(net.name, "net01");
        EXPECT_LE(relative(net.total_f, ladder.c_f), 1e-12) << sections;
        EXPECT_LE(relative(net.ground_f, ladder.c_f), 1e-12) << sections;
        EXPECT_LE(relative(net.resistance_ohm, ladder.r_ohm), 1e-12) << sections;
        EXPECT_EQ(net.nodes, sections + 1);
        EXPECT_EQ(net.ground_entries, sections + 1);
        EXPECT_EQ(net.resistors, sections);
        EXPECT_EQ(net.coupling_entries, 0);
        const std::vector<std::string> connections{"*I launch:Q O *D sg13g2_dfrbp_1",
                                                   "*I capture:D I *D sg13g2_dfrbp_1"};
        EXPECT_EQ(net.connections, connections);
        EXPECT_TRUE(file.ports.empty());
    }
}

TEST(Spef, TwoSectionsText)
{
    const auto lines = lines_of(writers::spef("net01", {flop_net("net01", {100, 4e-15, 1e-15, 2})}));
    const std::vector<std::string> body(lines.begin() + 14, lines.end());
    const std::vector<std::string> expected{
        "",
        "*NAME_MAP",
        "",
        "*1 net01",
        "*2 launch",
        "*3 capture",
        "",
        "*D_NET *1 4",
        "",
        "*CONN",
        "*I *2:Q O *D sg13g2_dfrbp_1",
        "*I *3:D I *D sg13g2_dfrbp_1",
        "",
        "*CAP",
        "1 *2:Q 1",
        "2 *1:1 2",
        "3 *3:D 1",
        "",
        "*RES",
        "1 *2:Q *1:1 50",
        "2 *1:1 *3:D 50",
        "*END",
    };
    EXPECT_EQ(body, expected);
}

TEST(Spef, PortsAtBothEnds)
{
    writers::SpefNet net = flop_net("wire1", {10, 2e-15, 0, 4});
    net.driver = {"", "", "", "a"};
    net.receiver = {"", "", "", "y"};
    const auto file = writers::read_spef_text(writers::spef("top", {net}), "top.spef");
    const std::vector<std::string> ports{"a I", "y O"};
    EXPECT_EQ(file.ports, ports);
    const std::vector<std::string> connections{"*P a I", "*P y O"};
    EXPECT_EQ(file.nets.front().connections, connections);
    EXPECT_EQ(file.nets.front().nodes, 5);
}

TEST(Spef, OpenFarEnd)
{
    writers::SpefNet net = flop_net("net01", {10, 2e-15, 0, 4});
    net.receiver = {};
    const auto file = writers::read_spef_text(writers::spef("net01", {net}), "net01.spef");
    EXPECT_EQ(file.nets.front().nodes, 5);
    EXPECT_EQ(file.nets.front().connections.size(), 1u);
}

TEST(Spef, CouplingInBothNets)
{
    const rc::Ladder ladder{200, 3e-14, 1e-15, 4};
    writers::SpefNet first = flop_net("net01", ladder);
    writers::SpefNet second = flop_net("net02", {150, 2e-14, 1e-15, 4});
    second.driver.instance = "launch2";
    second.receiver.instance = "capture2";
    // 2 fF over four sections: 0.25 fF at the ends and 0.5 fF inside
    first.coupling = {{"net02", 2e-15}};
    const std::string text = writers::spef("pair", {first, second});
    const auto file = writers::read_spef_text(text, "pair.spef");
    ASSERT_EQ(file.nets.size(), 2u);
    for (const auto& net : file.nets) {
        EXPECT_EQ(net.coupling_entries, 5) << net.name;
        EXPECT_LE(relative(net.coupling_f, 2e-15), 1e-12) << net.name;
        EXPECT_LE(relative(net.total_f, net.ground_f + net.coupling_f), 1e-12) << net.name;
        EXPECT_EQ(net.nodes, 5) << net.name;
    }
    EXPECT_LE(relative(file.nets[0].ground_f, 3e-14), 1e-12);
    EXPECT_LE(relative(file.nets[1].ground_f, 2e-14), 1e-12);

    // the entry of each side names the same two nodes
    const auto lines = lines_of(text);
    EXPECT_NE(std::find(lines.begin(), lines.end(), "6 *3:Q *5:Q 0.25"), lines.end());
    EXPECT_NE(std::find(lines.begin(), lines.end(), "6 *5:Q *3:Q 0.25"), lines.end());
    EXPECT_NE(std::find(lines.begin(), lines.end(), "7 *1:1 *2:1 0.5"), lines.end());
    EXPECT_NE(std::find(lines.begin(), lines.end(), "7 *2:1 *1:1 0.5"), lines.end());
}

TEST(Spef, RefusedNets)
{
    auto with = [](const rc::Ladder& ladder) { return std::vector<writers::SpefNet>{flop_net("net01", ladder)}; };
    expect_refused(with({not_a_number, 1e-15, 0, 4}), "net01: the resistance");
    expect_refused(with({10, not_a_number, 0, 4}), "net01: the capacitance");
    expect_refused(with({10, infinity, 0, 4}), "net01: the capacitance");
    expect_refused(with({-1, 1e-15, 0, 4}), "net01: the resistance");
    expect_refused(with({10, -1e-15, 0, 4}), "net01: the capacitance");
    expect_refused(with({10, 1e-15, 0, 0}), "net01: a ladder needs at least one section");

    writers::SpefNet no_driver = flop_net("net01", long_wire);
    no_driver.driver = {};
    expect_refused({no_driver}, "net01: the net has no driver");

    writers::SpefNet no_cell = flop_net("net01", long_wire);
    no_cell.driver.cell.clear();
    expect_refused({no_cell}, "net01: the driver needs an instance");

    writers::SpefNet both = flop_net("net01", long_wire);
    both.receiver.port = "y";
    expect_refused({both}, "net01: the receiver is a port and an instance pin");

    expect_refused({flop_net("net01", long_wire), flop_net("net01", long_wire)}, "net01: the name is given twice");

    for (const std::string name : {"net/1", "net:1", "net[1]", "net 1", "1net", "net\\1", "net\"1", ""})
        expect_refused({flop_net(name, long_wire)}, "net " + name + ": the name '" + name + "'");

    writers::SpefNet bad_instance = flop_net("net01", long_wire);
    bad_instance.receiver.instance = "cap/ture";
    expect_refused({bad_instance}, "net01: the receiver instance 'cap/ture'");

    EXPECT_THROW(writers::spef("my design", {flop_net("net01", long_wire)}), rc::Error);
    EXPECT_THROW(writers::spef("design1", {}), rc::Error);
}

TEST(Spef, RefusedCoupling)
{
    writers::SpefNet first = flop_net("net01", {10, 1e-15, 0, 4});
    writers::SpefNet second = flop_net("net02", {10, 1e-15, 0, 4});
    second.driver.instance = "launch2";
    second.receiver.instance = "capture2";

    first.coupling = {{"net03", 1e-16}};
    expect_refused({first, second}, "net01: the coupled net net03 is not in");
    first.coupling = {{"net01", 1e-16}};
    expect_refused({first, second}, "net01: a net cannot couple to itself");
    first.coupling = {{"net02", -1e-16}};
    expect_refused({first, second}, "net01: the coupling to net02 must be finite");
    first.coupling = {{"net02", not_a_number}};
    expect_refused({first, second}, "net01: the coupling to net02 must be finite");
    first.coupling = {{"net02", 1e-16}};
    second.coupling = {{"net01", 1e-16}};
    expect_refused({first, second}, "net02: the coupling to net01 is given twice");
    second.coupling.clear();
    second.ladder.sections = 5;
    expect_refused({first, second}, "net01: the coupled net net02 has 5 sections");
}

TEST(Spef, InstanceOfTwoCellsAndPortTwice)
{
    writers::SpefNet first = flop_net("net01", long_wire);
    writers::SpefNet second = flop_net("net02", long_wire);
    second.driver.cell = "sg13g2_dlhq_1";
    expect_refused({first, second}, "net02: the instance launch is of cell sg13g2_dfrbp_1 and of sg13g2_dlhq_1");

    first.receiver = {"", "", "", "y"};
    second = flop_net("net02", long_wire);
    second.receiver = {"", "", "", "y"};
    expect_refused({first, second}, "net02: the port y is reached twice");
}

TEST(SpefRead, GarbledLines)
{
    const std::string good = writers::spef("net01", {flop_net("net01", {100, 4e-15, 1e-15, 2})});
    const auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        const auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return text.replace(at, from.size(), to);
    };
    expect_garbled(replaced("1 *2:Q 1\n", "1 *2:Q one\n"), "case.spef:29: 'one' is not a finite number");
    expect_garbled(replaced("1 *2:Q 1\n", "1 *2:Q nan\n"), "case.spef:29: 'nan' is not a finite number");
    expect_garbled(replaced("1 *2:Q 1\n", "1 *2:Q\n"), "case.spef:29: a capacitance is");
    expect_garbled(replaced("1 *2:Q *1:1 50", "1 *2:Q *1:1"), "case.spef:34: a resistance is");
    expect_garbled(replaced("1 *2:Q *1:1 50", "1 *9:Q *1:1 50"), "case.spef:34: *9 is not in the name map");
    expect_garbled(replaced("*END\n", ""), "case.spef: *D_NET net01 has no *END");
    expect_garbled(replaced("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "case.spef:12: unknown unit");
    expect_garbled(replaced("*3 capture", "*3"), "case.spef:20: a name map entry");
    expect_garbled(replaced("*I *3:D I *D sg13g2_dfrbp_1", "*I *3:D I"), "case.spef:26: a connection is");
    expect_garbled(replaced("*D_NET *1 4", "*D_NET *1"), "case.spef:22: *D_NET needs");
    expect_garbled(good + "1 *1:1 2\n", "case.spef:37: '1 *1:1 2' is not understood");
    expect_garbled("", "case.spef: no *D_NET");
    EXPECT_THROW(writers::read_spef("tests/cases/no_such.spef"), rc::Error);
}

TEST(SpefRead, UnitsScaleTheValues)
{
    std::string text = writers::spef("net01", {flop_net("net01", {100, 4e-15, 1e-15, 2})});
    text.replace(text.find("*C_UNIT 1 FF"), 12, "*C_UNIT 1 PF");
    text.replace(text.find("*R_UNIT 1 OHM"), 13, "*R_UNIT 1 KOHM");
    const auto file = writers::read_spef_text(text, "case.spef");
    EXPECT_LE(relative(file.nets.front().ground_f, 4e-12), 1e-12);
    EXPECT_LE(relative(file.nets.front().resistance_ohm, 1e5), 1e-12);
}
