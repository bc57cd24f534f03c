#include "formula/coupling_fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>

#include "geometry/capacitance.hpp"
#include "geometry/csv.hpp"
#include "geometry/parallel.hpp"
#include "geometry/section.hpp"
#include "geometry/stack_reduction.hpp"
#include "mom/solver.hpp"

namespace bnc::formula {

namespace {

const char* points_header = "name,layer,width_um,spacing_um,height_um,thickness_um";

const std::vector<double> training_factors{1, 2, 4, 8};
const std::vector<double> heldout_factors{1.4, 2.8, 5.7, 10, 12};

const std::vector<double> table_width{1, 2, 5, 10};
const std::vector<double> table_height{0.5, 1, 2, 5};
const std::vector<double> table_spacing{0.5, 1, 2, 5};
const std::vector<double> heldout_width{1.5, 3.5, 7, 14};
const std::vector<double> heldout_height{0.75, 1.5, 3.5};
const std::vector<double> heldout_spacing{0.75, 1.5, 3.5, 7};

double on_grid(double length_um) { return std::round(length_um * 200.0) / 200.0; }

std::string number(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string short_number(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

const kit::Layer& routing_metal(const kit::Stack& stack, const std::string& layer)
{
    const kit::Layer* metal = stack.find(layer);
    if (metal == nullptr || !metal->is_metal())
        throw FitError("coupling fit: '" + layer + "' is not a routing metal of the stack");
    return *metal;
}

// normalised lengths w/t, h/t and s/t
struct Ratios {
    double width;
    double height;
    double spacing;
};

Ratios ratios(const Point& point)
{
    if (!(point.thickness_um > 0) || !(point.width_um > 0) || !(point.spacing_um > 0) || !(point.height_um > 0)
        || !std::isfinite(point.thickness_um) || !std::isfinite(point.width_um) || !std::isfinite(point.spacing_um)
        || !std::isfinite(point.height_um))
        throw FitError("coupling fit: point " + point.name + " needs finite positive lengths");
    return {point.width_um / point.thickness_um, point.height_um / point.thickness_um,
            point.spacing_um / point.thickness_um};
}

void check_count(Form form, const std::vector<double>& coefficients)
{
    if (static_cast<int>(coefficients.size()) != coefficient_count(form))
        throw FitError("coupling fit: form " + form_name(form) + " takes " + std::to_string(coefficient_count(form))
                       + " coefficients, not " + std::to_string(coefficients.size()));
}

// residuals value / reference - 1 and their Jacobian
struct Residuals {
    Form form;
    const std::vector<Sample>* samples;

    int inputs() const { return coefficient_count(form); }
    int values() const { return static_cast<int>(samples->size()); }

    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& residual) const
    {
        const std::vector<double> coefficients(x.data(), x.data() + x.size());
        for (int i = 0; i < values(); ++i) {
            const Sample& sample = (*samples)[i];
            residual(i) = evaluate(form, coefficients, sample.point) / sample.coupling - 1.0;
        }
        return 0;
    }

    int df(const Eigen::VectorXd& x, Eigen::MatrixXd& jacobian) const
    {
        const std::vector<double> coefficients(x.data(), x.data() + x.size());
        for (int i = 0; i < values(); ++i) {
            const Sample& sample = (*samples)[i];
            const auto row = gradient(form, coefficients, sample.point);
            for (int j = 0; j < inputs(); ++j)
                jacobian(i, j) = row[j] / sample.coupling;
        }
        return 0;
    }
};

Sample solve_point(const kit::Stack& stack, const Point& point)
{
    geometry::Section section;
    section.name = point.name;
    double height = point.height_um;
    double thickness = point.thickness_um;
    if (point.layer == homogeneous_layer) {
        section.medium = {geometry::Region{}};
    } else {
        // take the stack's own heights, because a rounded copy from a file can end a hair above
        // the interface that the trace touches
        const kit::Layer& metal = routing_metal(stack, point.layer);
        if (std::abs(metal.bottom_um - height) > 1e-6 || std::abs(metal.thickness_um - thickness) > 1e-6)
            throw FitError("coupling fit: point " + point.name + " has height " + short_number(height)
                           + " and thickness " + short_number(thickness) + " but the stack places " + point.layer
                           + " at " + short_number(metal.bottom_um) + " with thickness "
                           + short_number(metal.thickness_um));
        height = metal.bottom_um;
        thickness = metal.thickness_um;
        section.medium = geometry::reduced_medium(stack, {point.layer});
    }
    section.traces.push_back({point.layer, 0.0, point.width_um, height, thickness});
    section.traces.push_back({point.layer, point.width_um + point.spacing_um, point.width_um, height, thickness});

    const auto result = mom::solve(section);
    const double coupling = result.capacitance.coupling(0, 1) / geometry::vacuum_permittivity_af_per_um;
    if (!std::isfinite(coupling) || !(coupling > 0))
        throw FitError("coupling fit: section " + point.name + " gave coupling " + short_number(coupling));
    return {point, coupling};
}

bool per_layer(Form form) { return form == Form::layer || form == Form::crossover_pair; }

std::string case_label(const Fit& fit)
{
    return form_name(fit.form) + (per_layer(fit.form) ? "_" + fit.layer : "");
}

}

std::string form_name(Form form)
{
    switch (form) {
    case Form::homogeneous:
        return "eq3_12_homogeneous";
    case Form::layer:
        return "eq3_12_layer";
    case Form::crossover_homogeneous:
        return "eq3_13_homogeneous";
    case Form::crossover_pair:
        return "eq3_13_pair";
    }
    throw FitError("coupling fit: unknown form");
}

int coefficient_count(Form form)
{
    switch (form) {
    case Form::homogeneous:
    case Form::crossover_homogeneous:
        return 9;
    case Form::layer:
        return 7;
    case Form::crossover_pair:
        return 5;
    }
    throw FitError("coupling fit: unknown form");
}

std::vector<std::string> coefficient_names(Form form)
{
    std::vector<std::string> names;
    const std::string prefix = per_layer(form) ? "c" : "k";
    for (int i = 0; i < coefficient_count(form); ++i)
        names.push_back(prefix + std::to_string(i));
    return names;
}

std::vector<double> thesis_coefficients()
{
    return {0.0046, 1.617, 0.0271, 1.56, -1.05817, 0.496, 0.348, 0.914, 0.203};
}

std::vector<double> layer_start(double height_over_thickness, double relative_permittivity)
{
    const auto k = thesis_coefficients();
    const double eps = relative_permittivity;
    return {eps * k[0], k[1], eps * k[2] * std::pow(height_over_thickness, k[3]), k[4], eps * k[5], k[6],
            eps * k[7] * std::pow(height_over_thickness, k[8])};
}

double evaluate(Form form, const std::vector<double>& k, const Point& point)
{
    check_count(form, k);
    const Ratios r = ratios(point);
    switch (form) {
    case Form::homogeneous:
    case Form::crossover_homogeneous:
        return k[0] * std::pow(r.width, k[1]) + k[2] * std::pow(r.height, k[3])
               + std::pow(r.spacing, k[4]) * (k[5] * std::pow(r.width, k[6]) + k[7] * std::pow(r.height, k[8]));
    case Form::layer:
        return k[0] * std::pow(r.width, k[1]) + k[2]
               + std::pow(r.spacing, k[3]) * (k[4] * std::pow(r.width, k[5]) + k[6]);
    case Form::crossover_pair:
        return k[0] * std::pow(r.width, k[1]) + k[2] + k[3] * std::pow(r.width, k[4]);
    }
    throw FitError("coupling fit: unknown form");
}

std::vector<double> gradient(Form form, const std::vector<double>& k, const Point& point)
{
    check_count(form, k);
    const Ratios r = ratios(point);
    const double log_width = std::log(r.width);
    const double log_height = std::log(r.height);
    const double log_spacing = std::log(r.spacing);

    if (form == Form::crossover_pair) {
        const double first = std::pow(r.width, k[1]);
        const double second = std::pow(r.width, k[4]);
        return {first, k[0] * first * log_width, 1.0, second, k[3] * second * log_width};
    }

    if (form == Form::homogeneous || form == Form::crossover_homogeneous) {
        const double width_term = std::pow(r.width, k[1]);
        const double height_term = std::pow(r.height, k[3]);
        const double spacing_term = std::pow(r.spacing, k[4]);
        const double inner_width = std::pow(r.width, k[6]);
        const double inner_height = std::pow(r.height, k[8]);
        const double inner = k[5] * inner_width + k[7] * inner_height;
        return {width_term,
                k[0] * width_term * log_width,
                height_term,
                k[2] * height_term * log_height,
                spacing_term * log_spacing * inner,
                spacing_term * inner_width,
                spacing_term * k[5] * inner_width * log_width,
                spacing_term * inner_height,
                spacing_term * k[7] * inner_height * log_height};
    }

    const double width_term = std::pow(r.width, k[1]);
    const double spacing_term = std::pow(r.spacing, k[3]);
    const double inner_width = std::pow(r.width, k[5]);
    const double inner = k[4] * inner_width + k[6];
    return {width_term,
            k[0] * width_term * log_width,
            1.0,
            spacing_term * log_spacing * inner,
            spacing_term * inner_width,
            spacing_term * k[4] * inner_width * log_width,
            spacing_term};
}

Fit fit(Form form, const std::vector<Sample>& training, const std::vector<double>& start, const FitOptions& options)
{
    check_count(form, start);
    const int count = coefficient_count(form);
    if (static_cast<int>(training.size()) < count)
        throw FitError("coupling fit: form " + form_name(form) + " has " + std::to_string(count)
                       + " coefficients but only " + std::to_string(training.size()) + " training points");
    for (const auto& sample : training)
        if (!std::isfinite(sample.coupling) || !(sample.coupling > 0))
            throw FitError("coupling fit: training point " + sample.point.name + " has reference "
                           + short_number(sample.coupling));
    if (options.max_evaluations < 1)
        throw FitError("coupling fit: the evaluation limit must be at least 1");

    Residuals residuals{form, &training};
    Eigen::LevenbergMarquardt<Residuals> solver(residuals);
    solver.parameters.maxfev = options.max_evaluations;
    solver.parameters.ftol = options.tolerance;
    solver.parameters.xtol = options.tolerance;
    Eigen::VectorXd x = Eigen::Map<const Eigen::VectorXd>(start.data(), count);
    const auto status = solver.minimize(x);

    const std::string label = form_name(form) + (training.empty() ? "" : " on " + training.front().point.layer);
    using namespace Eigen::LevenbergMarquardtSpace;
    if (status != RelativeReductionTooSmall && status != RelativeErrorTooSmall
        && status != RelativeErrorAndReductionTooSmall && status != CosinusTooSmall)
        throw FitError("coupling fit: " + label + " did not converge (Levenberg-Marquardt status "
                       + std::to_string(static_cast<int>(status)) + " after " + std::to_string(solver.nfev)
                       + " evaluations, limit " + std::to_string(options.max_evaluations) + ")");
    if (!x.allFinite())
        throw FitError("coupling fit: " + label + " ended with a coefficient that is not finite");

    Fit result;
    result.form = form;
    result.layer = training.front().point.layer;
    result.coefficients.assign(x.data(), x.data() + x.size());
    result.evaluations = static_cast<int>(solver.nfev);
    result.status = static_cast<int>(status);

    const auto cases = evaluate_cases(form, result.coefficients, training);
    double squares = 0;
    for (const auto& one : cases)
        squares += one.error_pct * one.error_pct;
    result.training_rms_pct = std::sqrt(squares / cases.size());
    result.training_worst_pct = worst_case(cases).error_pct;
    return result;
}

namespace {

// every pairing of width and spacing at the given multiples of the kit's minimum
std::vector<Point> layer_grid(const kit::Stack& stack, const std::string& layer, const std::vector<double>& factors)
{
    const kit::Layer& metal = routing_metal(stack, layer);
    std::vector<Point> points;
    for (double width_factor : factors)
        for (double spacing_factor : factors) {
            Point point;
            point.layer = layer;
            point.width_um = on_grid(metal.min_width_um * width_factor);
            point.spacing_um = on_grid(metal.min_spacing_um * spacing_factor);
            point.height_um = metal.bottom_um;
            point.thickness_um = metal.thickness_um;
            point.name = layer + "_w" + number(point.width_um, 3) + "_s" + number(point.spacing_um, 3);
            points.push_back(point);
        }
    return points;
}

}

std::vector<Point> layer_training(const kit::Stack& stack, const std::string& layer)
{
    return layer_grid(stack, layer, training_factors);
}

std::vector<Point> layer_heldout(const kit::Stack& stack, const std::string& layer)
{
    return layer_grid(stack, layer, heldout_factors);
}

namespace {

std::vector<Point> homogeneous_grid(const std::vector<double>& widths, const std::vector<double>& heights,
                                    const std::vector<double>& spacings)
{
    std::vector<Point> points;
    for (double width : widths)
        for (double height : heights)
            for (double spacing : spacings) {
                Point point;
                point.layer = homogeneous_layer;
                point.width_um = width;
                point.spacing_um = spacing;
                point.height_um = height;
                point.thickness_um = 1;
                point.name = std::string(homogeneous_layer) + "_w" + short_number(width) + "_h" + short_number(height)
                             + "_s" + short_number(spacing);
                points.push_back(point);
            }
    return points;
}

}

std::vector<Point> homogeneous_training() { return homogeneous_grid(table_width, table_height, table_spacing); }

std::vector<Point> homogeneous_heldout() { return homogeneous_grid(heldout_width, heldout_height, heldout_spacing); }

std::vector<std::string> shared_points(const std::vector<Point>& first, const std::vector<Point>& second)
{
    auto same = [](double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(1.0, std::abs(a)); };
    std::vector<std::string> shared;
    for (const auto& a : first)
        for (const auto& b : second)
            if (a.name == b.name
                || (a.layer == b.layer && same(a.width_um, b.width_um) && same(a.spacing_um, b.spacing_um)
                    && same(a.height_um, b.height_um) && same(a.thickness_um, b.thickness_um)))
                shared.push_back(a.name + " / " + b.name);
    return shared;
}

double positive_number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw FitError(where + ": '" + text + "' is not a number");
    }
    if (used != text.size())
        throw FitError(where + ": '" + text + "' is not a number");
    if (!std::isfinite(value) || !(value > 0))
        throw FitError(where + ": " + text + " must be finite and positive");
    return value;
}

