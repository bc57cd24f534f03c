#include "formula/crossover_fit.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "geometry/capacitance.hpp"
#include "kit/itf.hpp"

namespace formula = bnc::formula;
namespace kit = bnc::kit;

namespace {

std::filesystem::path case_path(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases" / name;
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' is not in: " << message;
}

template <typename Call>
std::string fit_error(Call call)
{
    try {
        call();
    } catch (const formula::FitError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no FitError was thrown";
    return {};
}

std::string table_error(const std::string& name)
{
    return fit_error([&] { formula::read_crossover_table(case_path(name)); });
}

const kit::Stack& kit_stack()
{
    static const kit::Stack stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    return stack;
}

std::vector<formula::Sample> made_by_form(formula::Form form, const std::vector<double>& coefficients,
                                          const std::vector<formula::Point>& points)
{
    std::vector<formula::Sample> samples;
    for (const auto& point : points)
        samples.push_back({point, formula::evaluate(form, coefficients, point)});
    return samples;
}

// a table whose couplings come from the forms themselves, with the rows of the committed point sets
std::vector<formula::CrossoverRow> synthetic_rows(const std::vector<formula::Point>& validation)
{
    const auto& stack = kit_stack();
    std::vector<formula::CrossoverRow> rows;
    auto add = [&](const std::string& set, const formula::Point& point) {
        formula::CrossoverRow row;
        row.set = set;
        row.point = point;
        const bool homogeneous = point.layer == formula::homogeneous_layer;
        const auto coefficients = homogeneous ? formula::crossover_homogeneous_start()
                                              : formula::crossover_pair_start(stack, formula::metal_pair(stack, point.layer));
        row.coupling = formula::evaluate(homogeneous ? formula::Form::crossover_homogeneous : formula::Form::crossover_pair,
                                         coefficients, point);
        row.coupling_af = row.coupling * bnc::geometry::vacuum_permittivity_af_per_um * point.thickness_um;
        row.upper_thickness_um = point.thickness_um;
        row.length_um = 5 * point.width_um;
        row.panels = 100;
        row.levels = 2;
        row.last_change_pct = 0.1;
        rows.push_back(row);
    };
    for (const auto& point : formula::crossover_training_points(stack))
        add("training", point);
    for (const auto& point : validation)
        add("validation", point);
    return rows;
}

std::filesystem::path write_table(const std::vector<formula::CrossoverRow>& rows, const std::string& name)
{
    const auto file = std::filesystem::temp_directory_path() / name;
    std::ofstream out(file);
    out << formula::crossover_table_csv(rows, "formula_crossover_tests");
    return file;
}

}

// forms at one point

TEST(CrossoverFit, PairFormAtOnePoint)
{
    // w/t = 4 with t = 0.5 um: 2 * 4^1 + 3 + 0.5 * 4^2
    const std::vector<double> c{2, 1, 3, 0.5, 2};
    const formula::Point point{"one", "Metal2_Metal3", 2.0, 0.54, 2.4, 0.5};
    EXPECT_NEAR(formula::evaluate(formula::Form::crossover_pair, c, point), 8 + 3 + 8, 1e-12);
}

TEST(CrossoverFit, HomogeneousFormAtOnePoint)
{
    // w/t = 2, h/t = 4, s/t = 0.5: 1 * 2^2 + 0.5 * 4^0.5 + 0.5^-1 * (3 * 2^1 + 1 * 4^1)
    const std::vector<double> k{1, 2, 0.5, 0.5, -1, 3, 1, 1, 1};
    const formula::Point point{"one", formula::homogeneous_layer, 2.0, 0.5, 4.0, 1.0};
    EXPECT_NEAR(formula::evaluate(formula::Form::crossover_homogeneous, k, point), 4 + 1 + 2 * (6 + 4), 1e-12);
}

TEST(CrossoverFit, GradientMatchesDifferences)
{
    const formula::Point point{"one", formula::homogeneous_layer, 2.5, 0.8, 1.5, 1.0};
    const std::vector<std::pair<formula::Form, std::vector<double>>> cases{
        {formula::Form::crossover_pair, {2.1, 1.1, 3.2, 0.7, 1.9}},
        {formula::Form::crossover_homogeneous, formula::crossover_homogeneous_start()}};
    for (const auto& [form, coefficients] : cases) {
        const auto analytic = formula::gradient(form, coefficients, point);
        ASSERT_EQ(analytic.size(), coefficients.size());
        for (std::size_t j = 0; j < coefficients.size(); ++j) {
            const double step = 1e-6;
            auto up = coefficients;
            auto down = coefficients;
            up[j] += step;
            down[j] -= step;
            const double difference =
                (formula::evaluate(form, up, point) - formula::evaluate(form, down, point)) / (2 * step);
            EXPECT_NEAR(analytic[j], difference, 1e-6 * std::max(1.0, std::abs(difference)))
                << formula::form_name(form) << " coefficient " << j;
        }
    }
}

TEST(CrossoverFit, NamesAndCounts)
{
    EXPECT_EQ(formula::form_name(formula::Form::crossover_pair), "eq3_13_pair");
    EXPECT_EQ(formula::form_name(formula::Form::crossover_homogeneous), "eq3_13_homogeneous");
    EXPECT_EQ(formula::coefficient_count(formula::Form::crossover_pair), 5);
    EXPECT_EQ(formula::coefficient_names(formula::Form::crossover_pair).back(), "c4");
    EXPECT_EQ(formula::coefficient_names(formula::Form::crossover_homogeneous).back(), "k8");
    expect_contains(fit_error([] {
                        formula::evaluate(formula::Form::crossover_pair, {1, 2, 3},
                                          {"one", "Metal2_Metal3", 1, 1, 1, 1});
                    }),
                    "takes 5 coefficients");
}

// recovery of known coefficients

TEST(CrossoverFit, RecoversPairCoefficients)
{
    const auto& stack = kit_stack();
    const auto pair = formula::metal_pair(stack, "Metal2_Metal3");
    const std::vector<double> truth{7.5, 0.9, 3.0, 6.5, 1.8};
    const auto samples = made_by_form(formula::Form::crossover_pair, truth, formula::crossover_training(stack, pair.name));
    const auto result = formula::fit(formula::Form::crossover_pair, samples, formula::crossover_pair_start(stack, pair));
    for (std::size_t j = 0; j < truth.size(); ++j)
        EXPECT_NEAR(result.coefficients[j], truth[j], 1e-5) << "c" << j;
    EXPECT_LT(result.training_rms_pct, 1e-6);
}

TEST(CrossoverFit, RecoversHomogeneousCoefficients)
{
    const std::vector<double> truth{2.4, 0.95, 0.8, 0.3, -0.9, 1.2, 1.9, 0.6, 0.1};
    const auto samples = made_by_form(formula::Form::crossover_homogeneous, truth,
                                      formula::crossover_homogeneous_training());
    const auto result = formula::fit(formula::Form::crossover_homogeneous, samples, formula::crossover_homogeneous_start());
    for (std::size_t j = 0; j < truth.size(); ++j)
        EXPECT_NEAR(result.coefficients[j], truth[j], 1e-5) << "k" << j;
}

// pairs and point sets

TEST(CrossoverFit, AdjacentPairsOfTheKit)
{
    const auto pairs = formula::metal_pairs(kit_stack());
    ASSERT_EQ(pairs.size(), 6u);
    EXPECT_EQ(pairs.front().name, "Metal1_Metal2");
    EXPECT_EQ(pairs.back().name, "TopMetal1_TopMetal2");
    for (const auto& pair : pairs) {
        EXPECT_LT(pair.lower->top_um, pair.upper->bottom_um) << pair.name;
        EXPECT_DOUBLE_EQ(pair.min_width_um, std::max(pair.lower->min_width_um, pair.upper->min_width_um));
    }
    expect_contains(fit_error([] { formula::metal_pair(kit_stack(), "nokit_pair"); }), "'nokit_pair' is not a pair");
}

TEST(CrossoverFit, PairPointsTakeTheStackGap)
{
    const auto& stack = kit_stack();
    const auto pair = formula::metal_pair(stack, "Metal4_Metal5");
    for (const auto& point : formula::crossover_training(stack, pair.name)) {
        EXPECT_DOUBLE_EQ(point.spacing_um, pair.upper->bottom_um - pair.lower->top_um);
        EXPECT_DOUBLE_EQ(point.height_um, pair.lower->bottom_um);
        EXPECT_DOUBLE_EQ(point.thickness_um, pair.lower->thickness_um);
        EXPECT_GE(point.width_um, pair.min_width_um);
    }
}

TEST(CrossoverFit, TrainingAndHeldOutShareNoPoint)
{
    const auto& stack = kit_stack();
    for (const auto& pair : formula::metal_pairs(stack)) {
        const auto shared = formula::shared_points(formula::crossover_training(stack, pair.name),
                                                   formula::crossover_heldout(stack, pair.name));
        EXPECT_TRUE(shared.empty()) << pair.name << ": " << (shared.empty() ? "" : shared.front());
    }
    EXPECT_TRUE(formula::shared_points(formula::crossover_homogeneous_training(),
                                       formula::crossover_homogeneous_heldout())
                    .empty());
}

TEST(CrossoverFit, CommittedHeldOutFileMatchesSetsAndSharesNoPoint)
{
    const auto& stack = kit_stack();
    const auto committed = formula::read_points(case_path("fit_heldout_crossover.csv"));
    std::vector<formula::Point> expected;
    for (const auto& pair : formula::metal_pairs(stack)) {
        const auto heldout = formula::crossover_heldout(stack, pair.name);
        expected.insert(expected.end(), heldout.begin(), heldout.end());
    }
    const auto homogeneous = formula::crossover_homogeneous_heldout();
    expected.insert(expected.end(), homogeneous.begin(), homogeneous.end());

    ASSERT_EQ(committed.size(), expected.size());
    EXPECT_EQ(formula::shared_points(committed, expected).size(), expected.size());
    EXPECT_TRUE(formula::shared_points(committed, formula::crossover_training_points(stack)).empty());
}

TEST(CrossoverFit, CommittedTableFitsEveryPairAndTheHomogeneousCase)
{
    const auto outcomes = formula::run_crossover_fits(kit_stack(), case_path("fit_heldout_crossover.csv"),
                                                      case_path("crossover_fit_table.csv"));
    ASSERT_EQ(outcomes.size(), 7u);
    EXPECT_EQ(outcomes.front().fit.layer, "Metal1_Metal2");
    EXPECT_EQ(outcomes.back().fit.form, formula::Form::crossover_homogeneous);
    for (const auto& outcome : outcomes)
        EXPECT_FALSE(outcome.heldout.empty()) << outcome.fit.layer;
}

// the table

TEST(CrossoverFit, TableRoundTrip)
{
    const auto validation = formula::read_points(case_path("fit_heldout_crossover.csv"));
    const auto rows = synthetic_rows(validation);
    const auto file = write_table(rows, "crossover_round_trip.csv");
    const auto read = formula::read_crossover_table(file);
    std::filesystem::remove(file);
    ASSERT_EQ(read.size(), rows.size());
    EXPECT_EQ(read.back().set, "validation");
    EXPECT_NEAR(read.front().coupling / rows.front().coupling, 1.0, 1e-9);
}

TEST(CrossoverFit, SyntheticTableRecoversTheStarts)
{
    const auto heldout_file = case_path("fit_heldout_crossover.csv");
    const auto rows = synthetic_rows(formula::read_points(heldout_file));
    const auto file = write_table(rows, "crossover_synthetic.csv");
    const auto outcomes = formula::run_crossover_fits(kit_stack(), heldout_file, file);
    std::filesystem::remove(file);
    for (const auto& outcome : outcomes)
        EXPECT_LT(std::abs(formula::worst_case(outcome.heldout).error_pct), 1e-3) << outcome.fit.layer;
}

TEST(CrossoverFit, TableMissingATrainingRowFails)
{
    const auto heldout_file = case_path("fit_heldout_crossover.csv");
    auto rows = synthetic_rows(formula::read_points(heldout_file));
    rows.erase(rows.begin() + 3);
    const auto file = write_table(rows, "crossover_missing_row.csv");
    const auto message = fit_error([&] { formula::run_crossover_fits(kit_stack(), heldout_file, file); });
    std::filesystem::remove(file);
    expect_contains(message, "training rows where the grid has");
}

TEST(CrossoverFit, TableWithAMovedPointFails)
{
    const auto heldout_file = case_path("fit_heldout_crossover.csv");
    auto rows = synthetic_rows(formula::read_points(heldout_file));
    rows[2].point.width_um *= 1.01;
    const auto file = write_table(rows, "crossover_moved_row.csv");
    const auto message = fit_error([&] { formula::run_crossover_fits(kit_stack(), heldout_file, file); });
    std::filesystem::remove(file);
    expect_contains(message, "does not match the geometry");
}

TEST(CrossoverFit, TableWithADifferentValidationSetFails)
{
    const auto heldout_file = case_path("fit_heldout_crossover.csv");
    auto validation = formula::read_points(heldout_file);
    validation.pop_back();
    const auto file = write_table(synthetic_rows(validation), "crossover_short_validation.csv");
    const auto message = fit_error([&] { formula::run_crossover_fits(kit_stack(), heldout_file, file); });
    std::filesystem::remove(file);
    expect_contains(message, "validation rows where");
}

TEST(CrossoverFit, MissingTableFails) { expect_contains(table_error("crossover_table_absent.csv"), "cannot read the table"); }

TEST(CrossoverFit, BadHeaderFails)
{
    expect_contains(table_error("crossover_table_bad_header.csv"), "crossover_table_bad_header.csv:1: expected the header");
}

TEST(CrossoverFit, GarbledValueFails)
{
    const auto message = table_error("crossover_table_garbled.csv");
    expect_contains(message, "crossover_table_garbled.csv:3");
    expect_contains(message, "'sixty' is not a number");
}

TEST(CrossoverFit, ShortLineFails)
{
    expect_contains(table_error("crossover_table_short_line.csv"), "expected 14 fields, found 13");
}

TEST(CrossoverFit, UnknownSetFails)
{
    expect_contains(table_error("crossover_table_unknown_set.csv"), "set 'testing' is neither training nor validation");
}

TEST(CrossoverFit, RowListedTwiceFails)
{
    expect_contains(table_error("crossover_table_twice.csv"), "Metal1_Metal2_w0.200 is listed twice");
}

TEST(CrossoverFit, InconsistentNormalisationFails)
{
    expect_contains(table_error("crossover_table_inconsistent.csv"), "is not c12_af over eps0 t");
}

TEST(CrossoverFit, FractionalCountFails)
{
    expect_contains(table_error("crossover_table_not_count.csv"), "'520.5' is not a count");
}

TEST(CrossoverFit, NegativeCouplingFails)
{
    expect_contains(table_error("crossover_table_negative.csv"), "must be finite and positive");
}

TEST(CrossoverFit, NanCouplingFails)
{
    expect_contains(table_error("crossover_table_nan.csv"), "must be finite and positive");
}

TEST(CrossoverFit, TableWithoutRowsFails)
{
    expect_contains(table_error("crossover_table_empty_rows.csv"), "has no row");
}

// report and bench figures

TEST(CrossoverFit, FiguresPerPairAndForm)
{
    formula::Outcome metal;
    metal.fit.form = formula::Form::crossover_pair;
    metal.fit.layer = "Metal1_Metal2";
    metal.fit.coefficients = {1, 1, 1, 1, 2};
    metal.heldout = {{"Metal1_Metal2_a", 3.0}, {"Metal1_Metal2_b", -11.0}};
    formula::Outcome top = metal;
    top.fit.layer = "TopMetal1_TopMetal2";
    top.heldout = {{"TopMetal1_TopMetal2_a", 4.0}};

    const auto figures = formula::fit_figures({metal, top});
    auto figure = [&](const std::string& name) {
        for (const auto& [key, value] : figures)
            if (key == name)
                return value;
        ADD_FAILURE() << name << " is not among the figures";
        return -1.0;
    };
    EXPECT_DOUBLE_EQ(figure("eq3_13_pair_worst_heldout_pct"), 11.0);
    EXPECT_DOUBLE_EQ(figure("eq3_13_pair_heldout_over_10pct"), 1.0);
    EXPECT_DOUBLE_EQ(figure("eq3_13_pair_Metal1_Metal2_worst_heldout_pct"), 11.0);
    EXPECT_DOUBLE_EQ(figure("eq3_13_pair_TopMetal1_TopMetal2_worst_heldout_pct"), 4.0);
}

TEST(CrossoverFit, ReportGivesTable34OverTheMomentMethod)
{
    formula::Outcome homogeneous;
    homogeneous.fit.form = formula::Form::crossover_homogeneous;
    homogeneous.fit.layer = formula::homogeneous_layer;
    homogeneous.fit.coefficients = formula::crossover_homogeneous_start();
    homogeneous.heldout = {{"homogeneous_a", -12.5}};
    for (const auto& point : formula::crossover_homogeneous_training())
        homogeneous.training.push_back({point, 10.0});

    const auto folder = std::filesystem::temp_directory_path() / "formula_crossover_report_test";
    std::filesystem::create_directories(folder);
    const auto report = formula::fit_report({homogeneous}, folder.string());
    const bool svg_written = std::filesystem::exists(folder / "fit_eq3_13_homogeneous.svg");
    std::filesystem::remove_all(folder);

    EXPECT_TRUE(svg_written);
    // 39.323 / 10 and 27.732 / 10 at w/t = 1, h/t = 0.5
    expect_contains(report, "| 1 | 0.5 | 3.932 | 2.773 |");
    expect_contains(report, "| 10 | 5 | 41.960 | 38.705 |");
    expect_contains(report, "| homogeneous_a | -12.50 |");

    homogeneous.training.erase(homogeneous.training.begin());
    expect_contains(fit_error([&] { formula::fit_report({homogeneous}, folder.string()); }),
                    "training grid lacks w/t 1, h/t 0.5, s/t 0.5");
}
