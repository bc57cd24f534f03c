#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <string>
#include <vector>

#include "app/stack_bench.hpp"
#include "app/stack_report.hpp"
#include "geometry/capacitance.hpp"
#include "geometry/section.hpp"
#include "geometry/stack_reduction.hpp"
#include "kit/itf.hpp"
#include "kit/magic.hpp"

using namespace bnc;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double eps0 = geometry::vacuum_permittivity_af_per_um;

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

kit::Stack kit_stack()
{
    if (std::getenv("PDK_ROOT") == nullptr)
        throw std::runtime_error("PDK_ROOT is not set, so the installed kit cannot be read");
    return kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
}

std::filesystem::path write_temporary(const std::string& name, const std::string& text)
{
    const std::filesystem::path path = std::filesystem::path(testing::TempDir()) / name;
    std::ofstream(path, std::ios::binary) << text;
    return path;
}

// a trace held by the band ox of the given thickness, over a substrate 1 um thick; the
// layers above ox follow from `above`, listed top down
kit::Stack band_stack(const std::string& name, const std::string& above, const std::string& band_thickness,
                      const std::string& substrate_permittivity = "2.0")
{
    const std::string text = "TECHNOLOGY = test\n" + above + "DIELECTRIC ox {THICKNESS=" + band_thickness
                             + " ER=4.0}\n"
                               "CONDUCTOR M {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n"
                               "DIELECTRIC sub {THICKNESS=1.0 ER=" + substrate_permittivity + "}\n";
    return kit::read_itf(write_temporary(name, text));
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

template <typename Failure, typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const Failure& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

// Trench, fox and nitride in series, the layers under the band of Metal1 to Metal5
const double under_band = 0.40 / 8.85 + 0.40 / 3.95 + 0.04 / 6.5;

}

// reduction on the kit

TEST(StackReduction, KitMetal1ToMetal5KeepTheOxideUpToTheAir)
{
    const auto stack = kit_stack();
    for (const std::string layer : {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}) {
        SCOPED_TRACE(layer);
        const auto medium = geometry::reduced_medium(stack, {layer});
        ASSERT_EQ(medium.size(), 3u);
        EXPECT_EQ(medium[0].bottom_um, 0.0);
        EXPECT_NEAR(medium[0].top_um, 0.40 + 0.40 + 0.04, 1e-12);
        EXPECT_NEAR(medium[0].relative_permittivity, 0.84 / under_band, 1e-12);
        EXPECT_NEAR(medium[0].relative_permittivity, 5.50, 0.005);
        // the oxide runs on over the 0.4 um nitride cap to the air
        EXPECT_EQ(medium[1].bottom_um, medium[0].top_um);
        EXPECT_NEAR(medium[1].top_um, 0.84 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8 + 1.5 + 1.5 + 0.4, 1e-9);
        EXPECT_EQ(medium[1].relative_permittivity, 4.1);
        EXPECT_EQ(medium[2].bottom_um, medium[1].top_um);
        EXPECT_EQ(medium[2].top_um, infinity);
        EXPECT_EQ(medium[2].relative_permittivity, 1.0);
    }
}

TEST(StackReduction, KitTopMetalsKeepNitrideCapAndAir)
{
    const auto stack = kit_stack();
    // oxide from the top of the nitride at 0.84 um to the top of oxTopMetal2
    const double oxide_top = 0.84 + 0.64 + 0.92 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8 + 1.5 + 1.5;
    const double bottom = oxide_top / (under_band + (oxide_top - 0.84) / 4.1);
    for (const std::string layer : {"TopMetal1", "TopMetal2"}) {
        SCOPED_TRACE(layer);
        const auto medium = geometry::reduced_medium(stack, {layer});
        ASSERT_EQ(medium.size(), 3u);
        EXPECT_NEAR(medium[0].top_um, 14.63, 1e-12);
        EXPECT_NEAR(medium[0].relative_permittivity, bottom, 1e-12);
        EXPECT_NEAR(medium[0].relative_permittivity, 4.16, 0.005);
        EXPECT_EQ(medium[1].bottom_um, medium[0].top_um);
        EXPECT_NEAR(medium[1].top_um, 14.63 + 0.4, 1e-12);
        EXPECT_EQ(medium[1].relative_permittivity, 6.6);
        EXPECT_EQ(medium[2].bottom_um, medium[1].top_um);
        EXPECT_EQ(medium[2].top_um, infinity);
        EXPECT_EQ(medium[2].relative_permittivity, 1.0);
    }
}