std::string points_csv(const std::vector<Point>& points, const std::string& command_line)
{
    std::ostringstream out;
    out << "# generated by: " << command_line << "\n" << points_header << "\n";
    for (const auto& point : points)
        out << point.name << "," << point.layer << "," << short_number(point.width_um) << ","
            << short_number(point.spacing_um) << "," << short_number(point.height_um) << ","
            << short_number(point.thickness_um) << "\n";
    return out.str();
}

std::vector<Point> read_points(const std::filesystem::path& file)
{
    std::vector<Point> points;
    std::set<std::string> names;
    geometry::read_csv_rows<FitError>(
        file, points_header, "coupling fit: ", "the point file",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != 6)
                throw FitError(where + ": expected 6 fields, found " + std::to_string(fields.size()));
            if (fields[0].empty() || fields[1].empty())
                throw FitError(where + ": empty name or layer");
            if (!names.insert(fields[0]).second)
                throw FitError(where + ": point " + fields[0] + " is listed twice");
            points.push_back({fields[0], fields[1], positive_number(fields[2], where), positive_number(fields[3], where),
                              positive_number(fields[4], where), positive_number(fields[5], where)});
        });
    return points;
}

void write_heldout_sets(const kit::Stack& stack, const std::filesystem::path& file, const std::string& command_line)
{
    std::vector<Point> points;
    for (const kit::Layer* metal : stack.metals()) {
        const auto layer_points = layer_heldout(stack, metal->name);
        points.insert(points.end(), layer_points.begin(), layer_points.end());
    }
    const auto homogeneous = homogeneous_heldout();
    points.insert(points.end(), homogeneous.begin(), homogeneous.end());

    std::ofstream out(file);
    if (!out)
        throw FitError("coupling fit: cannot write the validation file " + file.string());
    out << points_csv(points, command_line);
    if (!out)
        throw FitError("coupling fit: writing the validation file " + file.string() + " failed");
}

