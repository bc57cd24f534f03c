#include "formula/self_report.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>

#include "formula/self_formulas.hpp"
#include "geometry/capacitance.hpp"
#include "geometry/parallel.hpp"
#include "geometry/section.hpp"
#include "geometry/stack_reduction.hpp"
#include "mom/solver.hpp"

namespace bnc::formula {

void ErrorFold::add(double error_pct, const std::string& case_name)
{
    ++cases;
    if (std::isnan(error_pct)) {
        if (!std::isnan(worst_pct)) {
            worst_pct = error_pct;
            where = case_name;
        }
        over_limit.push_back(case_name);
        return;
    }
    if (!std::isnan(worst_pct) && (std::abs(error_pct) > std::abs(worst_pct) || where.empty())) {
        worst_pct = error_pct;
        where = case_name;
    }
    if (std::abs(error_pct) > limit_pct)
        over_limit.push_back(case_name);
}

namespace {

const double infinity = std::numeric_limits<double>::infinity();
const std::vector<double> thickness_ratios{0.1, 1.0, 10.0};
const std::vector<double> width_ratios{1.0, 2.0, 5.0, 10.0, 20.0, 50.0};
const std::vector<double> width_factors{1.0, 2.0, 5.0, 10.0, 20.0, 50.0};

// the thesis on interconnect capacitance, Section 3.2.2.3, Table 3.1
const double oxide_permittivity = 3.9;
const double nitride_permittivity = 7.5;

// Section 3.2.1.3, the accuracy of Chang's formula against two-dimensional numerical computation
const double chang_claim_pct = 2.0;

// Section 3.2.2.2 against Chang's formula; the second bound at t / h = 1 is the one for w / h 1 to 50
struct Claim {
    double thickness_ratio;
    double bound_pct;
    std::string text;
};
const std::vector<Claim> claims{
    {10.0, 5.0, "within 5%"},
    {1.0, 10.0, "up to 10%, only below w/h = 1"},
    {1.0, 5.0, "within 5% for w/h from 1 to 50"},
    {0.1, 20.0, "within 20%"},
};

// Table 3.1 as printed, cylindrical at t/h 10, 1, 0.1 and thin plate at t/h 0.1
const std::map<double, std::vector<double>> table_3_1{
    {1.0, {-5.26, 5.82, -18.24, -28.12}},
    {2.0, {-5.74, 0.50, -20.73, -16.53}},
    {10.0, {7.06, -6.40, -16.30, -4.63}},
};

std::string number(double value, int digits)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string ratio(double value) { return value < 1 ? number(value, 1) : number(value, 0); }

std::string grid_name(double thickness_ratio, double width_ratio)
{
    return "t/h = " + ratio(thickness_ratio) + ", w/h = " + ratio(width_ratio);
}

double error_pct(double formula, double reference) { return 100.0 * (formula - reference) / reference; }

// one section per thread at a time; the first failure is thrown after the join
std::vector<double> solve_all(const std::vector<geometry::Section>& sections, int jobs)
{
    std::vector<double> ground(sections.size(), std::numeric_limits<double>::quiet_NaN());
    const auto failures = geometry::for_each_index(sections.size(), jobs, [&](std::size_t i) {
        const double value = mom::solve(sections[i]).capacitance.ground(0);
        if (!std::isfinite(value) || !(value > 0))
            throw std::runtime_error("the moment method gave " + std::to_string(value) + " aF/um");
        ground[i] = value;
    });
    for (std::size_t i = 0; i < failures.size(); ++i)
        if (!failures[i].empty())
            throw std::runtime_error("self-formulas: section " + sections[i].name + ": " + failures[i]);
    return ground;
}

geometry::Section single_trace(const std::string& name, std::vector<geometry::Region> medium, const std::string& layer,
                               double width_um, double height_um, double thickness_um)
{
    geometry::Section section;
    section.name = name;
    section.medium = std::move(medium);
    section.traces.push_back({layer, 0.0, width_um, height_um, thickness_um});
    geometry::check(section);
    return section;
}

// a formula outside its domain leaves its error NaN and gives the reason instead
struct Row {
    std::string name;
    double reference = 0;
    std::vector<double> errors;
    std::vector<std::string> outside;