TEST(StackReduction, KitLayersMergedIntoEachRegion)
{
    const auto stack = kit_stack();
    const auto metal1 = geometry::reduce_stack(stack, {"Metal1"});
    ASSERT_EQ(metal1.size(), 3u);
    EXPECT_EQ(metal1[0].layers, (std::vector<std::string>{"Trench", "fox", "nitride"}));
    EXPECT_EQ(metal1[1].layers.front(), "dummyOx");
    EXPECT_EQ(metal1[1].layers.back(), "nitTop");
    EXPECT_EQ(metal1[2].layers, std::vector<std::string>{"air"});

    const auto top = geometry::reduce_stack(stack, {"TopMetal2"});
    ASSERT_EQ(top.size(), 3u);
    EXPECT_EQ(top[0].layers.size(), 12u);
    EXPECT_EQ(top[1].layers, std::vector<std::string>{"nitTop"});
    EXPECT_EQ(top[2].layers, std::vector<std::string>{"air"});
}

TEST(StackReduction, KitLayersOfOneBandShareOneMedium)
{
    // the highest trace decides, in either order
    const auto stack = kit_stack();
    const auto forward = geometry::reduced_medium(stack, {"TopMetal1", "TopMetal2"});
    const auto backward = geometry::reduced_medium(stack, {"TopMetal2", "TopMetal1"});
    ASSERT_EQ(forward.size(), 3u);
    ASSERT_EQ(backward.size(), 3u);
    for (std::size_t i = 0; i < 3; ++i)
        EXPECT_EQ(forward[i].relative_permittivity, backward[i].relative_permittivity);
    EXPECT_EQ(geometry::reduced_medium(stack, {"Metal1", "Metal5"}).size(), 3u);
}

TEST(StackReduction, KitFullMediumKeepsEveryLayer)
{
    const auto stack = kit_stack();
    const auto full = geometry::full_stack(stack);
    const std::vector<std::string> names = {"Trench", "fox", "nitride", "dummyOx", "ox1", "ox2", "ox3",
                                            "ox4", "ox5", "oxTopMetal1", "oxTopMetal2", "oxTopMetal2", "nitTop", "air"};
    ASSERT_EQ(full.size(), names.size());
    double height = 0;
    for (std::size_t i = 0; i < full.size(); ++i) {
        EXPECT_EQ(full[i].layers, std::vector<std::string>{names[i]});
        EXPECT_EQ(full[i].region.bottom_um, height);
        height = full[i].region.top_um;
    }
    EXPECT_EQ(full.back().region.top_um, infinity);
    EXPECT_EQ(full.back().region.relative_permittivity, 1.0);
    EXPECT_NEAR(full[10].region.top_um, 11.63 + 1.5, 1e-12);
    EXPECT_NEAR(full[11].region.top_um, 11.63 + 3.0, 1e-12);
    EXPECT_EQ(full[2].region.relative_permittivity, 6.5);
    EXPECT_EQ(geometry::full_medium(stack).size(), names.size());
}

// the rule on small stacks

TEST(StackReduction, SeriesRuleKeepsParallelPlateCapacitance)
{
    kit::Layer low;
    low.bottom_um = 0;
    low.top_um = 1.0;
    low.relative_permittivity = 2.0;
    kit::Layer high;
    high.bottom_um = 1.0;
    high.top_um = 4.0;
    high.relative_permittivity = 6.0;
    // 4 / (1/2 + 3/6)
    EXPECT_NEAR(geometry::series_permittivity({&low, &high}), 4.0, 1e-12);
    EXPECT_NEAR(geometry::series_permittivity({&high, &low}), 4.0, 1e-12);
    EXPECT_EQ(geometry::series_permittivity({&high}), 6.0);
}

