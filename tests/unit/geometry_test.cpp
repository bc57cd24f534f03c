#include "geometry/capacitance.hpp"
#include "geometry/generator.hpp"
#include "geometry/parallel.hpp"
#include "geometry/section.hpp"

#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace geometry = bnc::geometry;
namespace kit = bnc::kit;

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

kit::Layer dielectric(const std::string& name, double bottom_um, double thickness_um, double permittivity)
{
    kit::Layer layer;
    layer.kind = kit::LayerKind::dielectric;
    layer.name = name;
    layer.bottom_um = bottom_um;
    layer.thickness_um = thickness_um;
    layer.top_um = bottom_um + thickness_um;
    layer.relative_permittivity = permittivity;
    return layer;
}

kit::Layer conductor(const std::string& name, double bottom_um, double thickness_um, double min_width_um,
                     double min_spacing_um, const std::string& layer_type = "")
{
    kit::Layer layer;
    layer.kind = kit::LayerKind::conductor;
    layer.name = name;
    layer.bottom_um = bottom_um;
    layer.thickness_um = thickness_um;
    layer.top_um = bottom_um + thickness_um;
    layer.min_width_um = min_width_um;
    layer.min_spacing_um = min_spacing_um;
    layer.layer_type = layer_type;
    return layer;
}

// top down, as in an ITF file; each metal is held by the dielectric listed above it
kit::Stack test_stack()
{
    kit::Stack stack;
    stack.source = "test stack";
    stack.technology = "test";
    stack.layers = {
        dielectric("air", 9.0, 5.0, 1.0),
        dielectric("oxTop", 7.0, 2.0, 3.0),
        conductor("TopMetal1", 5.0, 2.0, 1.5, 1.5),
        dielectric("ox2", 2.0, 3.0, 4.1),
        conductor("Metal2", 2.0, 0.49, 0.2, 0.21),
        dielectric("ox1", 1.0, 1.0, 4.1),
        conductor("Metal1", 1.0, 0.42, 0.16, 0.18),
        dielectric("fox", 0.4, 0.6, 3.95),
        conductor("GatPoly", 0.4, 0.16, 0.13, 0.18, "GATE"),
        dielectric("sub", 0.0, 0.4, 3.9),
    };
    return stack;
}

kit::Layer& layer_named(kit::Stack& stack, const std::string& name)
{
    for (kit::Layer& layer : stack.layers)
        if (layer.name == name)
            return layer;
    throw std::runtime_error("no layer " + name + " in the test stack");
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

template <typename Action>
std::string error_of(Action action)
{
    try {
        action();
    } catch (const geometry::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no geometry::Error was thrown";
    return {};
}

std::filesystem::path write_temporary(const std::string& name, const std::string& text)
{
    const std::filesystem::path path = std::filesystem::path(testing::TempDir()) / name;
    std::ofstream(path, std::ios::binary) << text;
    return path;
}

// an exact decimal such as "0.415" in thousandths of a um
long long thousandths(const std::string& text)
{
    const auto point = text.find('.');
    EXPECT_NE(point, std::string::npos) << text;
    const std::string fraction = (text.substr(point + 1) + "000").substr(0, 3);
    EXPECT_LE(text.size() - point - 1, 3u) << text;
    return std::stoll(text.substr(0, point)) * 1000 + std::stoll(fraction);
}

struct DrawnTrace {
    std::string layer;
    long long left = 0;
    long long width = 0;
};

// the traces of every section of generated text, in the order written
std::vector<std::vector<DrawnTrace>> drawn_traces(const std::string& text)
{
    static const std::regex section_line(R"(^\[\[section\]\]$)");
    static const std::regex trace_line(
        R"re(^  \{ layer = "(\w+)", left = ([0-9]+\.[0-9]+), width = ([0-9]+\.[0-9]+) \},$)re");
    std::vector<std::vector<DrawnTrace>> sections;
    std::istringstream lines(text);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, section_line)) {
            sections.emplace_back();
        } else if (line.rfind("  {", 0) == 0) {
            if (!std::regex_match(line, match, trace_line) || sections.empty()) {
                ADD_FAILURE() << "unexpected trace line: " << line;
                continue;
            }
            sections.back().push_back(DrawnTrace{match[1], thousandths(match[2]), thousandths(match[3])});
        }
    }
    return sections;
}

geometry::GeneratorOptions options_for(std::vector<std::string> layers, int count)
{
    geometry::GeneratorOptions options;
    options.seed = 7;
    options.count = count;
    options.layers = std::move(layers);
    return options;
}

}