    void add(const SelfFormula& formula, double width_um, double height_um, double thickness_um,
             const std::function<double(const Terms&)>& capacitance)
    {
        try {
            errors.push_back(error_pct(capacitance(formula.terms(width_um, height_um, thickness_um)), reference));
            outside.emplace_back();
        } catch (const Error& error) {
            errors.push_back(std::numeric_limits<double>::quiet_NaN());
            outside.push_back(error.what());
        }
    }
};

void error_table(std::ostringstream& out, const std::string& first, const std::vector<Row>& rows,
                 const std::vector<std::string>& extra_header, const std::vector<std::vector<std::string>>& extra)
{
    const auto& formulas = self_formulas();
    out << "| " << first << " | moment method (aF/um) |";
    for (const auto& formula : formulas)
        out << " " << formula.name << " (%) |";
    for (const auto& header : extra_header)
        out << " " << header << " |";
    out << "\n|---|---|";
    for (std::size_t k = 0; k < formulas.size() + extra_header.size(); ++k)
        out << "---|";
    out << "\n";
    for (std::size_t i = 0; i < rows.size(); ++i) {
        out << "| " << rows[i].name << " | " << number(rows[i].reference, 4) << " |";
        for (std::size_t k = 0; k < rows[i].errors.size(); ++k)
            out << " " << (rows[i].outside[k].empty() ? number(rows[i].errors[k], 2) : "outside") << " |";
        if (!extra.empty())
            for (const auto& cell : extra[i])
                out << " " << cell << " |";
        out << "\n";
    }
    out << "\n";
}

std::size_t index_of(const std::string& name)
{
    const auto& formulas = self_formulas();
    for (std::size_t k = 0; k < formulas.size(); ++k)
        if (formulas[k].name == name)
            return k;
    throw std::runtime_error("self-formulas: no formula is named " + name);
}

struct Folded {
    std::vector<ErrorFold> folds;
    std::vector<std::vector<std::string>> outside;
    ErrorFold chang_claim;
};

// a case outside a formula's domain is listed apart, never folded
Folded fold_rows(const std::vector<Row>& rows)
{
    Folded folded;
    folded.folds.resize(self_formulas().size());
    folded.outside.resize(self_formulas().size());
    folded.chang_claim.limit_pct = chang_claim_pct;
    const std::size_t chang_index = index_of("Chang");
    for (const auto& row : rows)
        for (std::size_t k = 0; k < folded.folds.size(); ++k) {
            if (!row.outside[k].empty()) {
                folded.outside[k].push_back(row.name + " (" + row.outside[k] + ")");
                continue;
            }
            folded.folds[k].add(row.errors[k], row.name);
            if (k == chang_index)
                folded.chang_claim.add(row.errors[k], row.name);
        }
    return folded;
}

std::string joined(const std::vector<std::string>& names)
{
    std::string text;
    for (std::size_t i = 0; i < names.size(); ++i)
        text += (i ? "; " : "") + names[i];
    return names.empty() ? "none" : text;
}

void summary_table(std::ostringstream& out, const Folded& folded)
{
    const auto& formulas = self_formulas();
    const auto& folds = folded.folds;
    out << "| formula | worst error (%) | where | cases over 10% |\n|---|---|---|---|\n";
    for (std::size_t k = 0; k < folds.size(); ++k)
        out << "| " << formulas[k].name << ", " << formulas[k].equation << " | " << number(folds[k].worst_pct, 2)
            << " | " << folds[k].where << " | " << folds[k].over_limit.size() << " of " << folds[k].cases << " |\n";
    out << "\n";
    for (std::size_t k = 0; k < folds.size(); ++k)
        out << "Over 10% for the " << formulas[k].name << " formula: " << joined(folds[k].over_limit) << ".\n\n";
    out << "Over 2% for the Chang formula, the accuracy that the thesis claims for it in one medium: "
        << joined(folded.chang_claim.over_limit) << ".\n\n";
    for (std::size_t k = 0; k < folds.size(); ++k) {
        if (folded.outside[k].empty())
            continue;
        out << "Outside the domain of the " << formulas[k].name << " formula, so not evaluated: ";
        for (std::size_t i = 0; i < folded.outside[k].size(); ++i)
            out << (i ? "; " : "") << folded.outside[k][i];
        out << ".\n\n";
    }
}

void check_finite(const Folded& folded, const std::string& part)
{
    const auto& folds = folded.folds;
    for (std::size_t k = 0; k < folds.size(); ++k)
        if (!std::isfinite(folds[k].worst_pct))
            throw std::runtime_error("self-formulas: the " + self_formulas()[k].name + " formula gave an error that "
                                     "is not finite in the " + part + " at " + folds[k].where);
}

}

std::string self_formula_report(const kit::Stack& stack, int jobs)
{
    if (jobs < 1)
        throw std::runtime_error("self-formulas: the thread count must be at least 1, not " + std::to_string(jobs));
    const auto metals = stack.metals();
    if (metals.empty())
        throw std::runtime_error("self-formulas: the stack " + stack.source.string() + " has no routing metal");
    const auto& formulas = self_formulas();

    // thesis grid at h = 1 um, one medium and oxide under nitride
    std::vector<geometry::Section> sections;
    for (double thickness_ratio : thickness_ratios)
        for (double width_ratio : width_ratios)
            sections.push_back(single_trace(grid_name(thickness_ratio, width_ratio), {{0.0, infinity, 1.0}}, "trace",
                                            width_ratio, 1.0, thickness_ratio));
    const std::size_t grid_size = sections.size();
    for (std::size_t i = 0; i < grid_size; ++i) {
        const auto& trace = sections[i].traces[0];
        sections.push_back(single_trace(sections[i].name + ", two layers",
                                        {{0.0, 1.0, oxide_permittivity}, {1.0, infinity, nitride_permittivity}},
                                        "trace", trace.width_um, 1.0, trace.thickness_um));
    }

    // kit metals on their reduced media
    struct KitCase {
        const kit::Layer* metal;
        double width_um;
        double permittivity;
    };
    std::vector<KitCase> kit_cases;
    for (const auto* metal : metals) {
        const auto medium = geometry::reduced_medium(stack, {metal->name});
        for (double factor : width_factors) {
            const double width = metal->min_width_um * factor;
            auto section = single_trace(metal->name + ", w = " + number(width, 3) + " um", medium, metal->name, width,
                                        metal->bottom_um, metal->thickness_um);
            const double permittivity = medium[geometry::region_of(section, section.traces[0])].relative_permittivity;
            kit_cases.push_back({metal, width, permittivity});
            sections.push_back(std::move(section));
        }
    }

    const auto ground = solve_all(sections, jobs);

    // errors of every formula
    std::vector<Row> one_medium, two_layers, on_kit;
    for (std::size_t i = 0; i < grid_size; ++i) {
        const auto& trace = sections[i].traces[0];
        Row single{sections[i].name, ground[i], {}, {}};
        Row layered{sections[i].name, ground[grid_size + i], {}, {}};
        for (const auto& formula : formulas) {
            single.add(formula, trace.width_um, trace.bottom_um, trace.thickness_um,
                       [](const Terms& terms) { return homogeneous_af_per_um(terms, 1.0); });
            layered.add(formula, trace.width_um, trace.bottom_um, trace.thickness_um, [](const Terms& terms) {
                return two_layer_af_per_um(terms, oxide_permittivity, nitride_permittivity);
            });
        }
        one_medium.push_back(single);
        two_layers.push_back(layered);
    }
    for (std::size_t i = 0; i < kit_cases.size(); ++i) {
        const auto& item = kit_cases[i];
        Row row{sections[2 * grid_size + i].name, ground[2 * grid_size + i], {}, {}};
        for (const auto& formula : formulas)
            row.add(formula, item.width_um, item.metal->bottom_um, item.metal->thickness_um,
                    [&](const Terms& terms) { return homogeneous_af_per_um(terms, item.permittivity); });
        on_kit.push_back(row);
    }

    const auto one_medium_folds = fold_rows(one_medium);
    const auto two_layer_folds = fold_rows(two_layers);
    const auto kit_folds = fold_rows(on_kit);
    check_finite(one_medium_folds, "one medium");
    check_finite(two_layer_folds, "two layers");
    check_finite(kit_folds, "kit metals");

    std::ostringstream out;
    out << "# Self-capacitance formulas, made by `blocknetcap self-formulas`\n\n";
    out << "The closed-form self-capacitance formulas of the thesis on interconnect capacitance, Section 3.2, are "
        << "evaluated against the converged two-dimensional moment method for a single trace over the ground "
        << "plane. An error is (formula - moment method) / moment method in percent. The thesis measures its "
        << "formulas against Chang's formula, Eq. (3.3), which it calls accurate to within 2% of two-dimensional "
        << "numerical computation. The scanned form of Eq. (3.3) was read and derived again from the "
        << "Schwarz-Christoffel map of a thick plate edge over the ground plane, and each step of the derivation "
        << "is tested. Elmasry's formula, Eq. (3.4), is empirical, so it cannot be derived again, and it is left out "
        << "because its scanned form stays ambiguous.\n\n";
    out << "| formula | equation | value over the permittivity |\n|---|---|---|\n";
    out << "| parallel plate | Eq. (3.1) | w/h |\n";
    out << "| thin plate | Eq. (3.2) | w/h + (2/pi) (1 + ln(pi w/h)) |\n";
    out << "| Chang, w/h >= 1 | Eq. (3.3) | (2/pi) ln(2 rho_b / r_a), with the terms below |\n";
    out << "| cylindrical, w >= t/2 | Eq. (3.6) | (w - t/2)/h + 2 pi / ln(1 + 2h/t + sqrt(2h/t (2h/t + 2))) |\n";
    out << "| cylindrical, w < t/2 | Eq. (3.7) | w/h + pi (1 - 0.0543 t/(2h)) / ln(1 + 2h/t + sqrt(2h/t (2h/t + 2))) "
           "+ 1.47 |\n\n";
    out << "| term of Eq. (3.3) | value |\n|---|---|\n";
    out << "| B | 1 + t/h |\n";
    out << "| p | 2B^2 - 1 + sqrt((2B^2 - 1)^2 - 1), so that B = (p + 1) / (2 sqrt(p)) |\n";
    out << "| ln r_a | -1 - pi w/(2h) - ((p + 1)/sqrt(p)) atanh(1/sqrt(p)) - ln((p - 1)/(4p)) |\n";
    out << "| eta | sqrt(p) pi w/(2h) + ((p + 1)/2) (1 + ln(4/(p - 1))) - 2 sqrt(p) atanh(1/sqrt(p)) |\n";
    out << "| rho' | eta + ((p + 1)/2) ln(max(eta, p)) |\n";
    out << "| rho_b, w/h < 5 | rho' - sqrt((rho' - 1)(rho' - p)) + (p + 1) atanh(sqrt((rho' - p)/(rho' - 1))) "
           "- 2 sqrt(p) atanh(sqrt((rho' - p)/(p (rho' - 1)))) + sqrt(p) pi w/(2h) |\n";
    out << "| rho_b, w/h >= 5 | rho' |\n\n";
    out << "The first term of each formula is its parallel-plate term and the rest its fringing term. The "
        << "parallel-plate term of Chang's formula is w/h.\n\n";

    out << "## One medium\n\n";
    out << "The trace is placed at h = 1 um in vacuum, because the ratios are free of scale.\n\n";
    error_table(out, "case", one_medium, {}, {});
    summary_table(out, one_medium_folds);

    // Chang's formula on the grid, which lies inside its domain, so a throw ends the report
    const std::size_t chang_index = index_of("Chang");
    const std::size_t cylindrical_index = index_of("cylindrical");
    std::vector<Terms> chang_terms;
    for (std::size_t i = 0; i < grid_size; ++i) {
        const auto& trace = sections[i].traces[0];
        chang_terms.push_back(chang(trace.width_um, trace.bottom_um, trace.thickness_um));
    }

    out << "### Accuracy claimed for Chang's formula\n\n";
    out << "Section 3.2.1.3 states that the errors of Chang's formula against two-dimensional numerical "
        << "computation are all within 2% for different combinations of w/h and t/h. The claim is checked here "
        << "against the moment method on the grid above.\n\n";
    out << "| t/h | worst error (%) | where | holds | cases past 2% |\n|---|---|---|---|---|\n";
    for (std::size_t t = 0; t < thickness_ratios.size(); ++t) {
        ErrorFold fold;
        fold.limit_pct = chang_claim_pct;
        for (std::size_t w = 0; w < width_ratios.size(); ++w) {
            const auto& row = one_medium[t * width_ratios.size() + w];
            fold.add(row.errors[chang_index], row.name);
        }
        const bool holds = fold.over_limit.empty() && fold.cases > 0;
        out << "| " << ratio(thickness_ratios[t]) << " | " << number(fold.worst_pct, 2) << " | " << fold.where
            << " | " << (holds ? "yes" : "no") << " | " << joined(fold.over_limit) << " |\n";
    }
    out << "\n";

    out << "### Against Chang's formula\n\n";
    out << "The thesis takes Chang's formula as the true value. Figure 3.2 shows the capacitance over the "
        << "parallel-plate value, and Figures 3.3 to 3.5 show the errors of the other formulas against Chang's "
        << "formula at t/h = 0.1, 1 and 10. The same quantities follow on the grid, with the moment method "
        << "beside them. An error here is (value - Chang) / Chang in percent.\n\n";
    out << "| case | Chang / parallel plate | cylindrical / parallel plate | moment method (%) | thin plate (%) | "
        << "cylindrical (%) |\n|---|---|---|---|---|---|\n";
    const std::size_t thin_index = index_of("thin plate");
    for (std::size_t i = 0; i < grid_size; ++i) {
        const auto& trace = sections[i].traces[0];
        const double reference = chang_terms[i].total();
        const double plate = trace.width_um / trace.bottom_um;
        const double cylinder = cylindrical(trace.width_um, trace.bottom_um, trace.thickness_um).total();
        const double thin = thin_plate(trace.width_um, trace.bottom_um, trace.thickness_um).total();
        const double moment = one_medium[i].reference / geometry::vacuum_permittivity_af_per_um;
        for (double value : {reference, cylinder, thin, moment})
            if (!std::isfinite(value) || !(value > 0))
                throw std::runtime_error("self-formulas: a value against Chang's formula at " + one_medium[i].name
                                         + " is not finite and positive");
        out << "| " << one_medium[i].name << " | " << number(reference / plate, 3) << " | "
            << number(cylinder / plate, 3) << " | " << number(error_pct(moment, reference), 2) << " | "
            << number(error_pct(thin, reference), 2) << " | " << number(error_pct(cylinder, reference), 2) << " |\n";
    }
    out << "\n";

    out << "### Accuracy claimed for the cylindrical approximation\n\n";
    out << "Section 3.2.2.2 states these bounds against Chang's formula. They are checked here against Chang's "
        << "formula, as in the thesis, and against the moment method, on the grid above, which starts at "
        << "w/h = 1.\n\n";
    out << "| t/h | claim | against | worst error (%) | where | holds | cases past the bound |\n"
        << "|---|---|---|---|---|---|---|\n";
    std::vector<std::string> claim_lines;
    for (const auto& claim : claims) {
        ErrorFold against_chang;
        ErrorFold against_moment;
        against_chang.limit_pct = claim.bound_pct;
        against_moment.limit_pct = claim.bound_pct;
        for (std::size_t t = 0; t < thickness_ratios.size(); ++t)
            if (thickness_ratios[t] == claim.thickness_ratio)
                for (std::size_t w = 0; w < width_ratios.size(); ++w) {
                    const std::size_t i = t * width_ratios.size() + w;
                    const auto& trace = sections[i].traces[0];
                    const double cylinder = cylindrical(trace.width_um, trace.bottom_um, trace.thickness_um).total();
                    against_chang.add(error_pct(cylinder, chang_terms[i].total()), one_medium[i].name);
                    against_moment.add(one_medium[i].errors[cylindrical_index], one_medium[i].name);
                }
        for (const auto* fold : {&against_chang, &against_moment}) {
            const bool holds = fold->over_limit.empty() && fold->cases > 0;
            const std::string reference = fold == &against_chang ? "Chang's formula" : "the moment method";
            out << "| " << ratio(claim.thickness_ratio) << " | " << claim.text << " | " << reference << " | "
                << number(fold->worst_pct, 2) << " | " << fold->where << " | " << (holds ? "yes" : "no") << " | "
                << joined(fold->over_limit) << " |\n";
            claim_lines.push_back("At t/h = " + ratio(claim.thickness_ratio) + " the claim \"" + claim.text + "\" "
                                  + (holds ? "holds" : "does not hold") + " against " + reference
                                  + ", with the worst error " + number(fold->worst_pct, 2) + "% at " + fold->where
                                  + ".");
        }
    }
    out << "\n";
    for (const auto& line : claim_lines)
        out << line << "\n";
    out << "\n";

    // distance from Table 3.1 under the mean weight, and under the nitride alone for the fringe
    double mean_distance = 0;
    double nitride_distance = 0;
    ErrorFold nitride_fold;
    std::vector<std::vector<std::string>> printed;
    for (std::size_t t = 0; t < thickness_ratios.size(); ++t)
        for (std::size_t w = 0; w < width_ratios.size(); ++w) {
            const std::size_t i = t * width_ratios.size() + w;
            const auto& trace = sections[i].traces[0];
            const Terms terms = cylindrical(trace.width_um, trace.bottom_um, trace.thickness_um);
            const double nitride_error =
                error_pct(geometry::vacuum_permittivity_af_per_um
                              * (oxide_permittivity * terms.plate + nitride_permittivity * terms.fringe),
                          two_layers[i].reference);
            nitride_fold.add(nitride_error, two_layers[i].name);

            const auto entry = table_3_1.find(width_ratios[w]);
            if (entry == table_3_1.end()) {
                printed.push_back({"", ""});
                continue;
            }
            // the table's columns run t/h = 10, 1, 0.1 for the cylinder, then 0.1 for the thin plate
            const double printed_cylinder = entry->second[thickness_ratios.size() - 1 - t];
            mean_distance = std::max(mean_distance, std::abs(two_layers[i].errors[cylindrical_index] - printed_cylinder));
            nitride_distance = std::max(nitride_distance, std::abs(nitride_error - printed_cylinder));
            std::string printed_thin;
            if (thickness_ratios[t] == 0.1) {
                printed_thin = number(entry->second[3], 2);
                mean_distance = std::max(mean_distance, std::abs(two_layers[i].errors[thin_index] - entry->second[3]));
            }
            printed.push_back({number(printed_cylinder, 2), printed_thin});
        }
    if (!std::isfinite(mean_distance) || !std::isfinite(nitride_distance) || !std::isfinite(nitride_fold.worst_pct))
        throw std::runtime_error("self-formulas: the comparison with Table 3.1 is not finite");

    out << "## Two layers of media\n\n";
    out << "The trace lies on an oxide of relative permittivity " << number(oxide_permittivity, 1) << " and "
        << "thickness h = 1 um, within a nitride of " << number(nitride_permittivity, 1) << " that fills the "
        << "half-space above, as in Section 3.2.2.3. Each formula is weighted by Eq. (3.8), so its parallel-plate "
        << "term takes the oxide's permittivity and its fringing term the mean of the two. Chang's formula is weighted "
        << "in the same way, although the thesis applies Eq. (3.8) only to the cylindrical and thin-plate formulas. "
        << "The copy of the thesis "
        << "does not show the weight of the fringing term legibly, so it was chosen by this comparison. With the "
        << "mean, every error of Table 3.1 is given back within " << number(mean_distance, 2) << " percentage points. "
        << "With the nitride's permittivity alone on the fringing term, the cylindrical formula is off by up to "
        << number(nitride_distance, 2) << " points from the table, and its worst error against the moment method is "
        << number(nitride_fold.worst_pct, 2) << "% at " << nitride_fold.where << ". The last columns repeat the "
        << "errors that the thesis prints in Table 3.1 against its own numerical solution.\n\n";
    error_table(out, "case", two_layers, {"Table 3.1 cylindrical (%)", "Table 3.1 thin plate (%)"}, printed);
    summary_table(out, two_layer_folds);

    out << "## Kit metals\n\n";
    out << "Every routing metal of " << stack.source.filename().string() << " is placed alone on its layer's reduced "
        << "medium, at widths of the kit's minimum times 1, 2, 5, 10, 20 and 50. The formulas take one permittivity, "
        << "so each uses the permittivity of the region that holds the trace and h is the height of the trace's "
        << "bottom over the ground plane. Chang's formula is taken in the same way, although the thesis states it "
        << "for one medium only. The moment method solves the full reduced medium.\n\n";
    out << "| metal | h (um) | t (um) | permittivity used | reduced medium, bottom up (top in um: permittivity) |\n"
        << "|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < kit_cases.size(); i += width_factors.size()) {
        std::string regions;
        for (const auto& region : sections[2 * grid_size + i].medium)
            regions += (regions.empty() ? "" : ", ")
                       + (std::isfinite(region.top_um) ? number(region.top_um, 3) : std::string("above"))
                       + ": " + number(region.relative_permittivity, 3);
        out << "| " << kit_cases[i].metal->name << " | " << number(kit_cases[i].metal->bottom_um, 4) << " | "
            << number(kit_cases[i].metal->thickness_um, 4) << " | " << number(kit_cases[i].permittivity, 3) << " | "
            << regions << " |\n";
    }
    out << "\n";
    std::string differing;
    for (std::size_t i = 0; i < kit_cases.size(); i += width_factors.size()) {
        const auto& section = sections[2 * grid_size + i];
        const std::size_t holding = geometry::region_of(section, section.traces[0]);
        for (std::size_t r = 0; r < holding; ++r)
            if (section.medium[r].relative_permittivity != kit_cases[i].permittivity) {
                differing += (differing.empty() ? "" : ", ") + kit_cases[i].metal->name;
                break;
            }
    }
    if (!differing.empty())
        out << "Under " << differing << " the reduced medium has a region of another permittivity than the one "
            << "used, which the formulas cannot take into account.\n\n";
    error_table(out, "case", on_kit, {}, {});
    summary_table(out, kit_folds);

    out << "Every moment-method value is converged to a relative change below " << number(100 * mom::Options{}.tolerance, 2)
        << "% between its last two refinement levels, over " << sections.size() << " sections.\n";
    return out.str();
}

}