TEST(StackReduction, BandTopJustPastTheTraceHeight)
{
    // the trace runs from 1.0 to 1.5 um, so the band's top must lie more than 1.0 um above 1.5 um
    const std::string above = "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\nDIELECTRIC nit {THICKNESS=0.2 ER=7.0}\n";

    const auto far = geometry::reduced_medium(band_stack("band_far.itf", above, "1.501"), {"M"});
    ASSERT_EQ(far.size(), 3u);
    EXPECT_EQ(far[0].top_um, 1.0);
    EXPECT_EQ(far[0].relative_permittivity, 2.0);
    EXPECT_EQ(far[1].relative_permittivity, 4.0);
    EXPECT_NEAR(far[1].top_um, 1.0 + 1.501 + 0.2, 1e-12);
    EXPECT_EQ(far[2].relative_permittivity, 1.0);
    EXPECT_EQ(far[2].top_um, infinity);

    // a substrate of 3.87 keeps the merged area capacitance under the trace within 2%
    for (const std::string thickness : {"1.5", "1.499"}) {
        SCOPED_TRACE(thickness);
        const auto near = geometry::reduced_medium(band_stack("band_near.itf", above, thickness, "3.87"), {"M"});
        ASSERT_EQ(near.size(), 3u);
        const double top = 1.0 + std::stod(thickness);
        EXPECT_NEAR(near[0].top_um, top, 1e-12);
        EXPECT_NEAR(near[0].relative_permittivity, top / (1.0 / 3.87 + (top - 1.0) / 4.0), 1e-12);
        EXPECT_EQ(near[1].relative_permittivity, 7.0);
        EXPECT_NEAR(near[1].top_um, top + 0.2, 1e-12);
        EXPECT_EQ(near[2].relative_permittivity, 1.0);
        EXPECT_EQ(near[2].top_um, infinity);
    }
}

TEST(StackReduction, NearCaseAreaCapacitanceJustPastTwoPercent)
{
    // merging 1.0 um of eps 3.868 with 1.5 um of eps 4.0 raises eps / 1 um under the trace by 2.02%
    const std::string above = "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\nDIELECTRIC nit {THICKNESS=0.2 ER=7.0}\n";
    const double merged = 2.5 / (1.0 / 3.868 + 1.5 / 4.0);
    EXPECT_NEAR(merged / 3.868 - 1.0, 0.0202, 1e-4);
    const auto past = band_stack("band_near_past.itf", above, "1.5", "3.868");
    const std::string message = error_of<geometry::Error>([&] { geometry::reduced_medium(past, {"M"}); });
    expect_contains(message, "changes the area capacitance under the lowest trace by 2.0");

    // the kit: TopMetal1 alone moves it by 1.7%, Metal1 beside TopMetal2 by 13%
    const auto stack = kit_stack();
    EXPECT_EQ(geometry::reduced_medium(stack, {"TopMetal1"}).size(), 3u);
    const std::string mixed = error_of<geometry::Error>([&] { geometry::reduced_medium(stack, {"Metal1", "TopMetal2"}); });
    expect_contains(mixed, "area capacitance under the lowest trace by -13.");
}

TEST(StackReduction, FarCaseCapJustPastAQuarterOfItsDistance)
{
    // the trace tops out at 1.5 um and the band at 3.0 um, so a cap up to 0.375 um is taken over
    const auto inside = band_stack("band_cap_inside.itf",
                                   "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\nDIELECTRIC cap {THICKNESS=0.375 ER=7.5}\n",
                                   "2.0");
    const auto medium = geometry::reduced_medium(inside, {"M"});
    ASSERT_EQ(medium.size(), 3u);
    EXPECT_EQ(medium[1].relative_permittivity, 4.0);
    EXPECT_NEAR(medium[1].top_um, 3.375, 1e-12);

    const auto past = band_stack("band_cap_past.itf",
                                 "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\nDIELECTRIC cap {THICKNESS=0.376 ER=7.5}\n",
                                 "2.0");
    const std::string message = error_of<geometry::Error>([&] { geometry::reduced_medium(past, {"M"}); });
    expect_contains(message, "more than a quarter of their distance above the traces");
}

TEST(StackReduction, MiddleRegionNeedsExactlyOneLayerAbove)
{
    const auto none = band_stack("band_none_above.itf", "DIELECTRIC nit {THICKNESS=0.2 ER=7.0}\n", "1.0");
    const std::string first = error_of<geometry::Error>([&] { geometry::reduced_medium(none, {"M"}); });
    expect_contains(first, "band_none_above.itf");
    expect_contains(first, "nit would be the middle region, but no layer lies above it");

    const auto two = band_stack("band_two_above.itf",
                                "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\nDIELECTRIC cap {THICKNESS=1.0 ER=3.0}\n"
                                "DIELECTRIC nit {THICKNESS=0.2 ER=7.0}\n",
                                "1.0");
    const std::string second = error_of<geometry::Error>([&] { geometry::reduced_medium(two, {"M"}); });
    expect_contains(second, "band_two_above.itf");
    expect_contains(second, "2 layers lie above it (cap, air)");
}

