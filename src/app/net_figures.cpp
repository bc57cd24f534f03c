#include "app/net_figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "spice/corner.hpp"
#include "spice/reference.hpp"

namespace bnc::app {

namespace {

std::string exact(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

}

double median(std::vector<double> values)
{
    if (values.empty())
        throw std::runtime_error("no value to take the median of");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 == 1 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

double bound_ratio(double predicted_s, double reference_s, const ClassBound& bound)
{
    if (!std::isfinite(bound.pct) || bound.pct <= 0 || !std::isfinite(bound.ps) || bound.ps <= 0)
        throw std::runtime_error("a class bound of " + exact(bound.pct) + "% and " + exact(bound.ps)
                                 + " ps is not finite and positive");
    if (!std::isfinite(predicted_s))
        throw std::runtime_error("the prediction " + exact(predicted_s) + " s is not finite");
    if (!std::isfinite(reference_s) || reference_s <= 0)
        throw std::runtime_error("the reference " + exact(reference_s) + " s is not finite and positive");
    const double allowed = std::max(bound.pct / 100 * reference_s, bound.ps * 1e-12);
    return std::abs(predicted_s - reference_s) / allowed;
}

std::string arc_group(const NetPointOutcome& outcome)
{
    return outcome.cell + " " + outcome.related_pin + " to " + outcome.output + " at " + outcome.corner;
}

std::vector<std::pair<std::string, std::vector<NetPointOutcome>>> by_group(
    const std::vector<NetPointOutcome>& outcomes)
{
    std::vector<std::pair<std::string, std::vector<NetPointOutcome>>> groups;
    for (const auto& outcome : outcomes) {
        const std::string label = arc_group(outcome);
        auto found = std::find_if(groups.begin(), groups.end(), [&](const auto& group) { return group.first == label; });
        if (found == groups.end()) {
            groups.push_back({label, {}});
            found = groups.end() - 1;
        }
        found->second.push_back(outcome);
    }
    return groups;
}

ClassFigures class_figures(const std::vector<NetPointOutcome>& outcomes, PredictionClass which,
                           const ClassBound& bound)
{
    if (outcomes.empty())
        throw std::runtime_error("no net point to take figures of");

    ClassFigures figures;
    std::vector<double> delay_pct;
    std::vector<double> slew_pct;
    std::vector<double> delay_ps;
    for (const auto& outcome : outcomes) {
        const bool own = which == PredictionClass::own;
        const double delay = own ? outcome.own_delay_s : outcome.kit_delay_s;
        const double slew = own ? outcome.own_slew_s : outcome.kit_slew_s;
        const std::string where = outcome.point + " " + spice::edge_name(outcome.edge);

        // ratios first, since they refuse every non-finite value
        const double delay_ratio = bound_ratio(delay, outcome.reference_delay_s, bound);
        const double slew_ratio = bound_ratio(slew, outcome.reference_slew_s, bound);
        if (slew <= 0)
            throw std::runtime_error(where + ": the predicted slew " + exact(slew) + " s is not positive");
        if (figures.points == 0 || delay_ratio > figures.worst_ratio) {
            figures.worst_ratio = delay_ratio;
            figures.worst_where = where + " delay";
        }
        if (slew_ratio > figures.worst_ratio) {
            figures.worst_ratio = slew_ratio;
            figures.worst_where = where + " slew";
        }

        const double delay_error_ps = std::abs(delay - outcome.reference_delay_s) * 1e12;
        const double slew_error_ps = std::abs(slew - outcome.reference_slew_s) * 1e12;
        delay_pct.push_back(100 * std::abs(delay - outcome.reference_delay_s) / outcome.reference_delay_s);
        slew_pct.push_back(100 * std::abs(slew - outcome.reference_slew_s) / outcome.reference_slew_s);
        delay_ps.push_back(delay_error_ps);
        figures.worst_delay_pct = std::max(figures.worst_delay_pct, delay_pct.back());
        figures.worst_delay_ps = std::max(figures.worst_delay_ps, delay_error_ps);
        figures.worst_slew_pct = std::max(figures.worst_slew_pct, slew_pct.back());
        figures.worst_slew_ps = std::max(figures.worst_slew_ps, slew_error_ps);
        ++figures.points;
    }

    std::vector<double> both = delay_pct;
    both.insert(both.end(), slew_pct.begin(), slew_pct.end());
    figures.median_delay_pct = median(delay_pct);
    figures.median_slew_pct = median(slew_pct);
    figures.median_pct = median(both);
    figures.median_delay_ps = median(delay_ps);
    return figures;
}

std::string class_word(PredictionClass which) { return which == PredictionClass::own ? "own" : "kit"; }

std::string left_out_key(const NetPointOutcome& outcome)
{
    return outcome.cell + "/" + outcome.related_pin + "/" + outcome.output + "/" + outcome.corner;
}

LeftOut parse_left_out(const std::string& text)
{
    const auto colon = text.find(':');
    if (colon == std::string::npos)
        throw std::runtime_error("the left-out group '" + text + "' names no class (own: or kit:)");
    LeftOut group;
    const std::string which = text.substr(0, colon);
    if (which == "own")
        group.which = PredictionClass::own;
    else if (which == "kit")
        group.which = PredictionClass::kit;
    else
        throw std::runtime_error("the left-out group '" + text + "' names the class '" + which
                                 + "', which is neither own nor kit");
    group.key = text.substr(colon + 1);
    int parts = 1;
    bool empty_part = group.key.empty() || group.key.front() == '/' || group.key.back() == '/';
    for (std::size_t at = 0; at < group.key.size(); ++at)
        if (group.key[at] == '/') {
            ++parts;
            empty_part = empty_part || (at + 1 < group.key.size() && group.key[at + 1] == '/');
        }
    if (parts != 4 || empty_part)
        throw std::runtime_error("the left-out group '" + text + "' is not CLASS:CELL/RELATED/OUTPUT/CORNER");

    // a group must name an arc with a fixture at a corner of the reference runs, so that a garbled name
    // never matches nothing in silence
    std::vector<std::string> fields;
    std::size_t begin = 0;
    for (std::size_t end = group.key.find('/'); ; end = group.key.find('/', begin)) {
        fields.push_back(group.key.substr(begin, end == std::string::npos ? std::string::npos : end - begin));
        if (end == std::string::npos)
            break;
        begin = end + 1;
    }
    if (!spice::has_fixture(fields[0], fields[1], fields[2]))
        throw std::runtime_error("the left-out group '" + text + "' names no arc that the reference runs set up");
    try {
        spice::corner(fields[3]);
    } catch (const std::exception& error) {
        throw std::runtime_error("the left-out group '" + text + "': " + error.what());
    }
    return group;
}

std::vector<NetPointOutcome> judged(const std::vector<NetPointOutcome>& outcomes, PredictionClass which,
                                    const std::vector<LeftOut>& left_out)
{
    std::vector<NetPointOutcome> kept;
    for (const auto& outcome : outcomes) {
        const bool out = std::any_of(left_out.begin(), left_out.end(), [&](const LeftOut& group) {
            return group.which == which && group.key == left_out_key(outcome);
        });
        if (!out)
            kept.push_back(outcome);
    }
    return kept;
}

std::vector<LeftOutFigures> left_out_figures(const std::vector<NetPointOutcome>& outcomes,
                                             const std::vector<LeftOut>& left_out,
                                             const std::vector<std::string>& corners, const ClassBound& own,
                                             const ClassBound& kit)
{
    std::vector<LeftOutFigures> figures;
    for (const auto& group : left_out) {
        std::vector<NetPointOutcome> members;
        for (const auto& outcome : outcomes)
            if (left_out_key(outcome) == group.key)
                members.push_back(outcome);
        const std::string corner = group.key.substr(group.key.rfind('/') + 1);
        const bool corner_run = std::find(corners.begin(), corners.end(), corner) != corners.end();
        if (members.empty()) {
            if (corner_run)
                throw std::runtime_error("the left-out group " + class_word(group.which) + ":" + group.key
                                         + " holds no point, although its corner was run");
            continue;
        }
        const ClassFigures found =
            class_figures(members, group.which, group.which == PredictionClass::own ? own : kit);
        if (found.worst_ratio <= 1)
            throw std::runtime_error("the left-out group " + class_word(group.which) + ":" + group.key
                                     + " meets its bound (worst ratio " + exact(found.worst_ratio)
                                     + "), so it goes back into its class and out of the pending list");
        figures.push_back({group, found});
    }
    return figures;
}

}

