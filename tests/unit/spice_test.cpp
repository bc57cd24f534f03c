#include "app/length_table.hpp"
#include "spice/playback.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>

#include "kit/itf.hpp"

namespace spice = bnc::spice;

namespace {

std::filesystem::path project_path(const std::string& relative)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / relative;
}

std::filesystem::path case_path(const std::string& name) { return project_path("tests/cases/" + name); }

// one libngspice instance serves every test of the process
spice::Session& session()
{
    static spice::Session shared({SPICE_TEST_RUN_FOLDER, std::string(bnc::kit::default_kit)});
    return shared;
}

// the message of the spice::Error that the call throws, or a test failure if none is thrown
template <typename Call>
std::string error_of(Call&& call)
{
    try {
        call();
    } catch (const spice::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no spice::Error was thrown";
    return {};
}

std::string run_error(const std::string& name)
{
    return error_of([&] { session().tran(spice::load_deck(case_path(name))); });
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

int thread_count()
{
    int count = 0;
    for ([[maybe_unused]] const auto& entry : std::filesystem::directory_iterator("/proc/self/task"))
        ++count;
    return count;
}

// Metal2-like test values: 0.088 ohm/sq over a 0.2 um width, and 0.1 fF/um
constexpr double metal2_ohm_per_um = 0.088 / 0.2;
constexpr double metal2_af_per_um = 100;
constexpr double metal2_length_um = 100;

}

TEST(SpiceDeck, RendersPlaceholdersAndEscapedBraces)
{
    const std::string text = "r1 a b {value}\n.param half={{{value}/2}}\n";
    EXPECT_EQ(spice::render(text, {{"value", "1k"}}, "inline"), "r1 a b 1k\n.param half={1k/2}\n");
}

TEST(SpiceDeck, PlaceholderWithoutValueFails)
{
    const auto message = error_of([] { spice::render("title\nr1 a b {value}\n", {}, "inline"); });
    expect_contains(message, "inline:2");
    expect_contains(message, "{value}");
}

TEST(SpiceDeck, ValueWithoutPlaceholderFails)
{
    const auto message = error_of([] { spice::render("title\nr1 a b 1k\n", {{"value", "1k"}}, "inline"); });
    expect_contains(message, "'value' has no placeholder");
}

TEST(SpiceDeck, GarbledBracesFail)
{
    expect_contains(error_of([] { spice::render("r1 a b {value\n", {{"value", "1"}}, "inline"); }), "without its '}'");
    expect_contains(error_of([] { spice::render("r1 a b value}\n", {}, "inline"); }), "without its '{'");
    expect_contains(error_of([] { spice::render("r1 a b {2*value}\n", {}, "inline"); }), "is not a placeholder");
}

TEST(SpiceDeck, MissingTemplateFails)
{
    const auto file = case_path("spice_absent.sp");
    const auto message = error_of([&] { spice::load_deck(file); });
    expect_contains(message, "deck template not found");
    expect_contains(message, file.string());
}

TEST(SpiceSession, RcHalfTime)
{
    const auto run = session().tran(spice::load_deck(case_path("spice_rc.sp")), {"time", "v(out)"});

    // R C ln 2 after the step, whose 1 ps ramp delays the response by half its length
    const double expected = 1e3 * 1e-12 * std::log(2.0) + 0.5e-12;
    EXPECT_NEAR(run.measures.at("half"), expected, 0.005 * expected);
    EXPECT_EQ(run.vectors.at("time").size(), run.vectors.at("v(out)").size());
    EXPECT_NEAR(run.vectors.at("v(out)").back(), 1.0, 1e-3);
}

TEST(SpiceSession, SyntaxErrorFails)
{
    const auto message = run_error("spice_syntax_error.sp");
    expect_contains(message, "deck spice_syntax_error");
    expect_contains(message, "while loading the circuit");
    expect_contains(message, "c1 out 0 1p 3 4 5 nothing");
}

TEST(SpiceSession, MissingModelFails)
{
    const auto message = run_error("spice_missing_model.sp");
    expect_contains(message, "deck spice_missing_model");
    expect_contains(message, "nmos_missing");
}

TEST(SpiceSession, MeasurementWithoutCrossingFails)
{
    const auto message = run_error("spice_no_crossing.sp");
    expect_contains(message, "deck spice_no_crossing");
    expect_contains(message, "the measurement above gave no value");
}

TEST(SpiceSession, RunsAfterFailedDeck)
{
    run_error("spice_syntax_error.sp");
    run_error("spice_no_crossing.sp");
    const auto run = session().tran(spice::load_deck(case_path("spice_rc.sp")));
    EXPECT_GT(run.measures.at("half"), 0);
}

TEST(SpiceSession, MalformedDecksFail)
{
    const auto tran_error = [](const std::string& name, std::vector<std::string> lines) {
        return error_of([&] { session().tran(spice::Deck{name, std::move(lines)}); });
    };
    const std::vector<std::string> rc = {"title", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".tran 1p 2n"};
    const auto with = [&](std::vector<std::string> more) {
        auto lines = rc;
        lines.insert(lines.end(), more.begin(), more.end());
        return lines;
    };

    expect_contains(tran_error("no_end", {"title", "r1 a 0 1k"}), ".end are needed");
    expect_contains(tran_error("no_tran", {"title", "v1 a 0 1", "r1 a 0 1k", ".op", ".end"}), "no transient plot");
    expect_contains(tran_error("bad name", with({".end"})), "deck name 'bad name'");
    expect_contains(tran_error("no_measure_name", with({".meas tran", ".end"})), "names no measurement");
    expect_contains(tran_error("measure_twice", with({".meas tran t1 when v(b)=0.5 rise=1", ".meas tran T1 when v(b)=0.6 rise=1", ".end"})),
                    "t1 is given twice");
}

TEST(SpiceSession, ContinuedMeasureCard)
{
    const spice::Deck deck{"continued", {"title", "v1 a 0 pwl(0 0 1p 1)", "r1 a b 1k", "c1 b 0 1p", ".tran 1p 2n",
                                         ".meas tran half when v(b)=0.5", "+ rise=1", ".end"}};
    const auto run = session().tran(deck);
    EXPECT_GT(run.measures.at("half"), 0);
}

TEST(SpiceSession, MissingVectorFails)
{
    const auto message = error_of([] { session().tran(spice::load_deck(case_path("spice_rc.sp")), {"v(nowhere)"}); });
    expect_contains(message, "no vector v(nowhere)");
}

TEST(SpiceSession, SecondSessionRefused)
{
    session();
    const auto message = error_of([] { spice::Session second({SPICE_TEST_RUN_FOLDER, ""}); });
    expect_contains(message, "exists already in this process");
}

TEST(SpiceSession, UnknownKitFails)
{
    const auto message = error_of([] { spice::Session other({SPICE_TEST_RUN_FOLDER, "nokit"}); });
    expect_contains(message, "unknown kit 'nokit'");
}

TEST(SpiceSession, KitDeckRunsOnOneThread)
{
    const auto run = session().tran(spice::load_deck(case_path("spice_kit_nmos.sp")));
    EXPECT_LT(run.measures.at("drain"), 0);
    EXPECT_EQ(thread_count(), 1);
}

TEST(SpiceSessionDeathTest, ControlledExitClosesTheSession)
{
    EXPECT_EXIT(
        {
            std::cerr << run_error("spice_missing_include.sp") << "\n" << run_error("spice_rc.sp") << "\n";
            std::exit(0);
        },
        testing::ExitedWithCode(0), "made a controlled exit.*closed by a controlled exit");
}

TEST(SpicePlayback, Metal2WireCharge)
{
    // C L V is 100 aF/um times 100 um times 1 V, or 10000 aC
    const double expected = 100.0 * 100.0 * 1.0;
    const auto deck = project_path("decks/playback.sp");

    const double charge = spice::playback_charge(session(), metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, deck);
    const double error = spice::playback_error(session(), metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, deck);
    std::cout << "playback charge " << charge << " aC, relative error " << error << "\n";
    EXPECT_LT(std::abs(charge - expected) / expected, 0.005);
    EXPECT_LT(error, 0.005);
}

TEST(SpicePlayback, Metal2TableLadderDrawsTableChargeTimesLength)
{
    // the committed Metal2 table, minimum width alone: C L V is the table's total times 100 um
    // times 1 V
    const auto rows = bnc::app::read_length_table(project_path("tables/Metal2.csv").string());
    const bnc::app::LengthRow& row = rows.front();
    ASSERT_EQ(row.neighbours, 0);
    const double expected = row.total_af_per_um() * 100.0 * 1.0;
    const auto deck = project_path("decks/playback.sp");

    const double charge = spice::playback_charge(session(), row.resistance_ohm_per_um, row.total_af_per_um(), 100.0,
                                                 20, deck);
    std::cout << "Metal2 table playback: " << charge << " aC against " << expected << " aC, error "
              << (charge - expected) / expected << "\n";
    EXPECT_LT(std::abs(charge - expected) / expected, 0.005);
}

TEST(SpicePlayback, UnsettledWireFails)
{
    spice::Drive drive;
    drive.time_constants = 1;
    const auto message = error_of([&] {
        spice::playback_charge(session(), metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20,
                               project_path("decks/playback.sp"), drive);
    });
    expect_contains(message, "has not settled");
}

TEST(SpicePlayback, InputsPastLimitsFail)
{
    const auto deck = project_path("decks/playback.sp");
    const auto charge = [&](double r, double c, double length, int sections, spice::Drive drive = {}) {
        return error_of([&] { spice::playback_charge(session(), r, c, length, sections, deck, drive); });
    };
    const double nan = std::numeric_limits<double>::quiet_NaN();

    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 0), "1 to 1000 ladder sections");
    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, spice::max_sections + 1),
                    "1 to 1000 ladder sections");
    expect_contains(charge(0, metal2_af_per_um, metal2_length_um, 20), "resistance per um");
    expect_contains(charge(nan, metal2_af_per_um, metal2_length_um, 20), "resistance per um");
    expect_contains(charge(metal2_ohm_per_um, 0, metal2_length_um, 20), "capacitance per um");
    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, 0, 20), "length");

    spice::Drive drive;
    drive.volts = 0;
    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, drive), "step voltage");
    drive = {};
    drive.source_ohm = 0;
    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, drive), "source resistance");
    drive = {};
    drive.time_constants = 0;
    expect_contains(charge(metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, drive), "at least one time constant");
}

TEST(SpicePlayback, MissingTemplateFails)
{
    const auto file = case_path("spice_absent.sp");
    const auto message = error_of([&] {
        spice::playback_charge(session(), metal2_ohm_per_um, metal2_af_per_um, metal2_length_um, 20, file);
    });
    expect_contains(message, "deck template not found");
    expect_contains(message, file.string());
}