std::filesystem::path default_heldout_file()
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "tests" / "cases" / "fit_heldout_parallel.csv";
}

std::vector<Sample> solve_points(const kit::Stack& stack, const std::vector<Point>& points, int jobs)
{
    std::vector<Sample> samples(points.size());
    const auto failures = geometry::for_each_index(points.size(), jobs,
                                                   [&](std::size_t i) { samples[i] = solve_point(stack, points[i]); });
    for (std::size_t i = 0; i < failures.size(); ++i)
        if (!failures[i].empty())
            throw FitError("coupling fit: " + points[i].name + ": " + failures[i]);
    return samples;
}

std::vector<Case> evaluate_cases(Form form, const std::vector<double>& coefficients, const std::vector<Sample>& samples)
{
    std::vector<Case> cases;
    for (const auto& sample : samples) {
        const double value = evaluate(form, coefficients, sample.point);
        cases.push_back({sample.point.name, 100.0 * (value / sample.coupling - 1.0)});
    }
    return cases;
}

Case worse(const Case& current, const Case& next)
{
    for (const Case* one : {&current, &next})
        if (!std::isfinite(one->error_pct))
            throw FitError("coupling fit: case " + one->name + " has an error that is not finite");
    return std::abs(next.error_pct) > std::abs(current.error_pct) ? next : current;
}

