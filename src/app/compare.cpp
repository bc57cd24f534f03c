#include "app/compare.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace bnc::app {

namespace {

double percent_error(double value, double reference)
{
    const double error = 100.0 * std::abs(value - reference) / std::abs(reference);
    return std::isfinite(error) ? error : std::numeric_limits<double>::quiet_NaN();
}

// the larger of the two, where a NaN on either side wins
double fold(double worst, double value)
{
    if (std::isnan(worst) || std::isnan(value))
        return std::numeric_limits<double>::quiet_NaN();
    return std::max(worst, value);
}

}

SectionComparison compare(const std::string& section, const geometry::Capacitance& mom,
                          const fdm::Result& reference, const Bounds& bounds)
{
    const int n = mom.size();
    if (reference.capacitance.size() != n || reference.ground_error.size() != n
        || reference.coupling_error.rows() != n || reference.coupling_error.cols() != n)
        throw std::invalid_argument("compare: section '" + section + "' has results of different sizes");

    SectionComparison result;
    result.section = section;

    auto add = [&](const std::string& label, bool coupling, double value, double expected, double estimate) {
        Entry entry;
        entry.label = label;
        entry.coupling = coupling;
        entry.mom = value;
        entry.reference = expected;
        entry.reference_error = estimate;
        entry.error_pct = percent_error(value, expected);

        const double limit_pct = (coupling ? bounds.coupling_pct : bounds.self_pct) / 5.0;
        const double estimate_pct = 100.0 * std::abs(estimate) / std::abs(expected);
        entry.reference_converged = estimate_pct <= limit_pct;
        if (!entry.reference_converged)
            result.unconverged.push_back(section + " " + label);

        if (coupling)
            result.coupling_error_pct = fold(result.coupling_error_pct, entry.error_pct);
        else
            result.self_error_pct = fold(result.self_error_pct, entry.error_pct);
        result.entries.push_back(entry);
    };

    for (int i = 0; i < n; ++i)
        add("C" + std::to_string(i), false, mom.ground(i), reference.capacitance.ground(i), reference.ground_error(i));
    for (int i = 0; i < n; ++i)
        for (int j = i + 1; j < n; ++j)
            add("C" + std::to_string(i) + "," + std::to_string(j), true, mom.coupling(i, j),
                reference.capacitance.coupling(i, j), reference.coupling_error(i, j));
    return result;
}

Worst worst(const std::vector<SectionComparison>& comparisons)
{
    Worst result;
    for (const auto& comparison : comparisons)
        for (const auto& entry : comparison.entries) {
            double& figure = entry.coupling ? result.coupling_error_pct : result.self_error_pct;
            std::string& where = entry.coupling ? result.coupling_where : result.self_where;
            const double before = figure;
            figure = fold(figure, entry.error_pct);

            const bool became_nan = std::isnan(figure) && !std::isnan(before);
            if (where.empty() || became_nan || figure > before)
                where = comparison.section + " " + entry.label;
        }

    const double nan = std::numeric_limits<double>::quiet_NaN();
    if (result.self_where.empty()) {
        result.self_error_pct = nan;
        result.self_where = "no ground capacitance compared";
    }
    if (result.coupling_where.empty()) {
        result.coupling_error_pct = nan;
        result.coupling_where = "no coupling capacitance compared";
    }
    return result;
}

}