TEST(StackReduction, BandAtTheTopOfTheStackIsTheHalfSpace)
{
    const auto stack = band_stack("band_on_top.itf", "", "0.6");
    const auto medium = geometry::reduced_medium(stack, {"M"});
    ASSERT_EQ(medium.size(), 2u);
    EXPECT_EQ(medium[1].relative_permittivity, 4.0);
    EXPECT_EQ(medium[1].top_um, infinity);
}

TEST(StackReduction, LayersInDifferentBandsRejectedInBothOrders)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    // MetalA is held by oxB and MetalB by oxTop, both 4.0, so they share a band
    EXPECT_NO_THROW(geometry::reduced_medium(stack, {"MetalA"}));

    const auto path = write_temporary("two_bands.itf", "TECHNOLOGY = test\n"
                                                       "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\n"
                                                       "DIELECTRIC upper {THICKNESS=2.0 ER=3.0}\n"
                                                       "CONDUCTOR B {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n"
                                                       "DIELECTRIC lower {THICKNESS=2.0 ER=4.0}\n"
                                                       "CONDUCTOR A {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n"
                                                       "DIELECTRIC sub {THICKNESS=1.0 ER=2.0}\n");
    const auto two = kit::read_itf(path);
    expect_contains(error_of<geometry::Error>([&] { geometry::reduced_medium(two, {"A", "B"}); }),
                    "layers A and B lie in different bands of equal permittivity (lower and upper)");
    expect_contains(error_of<geometry::Error>([&] { geometry::reduced_medium(two, {"B", "A"}); }),
                    "layers B and A lie in different bands of equal permittivity (upper and lower)");
}

TEST(StackReduction, RejectsUnknownLayersAndGaps)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    expect_contains(error_of<geometry::Error>([&] { geometry::reduced_medium(stack, {}); }), "no trace layer");
    expect_contains(error_of<geometry::Error>([&] { geometry::reduced_medium(stack, {"Metal9"}); }),
                    "layer 'Metal9' is not in the stack");
    expect_contains(error_of<geometry::Error>([&] { geometry::reduced_medium(stack, {"Poly"}); }),
                    "layer 'Poly' is not a routing metal");

    kit::Stack gap = stack;
    gap.layers.front().bottom_um += 0.1;
    expect_contains(error_of<geometry::Error>([&] { geometry::full_medium(gap); }),
                    "dielectric cap starts at 4.25 um, not at the top of the layer below (4.15 um)");
}

// cross-section files

TEST(StackSections, ReadsReducedFullListedMediaAndWallAngle)
{
    const auto stack = kit_stack();
    const auto sections = geometry::read_sections(case_path("stack_medium_good.toml"), stack);
    ASSERT_EQ(sections.size(), 3u);

    EXPECT_EQ(sections[0].medium.size(), 3u);
    EXPECT_EQ(sections[0].medium[1].relative_permittivity, 6.6);
    EXPECT_EQ(sections[1].medium.size(), 14u);

    const auto& listed = sections[2];
    ASSERT_EQ(listed.medium.size(), 3u);
    EXPECT_EQ(listed.medium[0].top_um, 1.07);
    EXPECT_EQ(listed.medium[0].relative_permittivity, 4.0);
    EXPECT_EQ(listed.medium[1].bottom_um, 1.07);
    EXPECT_EQ(listed.medium[1].top_um, 2.4);
    EXPECT_EQ(listed.medium[1].relative_permittivity, 7.5);
    EXPECT_EQ(listed.medium[2].top_um, infinity);
    EXPECT_EQ(listed.medium[2].relative_permittivity, 1.0);
    ASSERT_EQ(listed.traces.size(), 2u);
    EXPECT_EQ(listed.traces[0].wall_angle_deg, 90.0);
    EXPECT_EQ(listed.traces[1].wall_angle_deg, 75.0);
}

struct Rejection {
    std::string file;
    std::string phrase;
};