// reading

TEST(ReadSections, GoodFileTakesHeightsFromStack)
{
    const kit::Stack stack = test_stack();
    const auto sections = geometry::read_sections(case_path("sections_good.toml"), stack);
    ASSERT_EQ(sections.size(), 3u);

    const geometry::Section& pair = sections[0];
    EXPECT_EQ(pair.name, "pair");
    ASSERT_TRUE(pair.homogeneous());
    EXPECT_EQ(pair.medium[0].bottom_um, 0.0);
    EXPECT_EQ(pair.medium[0].top_um, infinity);
    EXPECT_EQ(pair.medium[0].relative_permittivity, 4.1);
    ASSERT_EQ(pair.traces.size(), 2u);
    EXPECT_EQ(pair.traces[0].layer, "Metal1");
    EXPECT_DOUBLE_EQ(pair.traces[0].bottom_um, 1.0);
    EXPECT_DOUBLE_EQ(pair.traces[0].thickness_um, 0.42);
    EXPECT_DOUBLE_EQ(pair.traces[0].top_um(), 1.42);       // 1.0 + 0.42
    EXPECT_DOUBLE_EQ(pair.traces[1].right_um(), 0.66);     // 0.5 + 0.16

    const geometry::Section& stacked = sections[1];
    ASSERT_EQ(stacked.traces.size(), 3u);
    EXPECT_EQ(stacked.medium[0].relative_permittivity, 4.1);
    EXPECT_DOUBLE_EQ(stacked.traces[1].bottom_um, 2.0);
    EXPECT_DOUBLE_EQ(stacked.traces[1].top_um(), 2.49);    // 2.0 + 0.49

    const geometry::Section& top = sections[2];
    ASSERT_EQ(top.traces.size(), 1u);
    EXPECT_EQ(top.medium[0].relative_permittivity, 3.0);
    EXPECT_DOUBLE_EQ(top.traces[0].left_um, -1.5);
    EXPECT_DOUBLE_EQ(top.traces[0].top_um(), 7.0);         // 5.0 + 2.0
}

TEST(ReadSections, SortsByLeftEdgeThenBottom)
{
    const auto sections = geometry::read_sections(case_path("sections_good.toml"), test_stack());
    ASSERT_EQ(sections.size(), 3u);

    // written right trace first, with an integer left edge
    const auto& pair = sections[0].traces;
    ASSERT_EQ(pair.size(), 2u);
    EXPECT_EQ(pair[0].left_um, 0.0);
    EXPECT_EQ(pair[0].width_um, 0.32);
    EXPECT_EQ(pair[1].left_um, 0.5);

    // Metal2 at left 0 is written first but lies above Metal1 at the same left edge
    const auto& stacked = sections[1].traces;
    ASSERT_EQ(stacked.size(), 3u);
    EXPECT_EQ(stacked[0].layer, "Metal1");
    EXPECT_EQ(stacked[0].left_um, 0.0);
    EXPECT_EQ(stacked[1].layer, "Metal2");
    EXPECT_EQ(stacked[1].left_um, 0.0);
    EXPECT_EQ(stacked[2].layer, "Metal1");
    EXPECT_EQ(stacked[2].left_um, 0.165);
}

struct Rejection {
    std::string file;
    std::string section;
    std::string phrase;
};

void PrintTo(const Rejection& rejection, std::ostream* stream)
{
    *stream << rejection.file;
}

class ReadSectionsRejects : public testing::TestWithParam<Rejection> {};

TEST_P(ReadSectionsRejects, NamesFileSectionAndProblem)
{
    const Rejection& rejection = GetParam();
    const std::string message = error_of([&] { geometry::read_sections(case_path(rejection.file), test_stack()); });
    expect_contains(message, rejection.file);
    expect_contains(message, rejection.section);
    expect_contains(message, rejection.phrase);
}

