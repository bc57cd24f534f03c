#include "spice/playback.hpp"

#include <cmath>
#include <cstdio>
#include <string>

namespace bnc::spice {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

void require_positive(double value, const char* what)
{
    if (!std::isfinite(value) || value <= 0)
        throw Error(std::string("playback needs a finite positive ") + what + ", not " + number(value));
}

// pi sections from node near to node far, half of each section's capacitance at either end
std::string ladder(double section_ohm, double section_farad, int sections)
{
    const auto node = [sections](int index) {
        return index == 0 ? std::string("near") : index == sections ? std::string("far") : "w" + std::to_string(index);
    };
    std::string text;
    for (int index = 1; index <= sections; ++index) {
        const std::string tag = std::to_string(index);
        text += "r" + tag + " " + node(index - 1) + " " + node(index) + " " + number(section_ohm) + "\n";
        text += "c" + tag + "a " + node(index - 1) + " 0 " + number(section_farad / 2) + "\n";
        text += "c" + tag + "b " + node(index) + " 0 " + number(section_farad / 2) + "\n";
    }
    text.pop_back();
    return text;
}

}

double playback_charge(Session& session, double r_ohm_per_um, double c_af_per_um, double length_um, int sections,
                       const std::filesystem::path& deck_template, const Drive& drive)
{
    require_positive(r_ohm_per_um, "resistance per um");
    require_positive(c_af_per_um, "capacitance per um");
    require_positive(length_um, "length");
    require_positive(drive.volts, "step voltage");
    require_positive(drive.source_ohm, "source resistance");
    if (sections < 1 || sections > max_sections)
        throw Error("playback needs 1 to " + std::to_string(max_sections) + " ladder sections, not " + std::to_string(sections));
    if (drive.time_constants < 1)
        throw Error("playback needs a run of at least one time constant, not " + std::to_string(drive.time_constants));

    const double wire_ohm = r_ohm_per_um * length_um;
    const double wire_farad = c_af_per_um * 1e-18 * length_um;
    const double time_constant = (drive.source_ohm + wire_ohm) * wire_farad;
    const double stop = drive.time_constants * time_constant;
    // the step rises in a hundredth of a time constant
    const double rise = time_constant / 100;

    const Deck deck = load_deck(deck_template, {
        {"step", "pwl(0 0 " + number(rise) + " " + number(drive.volts) + ")"},
        {"source_ohm", number(drive.source_ohm)},
        {"ladder", ladder(wire_ohm / sections, wire_farad / sections, sections)},
        {"print_step", number(stop / 1000)},
        {"stop", number(stop)},
    });
    const Run run = session.tran(deck, {"time", "i(vsense)", "v(far)"});

    const auto& far = run.vectors.at("v(far)");
    const double left = std::abs(drive.volts - far.back());
    if (!(left <= settle_fraction * drive.volts))
        throw Error("deck " + deck.name + ": the far end is " + number(left) + " V short of the step after "
                    + std::to_string(drive.time_constants) + " time constants, so the wire has not settled");

    // the charge is the trapezoid sum over ngspice's own time points, because meas integ on
    // the same run comes out about 0.15% low and drifts further with the length of the run
    const auto& time = run.vectors.at("time");
    const auto& current = run.vectors.at("i(vsense)");
    double charge = 0;
    for (std::size_t index = 1; index < time.size(); ++index)
        charge += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1]);
    return charge * 1e18;
}

double playback_error(Session& session, double r_ohm_per_um, double c_af_per_um, double length_um, int sections,
                      const std::filesystem::path& deck_template, const Drive& drive)
{
    const double charge = playback_charge(session, r_ohm_per_um, c_af_per_um, length_um, sections, deck_template, drive);
    const double expected = c_af_per_um * length_um * drive.volts;
    return std::abs(charge - expected) / expected;
}

}
