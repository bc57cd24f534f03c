#include "app/withheld.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "kit/itf.hpp"
#include "liberty/library.hpp"
#include "rc/net.hpp"
#include "spice/corner.hpp"

namespace app = bnc::app;
namespace kit = bnc::kit;
namespace rc = bnc::rc;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

std::filesystem::path case_path(const std::string& name) { return project_path("tests/cases/" + name); }

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error was thrown";
    return {};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

std::string read_error(const std::string& name)
{
    return error_of([&] { app::read_withheld(case_path(name)); });
}

const std::string committed_liberty = "liberty/blocknetcap_typ_1p20V_25C.lib";

app::WithheldSources sources(const std::string& liberty = committed_liberty, const std::string& tables = "tables")
{
    return app::WithheldSources{std::string(kit::default_kit), project_path(liberty), project_path(tables)};
}

std::string generate(std::uint64_t seed, int count, const app::WithheldSources& from = sources())
{
    return app::generate_withheld(from, seed, count, "blocknetcap withheld --seed " + std::to_string(seed));
}

// the points of a generated text, read back through a file
std::vector<app::WithheldPoint> points_of(const std::string& text)
{
    const auto file = std::filesystem::temp_directory_path()
                      / ("blocknetcap-withheld-test-" + std::to_string(::getpid()) + ".toml");
    {
        std::ofstream out(file);
        out << text;
    }
    auto points = app::read_withheld(file);
    std::filesystem::remove(file);
    return points;
}

const bnc::liberty::Library& library()
{
    static const auto loaded = bnc::liberty::read_liberty_file(project_path(committed_liberty));
    return loaded;
}

const bnc::liberty::Table& cell_rise(const app::WithheldPoint& point)
{
    for (const auto& timing : library().cell(point.net.driver_cell)->pin(point.net.driver_pin)->timings)
        if (timing.related_pin == point.related_pin)
            return *timing.table("cell_rise");
    throw std::runtime_error("no arc for " + point.net.name);
}

double receiver_pf() { return *library().cell("sg13g2_dfrbp_1")->pin("D")->capacitance; }

// R in ohm and C in pF of the point's wire at its corner
std::pair<double, double> wire_rc(const app::WithheldPoint& point)
{
    const auto values = rc::per_length_at(point.net.wire, project_path("tables"), std::string(kit::default_kit),
                                          bnc::spice::corner(point.corner).celsius);
    return {values.r_ohm_per_um * point.net.wire.length_um, values.c_f_per_um * 1e12 * point.net.wire.length_um};
}

double total_pf(const app::WithheldPoint& point) { return wire_rc(point).second + receiver_pf(); }

// at least 5% from every grid value and strictly inside the grid
void expect_between(double value, const std::vector<double>& grid, const std::string& what)
{
    EXPECT_GT(value, grid.front()) << what;
    EXPECT_LT(value, grid.back()) << what;
    for (double point : grid)
        EXPECT_GE(std::abs(value - point), 0.05 * point) << what << " lies within 5% of " << point;
}

const kit::Stack& stack()
{
    static const kit::Stack loaded = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    return loaded;
}

}