INSTANTIATE_TEST_SUITE_P(
    Files, ReadSectionsRejects,
    testing::Values(
        Rejection{"sections_unknown_layer.toml", "section 's01'", "layer 'Metal9' is not in the stack"},
        Rejection{"sections_not_metal.toml", "section 's01'", "layer 'GatPoly' is not a routing metal"},
        Rejection{"sections_zero_width.toml", "section 's01'", "trace 2 has width 0, which is not positive"},
        Rejection{"sections_touching.toml", "section 's01'", "overlap or touch"},
        Rejection{"sections_overlap.toml", "section 's01'", "overlap or touch"},
        Rejection{"sections_missing_key.toml", "section 's01'", "trace 1 has no key 'width'"},
        Rejection{"sections_unknown_key.toml", "section 's01'", "the section has unknown key 'pitch'"},
        Rejection{"sections_unknown_trace_key.toml", "section 's01'", "trace 1 has unknown key 'net'"},
        Rejection{"sections_wall_angle.toml", "section 's01'", "top width is not positive"},
        Rejection{"sections_unknown_medium.toml", "section 's01'", "unknown medium 'layered'"},
        Rejection{"sections_no_traces.toml", "section 's01'", "the trace list is empty"},
        Rejection{"sections_duplicate.toml", "sections_duplicate.toml:6: section 's01'",
                  "used already by the section at line 1"},
        Rejection{"sections_wrong_type.toml", "section 's01'", "key 'width' must be a number, not a string"},
        Rejection{"sections_mixed_permittivity.toml", "section 's01'",
                  "cannot hold Metal1 (relative permittivity 4.1) and TopMetal1 (relative permittivity 3)"},
        Rejection{"sections_mixed_permittivity_swapped.toml", "section 's01'",
                  "cannot hold TopMetal1 (relative permittivity 3) and Metal1 (relative permittivity 4.1)"},
        Rejection{"sections_garbled.toml", "sections_garbled.toml:4:", "not valid TOML"},
        Rejection{"sections_empty.toml", "sections_empty.toml", "no [[section]] table"},
        Rejection{"sections_absent.toml", "sections_absent.toml", "cannot open"}),
    [](const testing::TestParamInfo<Rejection>& info) {
        // sections_zero_width.toml becomes ZeroWidth
        const std::string stem = info.param.file.substr(9, info.param.file.find('.') - 9);
        std::string name;
        bool upper = true;
        for (const char character : stem) {
            if (character == '_') {
                upper = true;
                continue;
            }
            name += upper ? static_cast<char>(std::toupper(static_cast<unsigned char>(character))) : character;
            upper = false;
        }
        return name;
    });

TEST(ReadSections, ReportsLineOfTrace)
{
    const std::string message =
        error_of([] { geometry::read_sections(case_path("sections_unknown_layer.toml"), test_stack()); });
    expect_contains(message, "sections_unknown_layer.toml:6: section 's01': trace 2");
}

TEST(ReadSections, RejectsNonFiniteLength)
{
    const auto file = write_temporary("sections_nan.toml", "[[section]]\nname = \"s01\"\nmedium = \"homogeneous\"\n"
                                                           "traces = [{ layer = \"Metal1\", left = nan, width = 0.16 }]\n");
    const std::string message = error_of([&] { geometry::read_sections(file, test_stack()); });
    expect_contains(message, "section 's01'");
    expect_contains(message, "key 'left' is not finite");
}

// sections built in code

TEST(MakeSection, SortsPairsGivenOutOfOrder)
{
    const auto section = geometry::make_section("m", test_stack(), "Metal2", {{1.0, 0.2}, {0.0, 0.2}, {0.5, 0.3}});
    ASSERT_EQ(section.traces.size(), 3u);
    EXPECT_EQ(section.traces[0].left_um, 0.0);
    EXPECT_EQ(section.traces[1].left_um, 0.5);
    EXPECT_EQ(section.traces[2].left_um, 1.0);
    EXPECT_DOUBLE_EQ(section.traces[2].bottom_um, 2.0);
    EXPECT_DOUBLE_EQ(section.traces[2].thickness_um, 0.49);
    ASSERT_TRUE(section.homogeneous());
    EXPECT_EQ(section.medium[0].relative_permittivity, 4.1);
}

TEST(MakeSection, SmallestGapAcceptedAndZeroGapRejectedInBothOrders)
{
    const kit::Stack stack = test_stack();
    EXPECT_NO_THROW(geometry::make_section("m", stack, "Metal1", {{0.0, 0.16}, {0.165, 0.16}}));

    for (const auto& pairs : {std::vector<std::pair<double, double>>{{0.0, 0.16}, {0.16, 0.16}},
                              std::vector<std::pair<double, double>>{{0.16, 0.16}, {0.0, 0.16}}}) {
        const std::string message = error_of([&] { geometry::make_section("m", stack, "Metal1", pairs); });
        expect_contains(message, "section 'm'");
        expect_contains(message, "at left 0 and the trace on Metal1 at left 0.16 overlap or touch");
    }
}

