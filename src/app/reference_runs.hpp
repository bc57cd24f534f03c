#pragma once

#include <filesystem>
#include <string>
#include <vector>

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

std::string reference_points_csv(const std::vector<ReferenceValue>& values, const std::string& command_line);

// reads a file written by reference_points_csv; a missing or garbled file throws
std::vector<ReferenceValue> read_reference_values(const std::filesystem::path& file);

// the cells and corners of the CI sample at the kit grid's smallest slew and load
std::vector<spice::StudyCase> study_cases();

// the kit grid's largest slew and load, for the window check after a study
spice::Point largest_point();

spice::StudyOptions study_options();

}