Case worst_case(const std::vector<Case>& cases)
{
    if (cases.empty())
        throw FitError("coupling fit: no case to take the worst of");
    Case worst = cases.front();
    for (const auto& one : cases)
        worst = worse(worst, one);
    return worst;
}

std::array<int, histogram_bins> histogram(const std::vector<Case>& cases)
{
    std::array<int, histogram_bins> counts{};
    for (const auto& one : cases) {
        if (!std::isfinite(one.error_pct))
            throw FitError("coupling fit: case " + one.name + " has an error that is not finite");
        const double magnitude = std::abs(one.error_pct);
        const int bin = magnitude >= 10.0 ? histogram_bins - 1 : static_cast<int>(std::floor(magnitude));
        ++counts[bin];
    }
    return counts;
}

namespace {

std::string bin_label(int bin)
{
    if (bin == histogram_bins - 1)
        return ">=10%";
    return std::to_string(bin) + "-" + std::to_string(bin + 1) + "%";
}

}

std::string histogram_text(const std::array<int, histogram_bins>& counts)
{
    std::ostringstream out;
    for (int bin = 0; bin < histogram_bins; ++bin)
        out << std::left << std::setw(7) << bin_label(bin) << std::right << std::setw(4) << counts[bin] << " "
            << std::string(counts[bin], '#') << "\n";
    return out.str();
}

