#include "kit/netlist.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace kit = bnc::kit;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

std::string ports_error(const std::string& file, const std::string& cell)
{
    try {
        kit::subcircuit_ports(case_path(file), cell);
    } catch (const kit::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no kit::Error for " << cell;
    return {};
}

using Ports = std::vector<std::string>;

}

TEST(KitNetlist, PortsInTheOrderOfTheSubcircuitLine)
{
    EXPECT_EQ(kit::subcircuit_ports(case_path("kit_netlist_small.spice"), "cell_a"),
              (Ports{"Q", "D", "CLK", "VDD", "VSS"}));
}

TEST(KitNetlist, ContinuationLinesAndParameters)
{
    EXPECT_EQ(kit::subcircuit_ports(case_path("kit_netlist_small.spice"), "cell_b"),
              (Ports{"Q", "D", "GATE", "VDD", "VSS"}));
}

TEST(KitNetlist, MissingTwiceOrEmptyCellsFail)
{
    EXPECT_NE(ports_error("kit_netlist_small.spice", "cell_twice").find("defined a second time (first at line 12)"),
              std::string::npos);
    EXPECT_NE(ports_error("kit_netlist_small.spice", "cell_empty").find("has no ports"), std::string::npos);
    EXPECT_NE(ports_error("kit_netlist_small.spice", "cell_c").find("the cell cell_c has no .subckt"), std::string::npos);
    EXPECT_NE(ports_error("kit_netlist_absent.spice", "cell_a").find("cannot read"), std::string::npos);
}

TEST(KitNetlist, KitSequentialCells)
{
    const auto netlist = kit::cell_netlist_path(std::string(kit::default_kit));
    EXPECT_EQ(kit::subcircuit_ports(netlist, "sg13g2_dfrbp_1"), (Ports{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
    EXPECT_EQ(kit::subcircuit_ports(netlist, "sg13g2_dlhq_1"), (Ports{"Q", "D", "GATE", "VDD", "VSS"}));
}

TEST(KitNetlist, UnknownKitFails)
{
    try {
        kit::cell_netlist_path("nokit");
        ADD_FAILURE() << "no kit::Error for nokit";
    } catch (const kit::Error& error) {
        EXPECT_NE(std::string(error.what()).find("unknown kit 'nokit'"), std::string::npos);
    }
}
