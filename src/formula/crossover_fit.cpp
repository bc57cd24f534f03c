#include "formula/crossover_fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include "geometry/capacitance.hpp"
#include "geometry/csv.hpp"

namespace bnc::formula {

namespace {

const char* table_header = "set,name,layer,width_um,spacing_um,height_um,thickness_um,upper_thickness_um,length_um,"
                           "c12_af,c12_over_eps0_t,panels,levels,last_change_pct";

// multiples of the pair's minimum width; a top-metal pair at twice its minimum already takes minutes
// in the 3D moment method, so the grid ends at three times it and the validation points at 3.5
const std::vector<double> pair_training_factors{1, 1.25, 1.5, 1.75, 2, 2.5, 3};
const std::vector<double> pair_heldout_factors{1.1, 1.4, 2.25, 2.75, 3.5};

// the thesis's Table 3.4, then points between its lines and beyond them
const std::vector<double> table_width{1, 2, 5, 10};
const std::vector<double> table_height{0.5, 1, 2, 5};
const std::vector<double> table_gap{0.5, 1, 2, 5};
const std::vector<double> between_width{1.5, 3.5, 7};
const std::vector<double> between_height{0.75, 1.5, 3.5};
const std::vector<double> between_gap{0.75, 1.5, 3.5};
struct Ratios {
    double width;
    double height;
    double gap;
};
const std::vector<Ratios> beyond{{0.7, 1.5, 1.5}, {0.7, 0.75, 0.75}, {12, 1.5, 1.5},
                                 {12, 3.5, 3.5},  {3.5, 7, 1.5},     {3.5, 1.5, 7}};

const char* training_set = "training";
const char* validation_set = "validation";

double on_grid(double length_um) { return std::round(length_um * 200.0) / 200.0; }

std::string fixed(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string shortest(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

std::string exact(double value)
{
    std::ostringstream text;
    text << std::setprecision(10) << value;
    return text.str();
}

std::vector<Point> pair_grid(const kit::Stack& stack, const std::string& name, const std::vector<double>& factors)
{
    const MetalPair pair = metal_pair(stack, name);
    std::vector<Point> points;
    for (double factor : factors) {
        Point point;
        point.layer = pair.name;
        point.width_um = on_grid(pair.min_width_um * factor);
        point.spacing_um = pair.upper->bottom_um - pair.lower->top_um;
        point.height_um = pair.lower->bottom_um;
        point.thickness_um = pair.lower->thickness_um;
        point.name = pair.name + "_w" + fixed(point.width_um, 3);
        points.push_back(point);
    }
    return points;
}

Point homogeneous_point(const Ratios& ratios)
{
    Point point;
    point.layer = homogeneous_layer;
    point.width_um = ratios.width;
    point.height_um = ratios.height;
    point.spacing_um = ratios.gap;
    point.thickness_um = 1;
    point.name = std::string(homogeneous_layer) + "_w" + shortest(ratios.width) + "_h" + shortest(ratios.height) + "_s"
                 + shortest(ratios.gap);
    return point;
}

std::vector<Point> homogeneous_grid(const std::vector<double>& widths, const std::vector<double>& heights,
                                    const std::vector<double>& gaps)
{
    std::vector<Point> points;
    for (double width : widths)
        for (double height : heights)
            for (double gap : gaps)
                points.push_back(homogeneous_point({width, height, gap}));
    return points;
}

std::filesystem::path case_file(const std::string& name)
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "tests" / "cases" / name;
}

bool same_length(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(1.0, std::abs(a)); }

bool same_geometry(const Point& a, const Point& b)
{
    return a.name == b.name && a.layer == b.layer && same_length(a.width_um, b.width_um)
           && same_length(a.spacing_um, b.spacing_um) && same_length(a.height_um, b.height_um)
           && same_length(a.thickness_um, b.thickness_um);
}

// the rows of one set must be exactly the expected points, in any order
std::vector<Sample> matched_samples(const std::vector<CrossoverRow>& rows, const std::string& set,
                                    const std::vector<Point>& expected, const std::filesystem::path& table_file)
{
    std::vector<Sample> samples;
    std::set<std::string> wanted;
    for (const auto& point : expected) {
        wanted.insert(point.name);
        const auto found = std::find_if(rows.begin(), rows.end(), [&](const CrossoverRow& row) {
            return row.set == set && row.point.name == point.name;
        });
        if (found == rows.end())
            throw FitError("cross-over fit: the table " + table_file.string() + " has no " + set + " row for "
                           + point.name + "; write it again with blocknetcap crossover-table");
        if (!same_geometry(found->point, point))
            throw FitError("cross-over fit: the " + set + " row " + point.name + " of " + table_file.string()
                           + " does not match the geometry of the point set");
        samples.push_back({found->point, found->coupling});
    }
    return samples;
}

int count(const std::string& text, const std::string& where)
{
    const double value = positive_number(text, where);
    if (value != std::floor(value) || value > 1e9)
        throw FitError(where + ": '" + text + "' is not a count");
    return static_cast<int>(value);
}

}

std::vector<MetalPair> metal_pairs(const kit::Stack& stack)
{
    const auto metals = stack.metals();
    std::vector<MetalPair> pairs;
    for (std::size_t k = 0; k + 1 < metals.size(); ++k)
        pairs.push_back({metals[k]->name + "_" + metals[k + 1]->name, metals[k], metals[k + 1],
                         std::max(metals[k]->min_width_um, metals[k + 1]->min_width_um)});
    return pairs;
}

MetalPair metal_pair(const kit::Stack& stack, const std::string& name)
{
    for (const auto& pair : metal_pairs(stack))
        if (pair.name == name)
            return pair;
    throw FitError("cross-over fit: '" + name + "' is not a pair of adjacent routing metals of the stack");
}

std::vector<Point> crossover_training(const kit::Stack& stack, const std::string& pair)
{
    return pair_grid(stack, pair, pair_training_factors);
}

std::vector<Point> crossover_heldout(const kit::Stack& stack, const std::string& pair)
{
    return pair_grid(stack, pair, pair_heldout_factors);
}

std::vector<Point> crossover_homogeneous_training() { return homogeneous_grid(table_width, table_height, table_gap); }

std::vector<Point> crossover_homogeneous_heldout()
{
    auto points = homogeneous_grid(between_width, between_height, between_gap);
    for (const auto& ratios : beyond)
        points.push_back(homogeneous_point(ratios));
    return points;
}

std::vector<Point> crossover_training_points(const kit::Stack& stack)
{
    std::vector<Point> points;
    for (const auto& pair : metal_pairs(stack)) {
        const auto grid = crossover_training(stack, pair.name);
        points.insert(points.end(), grid.begin(), grid.end());
    }
    const auto homogeneous = crossover_homogeneous_training();
    points.insert(points.end(), homogeneous.begin(), homogeneous.end());
    return points;
}

void write_crossover_heldout(const kit::Stack& stack, const std::filesystem::path& file,
                             const std::string& command_line)
{
    std::vector<Point> points;
    for (const auto& pair : metal_pairs(stack)) {
        const auto grid = crossover_heldout(stack, pair.name);
        points.insert(points.end(), grid.begin(), grid.end());
    }
    const auto homogeneous = crossover_homogeneous_heldout();
    points.insert(points.end(), homogeneous.begin(), homogeneous.end());

    std::ofstream out(file);
    if (!out)
        throw FitError("cross-over fit: cannot write the validation file " + file.string());
    out << points_csv(points, command_line);
    if (!out)
        throw FitError("cross-over fit: writing the validation file " + file.string() + " failed");
}

std::filesystem::path default_crossover_heldout_file() { return case_file("fit_heldout_crossover.csv"); }

std::filesystem::path default_crossover_table_file() { return case_file("crossover_fit_table.csv"); }

std::string crossover_table_csv(const std::vector<CrossoverRow>& rows, const std::string& command_line)
{
    std::ostringstream out;
    out << "# generated by: " << command_line << "\n" << table_header << "\n";
    for (const auto& row : rows)
        out << row.set << "," << row.point.name << "," << row.point.layer << "," << shortest(row.point.width_um) << ","
            << exact(row.point.spacing_um) << "," << exact(row.point.height_um) << "," << exact(row.point.thickness_um)
            << "," << exact(row.upper_thickness_um) << "," << shortest(row.length_um) << "," << exact(row.coupling_af)
            << "," << exact(row.coupling) << "," << row.panels << "," << row.levels << ","
            << fixed(row.last_change_pct, 4) << "\n";
    return out.str();
}

std::vector<CrossoverRow> read_crossover_table(const std::filesystem::path& file)
{
    std::vector<CrossoverRow> rows;
    std::set<std::string> names;
    geometry::read_csv_rows<FitError>(
        file, table_header, "cross-over fit: ", "the table",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != 14)
                throw FitError(where + ": expected 14 fields, found " + std::to_string(fields.size()));
            CrossoverRow row;
            row.set = fields[0];
            if (row.set != training_set && row.set != validation_set)
                throw FitError(where + ": set '" + row.set + "' is neither training nor validation");
            if (fields[1].empty() || fields[2].empty())
                throw FitError(where + ": empty name or layer");
            if (!names.insert(fields[1]).second)
                throw FitError(where + ": point " + fields[1] + " is listed twice");
            row.point = {fields[1],
                         fields[2],
                         positive_number(fields[3], where),
                         positive_number(fields[4], where),
                         positive_number(fields[5], where),
                         positive_number(fields[6], where)};
            row.upper_thickness_um = positive_number(fields[7], where);
            row.length_um = positive_number(fields[8], where);
            row.coupling_af = positive_number(fields[9], where);
            row.coupling = positive_number(fields[10], where);
            row.panels = count(fields[11], where);
            row.levels = count(fields[12], where);
            row.last_change_pct = fields[13] == "0.0000" ? 0.0 : positive_number(fields[13], where);

            const double expected = row.coupling_af / (geometry::vacuum_permittivity_af_per_um * row.point.thickness_um);
            if (std::abs(row.coupling / expected - 1.0) > 1e-6)
                throw FitError(where + ": c12_over_eps0_t " + fields[10] + " is not c12_af over eps0 t ("
                               + shortest(expected) + ")");
            rows.push_back(row);
        });
    return rows;
}

