#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "spice/reference.hpp"

namespace bnc::spice {

struct StudyLevel {
    double step_seconds;
    std::vector<double> figures;
    // largest change from the level before in percent, not a number on the first level
    double change_pct;
};

struct StepStudy {
    std::vector<StudyLevel> levels;
    // the coarser step of the first pair of levels that moved by less than the tolerance
    std::size_t chosen = 0;
};

// largest relative change in percent from `previous` to `current`; lists of unequal length,
// empty lists and figures that are zero or not finite throw Error
double largest_change_pct(const std::vector<double>& previous, const std::vector<double>& current);

// halves the step from `start_seconds` until the figures move by less than `tolerance_pct`
// between halvings; reaching `max_halvings` first throws Error naming the subject
StepStudy halve_step(double start_seconds, double tolerance_pct, int max_halvings,
                     const std::function<std::vector<double>(double step_seconds)>& figures, const std::string& subject);

struct StudyCase {
    std::string cell;
    std::string related_pin;
    std::string output;
    std::string corner;
    Point point;
};

struct StudyOptions {
    double start_seconds;
    double tolerance_pct;
    int max_halvings;
};

// the figures of a cell's study are the delay and slew of the output's rise and fall, in seconds
StepStudy cell_step_study(Session& session, const std::string& kit, const StudyCase& study, const Thresholds& thresholds,
                          const StudyOptions& options, const std::filesystem::path& deck_template);

struct StudyRecord {
    StudyCase study;
    StepStudy result;
};

// one row per level, the chosen one marked, below a first line that names the command
std::string study_csv(const std::vector<StudyRecord>& records, const std::string& command_line);

// the chosen step of a cell and corner in a file written by study_csv; a missing or
// garbled file, a missing row, or a cell and corner with no or two chosen rows throws Error
double study_step_seconds(const std::filesystem::path& file, const std::string& cell, const std::string& corner);

// tests/cases/timestep_study.csv under $BLOCKNETCAP_ROOT, or relative to the working folder
std::filesystem::path default_study_file();

}