void PrintTo(const Rejection& rejection, std::ostream* stream)
{
    *stream << rejection.file;
}

class StackSectionsRejects : public testing::TestWithParam<Rejection> {};

TEST_P(StackSectionsRejects, NamesFileLineSectionAndProblem)
{
    const auto stack = kit_stack();
    const Rejection& rejection = GetParam();
    const std::string message =
        error_of<geometry::Error>([&] { geometry::read_sections(case_path(rejection.file), stack); });
    expect_contains(message, rejection.file + ":");
    expect_contains(message, "section 's01'");
    expect_contains(message, rejection.phrase);
}

INSTANTIATE_TEST_SUITE_P(
    Files, StackSectionsRejects,
    testing::Values(
        Rejection{"stack_medium_unknown.toml", "unknown medium 'stacked' (one of 'homogeneous', 'reduced', 'full'"},
        Rejection{"stack_medium_wrong_type.toml", "'medium' must be a string or an array of tables, not a floating"},
        Rejection{"stack_medium_empty_list.toml", "the region list of the medium is empty"},
        Rejection{"stack_medium_descending.toml", "medium region 2 has its top at 0.8, not above its bottom at 1"},
        Rejection{"stack_medium_last_top.toml", "medium region 2 is the half-space and cannot have a top"},
        Rejection{"stack_medium_missing_top.toml", "medium region 1 has no key 'top'"},
        Rejection{"stack_medium_region_key.toml", "medium region 1 has unknown key 'eps'"},
        Rejection{"stack_medium_zero_permittivity.toml", "medium region 2 has relative permittivity 0"},
        Rejection{"stack_medium_region_not_table.toml", "medium region 1 must be a table, not a floating"},
        Rejection{"stack_medium_cuts_trace.toml", "trace on Metal1 at left 0 crosses the interface at 1.6"},
        Rejection{"stack_medium_full_crossing.toml", "trace on TopMetal2 at left 0 crosses the interface at 13.13"},
        Rejection{"stack_wall_angle_steep.toml", "wall angle 75, at or below atan(2t/w)"},
        Rejection{"stack_wall_angle_text.toml", "key 'wall_angle' must be a number, not a string"}),
    [](const testing::TestParamInfo<Rejection>& info) {
        std::string name;
        bool upper = true;
        for (const char character : info.param.file.substr(6, info.param.file.find('.') - 6)) {
            if (character == '_') {
                upper = true;
                continue;
            }
            name += upper ? static_cast<char>(std::toupper(static_cast<unsigned char>(character))) : character;
            upper = false;
        }
        return name;
    });

TEST(StackSections, ReductionErrorNamesFileLineAndSection)
{
    const auto stack = kit::read_itf(write_temporary("sections_two_bands.itf",
                                                     "TECHNOLOGY = test\n"
                                                     "DIELECTRIC air {THICKNESS=3.0 ER=1.0}\n"
                                                     "DIELECTRIC upper {THICKNESS=2.0 ER=3.0}\n"
                                                     "CONDUCTOR B {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n"
                                                     "DIELECTRIC lower {THICKNESS=2.0 ER=4.0}\n"
                                                     "CONDUCTOR A {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n"
                                                     "DIELECTRIC sub {THICKNESS=1.0 ER=2.0}\n"));
    const auto file = write_temporary("sections_two_bands.toml",
                                      "[[section]]\nname = \"both\"\nmedium = \"reduced\"\n"
                                      "traces = [{ layer = \"A\", left = 0.0, width = 0.2 },\n"
                                      "          { layer = \"B\", left = 1.0, width = 0.2 }]\n");
    const std::string message = error_of<geometry::Error>([&] { geometry::read_sections(file, stack); });
    expect_contains(message, "sections_two_bands.toml:3: section 'both': medium 'reduced'");
    expect_contains(message, "different bands");
}

// Magic rules

TEST(Magic, ReadsNominalVariantAndPlaneOrder)
{
    const auto magic = kit::read_magic_extract(case_path("magic_small.tech"));
    EXPECT_EQ(magic.metal_planes, (std::vector<std::string>{"metal1", "metal2"}));
    ASSERT_EQ(magic.area_caps.size(), 3u);
    EXPECT_EQ(magic.area_cap("poly").af_per_um2, 90.5);
    EXPECT_EQ(magic.area_cap("metal1").af_per_um2, 31.25);
    EXPECT_EQ(magic.area_cap("metal1").types, "allm1");
    EXPECT_EQ(magic.area_cap("metal1").line, 24);
    // continued over two lines
    EXPECT_EQ(magic.area_cap("metal2").af_per_um2, 8.5);
    EXPECT_EQ(magic.area_cap("metal2").line, 26);
}