TEST(MakeSection, RejectsLayersThatAreNotRoutingMetals)
{
    const kit::Stack stack = test_stack();
    expect_contains(error_of([&] { geometry::make_section("m", stack, "Metal7", {{0.0, 1.0}}); }),
                    "section 'm': layer 'Metal7' is not in the stack");
    expect_contains(error_of([&] { geometry::make_section("m", stack, "ox1", {{0.0, 1.0}}); }),
                    "section 'm': layer 'ox1' is not a routing metal");
    expect_contains(error_of([&] { geometry::make_section("m", stack, "GatPoly", {{0.0, 1.0}}); }),
                    "section 'm': layer 'GatPoly' is not a routing metal");
}

TEST(MakeSection, RejectsEmptyListAndWidthNotPositive)
{
    const kit::Stack stack = test_stack();
    expect_contains(error_of([&] { geometry::make_section("m", stack, "Metal1", {}); }), "has no traces");
    expect_contains(error_of([&] { geometry::make_section("m", stack, "Metal1", {{0.0, 0.0}}); }),
                    "has width 0, which is not positive");
    expect_contains(error_of([&] { geometry::make_section("m", stack, "Metal1", {{0.0, -0.1}}); }),
                    "has width -0.1, which is not positive");
}

namespace {

geometry::Section two_traces()
{
    geometry::Section section;
    section.name = "c";
    section.medium = {geometry::Region{0, 2.0, 4.1}, geometry::Region{2.0, infinity, 1.0}};
    section.traces = {geometry::Trace{"a", 0.0, 0.2, 1.0, 0.5}, geometry::Trace{"b", 0.5, 0.2, 1.0, 0.5}};
    return section;
}

}

TEST(Check, AcceptsLayeredMediumAndThinTrace)
{
    geometry::Section section = two_traces();
    EXPECT_NO_THROW(geometry::check(section));
    section.traces[1].thickness_um = 0;
    EXPECT_NO_THROW(geometry::check(section));
}

TEST(Check, RejectsBadTraces)
{
    struct Case {
        void (*change)(geometry::Section&);
        std::string phrase;
    };
    const std::vector<Case> cases = {
        {[](geometry::Section& s) { s.name.clear(); }, "the section name is empty"},
        {[](geometry::Section& s) { s.traces.clear(); }, "has no traces"},
        {[](geometry::Section& s) { s.traces[1].thickness_um = -0.01; }, "negative thickness -0.01"},
        {[](geometry::Section& s) { s.traces[0].bottom_um = -0.01; }, "lies below the ground plane"},
        {[](geometry::Section& s) { s.traces[0].bottom_um = 0; }, "touches the ground plane"},
        {[](geometry::Section& s) { s.traces[1].width_um = 0; }, "which is not positive"},
        {[](geometry::Section& s) { s.traces[0].left_um = std::nan(""); }, "not finite"},
        {[](geometry::Section& s) { s.traces[1].thickness_um = infinity; }, "not finite"},
        {[](geometry::Section& s) { std::swap(s.traces[0], s.traces[1]); }, "not sorted"},
        {[](geometry::Section& s) { s.traces[1].left_um = 0.2; }, "overlap or touch"},
        // above one another, touching at the height 1.5
        {[](geometry::Section& s) { s.traces[1].left_um = 0.1; s.traces[1].bottom_um = 1.5; }, "overlap or touch"},
    };
    for (const Case& item : cases) {
        geometry::Section section = two_traces();
        item.change(section);
        const std::string message = error_of([&] { geometry::check(section); });
        expect_contains(message, "section '" + section.name + "'");
        expect_contains(message, item.phrase);
    }

    // one step above the touching height is apart; thinner, so it stays below the interface
    geometry::Section section = two_traces();
    section.traces[1].left_um = 0.1;
    section.traces[1].bottom_um = 1.505;
    section.traces[1].thickness_um = 0.4;
    EXPECT_NO_THROW(geometry::check(section));
}

TEST(Check, RejectsBadMedium)
{
    struct Case {
        void (*change)(geometry::Section&);
        std::string phrase;
    };
    const std::vector<Case> cases = {
        {[](geometry::Section& s) { s.medium.clear(); }, "no region"},
        {[](geometry::Section& s) { s.medium[0].bottom_um = 0.1; }, "starts at 0.1, not at the ground plane"},
        {[](geometry::Section& s) { s.medium[1].bottom_um = 2.1; }, "starts at 2.1 but the region below ends at 2"},
        {[](geometry::Section& s) { s.medium[1].top_um = 100; }, "ends at 100, not at infinity"},
        {[](geometry::Section& s) { s.medium[0].top_um = s.medium[1].bottom_um = 0; }, "is empty"},
        {[](geometry::Section& s) { s.medium[0].top_um = s.medium[1].bottom_um = infinity; }, "not the top region"},
        {[](geometry::Section& s) { s.medium[1].relative_permittivity = 0; }, "not a positive number"},
        {[](geometry::Section& s) { s.medium[0].relative_permittivity = std::nan(""); }, "not a positive number"},
    };
    for (const Case& item : cases) {
        geometry::Section section = two_traces();
        item.change(section);
        expect_contains(error_of([&] { geometry::check(section); }), item.phrase);
    }
}

