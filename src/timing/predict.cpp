#include "timing/predict.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace bnc::timing {

spice::Thresholds mirrored_for_fall(const spice::Thresholds& thresholds)
{
    spice::Thresholds mirror = thresholds;
    mirror.input_rise_pct = 100 - thresholds.input_fall_pct;
    mirror.output_rise_pct = 100 - thresholds.output_fall_pct;
    mirror.slew_lower_rise_pct = 100 - thresholds.slew_upper_fall_pct;
    mirror.slew_upper_rise_pct = 100 - thresholds.slew_lower_fall_pct;
    return mirror;
}

WireEndPrediction predict_wire_end(const liberty::Timing& arc, const TableUnits& units, spice::Edge output_edge,
                                   double input_slew_s, const rc::Ladder& ladder,
                                   const liberty::Thresholds& header, double volts)
{
    WireEndPrediction prediction;
    try {
        prediction.pi = rc::pi_model(rc::ladder_moments(ladder));
    } catch (const rc::Error& error) {
        throw Error(error.what());
    }
    prediction.source_ohm =
        drive_resistance(arc, units, output_edge, input_slew_s, prediction.pi.c_near_f + prediction.pi.c_far_f);
    prediction.ceff =
        effective_capacitance(arc, units, output_edge, input_slew_s, prediction.pi, header, prediction.source_ohm);
    prediction.source = thevenin_source(prediction.ceff, prediction.source_ohm, output_edge, header, volts);

    // the ladder's response is a rise; a fall is read on it through mirrored thresholds
    const spice::Thresholds measured = measurement_thresholds(header);
    const spice::Thresholds rising = output_edge == spice::Edge::rise ? measured : mirrored_for_fall(measured);
    spice::Timing far;
    try {
        const rc::LinearDriver& driver = prediction.source.driver;
        far = rc::wire_end_timing(rc::ladder_response(ladder, driver, rc::response_times(ladder, driver)), driver,
                                  rising);
    } catch (const rc::Error& error) {
        throw Error(error.what());
    }

    prediction.delay_s = prediction.source.start_s + far.output_time;
    prediction.slew_s = far.slew;
    prediction.wire_delay_s = prediction.delay_s - prediction.ceff.delay_s;
    if (!std::isfinite(prediction.delay_s) || !std::isfinite(prediction.slew_s) || prediction.slew_s <= 0)
        throw Error("the wire-end prediction is not finite: delay " + std::to_string(prediction.delay_s) + " s, slew "
                    + std::to_string(prediction.slew_s) + " s");
    return prediction;
}

}
