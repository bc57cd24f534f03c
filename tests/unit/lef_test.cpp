#include "kit/lef.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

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
        kit::read_lef(case_path(name));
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

TEST(KitLef, MacroSizesInFileOrder)
{
    const auto lef = kit::read_lef(case_path("lef_small.lef"));
    ASSERT_EQ(lef.macros.size(), 3u);
    EXPECT_EQ(lef.macros[0].name, "inv_1");
    EXPECT_EQ(lef.macros[0].line, 15);
    EXPECT_EQ(lef.macros[0].width_um, 1.44);
    EXPECT_EQ(lef.macros[0].height_um, 3.78);
    EXPECT_EQ(lef.macros[1].name, "dff_1");
    EXPECT_EQ(lef.macros[1].width_um, 13.92);
    EXPECT_EQ(lef.macros[2].name, "tall_2");
    EXPECT_EQ(lef.macros[2].width_um, 0.96);
    EXPECT_EQ(lef.macros[2].height_um, 7.56);
    EXPECT_EQ(lef.find("nosuch_1"), nullptr);
}

TEST(KitLef, AreaIsWidthTimesHeight)
{
    // the site's SIZE 0.48 BY 3.78 and the MACRO line among the property definitions are no macro
    const auto file = case_path("lef_small.lef");
    EXPECT_EQ(kit::macro_area_um2(file, "inv_1"), 1.44 * 3.78);
    EXPECT_EQ(kit::macro_area_um2(file, "dff_1"), 13.92 * 3.78);
    EXPECT_EQ(kit::macro_area_um2(file, "tall_2"), 0.96 * 7.56);
}

TEST(KitLef, MissingCellNamesTheFile)
{
    try {
        kit::macro_area_um2(case_path("lef_small.lef"), "nand2_1");
        ADD_FAILURE() << "a cell without a MACRO was given an area";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "nand2_1");
        expect_contains(error.what(), "lef_small.lef");
    }
}

TEST(KitLef, GarbledFilesNameTheLine)
{
    expect_contains(read_error("lef_no_size.lef"), "lef_no_size.lef:9: MACRO nand2_1 has no SIZE");
    expect_contains(read_error("lef_garbled_size.lef"), "lef_garbled_size.lef:6: garbled SIZE line of MACRO inv_1");
    expect_contains(read_error("lef_size_not_number.lef"), "lef_size_not_number.lef:6: the SIZE height '3.7x8'");
    expect_contains(read_error("lef_size_zero.lef"), "lef_size_zero.lef:6: the SIZE width '0' is not a positive");
    expect_contains(read_error("lef_size_twice.lef"), "lef_size_twice.lef:7: MACRO inv_1 gives SIZE twice");
    expect_contains(read_error("lef_macro_twice.lef"), "lef_macro_twice.lef:8: MACRO inv_1 is given twice");
    expect_contains(read_error("lef_no_end.lef"), "lef_no_end.lef:4: MACRO inv_1 has no END");
    expect_contains(read_error("lef_wrong_end.lef"), "lef_wrong_end.lef:7: END inv_2 does not close MACRO inv_1");
    expect_contains(read_error("no_such.lef"), "no_such.lef");
}

TEST(KitLef, KitPaths)
{
    EXPECT_THROW(kit::stdcell_lef_path("nokit"), kit::Error);
    EXPECT_THROW(kit::cell_area_um2("nokit", "sg13g2_dfrbp_1"), kit::Error);
}

TEST(KitLef, KitCellArea)
{
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";
    const std::string ihp(kit::default_kit);

    // MACRO sg13g2_dfrbp_1, line 1599 of the kit's sg13g2_stdcell.lef:
    //   SIZE 13.92 BY 3.78 ;
    EXPECT_EQ(kit::cell_area_um2(ihp, "sg13g2_dfrbp_1"), 13.92 * 3.78);
    EXPECT_THROW(kit::cell_area_um2(ihp, "sg13g2_nosuch_1"), kit::Error);
}