std::string histogram_svg(const std::array<int, histogram_bins>& counts, const std::string& title)
{
    const int bar = 40;
    const int left = 40;
    const int plot_height = 200;
    const int top = 30;
    const int width = left + bar * histogram_bins + 20;
    const int height = top + plot_height + 40;
    const int largest = std::max(1, *std::max_element(counts.begin(), counts.end()));

    std::ostringstream out;
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << height
        << "\" font-family=\"sans-serif\" font-size=\"10\">\n";
    out << "<text x=\"" << left << "\" y=\"16\" font-size=\"12\">" << title << "</text>\n";
    out << "<line x1=\"" << left << "\" y1=\"" << top + plot_height << "\" x2=\"" << left + bar * histogram_bins
        << "\" y2=\"" << top + plot_height << "\" stroke=\"black\"/>\n";
    for (int bin = 0; bin < histogram_bins; ++bin) {
        const int bar_height = counts[bin] * plot_height / largest;
        const int x = left + bin * bar;
        out << "<rect x=\"" << x + 4 << "\" y=\"" << top + plot_height - bar_height << "\" width=\"" << bar - 8
            << "\" height=\"" << bar_height << "\" fill=\"" << (bin == histogram_bins - 1 ? "#c0392b" : "#2e86c1")
            << "\"/>\n";
        out << "<text x=\"" << x + bar / 2 << "\" y=\"" << top + plot_height - bar_height - 4
            << "\" text-anchor=\"middle\">" << counts[bin] << "</text>\n";
        out << "<text x=\"" << x + bar / 2 << "\" y=\"" << top + plot_height + 14 << "\" text-anchor=\"middle\">"
            << (bin == histogram_bins - 1 ? "&gt;=10" : std::to_string(bin)) << "</text>\n";
    }
    out << "<text x=\"" << left + bar * histogram_bins / 2 << "\" y=\"" << top + plot_height + 32
        << "\" text-anchor=\"middle\">|error| on validation points, % (bins of 1%)</text>\n";
    out << "</svg>\n";
    return out.str();
}

