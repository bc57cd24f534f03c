#include "kit/netlist.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>
#include <vector>

namespace kit = bnc::kit;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

std::string read_error(const std::string& name)
{
    try {
        kit::read_subcircuits(case_path(name));
    } catch (const kit::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was read without an error";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

}

TEST(KitNetlist, ContinuedPortsInOrder)
{
    const auto netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
    ASSERT_EQ(netlist.subcircuits.size(), 3u);
    const auto* dff = netlist.find("dff");
    ASSERT_NE(dff, nullptr);
    EXPECT_EQ(dff->ports, (std::vector<std::string>{"Q", "QN", "CK", "D", "RN", "VDD", "VSS"}));
    EXPECT_EQ(dff->line, 4);
    EXPECT_TRUE(kit::compare_ports(*dff, {"Q", "QN", "D", "CK", "RN", "VDD", "VSS"}).agree());
}

TEST(KitNetlist, CellMissing)
{
    const auto netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
    EXPECT_EQ(netlist.find("dffn"), nullptr);
}

TEST(KitNetlist, NamesAndPortsIgnoreCase)
{
    const auto netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
    const auto* latch = netlist.find("DLATCH");
    ASSERT_NE(latch, nullptr);
    EXPECT_EQ(latch->name, "dlatch");
    EXPECT_TRUE(kit::compare_ports(*latch, {"q", "d", "en", "vdd", "vss"}).agree());
}

TEST(KitNetlist, PortMismatchInBothDirections)
{
    const auto netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
    const auto comparison = kit::compare_ports(*netlist.find("dlatch"), {"Q", "D", "G", "VDD", "VSS"});
    EXPECT_FALSE(comparison.agree());
    EXPECT_EQ(comparison.missing, (std::vector<std::string>{"G"}));
    EXPECT_EQ(comparison.extra, (std::vector<std::string>{"EN"}));

    // one port short on either side
    const auto* dff = netlist.find("dff");
    EXPECT_EQ(kit::compare_ports(*dff, {"Q", "QN", "CK", "D", "VDD", "VSS"}).extra, (std::vector<std::string>{"RN"}));
    EXPECT_EQ(kit::compare_ports(*dff, {"Q", "QN", "CK", "D", "RN", "SN", "VDD", "VSS"}).missing,
              (std::vector<std::string>{"SN"}));
}

TEST(KitNetlist, ParametersAreNotPorts)
{
    const auto netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
    EXPECT_EQ(netlist.find("inv")->ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
}

TEST(KitNetlist, GarbledFilesNameTheLine)
{
    expect_contains(read_error("netlist_subckt_twice.sp"), "netlist_subckt_twice.sp:4: subcircuit INV is defined twice");
    expect_contains(read_error("netlist_no_name.sp"), "netlist_no_name.sp:2: .subckt without a name");
    expect_contains(read_error("netlist_port_twice.sp"), "netlist_port_twice.sp:2: subcircuit inv lists port a twice");
    expect_contains(read_error("netlist_leading_continuation.sp"), "netlist_leading_continuation.sp:2: continuation");
    expect_contains(read_error("netlist_empty.sp"), "netlist_empty.sp: no .subckt line");
    expect_contains(read_error("no_such.sp"), "no_such.sp");
}

TEST(KitNetlist, KitPaths)
{
    EXPECT_THROW(kit::stdcell_netlist_path("nokit"), kit::Error);
    EXPECT_THROW(kit::stdcell_liberty_path("nokit", std::string(kit::default_corner)), kit::Error);
    try {
        kit::stdcell_liberty_path(std::string(kit::default_kit), "typ_9p99V_25C");
        ADD_FAILURE() << "an unknown corner was accepted";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "typ_9p99V_25C");
        expect_contains(error.what(), "slow_1p08V_125C");
    }
}

TEST(KitNetlist, KitCell)
{
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";
    const auto netlist = kit::read_subcircuits(kit::stdcell_netlist_path(std::string(kit::default_kit)));
    const auto* cell = netlist.find("sg13g2_dfrbp_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->ports, (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
}

TEST(KitNetlist, PortsOfOneCellInTheirOrder)
{
    const auto netlist = kit::stdcell_netlist_path(std::string(kit::default_kit));
    EXPECT_EQ(kit::subcircuit_ports(netlist, "sg13g2_dfrbp_1"),
              (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
    EXPECT_EQ(kit::subcircuit_ports(netlist, "sg13g2_dlhq_1"), (std::vector<std::string>{"Q", "D", "GATE", "VDD", "VSS"}));
    EXPECT_THROW(kit::subcircuit_ports(netlist, "sg13g2_nosuch_1"), kit::Error);
}

TEST(KitNetlist, SubcircuitTextAsTheFileGivesIt)
{
    EXPECT_EQ(kit::subcircuit_text(case_path("netlist_small.sp"), "DLATCH"),
              ".SUBCKT dlatch Q D EN VDD VSS\nXN0 Q D VSS VSS nmos_model w=1u l=0.13u\n.ENDS\n");
    EXPECT_EQ(kit::subcircuit_text(case_path("netlist_small.sp"), "dff"),
              ".subckt dff Q QN CK D\n* the supplies follow\n+ RN VDD VSS\nXN0 Q D VSS VSS nmos_model w=1u l=0.13u\n.ends\n");
    EXPECT_THROW(kit::subcircuit_text(case_path("netlist_small.sp"), "dffn"), kit::Error);
    try {
        kit::subcircuit_text(case_path("netlist_no_ends.sp"), "open");
        ADD_FAILURE() << "a subcircuit without .ends was read";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "netlist_no_ends.sp:4");
        expect_contains(error.what(), "no .ends");
    }
}