TEST(WithheldRead, ReadsEveryPoint)
{
    const auto points = app::read_withheld(case_path("withheld_good.toml"));
    ASSERT_EQ(points.size(), 2u);

    EXPECT_EQ(points[0].net.name, "p1");
    EXPECT_EQ(points[0].line, 3);
    EXPECT_EQ(points[0].net.line, 3);
    EXPECT_EQ(points[0].corner, "typ_1p20V_25C");
    EXPECT_EQ(points[0].related_pin, "CLK");
    EXPECT_EQ(points[0].input_slew_ns, 0.2345);
    EXPECT_EQ(points[0].net.driver_cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(points[0].net.driver_pin, "Q");
    EXPECT_EQ(points[0].net.receiver_cell, "sg13g2_dfrbp_1");
    EXPECT_EQ(points[0].net.receiver_pin, "D");
    EXPECT_EQ(points[0].net.wire.layer, "Metal2");
    EXPECT_EQ(points[0].net.wire.width_um, 0.32);
    EXPECT_EQ(points[0].net.wire.length_um, 164.5);
    ASSERT_TRUE(points[0].net.wire.spacing_um.has_value());
    EXPECT_EQ(*points[0].net.wire.spacing_um, 0.385);

    // a whole-number slew and a wire without neighbours
    EXPECT_EQ(points[1].net.name, "p2");
    EXPECT_EQ(points[1].line, 15);
    EXPECT_EQ(points[1].corner, "slow_1p08V_125C");
    EXPECT_EQ(points[1].related_pin, "GATE");
    EXPECT_EQ(points[1].net.driver_cell, "sg13g2_dlhq_1");
    EXPECT_EQ(points[1].input_slew_ns, 1.0);
    EXPECT_FALSE(points[1].net.wire.spacing_um.has_value());
}

TEST(WithheldRead, GarbledFilesNameTheFileAndThePoint)
{
    expect_contains(read_error("withheld_missing_corner.toml"),
                    "withheld_missing_corner.toml:13: point 'p2': no key 'corner'");
    expect_contains(read_error("withheld_missing_key.toml"), "withheld_missing_key.toml:13: point 'p2': no key 'layer'");
    expect_contains(read_error("withheld_unknown_key.toml"),
                    "withheld_unknown_key.toml:23: point 'p2': unknown key 'edge'");
    expect_contains(read_error("withheld_slew_text.toml"),
                    "withheld_slew_text.toml:18: point 'p2': key 'input_slew_ns' must be a number, not a string");
    expect_contains(read_error("withheld_garbled.toml"), "withheld_garbled.toml:21: not valid TOML");
    expect_contains(read_error("withheld_unknown_corner.toml"),
                    "withheld_unknown_corner.toml:15: point 'p2': unknown corner 'fast_1p32V_m40C'");
    expect_contains(read_error("withheld_related_pin.toml"),
                    "withheld_related_pin.toml:17: point 'p2': related_pin 'CLK' does not fit the driver "
                    "sg13g2_dlhq_1/Q, whose arc starts at GATE");
    expect_contains(read_error("withheld_unknown_driver.toml"),
                    "withheld_unknown_driver.toml:16: point 'p2': the driver sg13g2_dfrbp_1/Q_N has no arc");
    expect_contains(read_error("withheld_nan_slew.toml"),
                    "withheld_nan_slew.toml:18: point 'p2': key 'input_slew_ns' is not finite");
    expect_contains(read_error("withheld_infinite_slew.toml"),
                    "withheld_infinite_slew.toml:18: point 'p2': key 'input_slew_ns' is not finite");
    expect_contains(read_error("withheld_zero_slew.toml"),
                    "withheld_zero_slew.toml:18: point 'p2': key 'input_slew_ns' is 0, which is not positive");
    expect_contains(read_error("withheld_negative_slew.toml"),
                    "withheld_negative_slew.toml:18: point 'p2': key 'input_slew_ns' is -0.5, which is not positive");
    expect_contains(read_error("withheld_name_twice.toml"),
                    "withheld_name_twice.toml:24: point 'p1': the name is used already by the point at line 1");
    expect_contains(read_error("nets_small.toml"), "nets_small.toml:3: unknown top-level key 'net'");
    expect_contains(read_error("no_such.toml"), "no_such.toml: cannot open the withheld point file");
}

TEST(WithheldRead, EveryErrorIsAnRcError)
{
    EXPECT_THROW(app::read_withheld(case_path("withheld_related_pin.toml")), rc::Error);
    EXPECT_THROW(app::read_withheld(case_path("withheld_unknown_corner.toml")), rc::Error);
}

TEST(WithheldGrid, FivePercentOnEachSideOfAGridValue)
{
    const std::vector<double> grid{0.1, 1.0};
    EXPECT_TRUE(app::near_grid(0.1049, grid));
    EXPECT_FALSE(app::near_grid(0.1051, grid));
    EXPECT_TRUE(app::near_grid(0.0951, grid));
    EXPECT_FALSE(app::near_grid(0.0949, grid));
    EXPECT_TRUE(app::near_grid(1.049, grid));
    EXPECT_FALSE(app::near_grid(1.051, grid));
    EXPECT_FALSE(app::near_grid(0.5, grid));
    EXPECT_FALSE(app::near_grid(0.5, {}));
}

TEST(WithheldGrid, RiseAndFallBoundInBothOrders)
{
    // 5% of the smaller where that passes 2 ps
    EXPECT_TRUE(app::rise_fall_differ(100.0, 105.1));
    EXPECT_TRUE(app::rise_fall_differ(105.1, 100.0));
    EXPECT_FALSE(app::rise_fall_differ(100.0, 104.9));
    EXPECT_FALSE(app::rise_fall_differ(104.9, 100.0));

    // 2 ps below 40 ps
    EXPECT_TRUE(app::rise_fall_differ(20.0, 22.1));
    EXPECT_TRUE(app::rise_fall_differ(22.1, 20.0));
    EXPECT_FALSE(app::rise_fall_differ(20.0, 21.9));
    EXPECT_FALSE(app::rise_fall_differ(21.9, 20.0));
}

TEST(WithheldGrid, RelatedPinOfEachDriver)
{
    EXPECT_EQ(app::arc_related_pin("sg13g2_dfrbp_1", "Q"), "CLK");
    EXPECT_EQ(app::arc_related_pin("sg13g2_dlhq_1", "Q"), "GATE");
    EXPECT_THROW(app::arc_related_pin("sg13g2_dlhq_1", "D"), rc::Error);
}

TEST(WithheldGenerate, SameSeedWritesTheSameFile)
{
    const std::string first = generate(13, 4);
    EXPECT_EQ(generate(13, 4), first);
    EXPECT_NE(generate(14, 4), first);
}

TEST(WithheldGenerate, CommittedFileIsWhatItsCommandWrites)
{
    const auto file = case_path("nets_withheld.toml");
    std::ifstream input(file);
    ASSERT_TRUE(input) << file;
    std::stringstream text;
    text << input.rdbuf();
    const std::string committed = text.str();

    const std::string prefix = "# generated by: ";
    ASSERT_EQ(committed.rfind(prefix, 0), 0u);
    const std::string command = committed.substr(prefix.size(), committed.find('\n') - prefix.size());
    std::istringstream words(command);
    std::string word;
    std::uint64_t seed = 0;
    int count = 0;
    std::string liberty;
    std::string tables;
    while (words >> word) {
        if (word == "--seed")
            words >> seed;
        else if (word == "--count")
            words >> count;
        else if (word == "--liberty")
            words >> liberty;
        else if (word == "--tables")
            words >> tables;
    }
    EXPECT_EQ(app::generate_withheld(sources(liberty, tables), seed, count, command), committed);
    EXPECT_EQ(app::read_withheld(file).size(), 18u);
}

TEST(WithheldGenerate, EverySlewAndLoadLiesBetweenGridPoints)
{
    const auto points = points_of(generate(13, 4));
    ASSERT_EQ(points.size(), 18u);
    for (const auto& point : points) {
        const auto& table = cell_rise(point);
        expect_between(point.input_slew_ns, table.axes[0].values, point.net.name + " slew");
        expect_between(total_pf(point), table.axes[1].values, point.net.name + " total C");
        EXPECT_LE(total_pf(point), 0.28) << point.net.name;
        EXPECT_GE(total_pf(point), 0.003) << point.net.name;
    }
}

TEST(WithheldGenerate, EveryDrawnWireLiesOffTheTableRows)
{
    const auto points = points_of(generate(13, 4));
    for (std::size_t index = 0; index < 16; ++index) {
        const auto& wire = points[index].net.wire;
        const auto& layer = stack().conductor(wire.layer);
        EXPECT_GE(wire.width_um, layer.min_width_um - 1e-9) << points[index].net.name;
        EXPECT_LE(wire.width_um, 5 * layer.min_width_um + 1e-9) << points[index].net.name;
        if (wire.spacing_um) {
            EXPECT_GE(*wire.spacing_um, layer.min_spacing_um - 1e-9) << points[index].net.name;
            EXPECT_LE(*wire.spacing_um, 3 * layer.min_spacing_um + 1e-9) << points[index].net.name;
        }
        for (const auto& row : rc::read_table(project_path("tables/" + wire.layer + ".csv"), wire.layer)) {
            const bool same_width = std::abs(row.width_um - wire.width_um) < 1e-9;
            if (wire.spacing_um) {
                EXPECT_FALSE(row.neighbours == 2 && same_width && std::abs(row.spacing_um - *wire.spacing_um) < 1e-9)
                    << points[index].net.name << " equals " << row.where;
            } else {
                EXPECT_FALSE(row.neighbours == 0 && same_width) << points[index].net.name << " equals " << row.where;
            }
        }
    }
}

TEST(WithheldGenerate, EveryMetalBothCellsAtBothCorners)
{
    const auto points = points_of(generate(13, 4));
    std::map<std::string, int> with, without;
    std::map<std::pair<std::string, std::string>, int> arcs;
    for (std::size_t index = 0; index < 16; ++index) {
        const auto& point = points[index];
        ++(point.net.wire.spacing_um ? with : without)[point.net.wire.layer];
        ++arcs[{point.corner, point.net.driver_cell}];
        EXPECT_EQ(point.net.receiver_cell + "/" + point.net.receiver_pin, "sg13g2_dfrbp_1/D");
        EXPECT_EQ(point.related_pin, app::arc_related_pin(point.net.driver_cell, point.net.driver_pin));
    }
    const auto metals = stack().metals();
    EXPECT_EQ(metals.size(), 7u);
    for (const auto* metal : metals) {
        EXPECT_GE(with[metal->name], 1) << metal->name;
        EXPECT_GE(without[metal->name], 1) << metal->name;
    }
    for (const std::string corner : {"typ_1p20V_25C", "slow_1p08V_125C"})
        for (const std::string cell : {"sg13g2_dfrbp_1", "sg13g2_dlhq_1"})
            EXPECT_EQ((arcs[{corner, cell}]), 4) << corner << " " << cell;
    EXPECT_EQ(arcs.size(), 4u);
}

TEST(WithheldGenerate, FixedPointsAreTheLongestThinMetal1)
{
    const auto points = points_of(generate(13, 4));
    ASSERT_EQ(points.size(), 18u);
    const auto& metal1 = stack().conductor("Metal1");
    const std::vector<std::pair<std::string, std::string>> expected{{"typ_1p20V_25C", "sg13g2_dfrbp_1"},
                                                                    {"slow_1p08V_125C", "sg13g2_dlhq_1"}};
    for (std::size_t fixed = 0; fixed < 2; ++fixed) {
        const auto& point = points[16 + fixed];
        EXPECT_EQ(point.corner, expected[fixed].first);
        EXPECT_EQ(point.net.driver_cell, expected[fixed].second);
        EXPECT_EQ(point.input_slew_ns, 0.135);
        EXPECT_EQ(point.net.wire.layer, "Metal1");
        EXPECT_NEAR(point.net.wire.width_um, metal1.min_width_um, 1e-12);
        EXPECT_FALSE(point.net.wire.spacing_um.has_value());

        // 0.1 um more passes 0.28 pF
        EXPECT_LE(total_pf(point), 0.28);
        auto longer = point;
        longer.net.wire.length_um += 0.1;
        EXPECT_GT(total_pf(longer), 0.28);
    }

    // the first one's wire takes at least a fifth of the delay
    const auto& first = points[16];
    const auto [r_ohm, c_pf] = wire_rc(first);
    const double elmore_ps = r_ohm * (c_pf / 2 + receiver_pf());
    const auto& arc = library().cell("sg13g2_dfrbp_1")->pin("Q")->timings;
    double rise_ns = 0, fall_ns = 0;
    for (const auto& timing : arc)
        if (timing.related_pin == "CLK") {
            rise_ns = timing.table("cell_rise")->lookup(0.135, total_pf(first));
            fall_ns = timing.table("cell_fall")->lookup(0.135, total_pf(first));
        }
    const double share = elmore_ps / (elmore_ps + (rise_ns + fall_ns) / 2 * 1000);
    EXPECT_GE(share, app::least_elmore_share);
    EXPECT_GT(std::abs(rise_ns - fall_ns) * 1000, std::max(0.05 * std::min(rise_ns, fall_ns) * 1000, 2.0));
}

TEST(WithheldGenerate, EqualRiseAndFallFails)
{
    expect_contains(error_of([] { generate(13, 4, sources("tests/cases/withheld_equal_rise_fall.lib")); }),
                    "no point's cell_rise and cell_fall");
}

TEST(WithheldGenerate, ElmoreShareJustOnEachSideOfItsBound)
{
    expect_contains(error_of([] { generate(13, 4, sources("tests/cases/withheld_share_below.lib")); }),
                    "point17: the wire's Elmore time is a share of 0.199");
    EXPECT_NO_THROW(generate(13, 4, sources("tests/cases/withheld_share_above.lib")));
}

TEST(WithheldGenerate, CountTooSmallFails)
{
    expect_contains(error_of([] { generate(13, 0); }), "the count must be at least 2");
    EXPECT_THROW(generate(13, 1), std::runtime_error);
    EXPECT_NO_THROW(generate(13, 2));
}

TEST(WithheldGenerate, MissingOrGarbledInputFails)
{
    expect_contains(error_of([] { generate(13, 4, sources("tests/cases/no_such.lib")); }), "no_such.lib");
    expect_contains(error_of([] { generate(13, 4, sources("tests/cases/liberty_unclosed_group.lib")); }),
                    "liberty_unclosed_group.lib");
    expect_contains(error_of([] { generate(13, 4, sources("tests/cases/liberty_small.lib")); }),
                    "has no cell sg13g2_dfrbp_1");
    expect_contains(error_of([] { generate(13, 4, sources(committed_liberty, "tests/cases/no_such_tables")); }),
                    "no_such_tables/Metal1.csv");
    auto nokit = sources();
    nokit.kit = "nokit";
    expect_contains(error_of([&] { generate(13, 4, nokit); }), "nokit");
}

TEST(WithheldGenerate, LineBreakInTheCommandFails)
{
    EXPECT_THROW(app::generate_withheld(sources(), 13, 4, "blocknetcap withheld\n--seed 13"), std::runtime_error);
}