std::vector<Outcome> run_fits(const kit::Stack& stack, int jobs, const std::filesystem::path& heldout_file,
                              const FitOptions& options)
{
    const auto heldout_points = read_points(heldout_file);

    struct Job {
        Form form;
        std::string layer;
        std::vector<Point> training;
        std::vector<double> start;
    };
    std::vector<Job> fit_jobs;
    for (const kit::Layer* metal : stack.metals()) {
        const double permittivity = stack.holding_dielectric(*metal).relative_permittivity;
        fit_jobs.push_back({Form::layer, metal->name, layer_training(stack, metal->name),
                            layer_start(metal->bottom_um / metal->thickness_um, permittivity)});
    }
    fit_jobs.push_back({Form::homogeneous, homogeneous_layer, homogeneous_training(), thesis_coefficients()});

    std::vector<Outcome> outcomes;
    for (const auto& job : fit_jobs) {
        std::vector<Point> heldout;
        for (const auto& point : heldout_points)
            if (point.layer == job.layer)
                heldout.push_back(point);
        if (heldout.empty())
            throw FitError("coupling fit: the validation file " + heldout_file.string() + " has no point on "
                           + job.layer);
        const auto shared = shared_points(job.training, heldout);
        if (!shared.empty())
            throw FitError("coupling fit: training and validation points coincide on " + job.layer + " ("
                           + shared.front() + ")");

        Outcome outcome;
        const auto training = solve_points(stack, job.training, jobs);
        outcome.start_training = evaluate_cases(job.form, job.start, training);
        outcome.fit = fit(job.form, training, job.start, options);
        outcome.heldout = evaluate_cases(job.form, outcome.fit.coefficients, solve_points(stack, heldout, jobs));
        outcome.training = training;
        outcomes.push_back(outcome);
    }
    return outcomes;
}

