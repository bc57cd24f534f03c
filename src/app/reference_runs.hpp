#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "rc/ladder.hpp"
#include "spice/cache.hpp"
#include "spice/reference.hpp"
#include "spice/timestep.hpp"

namespace bnc::app {

// one line of a points file: a point of one arc at one corner
struct ReferenceRow {
    std::string cell;
    spice::Arc arc;
    std::string corner;
    spice::Point point;
};

struct ReferenceValue {
    ReferenceRow row;
    double step_ps;
    double delay_ns;
    double transition_ns;
};

// the kit's Liberty header for the CI corners: 50% delay thresholds, 20-80% slew, derate 1;
// the Liberty reader's header replaces it once it is built
spice::Thresholds kit_header_thresholds();

// header cell,related_pin,output,edge,corner,slew_ns,load_pf; a missing or garbled file,
// an unknown edge or a slew or load that is not a finite positive number throws
std::vector<ReferenceRow> read_reference_points(const std::filesystem::path& file);

// every row in one session, one load of its deck per arc and corner, each with the step that the
// study chose for its cell and corner; the first failed point throws. With a cache, a point whose
// key is there is taken from it and every point run is stored, and `hits` counts the points taken.
std::vector<ReferenceValue> run_reference_points(spice::Session& session, const std::string& kit,
                                                 const std::vector<ReferenceRow>& rows,
                                                 const spice::Thresholds& thresholds,
                                                 const std::filesystem::path& study_file,
                                                 const std::filesystem::path& deck_template, double step_ps = 0,
                                                 const spice::ReferenceCache* cache = nullptr, int* hits = nullptr,
                                                 const std::filesystem::path& netlist = {});

// the cache key of one point: its rendered deck, the point, the thresholds, the measurement code,
// and the content of the kit's netlist, models, .spiceinit, OSDI libraries and libngspice
spice::KeyParts reference_key_parts(spice::Session& session, const std::string& kit, const spice::ArcBench& bench,
                                    const ReferenceRow& row, const spice::Thresholds& thresholds, double step_seconds);

// one point of an arc whose output drives a wire to one receiver pin
struct NetPoint {
    std::string cell;
    spice::Arc arc;
    std::string corner;
    double slew_ns = 0;
    // N already chosen, and receiver_f the receiver pin's capacitance at the far end
    rc::Ladder ladder;
};

struct NetValue {
    double step_ps;
    // from the related pin's threshold crossing to the wire end's, and the slew at the wire end
    double delay_ns;
    double transition_ns;
    bool cached;
};

// the ladder as the wire of a net deck, a subcircuit named "wire"; a ladder that ladder_subckt
// refuses throws rc::Error
spice::Wire ladder_wire(const rc::Ladder& ladder);

// one net point in the session, at the step that the study chose for the cell and corner unless
// step_ps is given, through the same cache and key as run_reference_points. The point's load is the
// wire's C plus the receiver's, and the deck text holds the ladder, so another ladder is another key
NetValue run_net_point(spice::Session& session, const std::string& kit, const NetPoint& point,
                       const spice::Thresholds& thresholds, const std::filesystem::path& study_file,
                       const spice::ReferenceCache* cache = nullptr, double step_ps = 0,
                       const std::filesystem::path& deck_template = spice::default_net_template(),
                       const std::filesystem::path& netlist = {});

// the cache key of a net point that run_net_point uses at this step
std::string net_point_key(spice::Session& session, const std::string& kit, const NetPoint& point,
                          const spice::Thresholds& thresholds, double step_seconds,
                          const std::filesystem::path& deck_template = spice::default_net_template(),
                          const std::filesystem::path& netlist = {});

// a net point whose wire ends at the input pin of a kit cell, with the ladder's receiver_f that
// pin's capacitance in the own Liberty
struct PathPoint {
    NetPoint net;
    spice::Receiver receiver;
};

// one path point, in the same way and through the same cache and key as run_net_point, with the
// receiving cell in place of the receiver capacitor; the deck text holds the receiver's instance
NetValue run_path_point(spice::Session& session, const std::string& kit, const PathPoint& point,
                        const spice::Thresholds& thresholds, const std::filesystem::path& study_file,
                        const spice::ReferenceCache* cache = nullptr, double step_ps = 0,
                        const std::filesystem::path& deck_template = spice::default_path_template(),
                        const std::filesystem::path& netlist = {});

// the cache key of a path point that run_path_point uses at this step
std::string path_point_key(spice::Session& session, const std::string& kit, const PathPoint& point,
                           const spice::Thresholds& thresholds, double step_seconds,
                           const std::filesystem::path& deck_template = spice::default_path_template(),
                           const std::filesystem::path& netlist = {});

std::string reference_points_csv(const std::vector<ReferenceValue>& values, const std::string& command_line);

// reads a file written by reference_points_csv; a missing or garbled file throws
std::vector<ReferenceValue> read_reference_values(const std::filesystem::path& file);

// the cells and corners of the CI sample at the kit grid's smallest slew and load
std::vector<spice::StudyCase> study_cases();

// the kit grid's largest slew and load, for the window check after a study
spice::Point largest_point();

spice::StudyOptions study_options();

}