TEST(Magic, PairsMetalsByOrderWithParallelPlateArithmetic)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    const auto magic = kit::read_magic_extract(case_path("magic_small.tech"));
    const auto rows = app::area_cap_rows(stack, magic);
    ASSERT_EQ(rows.size(), 2u);

    // field, liner and oxA under MetalA, and oxB too under MetalB
    const double under_a = 0.3 / 3.9 + 0.05 / 7.0 + 0.8 / 4.1;
    const double under_b = under_a + 2.0 / 4.0;
    EXPECT_EQ(rows[0].metal, "MetalA");
    EXPECT_EQ(rows[0].plane, "metal1");
    EXPECT_NEAR(rows[0].itf_af_per_um2, eps0 / under_a, 1e-9);
    EXPECT_EQ(rows[0].magic_af_per_um2, 31.25);
    EXPECT_NEAR(rows[0].difference_pct, 100.0 * (31.25 - eps0 / under_a) / (eps0 / under_a), 1e-9);
    EXPECT_NEAR(rows[0].magic_height_um, eps0 * 4.0 / 31.25, 1e-12);
    EXPECT_NEAR(rows[0].bottom_um, 1.15, 1e-12);

    EXPECT_EQ(rows[1].metal, "MetalB");
    EXPECT_EQ(rows[1].plane, "metal2");
    EXPECT_NEAR(rows[1].itf_af_per_um2, eps0 / under_b, 1e-9);
    EXPECT_NEAR(rows[1].magic_height_um, eps0 * 4.0 / 8.5, 1e-12);

    const std::string table = app::area_cap_table(rows, magic);
    expect_contains(table, "MetalA      metal1");
    expect_contains(table, "magic_small.tech");
}

TEST(Magic, KitNominalValues)
{
    const auto stack = kit_stack();
    const auto magic = kit::read_magic_extract(kit::magic_extract_path(std::string(kit::default_kit)));
    const auto rows = app::area_cap_rows(stack, magic);
    ASSERT_EQ(rows.size(), 7u);
    const std::vector<double> expected = {35.015, 18.180, 11.994, 8.948, 7.136, 5.649, 3.233};
    for (std::size_t i = 0; i < rows.size(); ++i)
        EXPECT_EQ(rows[i].magic_af_per_um2, expected[i]) << rows[i].metal;
    EXPECT_EQ(rows[0].metal, "Metal1");
    EXPECT_EQ(rows[6].metal, "TopMetal2");
    EXPECT_EQ(rows[6].plane, "metal7");
    // Metal1 over Trench, fox, nitride and dummyOx
    EXPECT_NEAR(rows[0].itf_af_per_um2, eps0 / (under_band + 0.64 / 4.1), 1e-9);
}

TEST(Magic, FailuresNameFileAndLine)
{
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("magic_garbled.tech")); }),
                    "magic_garbled.tech:24: defaultareacap value '31,25' is not a finite number");
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("magic_bad_planeorder.tech")); }),
                    "magic_bad_planeorder.tech:14: planeorder needs a plane name and an integer index");
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("magic_absent.tech")); }),
                    "cannot open Magic tech file");
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("magic_missing_cap.tech")); }),
                    "plane metal1 has no defaultareacap line in the nominal variant");
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("magic_no_nominal.tech")); }),
                    "no line 'variants ()'");
    expect_contains(error_of<kit::Error>([] { kit::read_magic_extract(case_path("itf_small.itf")); }),
                    "no extract section");
}

TEST(Magic, PlaneCountThatDoesNotMatchFails)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    const auto magic = kit::read_magic_extract(case_path("magic_planes.tech"));
    ASSERT_EQ(magic.metal_planes.size(), 3u);
    const std::string message = error_of<kit::Error>([&] { app::area_cap_rows(stack, magic); });
    expect_contains(message, "2 routing metals");
    expect_contains(message, "(MetalA, MetalB)");
    expect_contains(message, "3 metal planes");
    expect_contains(message, "(metal1, metal2, metal3)");
}

