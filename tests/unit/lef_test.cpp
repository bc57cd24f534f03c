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