// generator

TEST(Generator, SameSeedSameTextOtherSeedOtherText)
{
    const kit::Stack stack = test_stack();
    geometry::GeneratorOptions options = options_for({"Metal1", "Metal2", "TopMetal1"}, 12);
    const std::string first = geometry::generate_sections(stack, options, "blocknetcap generate --seed 7");
    const std::string second = geometry::generate_sections(stack, options, "blocknetcap generate --seed 7");
    EXPECT_EQ(first, second);

    options.seed = 8;
    EXPECT_NE(first, geometry::generate_sections(stack, options, "blocknetcap generate --seed 7"));
}

TEST(Generator, FirstLineAndNames)
{
    const std::string text =
        geometry::generate_sections(test_stack(), options_for({"Metal1", "Metal2"}, 3), "blocknetcap generate");
    EXPECT_EQ(text.substr(0, text.find('\n')), "# generated by: blocknetcap generate");
    expect_contains(text, "name = \"s01_Metal1_n1\"");
    expect_contains(text, "name = \"s02_Metal2_n2\"");
    expect_contains(text, "name = \"s03_Metal1_n3\"");

    // three digits once the count needs them
    const std::string long_list =
        geometry::generate_sections(test_stack(), options_for({"Metal1"}, 100), "blocknetcap generate");
    expect_contains(long_list, "name = \"s001_Metal1_n1\"");
    expect_contains(long_list, "name = \"s100_Metal1_n4\"");
}

TEST(Generator, LengthsOnGridWithinLimits)
{
    const kit::Stack stack = test_stack();
    for (const double factor : {1.0, 3.3, 10.0}) {
        geometry::GeneratorOptions options = options_for({"Metal1", "Metal2", "TopMetal1"}, 60);
        options.max_factor = factor;
        const std::string text = geometry::generate_sections(stack, options, "g");
        const auto sections = drawn_traces(text);
        ASSERT_EQ(sections.size(), 60u);

        for (const auto& traces : sections) {
            ASSERT_FALSE(traces.empty());
            EXPECT_EQ(traces[0].left, 0);
            const kit::Layer& layer = *stack.find(traces[0].layer);
            const long long min_width = std::llround(layer.min_width_um * 1000);
            const long long min_spacing = std::llround(layer.min_spacing_um * 1000);
            for (std::size_t i = 0; i < traces.size(); ++i) {
                EXPECT_EQ(traces[i].layer, traces[0].layer);
                EXPECT_EQ(traces[i].left % 5, 0);
                EXPECT_EQ(traces[i].width % 5, 0);
                EXPECT_GE(traces[i].width, min_width);
                EXPECT_LE(traces[i].width, factor * min_width);
                if (i > 0) {
                    const long long gap = traces[i].left - traces[i - 1].left - traces[i - 1].width;
                    EXPECT_GE(gap, min_spacing);
                    EXPECT_LE(gap, factor * min_spacing);
                }
            }
        }
    }
}

TEST(Generator, SmallLengthsAreDrawnOften)
{
    // log-uniform over a factor of 10 puts about half of the widths below 3.2 times the minimum
    geometry::GeneratorOptions options = options_for({"Metal2"}, 200);
    const auto sections = drawn_traces(geometry::generate_sections(test_stack(), options, "g"));
    int widths = 0;
    int small = 0;
    for (const auto& traces : sections)
        for (const DrawnTrace& trace : traces) {
            ++widths;
            small += trace.width <= 632;
        }
    ASSERT_GT(widths, 0);
    EXPECT_GT(small, widths * 4 / 10);
    EXPECT_LT(small, widths * 6 / 10);
}