TEST(Magic, UnknownKitFails)
{
    expect_contains(error_of<kit::Error>([] { kit::magic_extract_path("nokit"); }), "nokit");
}

// stack bench

namespace {

app::MediumEntry entry(const std::string& label, bool coupling, double error_pct)
{
    app::MediumEntry result;
    result.label = label;
    result.coupling = coupling;
    result.error_pct = error_pct;
    result.converged = true;
    return result;
}

app::MediumRun run(const std::string& name, const std::string& layer, double self_pct, double coupling_pct)
{
    app::MediumRun result;
    result.reduced.name = name;
    result.layer = layer;
    result.entries = {entry("C0", false, self_pct), entry("C1", false, self_pct / 2),
                      entry("C0,1", true, coupling_pct)};
    return result;
}

fdm::Result pair_result(double ground0, double ground1, double coupling, double ground_estimate,
                        double coupling_estimate)
{
    Eigen::MatrixXd maxwell(2, 2);
    maxwell << ground0 + coupling, -coupling, -coupling, ground1 + coupling;
    fdm::Result result;
    result.capacitance = geometry::from_maxwell(maxwell);
    result.ground_error = Eigen::Vector2d(ground_estimate, ground_estimate);
    result.coupling_error = Eigen::Matrix2d::Constant(coupling_estimate);
    return result;
}

}

TEST(StackBench, FoldPicksTheWorseInBothOrders)
{
    const auto low = run("low", "Metal1", 0.5, 3.0);
    const auto high = run("high", "Metal1", 1.5, 1.0);
    const auto other = run("other", "Metal2", 9.0, 9.0);
    for (const auto& runs : {std::vector{low, high, other}, std::vector{other, high, low}}) {
        const auto layers = app::fold_layers({"Metal1", "Metal2"}, runs);
        ASSERT_EQ(layers.size(), 2u);
        EXPECT_EQ(layers[0].self_error_pct, 1.5);
        EXPECT_EQ(layers[0].self_where, "high C0");
        EXPECT_EQ(layers[0].coupling_error_pct, 3.0);
        EXPECT_EQ(layers[0].coupling_where, "low C0,1");
        EXPECT_EQ(layers[1].self_error_pct, 9.0);
    }
}

TEST(StackBench, NanIsNeverDropped)
{
    const auto good = run("good", "Metal1", 0.5, 1.0);
    const auto bad = run("bad", "Metal1", not_a_number, not_a_number);
    auto failed = run("failed", "Metal1", 0.1, 0.1);
    failed.failure = "fdm: no convergence";
    for (const auto& runs : {std::vector{good, bad}, std::vector{bad, good}}) {
        const auto layers = app::fold_layers({"Metal1"}, runs);
        EXPECT_TRUE(std::isnan(layers[0].self_error_pct));
        EXPECT_EQ(layers[0].self_where, "bad C0");
        EXPECT_TRUE(std::isnan(layers[0].coupling_error_pct));
    }
    for (const auto& runs : {std::vector{good, failed}, std::vector{failed, good}}) {
        const auto layers = app::fold_layers({"Metal1"}, runs);
        EXPECT_TRUE(std::isnan(layers[0].self_error_pct));
        EXPECT_EQ(layers[0].self_where, "failed did not run");
        EXPECT_TRUE(std::isnan(layers[0].coupling_error_pct));
    }
}

TEST(StackBench, LayerWithoutValuesIsNotANumber)
{
    auto single = run("single", "Metal1", 0.5, 0);
    single.entries.pop_back();
    const auto layers = app::fold_layers({"Metal1", "Metal2"}, {single});
    EXPECT_EQ(layers[0].self_error_pct, 0.5);
    EXPECT_TRUE(std::isnan(layers[0].coupling_error_pct));
    EXPECT_EQ(layers[0].coupling_where, "no coupling capacitance compared");
    EXPECT_TRUE(std::isnan(layers[1].self_error_pct));
    EXPECT_TRUE(std::isnan(layers[1].coupling_error_pct));
}

