#include "kit/itf.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

namespace kit = bnc::kit;

namespace {

constexpr double tolerance = 1e-9;

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

// the message of the Error thrown by read_itf, or a test failure if none is thrown
std::string read_error(const std::string& name)
{
    try {
        kit::read_itf(case_path(name));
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

std::string itf_path_error(const std::string& kit_name)
{
    try {
        kit::itf_path(kit_name);
    } catch (const kit::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "itf_path(" << kit_name << ") returned without an error";
    return {};
}

// sets PDK_ROOT for one test and restores it afterwards
class PdkRoot {
public:
    explicit PdkRoot(const char* value)
    {
        if (const char* old = std::getenv("PDK_ROOT"))
            saved_ = old;
        if (value != nullptr)
            setenv("PDK_ROOT", value, 1);
        else
            unsetenv("PDK_ROOT");
    }
    ~PdkRoot()
    {
        if (saved_)
            setenv("PDK_ROOT", saved_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    std::optional<std::string> saved_;
};

}

TEST(KitItf, SmallStackOrderAndHeights)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    EXPECT_EQ(stack.technology, "small");

    struct Expected {
        const char* name;
        kit::LayerKind kind;
        int line;
        double bottom;
        double top;
    };
    using kit::LayerKind;
    const std::vector<Expected> expected = {
        {"cap", LayerKind::dielectric, 4, 0.3 + 0.05 + 0.8 + 2.0 + 0.5 + 0.5, 0.3 + 0.05 + 0.8 + 2.0 + 0.5 + 0.5 + 1.0},
        {"oxTop", LayerKind::dielectric, 5, 0.3 + 0.05 + 0.8 + 2.0 + 0.5, 0.3 + 0.05 + 0.8 + 2.0 + 0.5 + 0.5},
        {"oxTop", LayerKind::dielectric, 6, 0.3 + 0.05 + 0.8 + 2.0, 0.3 + 0.05 + 0.8 + 2.0 + 0.5},
        {"MetalB", LayerKind::conductor, 7, 0.3 + 0.05 + 0.8 + 2.0, 0.3 + 0.05 + 0.8 + 2.0 + 1.0},
        {"oxB", LayerKind::dielectric, 8, 0.3 + 0.05 + 0.8, 0.3 + 0.05 + 0.8 + 2.0},
        {"MetalA", LayerKind::conductor, 9, 0.3 + 0.05 + 0.8, 0.3 + 0.05 + 0.8 + 0.3},
        {"oxA", LayerKind::dielectric, 10, 0.3 + 0.05, 0.3 + 0.05 + 0.8},
        {"liner", LayerKind::dielectric, 11, 0.3, 0.3 + 0.05},
        {"Poly", LayerKind::conductor, 12, 0.3, 0.3 + 0.2},
        {"field", LayerKind::dielectric, 13, 0.0, 0.3},
    };

    ASSERT_EQ(stack.layers.size(), expected.size());
    for (std::size_t i = 0; i < expected.size(); ++i) {
        const auto& layer = stack.layers[i];
        SCOPED_TRACE(layer.name);
        EXPECT_EQ(layer.name, expected[i].name);
        EXPECT_EQ(layer.kind, expected[i].kind);
        EXPECT_EQ(layer.line, expected[i].line);
        EXPECT_NEAR(layer.bottom_um, expected[i].bottom, tolerance);
        EXPECT_NEAR(layer.top_um, expected[i].top, tolerance);
    }
}

TEST(KitItf, SmallStackValues)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));

    const auto& metal = stack.conductor("MetalA");
    EXPECT_DOUBLE_EQ(metal.thickness_um, 0.3);
    EXPECT_DOUBLE_EQ(metal.min_width_um, 0.1);
    EXPECT_DOUBLE_EQ(metal.min_spacing_um, 0.12);
    EXPECT_DOUBLE_EQ(metal.sheet_ohm, 0.1);
    EXPECT_TRUE(metal.layer_type.empty());
    EXPECT_EQ(stack.conductor("Poly").layer_type, "GATE");
    EXPECT_DOUBLE_EQ(stack.find("liner")->relative_permittivity, 7.0);

    ASSERT_EQ(stack.vias.size(), 2u);
    EXPECT_EQ(stack.vias[0].name, "ViaAB");
    EXPECT_EQ(stack.vias[0].from, "MetalA");
    EXPECT_EQ(stack.vias[0].to, "MetalB");
    EXPECT_DOUBLE_EQ(stack.vias[0].area_um2, 0.04);
    EXPECT_DOUBLE_EQ(stack.vias[0].ohm_per_via, 5.0);
    EXPECT_EQ(stack.vias[1].from, "Poly");
    EXPECT_EQ(stack.vias[1].to, "MetalA");
    EXPECT_EQ(stack.vias[1].line, 16);
}

TEST(KitItf, NameListedTwiceIsKeptWithNote)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    for (const auto& note : stack.notes)
        std::cout << note << "\n";