TEST(Generator, TextReadsBack)
{
    const kit::Stack stack = test_stack();
    geometry::GeneratorOptions options = options_for({"Metal1", "Metal2", "TopMetal1"}, 40);
    options.max_traces = 6;
    const std::string text = geometry::generate_sections(stack, options, "blocknetcap generate --count 40");
    const auto path = write_temporary("sections_generated.toml", text);
    const auto sections = geometry::read_sections(path, stack);
    ASSERT_EQ(sections.size(), 40u);

    const auto drawn = drawn_traces(text);
    ASSERT_EQ(drawn.size(), sections.size());
    for (std::size_t i = 0; i < sections.size(); ++i) {
        ASSERT_EQ(sections[i].traces.size(), drawn[i].size());
        for (std::size_t j = 0; j < drawn[i].size(); ++j) {
            EXPECT_DOUBLE_EQ(sections[i].traces[j].left_um, drawn[i][j].left / 1000.0);
            EXPECT_DOUBLE_EQ(sections[i].traces[j].width_um, drawn[i][j].width / 1000.0);
        }
    }
}

TEST(Generator, EveryLayerAndTraceCountAppears)
{
    const kit::Stack stack = test_stack();
    const std::vector<std::string> layers = {"Metal1", "Metal2", "TopMetal1"};
    const auto sections = drawn_traces(
        geometry::generate_sections(stack, options_for(layers, 4 * static_cast<int>(layers.size())), "g"));
    std::set<std::string> seen_layers;
    std::set<std::size_t> seen_counts;
    for (const auto& traces : sections) {
        seen_layers.insert(traces.at(0).layer);
        seen_counts.insert(traces.size());
    }
    EXPECT_EQ(seen_layers, std::set<std::string>(layers.begin(), layers.end()));
    EXPECT_EQ(seen_counts, (std::set<std::size_t>{1, 2, 3, 4}));
}

TEST(Generator, EveryPairingAppearsWhenLayersAndCountsShareAFactor)
{
    // two layers and four trace counts cycle together every four sections, so the shift is needed
    const std::vector<std::string> layers = {"Metal1", "Metal2"};
    const auto sections = drawn_traces(geometry::generate_sections(test_stack(), options_for(layers, 8), "g"));
    std::set<std::pair<std::string, std::size_t>> pairings;
    for (const auto& traces : sections)
        pairings.emplace(traces.at(0).layer, traces.size());
    EXPECT_EQ(pairings.size(), 8u);
}

TEST(Generator, RejectsBadOptions)
{
    const kit::Stack stack = test_stack();
    auto expect_rejected = [&](geometry::GeneratorOptions options, const std::string& command,
                               const std::string& phrase) {
        expect_contains(error_of([&] { geometry::generate_sections(stack, options, command); }), phrase);
    };
    const geometry::GeneratorOptions good = options_for({"Metal1"}, 2);

    geometry::GeneratorOptions options = good;
    options.count = 0;
    expect_rejected(options, "g", "section count must be at least 1, not 0");

    options = good;
    options.max_traces = 0;
    expect_rejected(options, "g", "largest trace count must be at least 1, not 0");

    options = good;
    options.max_factor = 0.999;
    expect_rejected(options, "g", "size factor must lie between 1 and");
    options.max_factor = geometry::largest_max_factor + 0.5;
    expect_rejected(options, "g", "size factor must lie between 1 and");
    options.max_factor = std::nan("");
    expect_rejected(options, "g", "size factor must lie between 1 and");
    options.max_factor = 1;
    EXPECT_NO_THROW(geometry::generate_sections(stack, options, "g"));
    options.max_factor = geometry::largest_max_factor;
    EXPECT_NO_THROW(geometry::generate_sections(stack, options, "g"));

    options = good;
    options.layers.clear();
    expect_rejected(options, "g", "no layer is given");
    options.layers = {"Metal9"};
    expect_rejected(options, "g", "layer 'Metal9' is not in the stack");
    options.layers = {"GatPoly"};
    expect_rejected(options, "g", "layer 'GatPoly' is not a routing metal");
    options.layers = {"Metal1", "Metal2", "Metal1"};
    expect_rejected(options, "g", "layer 'Metal1' is given twice");

    expect_rejected(good, "blocknetcap\ngenerate", "line break");
}