TEST(StackBench, EstimateJustPastAFifthOfTheBoundInEitherRun)
{
    // a fifth of 2% is 0.4% of the value, a fifth of 5% is 1%
    const auto inside = pair_result(50, 40, 20, 0.1599, 0.1999);
    const auto self_past = pair_result(50, 40, 20, 0.1601, 0.1999);
    const auto coupling_past = pair_result(50, 40, 20, 0.1599, 0.2001);

    for (const auto& entry : app::compare_media(inside, inside, {}))
        EXPECT_TRUE(entry.converged) << entry.label;
    for (const auto& [reduced, full] : {std::pair{self_past, inside}, std::pair{inside, self_past}}) {
        const auto entries = app::compare_media(reduced, full, {});
        ASSERT_EQ(entries.size(), 3u);
        // 0.1601 is 0.32% of 50 and 0.40025% of 40
        EXPECT_TRUE(entries[0].converged);
        EXPECT_FALSE(entries[1].converged);
        EXPECT_TRUE(entries[2].converged);
    }
    for (const auto& [reduced, full] : {std::pair{coupling_past, inside}, std::pair{inside, coupling_past}}) {
        const auto entries = app::compare_media(reduced, full, {});
        EXPECT_TRUE(entries[0].converged);
        EXPECT_FALSE(entries[2].converged);
    }
}

TEST(StackBench, DifferenceIsRelativeToTheFullStack)
{
    const auto entries = app::compare_media(pair_result(51, 40, 21, 0, 0), pair_result(50, 40, 20, 0, 0), {});
    ASSERT_EQ(entries.size(), 3u);
    EXPECT_NEAR(entries[0].error_pct, 2.0, 1e-12);
    EXPECT_EQ(entries[1].error_pct, 0.0);
    EXPECT_NEAR(entries[2].error_pct, 5.0, 1e-12);
    EXPECT_TRUE(std::isnan(app::compare_media(pair_result(50, 40, 20, 0, 0), pair_result(50, 40, 0, 0, 0), {})[2]
                               .error_pct));
}

TEST(StackBench, SectionNotOnTheReducedMediumFails)
{
    const auto stack = kit_stack();
    const auto homogeneous = geometry::make_section("plain", stack, "Metal2", {{0.0, 0.2}});
    const auto bench = app::run_stack_bench({homogeneous}, stack, 1);
    ASSERT_EQ(bench.runs.size(), 1u);
    expect_contains(bench.runs[0].failure, "is not the reduced medium of Metal2");
    EXPECT_TRUE(std::isnan(bench.layers[1].self_error_pct));
    bool named = false;
    for (const auto& failure : bench.failures)
        named = named || failure.find("plain: the medium read") != std::string::npos;
    EXPECT_TRUE(named);
}

TEST(StackBench, EmptyListLeavesEveryMetalUnmeasured)
{
    const auto stack = kit_stack();
    const auto bench = app::run_stack_bench({}, stack, 2);
    ASSERT_EQ(bench.layers.size(), 7u);
    for (const auto& layer : bench.layers) {
        EXPECT_TRUE(std::isnan(layer.self_error_pct));
        EXPECT_TRUE(std::isnan(layer.coupling_error_pct));
    }
    EXPECT_EQ(bench.failures.size(), 14u);
    EXPECT_EQ(app::figure_name("TopMetal2", true), "topmetal2_coupling_error_pct");
    EXPECT_EQ(app::figure_name("Metal1", false), "metal1_self_error_pct");
}

TEST(StackBench, SectionsFileMissingOrGarbledFails)
{
    const auto stack = kit_stack();
    expect_contains(error_of<geometry::Error>([&] { geometry::read_sections(case_path("stack_absent.toml"), stack); }),
                    "stack_absent.toml: cannot open");
    expect_contains(
        error_of<geometry::Error>([&] { geometry::read_sections(case_path("sections_garbled.toml"), stack); }),
        "not valid TOML");
}

TEST(StackBench, KitSectionFileReadsOnTheReducedMedium)
{
    const auto stack = kit_stack();
    const auto sections = geometry::read_sections(case_path("stack_sections.toml"), stack);
    ASSERT_EQ(sections.size(), 21u);
    for (const auto& section : sections) {
        const auto medium = geometry::reduced_medium(stack, {section.traces.front().layer});
        ASSERT_EQ(section.medium.size(), medium.size()) << section.name;
        for (const auto& trace : section.traces)
            EXPECT_EQ(trace.wall_angle_deg, 90.0);
    }
}
