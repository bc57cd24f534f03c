#pragma once

#include <string>
#include <vector>

#include "spice/measure.hpp"

namespace bnc::app {

// the median of the values, the mean of the middle two for an even count; no value throws
double median(std::vector<double> values);

// a class bound of the net gate: an error is within it when at most pct of the reference or ps,
// whichever is larger
struct ClassBound {
    double pct = 0;
    double ps = 0;
};

// |predicted - reference| over max(pct / 100 * |reference|, ps); a reference at or below zero, a
// non-finite value or a bound that is not finite and positive throws
double bound_ratio(double predicted_s, double reference_s, const ClassBound& bound);

// one withheld point at one output edge: the reference run and both classes' predictions
struct NetPointOutcome {
    std::string point;
    std::string cell;
    std::string related_pin;
    std::string output;
    std::string corner;
    spice::Edge edge = spice::Edge::rise;
    double input_slew_s = 0;
    std::string layer;
    double length_um = 0;
    double r_ohm = 0;
    double c_f = 0;
    double receiver_f = 0;
    int sections = 0;
    double reference_delay_s = 0;
    double reference_slew_s = 0;
    double own_ceff_f = 0;
    double own_delay_s = 0;
    double own_slew_s = 0;
    double kit_ceff_f = 0;
    double kit_delay_s = 0;
    double kit_slew_s = 0;
    double reference_seconds = 0;
    bool cached = false;
};

enum class PredictionClass { own, kit };

// the figures of one class over a set of outcomes. The worst ratio is the largest bound_ratio over the
// delay and slew of every point. Errors in percent and ps are sizes; the median is taken over the
// sizes of the delay and slew errors together, as in the kit_tables report
struct ClassFigures {
    int points = 0;
    double worst_ratio = 0;
    std::string worst_where;
    double worst_delay_pct = 0;
    double worst_delay_ps = 0;
    double worst_slew_pct = 0;
    double worst_slew_ps = 0;
    double median_delay_pct = 0;
    double median_slew_pct = 0;
    double median_pct = 0;
    double median_delay_ps = 0;
};

// no outcome, or any figure that is not finite, throws
ClassFigures class_figures(const std::vector<NetPointOutcome>& outcomes, PredictionClass which,
                           const ClassBound& bound);

// the label of a point's group: "cell RELATED to OUTPUT at CORNER"
std::string arc_group(const NetPointOutcome& outcome);

// the outcomes of every group, in order of first appearance
std::vector<std::pair<std::string, std::vector<NetPointOutcome>>> by_group(
    const std::vector<NetPointOutcome>& outcomes);


// a cell, arc and corner left out of one class because its predictions miss the class bound, given as
// "own:CELL/RELATED/OUTPUT/CORNER" or "kit:..."
struct LeftOut {
    PredictionClass which = PredictionClass::own;
    std::string key;   // CELL/RELATED/OUTPUT/CORNER
};
// a text without a class, with another class or without four parts throws
LeftOut parse_left_out(const std::string& text);
std::string left_out_key(const NetPointOutcome& outcome);
std::string class_word(PredictionClass which);

// the outcomes that a class is judged on: those of every group that is not left out of it
std::vector<NetPointOutcome> judged(const std::vector<NetPointOutcome>& outcomes, PredictionClass which,
                                    const std::vector<LeftOut>& left_out);

// every group left out of a class, with its figures, where its corner was run. A group that is left out
// but meets its class bound, and one whose corner was run but holds no point, throws: the first must go
// back into its class, and the second names no group of the points
struct LeftOutFigures {
    LeftOut group;
    ClassFigures figures;
};
std::vector<LeftOutFigures> left_out_figures(const std::vector<NetPointOutcome>& outcomes,
                                             const std::vector<LeftOut>& left_out,
                                             const std::vector<std::string>& corners, const ClassBound& own,
                                             const ClassBound& kit);

}