std::vector<double> crossover_pair_start(const kit::Stack& stack, const MetalPair& pair)
{
    // overlap eps w^2 / s, two fringes along the width and a constant for the corners
    const double permittivity = stack.holding_dielectric(*pair.lower).relative_permittivity;
    const double gap = (pair.upper->bottom_um - pair.lower->top_um) / pair.lower->thickness_um;
    return {2.0 * permittivity, 1.0, permittivity, permittivity / gap, 2.0};
}

std::vector<double> crossover_homogeneous_start() { return {2.0, 1.0, 1.0, 0.2, -1.0, 1.0, 2.0, 0.5, 0.2}; }

std::vector<Outcome> run_crossover_fits(const kit::Stack& stack, const std::filesystem::path& heldout_file,
                                        const std::filesystem::path& table_file, const FitOptions& options)
{
    const auto heldout_points = read_points(heldout_file);
    const auto rows = read_crossover_table(table_file);

    struct Job {
        Form form;
        std::string layer;
        std::vector<Point> training;
        std::vector<double> start;
    };
    std::vector<Job> jobs;
    for (const auto& pair : metal_pairs(stack))
        jobs.push_back({Form::crossover_pair, pair.name, crossover_training(stack, pair.name),
                        crossover_pair_start(stack, pair)});
    jobs.push_back({Form::crossover_homogeneous, homogeneous_layer, crossover_homogeneous_training(),
                    crossover_homogeneous_start()});

    std::size_t training_rows = 0;
    for (const auto& job : jobs)
        training_rows += job.training.size();
    const auto listed = static_cast<std::size_t>(
        std::count_if(rows.begin(), rows.end(), [](const CrossoverRow& row) { return row.set == training_set; }));
    if (listed != training_rows)
        throw FitError("cross-over fit: the table " + table_file.string() + " has " + std::to_string(listed)
                       + " training rows where the grid has " + std::to_string(training_rows));
    if (rows.size() - listed != heldout_points.size())
        throw FitError("cross-over fit: the table " + table_file.string() + " has "
                       + std::to_string(rows.size() - listed) + " validation rows where "
                       + heldout_file.string() + " lists " + std::to_string(heldout_points.size()));

    std::vector<Outcome> outcomes;
    for (const auto& job : jobs) {
        std::vector<Point> heldout;
        for (const auto& point : heldout_points)
            if (point.layer == job.layer)
                heldout.push_back(point);
        if (heldout.empty())
            throw FitError("cross-over fit: the validation file " + heldout_file.string() + " has no point on "
                           + job.layer);
        const auto shared = shared_points(job.training, heldout);
        if (!shared.empty())
            throw FitError("cross-over fit: training and validation points coincide on " + job.layer + " ("
                           + shared.front() + ")");

        const auto training = matched_samples(rows, training_set, job.training, table_file);
        Outcome outcome;
        outcome.start_training = evaluate_cases(job.form, job.start, training);
        outcome.fit = fit(job.form, training, job.start, options);
        outcome.heldout = evaluate_cases(job.form, outcome.fit.coefficients,
                                         matched_samples(rows, validation_set, heldout, table_file));
        outcome.training = training;
        outcomes.push_back(outcome);
    }
    return outcomes;
}

}