    ASSERT_EQ(stack.notes.size(), 1u);
    EXPECT_EQ(stack.notes[0], "note: oxTop is listed twice (lines 5 and 6), both are kept");
    EXPECT_EQ(stack.layers[1].name, "oxTop");
    EXPECT_EQ(stack.layers[2].name, "oxTop");
    EXPECT_EQ(stack.find("oxTop"), &stack.layers[1]);
}

TEST(KitItf, MetalsBottomUp)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    const auto metals = stack.metals();
    ASSERT_EQ(metals.size(), 2u);
    EXPECT_EQ(metals[0]->name, "MetalA");
    EXPECT_EQ(metals[1]->name, "MetalB");
}

TEST(KitItf, HoldingDielectric)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));

    const auto& metal = stack.conductor("MetalA");
    const auto& holder = stack.holding_dielectric(metal);
    EXPECT_EQ(holder.name, "oxB");
    EXPECT_GT(holder.thickness_um, metal.thickness_um);

    EXPECT_EQ(stack.holding_dielectric(stack.conductor("MetalB")).line, 6);
    EXPECT_EQ(stack.holding_dielectric(stack.conductor("Poly")).name, "liner");

    const kit::Layer copy = metal;
    EXPECT_EQ(&stack.holding_dielectric(copy), &holder);
}

TEST(KitItf, HoldingDielectricOfNonConductorThrows)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    try {
        stack.holding_dielectric(*stack.find("oxB"));
        FAIL() << "no error for a dielectric";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "oxB");
    }
}

TEST(KitItf, EdgeConductors)
{
    const auto stack = kit::read_itf(case_path("itf_edges.itf"));
    const auto& upper = stack.conductor("Upper");
    const auto& lower = stack.conductor("Lower");

    EXPECT_NEAR(lower.bottom_um, 0.0, tolerance);
    EXPECT_NEAR(lower.top_um, 0.2, tolerance);
    EXPECT_NEAR(stack.find("ox")->bottom_um, 0.0, tolerance);
    EXPECT_NEAR(upper.bottom_um, 1.0, tolerance);
    EXPECT_NEAR(upper.top_um, 1.0 + 0.5, tolerance);

    EXPECT_EQ(stack.holding_dielectric(lower).name, "ox");
    try {
        stack.holding_dielectric(upper);
        FAIL() << "no error for a conductor with no dielectric above";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "Upper");
        expect_contains(error.what(), "itf_edges.itf");
    }
}

TEST(KitItf, UnknownConductorNameThrows)
{
    const auto stack = kit::read_itf(case_path("itf_small.itf"));
    EXPECT_EQ(stack.find("Ghost"), nullptr);
    try {
        stack.conductor("oxB");
        FAIL() << "a dielectric was returned as a conductor";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), "oxB");
        expect_contains(error.what(), "itf_small.itf");
    }
}

TEST(KitItfErrors, GarbledLine)
{
    const auto message = read_error("itf_garbled_line.itf");
    expect_contains(message, "itf_garbled_line.itf:5:");
    expect_contains(message, "brace");
}

TEST(KitItfErrors, UnknownStatement)
{
    const auto message = read_error("itf_unknown_statement.itf");
    expect_contains(message, "itf_unknown_statement.itf:5:");
    expect_contains(message, "LAYER ox");
}

TEST(KitItfErrors, MissingFile)
{
    const auto path = case_path("itf_absent.itf");
    ASSERT_FALSE(std::filesystem::exists(path));
    try {
        kit::read_itf(path);
        FAIL() << "a missing file was read";
    } catch (const kit::Error& error) {
        expect_contains(error.what(), path.string());
    }
}

TEST(KitItfErrors, UnknownKey)
{
    const auto message = read_error("itf_unknown_key.itf");
    expect_contains(message, "itf_unknown_key.itf:5:");
    expect_contains(message, "EPS");
}

TEST(KitItfErrors, MissingKey)
{
    const auto message = read_error("itf_missing_key.itf");
    expect_contains(message, "itf_missing_key.itf:5:");
    expect_contains(message, "Wire2");
    expect_contains(message, "SMIN");
}

TEST(KitItfErrors, KeySetTwice)
{
    const auto message = read_error("itf_key_twice.itf");
    expect_contains(message, "itf_key_twice.itf:5:");
    expect_contains(message, "ER");
}

