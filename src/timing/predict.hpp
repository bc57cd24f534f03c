#pragma once

#include "liberty/library.hpp"
#include "rc/ladder.hpp"
#include "spice/measure.hpp"
#include "timing/ceff.hpp"

namespace bnc::timing {

// the wire end of a net driven by one arc of a cell. Times are in seconds from the related pin's
// threshold crossing
struct WireEndPrediction {
    rc::Pi pi;
    double source_ohm = 0;
    CeffResult ceff;
    TheveninSource source;
    // the far end's threshold crossing and its slew between the slew thresholds, derated
    double delay_s = 0;
    double slew_s = 0;
    // the wire's own share: delay_s less the table's delay at Ceff
    double wire_delay_s = 0;
};

// the pi model of the ladder's moments sets Ceff with the drive resistance at the total capacitance,
// the Thevenin source fitted at Ceff drives the whole ladder, and the far end is read at the header's thresholds. A falling output is the mirror of a
// rising one, since the ladder is linear. Every failure of the parts throws Error
WireEndPrediction predict_wire_end(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                                   double input_slew_s, const rc::Ladder& ladder,
                                   const liberty::Thresholds& thresholds, double volts);

// thresholds that read a rising wave as the mirror of a falling one: the output threshold becomes
// 100 less the fall threshold, and the two slew thresholds trade places
spice::Thresholds mirrored_for_fall(const spice::Thresholds& thresholds);

}
