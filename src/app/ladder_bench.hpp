#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/library.hpp"
#include "rc/ladder.hpp"
#include "rc/net.hpp"
#include "spice/session.hpp"

namespace bnc::app {

// where the driver's linear model is read in the Liberty, in ns and pF
inline constexpr double driver_slew_ns = 0.0966;
inline constexpr double driver_small_load_pf = 0.0234;
inline constexpr double driver_large_load_pf = 0.108;

struct LibertyDriver {
    std::string related_pin;   // of the output's one rising_edge timing group
    rc::LinearDriver driver;
    bool load_past_table = false;   // the total load lies past the fall_transition table's last load
};

// the linear driver of a cell output at a total load: the source resistance is the slope of cell_fall
// between the two loads at the driver slew over ln 2, the ramp is the full length of a ramp whose
// slew is fall_transition at the driver slew and the total load, and the swing is the nominal
// voltage. A cell, pin, unit or table that is not there, two rising_edge groups, or a figure that is
// not finite and positive throws
LibertyDriver liberty_driver(const liberty::Library& library, const std::string& cell, const std::string& pin,
                             double total_f);

// the pin's capacitance attribute in F; a missing cell, pin or attribute throws
double pin_capacitance_f(const liberty::Library& library, const std::string& cell, const std::string& pin);

// one net: its wire, driver and ladder, and the closed form against ngspice for the ladder's wire end
// and the pi model's driving point
struct NetOutcome {
    std::string name;
    std::string driver;
    std::string layer;
    double width_um = 0;
    double length_um = 0;
    double spacing_um = 0;   // 0 without neighbours
    double r_ohm = 0;
    double c_f = 0;
    double receiver_f = 0;
    rc::LinearDriver linear;
    bool load_past_table = false;
    int sections = 0;
    rc::Pi pi;
    double pi_moment_error = 0;   // largest relative difference of the three moments
    spice::Timing closed;         // ladder wire end
    spice::Timing played;
    spice::Timing pi_closed;      // pi driving point
    spice::Timing pi_played;
    double closed_seconds = 0;
    double playback_seconds = 0;
};

struct BenchInputs {
    liberty::Library library;
    std::filesystem::path tables_folder;
    std::string kit;
};

// runs one net in the session; any failure throws naming the net
NetOutcome run_ladder_net(spice::Session& session, const rc::Net& net, const BenchInputs& inputs);

// the largest relative difference of the pi model's three moments from the ladder's
double moment_error(const rc::Moments& ladder, const rc::Pi& pi);

// every field of the outcomes, to 17 digits, and back; a garbled or short row throws naming the line
std::string outcomes_csv(const std::vector<NetOutcome>& outcomes);
std::vector<NetOutcome> read_outcomes_csv(const std::filesystem::path& file);

// worst of |closed - played| / played in percent over the nets, and the net where it lies
struct WorstNet {
    double pct = 0;
    std::string where;
};

struct LadderSummary {
    WorstNet delay;      // ladder wire end
    WorstNet slew;
    WorstNet pi_delay;   // pi driving point
    WorstNet pi_slew;
    WorstNet pi_moments;
    double closed_seconds = 0;
    double playback_seconds = 0;
};

// no outcome, or a figure that is not finite, throws
LadderSummary summarise_ladder(const std::vector<NetOutcome>& outcomes);

// the nets dealt out in turn to `jobs` worker processes of this program (`ladder --only`), each with its
// own run folder and libngspice; the outcomes in the order of the nets. Every failed net is listed in
// `failures`
std::vector<NetOutcome> run_ladder_workers(const std::filesystem::path& program, const std::vector<rc::Net>& nets,
                                           const std::vector<std::string>& worker_arguments, int jobs,
                                           const std::filesystem::path& work_folder, std::vector<std::string>& failures);

// Markdown of the summary and of one row per net, with the command that made it in its first line
std::string ladder_report(const std::vector<NetOutcome>& outcomes, const LadderSummary& summary,
                          const std::string& command_line);

}