TEST(Generator, RejectsLayerWithoutMinimumOrGrid)
{
    kit::Stack stack = test_stack();
    kit::Layer* metal = &layer_named(stack, "Metal2");
    geometry::GeneratorOptions options = options_for({"Metal2"}, 2);

    metal->min_width_um = 0;
    expect_contains(error_of([&] { geometry::generate_sections(stack, options, "g"); }),
                    "layer 'Metal2' has no positive minimum width");
    metal->min_width_um = 0.2;
    metal->min_spacing_um = -0.21;
    expect_contains(error_of([&] { geometry::generate_sections(stack, options, "g"); }),
                    "layer 'Metal2' has no positive minimum spacing");

    // 0.201 to 0.204 holds no grid point; 0.201 to 0.205 holds one
    metal->min_spacing_um = 0.21;
    metal->min_width_um = 0.201;
    options.max_factor = 0.204 / 0.201;
    expect_contains(error_of([&] { geometry::generate_sections(stack, options, "g"); }),
                    "no length on the 0.005 um grid");
    options.max_factor = 0.205 / 0.201;
    options.max_traces = 1;
    const auto sections = drawn_traces(geometry::generate_sections(stack, options, "g"));
    ASSERT_EQ(sections.size(), 2u);
    EXPECT_EQ(sections[0].at(0).width, 205);
    EXPECT_EQ(sections[1].at(0).width, 205);
}

TEST(Generator, QuotesLayerNames)
{
    kit::Stack stack = test_stack();
    layer_named(stack, "Metal2").name = "Metal\"2\\b";
    const std::string text = geometry::generate_sections(stack, options_for({"Metal\"2\\b"}, 2), "g");
    const auto sections = geometry::read_sections(write_temporary("sections_quoted.toml", text), stack);
    ASSERT_EQ(sections.size(), 2u);
    EXPECT_EQ(sections[0].traces.at(0).layer, "Metal\"2\\b");
    EXPECT_EQ(sections[0].name, "s01_Metal\"2\\b_n1");
}

TEST(Generator, EscapesControlCharactersInNames)
{
    // 0x10 has a low nibble of 0, and 0x1f and 0x7f one of 15
    const std::string layer = std::string("Metal\x01\x09\x10\x1f\x7f") + "2";
    kit::Stack stack = test_stack();
    layer_named(stack, "Metal2").name = layer;
    const std::string text = geometry::generate_sections(stack, options_for({layer}, 2), "g");
    EXPECT_NE(text.find("name = \"s01_Metal\\u0001\\u0009\\u0010\\u001F\\u007F2_n1\""), std::string::npos) << text;

    const auto sections = geometry::read_sections(write_temporary("sections_control.toml", text), stack);
    ASSERT_EQ(sections.size(), 2u);
    EXPECT_EQ(sections[0].name, "s01_" + layer + "_n1");
    EXPECT_EQ(sections[1].name, "s02_" + layer + "_n2");
    EXPECT_EQ(sections[0].traces.at(0).layer, layer);
}

TEST(Generator, KitStackTextReadsBack)
{
    const kit::Stack stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    geometry::GeneratorOptions options;
    options.seed = 3;
    for (const kit::Layer* metal : stack.metals())
        options.layers.push_back(metal->name);
    ASSERT_FALSE(options.layers.empty());
    options.count = 4 * static_cast<int>(options.layers.size());
    const std::string text = geometry::generate_sections(stack, options, "blocknetcap generate");
    const auto sections = geometry::read_sections(write_temporary("sections_kit.toml", text), stack);
    EXPECT_EQ(sections.size(), static_cast<std::size_t>(options.count));
}

TEST(RelativeChange, PicksTheLargerChangeInBothOrders)
{
    Eigen::MatrixXd small(2, 2), large(2, 2);
    small << 30, -10, -10, 25;
    large << 30.3, -10, -10, 25;
    const auto base = geometry::from_maxwell(small);
    const auto moved = geometry::from_maxwell(large);
    EXPECT_NEAR(geometry::largest_relative_change(base, moved), 0.3 / 20.3, 1e-12);
    EXPECT_NEAR(geometry::largest_relative_change(moved, base), 0.3 / 20.0, 1e-12);

    Eigen::MatrixXd coupled(2, 2);
    coupled << 30.5, -10.5, -10.5, 25.5;
    EXPECT_NEAR(geometry::largest_relative_change(base, geometry::from_maxwell(coupled)), 0.5 / 10.5, 1e-12);
}

TEST(RelativeChange, NonFiniteOrMismatchedIsInfinite)
{
    Eigen::MatrixXd maxwell(2, 2);
    maxwell << 30, -10, -10, 25;
    const auto base = geometry::from_maxwell(maxwell);
    Eigen::MatrixXd broken = maxwell;
    broken(1, 1) = std::nan("");
    EXPECT_TRUE(std::isinf(geometry::largest_relative_change(base, geometry::from_maxwell(broken))));
    EXPECT_TRUE(std::isinf(geometry::largest_relative_change(geometry::from_maxwell(broken), base)));
    EXPECT_TRUE(std::isinf(geometry::largest_relative_change(base, geometry::from_maxwell(Eigen::MatrixXd::Ones(1, 1)))));
}