namespace {

std::string tech_error(const std::string& name)
{
    try {
        kit::read_tech_lef(case_path(name));
    } catch (const kit::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was read without an error";
    return {};
}

std::string width_error(const kit::TechLef& lef, const std::string& layer)
{
    try {
        kit::routing_width_um(lef, layer);
    } catch (const kit::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << layer << " was given a routing width";
    return {};
}

}

TEST(KitTechLef, LayersInFileOrder)
{
    // the property definitions, the via and the via rule name layers too, and the spacing table and
    // the cut rule have WIDTH words of their own
    const auto lef = kit::read_tech_lef(case_path("tech_lef_small.lef"));
    ASSERT_EQ(lef.layers.size(), 5u);
    EXPECT_EQ(lef.layers[0].name, "Poly");
    EXPECT_EQ(lef.layers[0].type, "MASTERSLICE");
    EXPECT_EQ(lef.layers[0].width_um, 0);
    EXPECT_EQ(lef.layers[1].name, "Contact");
    EXPECT_EQ(lef.layers[1].type, "CUT");
    EXPECT_EQ(lef.layers[1].width_um, 0.16);
    EXPECT_EQ(lef.layers[2].name, "MetalA");
    EXPECT_EQ(lef.layers[2].line, 26);
    EXPECT_EQ(lef.layers[2].width_um, 0.16);
    EXPECT_EQ(lef.layers[3].name, "MetalB");
    EXPECT_EQ(lef.layers[3].width_um, 1.64);
    EXPECT_EQ(lef.layers[4].name, "MetalC");
    EXPECT_EQ(lef.find("MetalD"), nullptr);
}

TEST(KitTechLef, RoutingWidth)
{
    const auto lef = kit::read_tech_lef(case_path("tech_lef_small.lef"));
    EXPECT_EQ(kit::routing_width_um(lef, "MetalA"), 0.16);
    EXPECT_EQ(kit::routing_width_um(lef, "MetalB"), 1.64);
    expect_contains(width_error(lef, "MetalC"), "tech_lef_small.lef:46 gives no WIDTH");
    expect_contains(width_error(lef, "Contact"), "LAYER Contact of");
    expect_contains(width_error(lef, "Contact"), "is not a ROUTING layer");
    expect_contains(width_error(lef, "MetalD"), "LAYER MetalD is not in");
    expect_contains(width_error(lef, "MetalD"), "tech_lef_small.lef");
}

TEST(KitTechLef, GarbledFilesNameTheLine)
{
    expect_contains(tech_error("tech_lef_width_twice.lef"), "tech_lef_width_twice.lef:5: LAYER MetalA gives WIDTH twice");
    expect_contains(tech_error("tech_lef_garbled_width.lef"),
                    "tech_lef_garbled_width.lef:4: garbled WIDTH line of LAYER MetalA");
    expect_contains(tech_error("tech_lef_width_zero.lef"),
                    "tech_lef_width_zero.lef:4: the WIDTH '0' of LAYER MetalA is not a positive number");
    expect_contains(tech_error("tech_lef_width_not_number.lef"), "tech_lef_width_not_number.lef:4: the WIDTH '0.1x6'");
    expect_contains(tech_error("tech_lef_layer_twice.lef"),
                    "tech_lef_layer_twice.lef:7: LAYER MetalA is given twice, first at line 2");
    expect_contains(tech_error("tech_lef_no_end.lef"), "tech_lef_no_end.lef:4: LAYER MetalA has no END");
    expect_contains(tech_error("tech_lef_wrong_end.lef"),
                    "tech_lef_wrong_end.lef:5: END MetalB does not close LAYER MetalA of line 2");
    expect_contains(tech_error("tech_lef_no_semicolon.lef"),
                    "tech_lef_no_semicolon.lef:4: the WIDTH statement has no semicolon");
    expect_contains(tech_error("tech_lef_type_twice.lef"), "tech_lef_type_twice.lef:4: LAYER MetalA gives TYPE twice");
    expect_contains(tech_error("no_such.lef"), "no_such.lef");
}

TEST(KitTechLef, KitRoutingWidths)
{
    EXPECT_THROW(kit::tech_lef_path("nokit"), kit::Error);
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";

    // LAYER TopMetal1 of the kit's sg13g2_tech.lef gives WIDTH 1.64 ; where the ITF's WMIN is 1.5
    const auto lef = kit::read_tech_lef(kit::tech_lef_path(std::string(kit::default_kit)));
    EXPECT_EQ(kit::routing_width_um(lef, "Metal1"), 0.16);
    EXPECT_EQ(kit::routing_width_um(lef, "Metal5"), 0.2);
    EXPECT_EQ(kit::routing_width_um(lef, "TopMetal1"), 1.64);
    EXPECT_EQ(kit::routing_width_um(lef, "TopMetal2"), 2);
    EXPECT_THROW(kit::routing_width_um(lef, "Via1"), kit::Error);
}