namespace {

// Table 3.3 of the thesis at w/t = 1 and h/t = 0.5, for s/t = 0.5, 1, 2 and 5
const std::vector<std::pair<std::string, double>> table_3_3_row{{"homogeneous_w1_h0.5_s0.5", -3.7245},
                                                                {"homogeneous_w1_h0.5_s1", -9.5482},
                                                                {"homogeneous_w1_h0.5_s2", -3.5060},
                                                                {"homogeneous_w1_h0.5_s5", 42.2329}};

std::string thesis_check(const std::vector<Case>& start_training)
{
    double squares = 0;
    for (const auto& one : start_training)
        squares += one.error_pct * one.error_pct;
    std::ostringstream out;
    out << "With the thesis's coefficients the form is off by "
        << number(std::sqrt(squares / start_training.size()), 2) << "% rms and "
        << number(worst_case(start_training).error_pct, 2) << "% at worst on the grid of Table 3.3. ";
    out << "At w/t = 1 and h/t = 0.5 it is off by";
    for (std::size_t i = 0; i < table_3_3_row.size(); ++i) {
        const auto found = std::find_if(start_training.begin(), start_training.end(),
                                        [&](const Case& one) { return one.name == table_3_3_row[i].first; });
        if (found == start_training.end())
            throw FitError("coupling fit: the training grid lacks " + table_3_3_row[i].first);
        out << (i == 0 ? " " : i + 1 == table_3_3_row.size() ? " and " : ", ") << number(found->error_pct, 2) << "%";
    }
    out << " for s/t = 0.5, 1, 2 and 5, where Table 3.3 lists";
    for (std::size_t i = 0; i < table_3_3_row.size(); ++i)
        out << (i == 0 ? " " : i + 1 == table_3_3_row.size() ? " and " : ", ") << number(table_3_3_row[i].second, 2)
            << "%";
    out << ". The reading of Eq. (3.12) is taken from this agreement.\n\n";
    return out.str();
}

// Table 3.4 of the thesis at s/t = 0.5 and 1, the two columns that the scan keeps whole; its unit is
// not legible, so the report gives the ratio to the table of the moment method
struct Table34Row {
    double width;
    double height;
    double at_half;
    double at_one;
};
const std::vector<Table34Row> table_3_4{
    {1, 0.5, 39.323, 27.732},   {1, 1, 41.811, 29.811},     {1, 2, 44.749, 32.364},     {1, 5, 48.032, 35.659},
    {2, 0.5, 78.091, 60.677},   {2, 1, 84.008, 65.220},     {2, 2, 89.104, 70.923},     {2, 5, 98.345, 79.420},
    {5, 0.5, 204.420, 168.070}, {5, 1, 209.290, 174.930},   {5, 2, 207.090, 179.510},   {5, 5, 224.790, 199.590},
    {10, 0.5, 500.330, 412.840}, {10, 1, 480.290, 407.360}, {10, 2, 436.340, 386.570}, {10, 5, 419.600, 387.050}};

std::string table_3_4_check(const std::vector<Sample>& training)
{
    auto value = [&](double width, double height, double gap) {
        const auto found = std::find_if(training.begin(), training.end(), [&](const Sample& sample) {
            return std::abs(sample.point.width_um - width) < 1e-9 && std::abs(sample.point.height_um - height) < 1e-9
                   && std::abs(sample.point.spacing_um - gap) < 1e-9;
        });
        if (found == training.end())
            throw FitError("cross-over fit: the training grid lacks w/t " + short_number(width) + ", h/t "
                           + short_number(height) + ", s/t " + short_number(gap));
        return found->coupling;
    };
    std::ostringstream out;
    out << "Table 3.4 of the thesis over C12/(eps0 t) of the moment method, at the two gaps whose columns the scan "
           "keeps whole (its unit is not legible):\n\n| w/t | h/t | s/t = 0.5 | s/t = 1 |\n|---|---|---|---|\n";
    for (const auto& row : table_3_4)
        out << "| " << short_number(row.width) << " | " << short_number(row.height) << " | "
            << number(row.at_half / value(row.width, row.height, 0.5), 3) << " | "
            << number(row.at_one / value(row.width, row.height, 1.0), 3) << " |\n";
    out << "\n";
    return out.str();
}

}

