#include "app/cells.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>
#include <vector>

namespace app = bnc::app;
namespace kit = bnc::kit;
namespace liberty = bnc::liberty;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

struct Views {
    liberty::Library library = liberty::read_liberty_file(case_path("liberty_small.lib"));
    kit::Netlist netlist = kit::read_subcircuits(case_path("netlist_small.sp"));
};

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

}

TEST(Cells, EverySequentialCellWithoutFailures)
{
    const Views views;
    const auto listing = app::list_cells(views.library, views.netlist, {});
    std::vector<std::string> names;
    for (const auto& entry : listing.entries)
        names.push_back(entry.cell->name);
    EXPECT_EQ(names, (std::vector<std::string>{"dff", "dlatch", "dffn"}));
    EXPECT_TRUE(listing.failures.empty());

    EXPECT_TRUE(listing.entries[0].ports.agree());
    EXPECT_FALSE(listing.entries[1].ports.agree());
    EXPECT_EQ(listing.entries[2].subcircuit, nullptr);

    const auto text = app::cell_listing_text(listing, false);
    expect_contains(text, "cell dff\n  ff (IQ, IQN) clear \"!RN\", clocked_on \"CK\", next_state \"D\"\n");
    expect_contains(text, "  netlist: line 4, ports agree\n  port order: Q QN CK D RN VDD VSS\n");
    expect_contains(text, "  output Q function \"IQ\"\n    arc CK rising_edge non_unate\n"
                          "    arc RN clear positive_unate when \"!CK\"\n");
    expect_contains(text, "netlist: line 11, ports differ, not in the netlist: G, not in the Liberty: EN\n");
    expect_contains(text, "    arc D - positive_unate\n");
    expect_contains(text, "  netlist: no .subckt dffn\n");
    EXPECT_EQ(text.find("cell inv"), std::string::npos);
}

TEST(Cells, TablesShowTheirGrid)
{
    const Views views;
    const auto text = app::cell_listing_text(app::list_cells(views.library, views.netlist, {"dff"}), true);
    expect_contains(text, "      cell_rise (delay_3x3) index_1 input_net_transition: 0.1 0.2 0.4; "
                          "index_2 total_output_net_capacitance: 0.01 0.02 0.05\n");
    expect_contains(text, "      fall_transition (scalar)\n");
}

TEST(Cells, RequestedCellsMustBeInBothViewsWithAgreeingPorts)
{
    const Views views;
    EXPECT_TRUE(app::list_cells(views.library, views.netlist, {"dff"}).failures.empty());

    const auto listing = app::list_cells(views.library, views.netlist, {"nosuch", "inv", "dffn", "dlatch", "dff"});
    ASSERT_EQ(listing.failures.size(), 4u);
    expect_contains(listing.failures[0], "cell nosuch is not in");
    expect_contains(listing.failures[1], "cell inv has no ff or latch group");
    expect_contains(listing.failures[2], "cell dffn has no .subckt in");
    expect_contains(listing.failures[3], "the ports of .subckt dlatch");
    ASSERT_EQ(listing.entries.size(), 3u);
    EXPECT_EQ(listing.entries.back().cell->name, "dff");
}
