#include "formula/coupling_fit.hpp"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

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

std::string read_error(const std::string& name)
{
    try {
        formula::read_points(case_path(name));
    } catch (const formula::FitError& error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was read without an error";
    return {};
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

std::vector<formula::Sample> made_by_form(formula::Form form, const std::vector<double>& coefficients,
                                          const std::vector<formula::Point>& points)
{
    std::vector<formula::Sample> samples;
    for (const auto& point : points)
        samples.push_back({point, formula::evaluate(form, coefficients, point)});
    return samples;
}

// a Metal2-like grid of w and s at the minimum times {1, 2, 4, 8}
std::vector<formula::Point> layer_grid()
{
    std::vector<formula::Point> points;
    for (double width_factor : {1, 2, 4, 8})
        for (double spacing_factor : {1, 2, 4, 8})
            points.push_back({"p" + std::to_string(points.size()), "Metal2", 0.2 * width_factor, 0.21 * spacing_factor,
                              2.4, 0.49});
    return points;
}

formula::Point normalised(double width, double height, double spacing)
{
    return {"one", formula::homogeneous_layer, width, spacing, height, 1.0};
}

const kit::Stack& kit_stack()
{
    static const kit::Stack stack = kit::read_itf(kit::itf_path(std::string(kit::default_kit)));
    return stack;
}

}

// forms at one point

TEST(FormulaFit, HomogeneousFormAtOnePoint)
{
    // w/t = 4, h/t = 2, s/t = 2 with t = 0.5 um
    const std::vector<double> k{1, 2, 3, 1, -1, 0.5, 0.5, 2, 1};
    const formula::Point point{"one", formula::homogeneous_layer, 2.0, 1.0, 1.0, 0.5};
    const double expected = 1 * 16.0 + 3 * 2.0 + 0.5 * (0.5 * 2.0 + 2 * 2.0);
    EXPECT_NEAR(formula::evaluate(formula::Form::homogeneous, k, point), expected, 1e-12);
}

TEST(FormulaFit, ThesisCoefficientsAtUnitRatios)
{
    const double expected = 0.0046 + 0.0271 + 0.496 + 0.914;
    EXPECT_NEAR(formula::evaluate(formula::Form::homogeneous, formula::thesis_coefficients(), normalised(1, 1, 1)),
                expected, 1e-12);
}

TEST(FormulaFit, LayerFormAtOnePoint)
{
    const std::vector<double> c{1, 2, 3, -1, 0.5, 0.5, 2};
    const formula::Point point{"one", "Metal2", 2.0, 1.0, 2.4, 0.5};
    const double expected = 1 * 16.0 + 3 + 0.5 * (0.5 * 2.0 + 2);
    EXPECT_NEAR(formula::evaluate(formula::Form::layer, c, point), expected, 1e-12);
}

TEST(FormulaFit, LayerStartMatchesThesisForm)
{
    // the layer form with the folded start equals Eq. (3.12) times the permittivity
    const formula::Point point{"one", "Metal2", 0.6, 0.42, 2.4, 0.49};
    const auto start = formula::layer_start(2.4 / 0.49, 4.1);
    EXPECT_NEAR(formula::evaluate(formula::Form::layer, start, point),
                4.1 * formula::evaluate(formula::Form::homogeneous, formula::thesis_coefficients(), point), 1e-12);
}

TEST(FormulaFit, GradientMatchesDifferences)
{
    const formula::Point point = normalised(2.5, 1.5, 0.8);
    for (auto form : {formula::Form::homogeneous, formula::Form::layer}) {
        auto coefficients = form == formula::Form::homogeneous ? formula::thesis_coefficients()
                                                               : formula::layer_start(1.5, 4.1);
        const auto analytic = formula::gradient(form, coefficients, point);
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

TEST(FormulaFit, WrongCoefficientCountFails)
{
    expect_contains(fit_error([] { formula::evaluate(formula::Form::layer, {1, 2, 3}, normalised(1, 1, 1)); }),
                    "takes 7 coefficients");
}

TEST(FormulaFit, ZeroSpacingFails)
{
    expect_contains(fit_error([] {
                        formula::evaluate(formula::Form::homogeneous, formula::thesis_coefficients(),
                                          normalised(1, 1, 0));
                    }),
                    "finite positive lengths");
}

// recovery of known coefficients

TEST(FormulaFit, RecoversHomogeneousCoefficients)
{
    const std::vector<double> truth{0.006, 1.4, 0.035, 1.3, -1.2, 0.55, 0.4, 0.8, 0.25};
    const auto samples = made_by_form(formula::Form::homogeneous, truth, formula::homogeneous_training());
    const auto result = formula::fit(formula::Form::homogeneous, samples, formula::thesis_coefficients());
    for (std::size_t j = 0; j < truth.size(); ++j)
        EXPECT_NEAR(result.coefficients[j], truth[j], 1e-6) << "k" << j;
    EXPECT_LT(result.training_rms_pct, 1e-6);
}

TEST(FormulaFit, RecoversLayerCoefficients)
{
    const std::vector<double> truth{0.03, 1.5, 0.4, -1.1, 2.2, 0.3, 3.5};
    const auto samples = made_by_form(formula::Form::layer, truth, layer_grid());
    const auto result = formula::fit(formula::Form::layer, samples, formula::layer_start(2.4 / 0.49, 4.1));
    for (std::size_t j = 0; j < truth.size(); ++j)
        EXPECT_NEAR(result.coefficients[j], truth[j], 1e-6) << "c" << j;
}

// fits that must fail

TEST(FormulaFit, TooFewPointsFails)
{
    const auto truth = formula::thesis_coefficients();
    auto points = formula::homogeneous_training();
    points.resize(8);
    const auto samples = made_by_form(formula::Form::homogeneous, truth, points);
    expect_contains(fit_error([&] { formula::fit(formula::Form::homogeneous, samples, truth); }),
                    "9 coefficients but only 8 training points");
}

TEST(FormulaFit, EvaluationLimitFails)
{
    const std::vector<double> truth{0.03, 1.5, 0.4, -1.1, 2.2, 0.3, 3.5};
    const auto samples = made_by_form(formula::Form::layer, truth, layer_grid());
    formula::FitOptions options;
    options.max_evaluations = 2;
    expect_contains(fit_error([&] {
                        formula::fit(formula::Form::layer, samples, formula::layer_start(2.4 / 0.49, 4.1), options);
                    }),
                    "did not converge");
}

TEST(FormulaFit, NanReferenceFails)
{
    auto samples = made_by_form(formula::Form::layer, formula::layer_start(4.9, 4.1), layer_grid());
    samples[5].coupling = std::numeric_limits<double>::quiet_NaN();
    expect_contains(fit_error([&] { formula::fit(formula::Form::layer, samples, formula::layer_start(4.9, 4.1)); }),
                    "training point p5");
}

// training and validation sets

TEST(FormulaFit, TrainingAndHeldOutShareNoPoint)
{
    const auto& stack = kit_stack();
    ASSERT_FALSE(stack.metals().empty());
    for (const kit::Layer* metal : stack.metals()) {
        const auto shared = formula::shared_points(formula::layer_training(stack, metal->name),
                                                   formula::layer_heldout(stack, metal->name));
        EXPECT_TRUE(shared.empty()) << metal->name << ": " << (shared.empty() ? "" : shared.front());
    }
    EXPECT_TRUE(formula::shared_points(formula::homogeneous_training(), formula::homogeneous_heldout()).empty());
}

TEST(FormulaFit, CommittedHeldOutFileMatchesSetsAndSharesNoPoint)
{
    const auto& stack = kit_stack();
    const auto committed = formula::read_points(case_path("fit_heldout_parallel.csv"));

    std::vector<formula::Point> expected;
    std::vector<formula::Point> training;
    for (const kit::Layer* metal : stack.metals()) {
        const auto heldout = formula::layer_heldout(stack, metal->name);
        expected.insert(expected.end(), heldout.begin(), heldout.end());
        const auto grid = formula::layer_training(stack, metal->name);
        training.insert(training.end(), grid.begin(), grid.end());
    }
    const auto homogeneous = formula::homogeneous_heldout();
    expected.insert(expected.end(), homogeneous.begin(), homogeneous.end());
    const auto table = formula::homogeneous_training();
    training.insert(training.end(), table.begin(), table.end());

    ASSERT_EQ(committed.size(), expected.size());
    EXPECT_EQ(formula::shared_points(committed, expected).size(), expected.size());
    EXPECT_TRUE(formula::shared_points(committed, training).empty());
}

TEST(FormulaFit, SharedPointIsFound)
{
    auto training = formula::homogeneous_training();
    auto heldout = formula::homogeneous_heldout();
    heldout.push_back(training[3]);
    heldout.back().name = "renamed";
    const auto shared = formula::shared_points(training, heldout);
    ASSERT_EQ(shared.size(), 1u);
    expect_contains(shared.front(), "renamed");
}

TEST(FormulaFit, HeldOutFileRoundTrip)
{
    const auto file = std::filesystem::temp_directory_path() / "formula_fit_heldout_round_trip.csv";
    formula::write_heldout_sets(kit_stack(), file, "formula_fit_tests");
    const auto points = formula::read_points(file);
    std::filesystem::remove(file);
    EXPECT_EQ(points.size(), 7u * 25u + formula::homogeneous_heldout().size());
}

// point files

TEST(FormulaFit, MissingPointFileFails)
{
    expect_contains(read_error("fit_points_absent.csv"), "cannot read the point file");
}

TEST(FormulaFit, GarbledPointFileFails)
{
    const auto message = read_error("fit_points_garbled.csv");
    expect_contains(message, "fit_points_garbled.csv:3");
    expect_contains(message, "'wide' is not a number");
}

TEST(FormulaFit, ShortLineFails)
{
    expect_contains(read_error("fit_points_short_line.csv"), "expected 6 fields, found 5");
}

TEST(FormulaFit, BadHeaderFails)
{
    expect_contains(read_error("fit_points_bad_header.csv"), "fit_points_bad_header.csv:1: expected the header");
}

TEST(FormulaFit, NegativeLengthFails)
{
    expect_contains(read_error("fit_points_negative.csv"), "must be finite and positive");
}

TEST(FormulaFit, NanLengthFails)
{
    expect_contains(read_error("fit_points_nan.csv"), "must be finite and positive");
}

TEST(FormulaFit, PointListedTwiceFails)
{
    expect_contains(read_error("fit_points_twice.csv"), "Metal2_a is listed twice");
}

TEST(FormulaFit, EmptyPointFileFails)
{
    expect_contains(read_error("fit_points_empty.csv"), "has no row");
}

TEST(FormulaFit, UnknownLayerFails)
{
    expect_contains(fit_error([] { formula::layer_training(kit_stack(), "nokit_metal"); }),
                    "'nokit_metal' is not a routing metal");
}

// worst case and histogram

TEST(FormulaFit, WorseKeepsLargerMagnitudeInBothOrders)
{
    const formula::Case small{"small", 2.0};
    const formula::Case large{"large", -7.5};
    EXPECT_EQ(formula::worse(small, large).name, "large");
    EXPECT_EQ(formula::worse(large, small).name, "large");
    EXPECT_EQ(formula::worst_case({small, large}).name, "large");
    EXPECT_EQ(formula::worst_case({large, small}).name, "large");
}

TEST(FormulaFit, WorseNeverDropsNan)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const formula::Case finite{"finite", 3.0};
    const formula::Case broken{"broken", nan};
    expect_contains(fit_error([&] { formula::worse(finite, broken); }), "case broken");
    expect_contains(fit_error([&] { formula::worse(broken, finite); }), "case broken");
    expect_contains(fit_error([&] { formula::worst_case({finite, broken}); }), "case broken");
    expect_contains(fit_error([&] { formula::worst_case({broken, finite}); }), "case broken");
    expect_contains(fit_error([&] { formula::worst_case({}); }), "no case");
}

TEST(FormulaFit, HistogramBinEdges)
{
    const auto counts = formula::histogram({{"a", 0.99}, {"b", -1.0}, {"c", 9.999}, {"d", 10.0}, {"e", -10.5}});
    EXPECT_EQ(counts[0], 1);
    EXPECT_EQ(counts[1], 1);
    EXPECT_EQ(counts[9], 1);
    EXPECT_EQ(counts[10], 2);
}

TEST(FormulaFit, HistogramRejectsInfinity)
{
    const double infinity = std::numeric_limits<double>::infinity();
    expect_contains(fit_error([&] { formula::histogram({{"a", 1.0}, {"far", infinity}}); }), "case far");
}

TEST(FormulaFit, HistogramTextAndSvg)
{
    std::array<int, formula::histogram_bins> counts{};
    counts[2] = 3;
    counts[10] = 1;
    const auto text = formula::histogram_text(counts);
    expect_contains(text, "2-3%      3 ###");
    expect_contains(text, ">=10%     1 #");
    const auto svg = formula::histogram_svg(counts, "eq3_12_layer_Metal1");
    expect_contains(svg, "<svg");
    expect_contains(svg, "eq3_12_layer_Metal1");
    expect_contains(svg, "</svg>");
}

TEST(FormulaFit, PointOffTheStackFails)
{
    const formula::Point point{"Metal2_moved", "Metal2", 0.2, 0.21, 3.0, 0.49};
    expect_contains(fit_error([&] { formula::solve_points(kit_stack(), {point}, 1); }), "but the stack places Metal2");
}

// report and bench figures

TEST(FormulaFit, ReportListsEveryMissAndWritesSvg)
{
    formula::Outcome layer;
    layer.fit.form = formula::Form::layer;
    layer.fit.layer = "Metal2";
    layer.fit.coefficients = {1, 2, 3, 4, 5, 6, 7};
    layer.heldout = {{"Metal2_a", 1.5}, {"Metal2_b", -12.0}, {"Metal2_c", 30.0}};

    formula::Outcome homogeneous;
    homogeneous.fit.form = formula::Form::homogeneous;
    homogeneous.fit.layer = formula::homogeneous_layer;
    homogeneous.fit.coefficients = formula::thesis_coefficients();
    homogeneous.heldout = {{"homogeneous_a", 0.5}};
    for (const auto& point : formula::homogeneous_training())
        homogeneous.start_training.push_back({point.name, 1.0});

    const auto folder = std::filesystem::temp_directory_path() / "formula_fit_report_test";
    std::filesystem::create_directories(folder);
    const auto report = formula::fit_report({layer, homogeneous}, folder.string());
    const bool svg_written = std::filesystem::exists(folder / "fit_eq3_12_layer_Metal2.svg");
    std::filesystem::remove_all(folder);

    EXPECT_EQ(report.substr(0, report.find('\n')).find("blocknetcap fit") != std::string::npos, true);
    EXPECT_TRUE(svg_written);
    expect_contains(report, "| Metal2_b | -12.00 |");
    expect_contains(report, "| Metal2_c | 30.00 |");
    expect_contains(report, "Metal2_c at 30.00%");
    expect_contains(report, "where Table 3.3 lists -3.72%, -9.55%, -3.51% and 42.23%");

    const auto figures = formula::fit_figures({layer, homogeneous});
    auto figure = [&](const std::string& name) {
        for (const auto& [key, value] : figures)
            if (key == name)
                return value;
        ADD_FAILURE() << name << " is not among the figures";
        return -1.0;
    };
    EXPECT_DOUBLE_EQ(figure("eq3_12_layer_worst_heldout_pct"), 30.0);
    EXPECT_DOUBLE_EQ(figure("eq3_12_layer_heldout_over_10pct"), 2.0);
    EXPECT_DOUBLE_EQ(figure("eq3_12_layer_Metal2_heldout_over_10pct"), 2.0);
    EXPECT_DOUBLE_EQ(figure("eq3_12_homogeneous_heldout_over_10pct"), 0.0);
}