TEST(Check, WallAngleJustInsideAndJustPastEachEdge)
{
    // top width w - 2t / tan(theta) reaches zero at theta = atan(2t / w) = 78.69 degrees for w = 0.2, t = 0.5
    const double least = std::atan2(2.0 * 0.5, 0.2) * 180.0 / M_PI;
    geometry::Section section = two_traces();
    section.traces[0].wall_angle_deg = least + 0.01;
    EXPECT_NO_THROW(geometry::check(section));
    EXPECT_GT(section.traces[0].top_right_um() - section.traces[0].top_left_um(), 0.0);
    section.traces[0].wall_angle_deg = least - 0.01;
    expect_contains(error_of([&] { geometry::check(section); }), "top width is not positive");

    section.traces[0].wall_angle_deg = 90;
    EXPECT_NO_THROW(geometry::check(section));
    section.traces[0].wall_angle_deg = 90.01;
    expect_contains(error_of([&] { geometry::check(section); }), "outside (0, 90]");
    section.traces[0].wall_angle_deg = std::nan("");
    expect_contains(error_of([&] { geometry::check(section); }), "outside (0, 90]");
}

TEST(Check, BaseGapJustInsideAndJustPastZero)
{
    // slanted walls leave the base as the narrowest gap
    geometry::Section section = two_traces();
    for (auto& trace : section.traces)
        trace.wall_angle_deg = 85;
    section.traces[1].left_um = section.traces[0].right_um() + 0.005;
    EXPECT_NO_THROW(geometry::check(section));
    section.traces[1].left_um = section.traces[0].right_um();
    expect_contains(error_of([&] { geometry::check(section); }), "overlap or touch");
    section.traces[1].left_um = section.traces[0].right_um() - 0.005;
    expect_contains(error_of([&] { geometry::check(section); }), "overlap or touch");
}

TEST(Check, TraceMayTouchButNotCrossAnInterface)
{
    geometry::Section section = two_traces();
    section.traces[0].bottom_um = 1.5;
    EXPECT_NO_THROW(geometry::check(section));
    EXPECT_EQ(geometry::region_of(section, section.traces[0]), 0u);
    section.traces[0].bottom_um = 2.0;
    EXPECT_NO_THROW(geometry::check(section));
    EXPECT_EQ(geometry::region_of(section, section.traces[0]), 1u);
    section.traces[0].bottom_um = 1.501;
    expect_contains(error_of([&] { geometry::check(section); }), "crosses the interface at 2");
}

TEST(Generator, SlantedWallsStayInsideTheValidDomain)
{
    const kit::Stack stack = test_stack();
    geometry::GeneratorOptions options;
    options.seed = 11;
    options.count = 12;
    options.layers = {"Metal1"};
    options.slanted_every = 2;
    options.medium = "reduced";
    const std::string text = geometry::generate_sections(stack, options, "test");
    EXPECT_NE(text.find("medium = \"reduced\""), std::string::npos);

    const std::regex trace(R"(width = ([0-9.]+), wall_angle = ([0-9.]+))");
    int slanted = 0;
    for (auto it = std::sregex_iterator(text.begin(), text.end(), trace); it != std::sregex_iterator(); ++it) {
        const double width = std::stod((*it)[1]);
        const double angle = std::stod((*it)[2]);
        const double lowest = std::atan2(2.0 * 0.42, width) * 180.0 / M_PI;
        EXPECT_GE(angle, lowest + 1.0 - 1e-9);
        EXPECT_LT(angle, 90.0);
        ++slanted;
    }
    EXPECT_GT(slanted, 0);

    options.slanted_every = -1;
    EXPECT_THROW(geometry::generate_sections(stack, options, "test"), geometry::Error);
}

TEST(ForEachIndex, EveryIndexRunsAndFailuresStayAtTheirIndex)
{
    std::vector<int> done(7, 0);
    const auto failures = geometry::for_each_index(done.size(), 3, [&](std::size_t i) {
        done[i] = 1;
        if (i == 2 || i == 5)
            throw std::runtime_error("index " + std::to_string(i));
    });
    EXPECT_EQ(done, std::vector<int>(7, 1));
    ASSERT_EQ(failures.size(), 7u);
    EXPECT_EQ(failures[2], "index 2");
    EXPECT_EQ(failures[5], "index 5");
    EXPECT_TRUE(failures[0].empty());

    // no thread count still runs every index, on one thread
    int count = 0;
    geometry::for_each_index(4, 0, [&](std::size_t) { ++count; });
    EXPECT_EQ(count, 4);
}