TEST(KitItfErrors, BadNumber)
{
    const auto message = read_error("itf_bad_number.itf");
    expect_contains(message, "itf_bad_number.itf:5:");
    expect_contains(message, "THICKNESS=1.0x");
}

TEST(KitItfErrors, NonFiniteNumber)
{
    const auto message = read_error("itf_nan_number.itf");
    expect_contains(message, "itf_nan_number.itf:5:");
    expect_contains(message, "ER=nan");
}

TEST(KitItfErrors, ZeroThickness)
{
    const auto message = read_error("itf_zero_thickness.itf");
    expect_contains(message, "itf_zero_thickness.itf:5:");
    expect_contains(message, "THICKNESS of Wire2");
}

TEST(KitItfErrors, ZeroPermittivity)
{
    const auto message = read_error("itf_zero_permittivity.itf");
    expect_contains(message, "itf_zero_permittivity.itf:5:");
    expect_contains(message, "ER of ox");
}

TEST(KitItfErrors, MissingClosingBrace)
{
    const auto message = read_error("itf_missing_brace.itf");
    expect_contains(message, "itf_missing_brace.itf:5:");
    expect_contains(message, "closing brace");
}

TEST(KitItfErrors, ConductorListedTwice)
{
    const auto message = read_error("itf_conductor_twice.itf");
    expect_contains(message, "itf_conductor_twice.itf:5:");
    expect_contains(message, "Wire is listed twice (lines 4 and 5)");
}

TEST(KitItfErrors, ConductorNameReusedByDielectric)
{
    const auto message = read_error("itf_conductor_dielectric_name.itf");
    expect_contains(message, "itf_conductor_dielectric_name.itf:5:");
    expect_contains(message, "Wire");
}

TEST(KitItfErrors, ViaToUnknownConductor)
{
    const auto message = read_error("itf_via_unknown.itf");
    expect_contains(message, "itf_via_unknown.itf:5:");
    expect_contains(message, "Jump");
    expect_contains(message, "Ghost");
}

TEST(KitItfErrors, ViaFromDielectric)
{
    const auto message = read_error("itf_via_from_dielectric.itf");
    expect_contains(message, "itf_via_from_dielectric.itf:5:");
    expect_contains(message, "top");
}

TEST(KitItfErrors, TechnologySetTwice)
{
    const auto message = read_error("itf_technology_twice.itf");
    expect_contains(message, "itf_technology_twice.itf:5:");
    expect_contains(message, "lines 2 and 5");
}

TEST(KitItfErrors, NoTechnology)
{
    const auto message = read_error("itf_no_technology.itf");
    expect_contains(message, "itf_no_technology.itf");
    expect_contains(message, "TECHNOLOGY");
}

TEST(KitItfErrors, NoConductor)
{
    const auto message = read_error("itf_no_conductor.itf");
    expect_contains(message, "itf_no_conductor.itf");
    expect_contains(message, "CONDUCTOR");
}

TEST(KitItfPath, UnknownKit)
{
    const auto message = itf_path_error("nokit");
    expect_contains(message, "nokit");
    expect_contains(message, std::string(kit::default_kit));
}

TEST(KitItfPath, CheckKitAloneRejectsUnknownKit)
{
    EXPECT_THROW(kit::check_kit("nokit"), kit::Error);
    EXPECT_NO_THROW(kit::check_kit(std::string(kit::default_kit)));
}

TEST(KitItfPath, PdkRootUnset)
{
    const PdkRoot root(nullptr);
    expect_contains(itf_path_error(std::string(kit::default_kit)), "PDK_ROOT");
}

TEST(KitItfPath, PdkRootEmpty)
{
    const PdkRoot root("");
    expect_contains(itf_path_error(std::string(kit::default_kit)), "PDK_ROOT");
}

TEST(KitItfPath, KitFileMissing)
{
    const auto empty_root = case_path("");
    const PdkRoot root(empty_root.c_str());
    const auto message = itf_path_error(std::string(kit::default_kit));
    expect_contains(message, (empty_root / kit::default_kit).string());
    expect_contains(message, "sg13g2_typ.itf");
}

TEST(KitInstalled, MetalHeights)
{
    if (std::getenv("PDK_ROOT") == nullptr)
        FAIL() << "PDK_ROOT is not set, so the installed kit cannot be read";

    const auto stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    for (const auto& note : stack.notes)
        std::cout << note << "\n";

    EXPECT_NEAR(stack.conductor("Metal1").bottom_um, 0.40 + 0.40 + 0.04 + 0.64, tolerance);
    EXPECT_NEAR(stack.conductor("TopMetal2").top_um,
                0.40 + 0.40 + 0.04 + 0.64 + 0.920 + 1.03 + 1.03 + 1.03 + 1.34 + 4.8 + 3.0, tolerance);
}