std::string fit_report(const std::vector<Outcome>& outcomes, const std::string& svg_folder)
{
    std::ostringstream out;
    out << "# Coupling formula fits (`blocknetcap fit`)\n\n";
    out << "Each fit minimises the relative error of a form of the thesis on interconnect capacitance by "
           "Levenberg-Marquardt on its training grid. The validation points lie between and beyond the grid lines, "
           "were written before any fit ran and enter no fit.\n\n"
           "| form | data | fitted expression |\n|---|---|---|\n"
           "| eq3_12_layer | mom::solve per unit length, two parallel lines of one kit metal | "
           "`C12/eps0 = c0 (w/t)^c1 + c2 + (s/t)^c3 (c4 (w/t)^c5 + c6)` |\n"
           "| eq3_12_homogeneous | mom::solve per unit length, one medium | "
           "`C12/eps = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 + k7 (h/t)^k8)` |\n"
           "| eq3_13_pair | mom::solve_3d from tests/cases/crossover_fit_table.csv, equal lines of length 5w "
           "crossing on two adjacent kit metals, t of the lower one | `C12/(eps0 t) = c0 (w/t)^c1 + c2 + c3 (w/t)^c4` |\n"
           "| eq3_13_homogeneous | the same table, one medium, s the vertical gap and h the lower line's height | "
           "`C12/(eps t) = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 + k7 (h/t)^k8)` |\n\n";

    for (const auto& outcome : outcomes) {
        const Fit& fit = outcome.fit;
        const std::string label = case_label(fit);
        const auto counts = histogram(outcome.heldout);
        const Case worst = worst_case(outcome.heldout);

        out << "## " << form_name(fit.form) << ", " << fit.layer << "\n\n";
        out << "| coefficient | value |\n|---|---|\n";
        const auto names = coefficient_names(fit.form);
        for (std::size_t i = 0; i < names.size(); ++i) {
            std::ostringstream value;
            value << std::setprecision(12) << fit.coefficients[i];
            out << "| " << names[i] << " | " << value.str() << " |\n";
        }
        out << "\nTraining error is " << number(fit.training_rms_pct, 2) << "% rms and "
            << number(fit.training_worst_pct, 2) << "% at worst (" << fit.evaluations
            << " evaluations). Worst validation case of " << outcome.heldout.size() << ": " << worst.name << " at "
            << number(worst.error_pct, 2) << "%.\n\n";

        if (fit.form == Form::homogeneous)
            out << thesis_check(outcome.start_training);
        if (fit.form == Form::crossover_homogeneous)
            out << table_3_4_check(outcome.training);

        out << "```\n" << histogram_text(counts) << "```\n\n";
        const std::string svg_name = "fit_" + label + ".svg";
        const std::filesystem::path svg_file = std::filesystem::path(svg_folder) / svg_name;
        std::ofstream svg(svg_file);
        if (!svg)
            throw FitError("coupling fit: cannot write " + svg_file.string());
        svg << histogram_svg(counts, label);
        if (!svg)
            throw FitError("coupling fit: writing " + svg_file.string() + " failed");
        out << "![validation error of " << label << "](" << svg_name << ")\n\n";

        std::vector<Case> misses;
        for (const auto& one : outcome.heldout)
            if (std::abs(one.error_pct) >= 10.0)
                misses.push_back(one);
        if (misses.empty()) {
            out << "No validation case reaches 10%.\n\n";
        } else {
            out << "Validation cases at 10% or more:\n\n| case | error % |\n|---|---|\n";
            for (const auto& one : misses)
                out << "| " << one.name << " | " << number(one.error_pct, 2) << " |\n";
            out << "\n";
        }
    }

    return out.str();
}

std::vector<std::pair<std::string, double>> fit_figures(const std::vector<Outcome>& outcomes)
{
    std::vector<std::pair<std::string, double>> figures;
    std::vector<Form> forms;
    for (const auto& outcome : outcomes)
        if (std::find(forms.begin(), forms.end(), outcome.fit.form) == forms.end())
            forms.push_back(outcome.fit.form);

    for (Form form : forms) {
        std::vector<Case> cases;
        for (const auto& outcome : outcomes)
            if (outcome.fit.form == form)
                cases.insert(cases.end(), outcome.heldout.begin(), outcome.heldout.end());
        const auto counts = histogram(cases);
        figures.emplace_back(form_name(form) + "_worst_heldout_pct", std::abs(worst_case(cases).error_pct));
        figures.emplace_back(form_name(form) + "_heldout_over_10pct", counts[histogram_bins - 1]);
    }
    for (const auto& outcome : outcomes) {
        if (!per_layer(outcome.fit.form))
            continue;
        const std::string label = case_label(outcome.fit);
        figures.emplace_back(label + "_worst_heldout_pct", std::abs(worst_case(outcome.heldout).error_pct));
        figures.emplace_back(label + "_heldout_over_10pct", histogram(outcome.heldout)[histogram_bins - 1]);
    }
    return figures;
}

}
