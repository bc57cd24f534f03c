#include "writers/playback.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>

#include "spice/deck.hpp"
#include "writers/subckt.hpp"

namespace bnc::writers {

namespace {

void require_positive(double value, const std::string& what)
{
    if (!std::isfinite(value) || value <= 0)
        throw rc::Error("playback needs a finite positive " + what + ", not " + spice_number(value));
}

void require_not_negative(double value, const std::string& what)
{
    if (!std::isfinite(value) || value < 0)
        throw rc::Error("playback needs a finite " + what + " that is not negative, not " + spice_number(value));
}

}

Schedule playback_schedule(double r_ohm, double c_f, double receiver_f, const rc::LinearDriver& driver)
{
    require_not_negative(r_ohm, "wire resistance");
    require_not_negative(c_f, "wire capacitance");
    require_not_negative(receiver_f, "receiver capacitance");
    require_positive(driver.ramp_seconds, "ramp");
    require_positive(driver.source_ohm, "source resistance");

    require_positive(c_f + receiver_f, "sum of wire and receiver capacitance");

    const double bound = (driver.source_ohm + r_ohm) * (c_f + receiver_f);
    Schedule schedule;
    schedule.step_seconds = std::min(bound, driver.ramp_seconds) / steps_per_time_constant;
    schedule.stop_seconds = driver.ramp_seconds + settling_time_constants * bound;
    return schedule;
}

std::filesystem::path default_drive_template()
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    const std::filesystem::path base = root != nullptr && *root != '\0' ? root : ".";
    return base / "decks" / "rc_drive.sp";
}

Waves playback_waves(spice::Session& session, const std::string& subckt_text, const std::string& subckt_name,
                     double receiver_f, const rc::LinearDriver& driver, const Schedule& schedule,
                     const std::filesystem::path& deck_template)
{
    require_not_negative(receiver_f, "receiver capacitance");
    require_positive(driver.volts, "swing");
    require_positive(driver.ramp_seconds, "ramp");
    require_positive(driver.source_ohm, "source resistance");
    require_positive(schedule.step_seconds, "step");
    require_positive(schedule.stop_seconds, "stop time");
    if (schedule.stop_seconds <= driver.ramp_seconds)
        throw rc::Error("playback: the run stops at " + spice_number(schedule.stop_seconds) + " s, within the ramp");
    if (subckt_text.find(".subckt " + subckt_name + " ") == std::string::npos)
        throw rc::Error("playback: the subcircuit text holds no .subckt " + subckt_name);

    std::string pasted = subckt_text;
    if (!pasted.empty() && pasted.back() == '\n')
        pasted.pop_back();
    spice::Deck deck = spice::load_deck(deck_template, {
        {"subckt", pasted},
        {"subckt_name", subckt_name},
        {"volts", spice_number(driver.volts)},
        {"ramp_seconds", spice_number(driver.ramp_seconds)},
        {"source_ohm", spice_number(driver.source_ohm)},
        {"receiver_f", spice_number(receiver_f)},
        {"step", spice_number(schedule.step_seconds)},
        {"stop", spice_number(schedule.stop_seconds)},
    });
    deck.name += "_" + subckt_name;

    spice::Run run = session.tran(deck, {"time", "v(drive)", "v(near)", "v(far)"});
    Waves waves;
    waves.time = std::move(run.vectors.at("time"));
    waves.drive = std::move(run.vectors.at("v(drive)"));
    waves.near = std::move(run.vectors.at("v(near)"));
    waves.far = std::move(run.vectors.at("v(far)"));
    return waves;
}

spice::Timing near_timing(const Waves& waves, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                          const std::string& label)
{
    return spice::measure_timing(waves.time, waves.drive, waves.near, {0, driver.volts}, spice::Edge::rise,
                                 spice::Edge::rise, thresholds, 0, label);
}

spice::Timing far_timing(const Waves& waves, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                         const std::string& label)
{
    return spice::measure_timing(waves.time, waves.drive, waves.far, {0, driver.volts}, spice::Edge::rise,
                                 spice::Edge::rise, thresholds, 0, label);
}

spice::Timing playback_timing(spice::Session& session, const std::string& subckt_text, const std::string& subckt_name,
                              double receiver_f, const rc::LinearDriver& driver, const spice::Thresholds& thresholds,
                              const Schedule& schedule, const std::filesystem::path& deck_template)
{
    const Waves waves = playback_waves(session, subckt_text, subckt_name, receiver_f, driver, schedule, deck_template);
    return far_timing(waves, driver, thresholds, "playback of " + subckt_name);
}

}
