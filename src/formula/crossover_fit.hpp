#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "formula/coupling_fit.hpp"
#include "kit/itf.hpp"

namespace bnc::formula {

// a pair of adjacent routing metals, the lower one first
struct MetalPair {
    std::string name;   // "Metal1_Metal2"
    const kit::Layer* lower = nullptr;
    const kit::Layer* upper = nullptr;
    double min_width_um = 0;   // the larger of the two minimum widths
};

std::vector<MetalPair> metal_pairs(const kit::Stack& stack);
MetalPair metal_pair(const kit::Stack& stack, const std::string& name);

// cross-over point sets: on each pair both lines at the pair's minimum width times the training or
// validation factors; in the homogeneous case the grid of the thesis's Table 3.4 and points between
// and beyond its lines, with t = 1
std::vector<Point> crossover_training(const kit::Stack& stack, const std::string& pair);
std::vector<Point> crossover_heldout(const kit::Stack& stack, const std::string& pair);
std::vector<Point> crossover_homogeneous_training();
std::vector<Point> crossover_homogeneous_heldout();

// every training point of every pair and of the homogeneous case
std::vector<Point> crossover_training_points(const kit::Stack& stack);

void write_crossover_heldout(const kit::Stack& stack, const std::filesystem::path& file,
                             const std::string& command_line);

// $BLOCKNETCAP_ROOT/tests/cases/..., or relative to the working folder
std::filesystem::path default_crossover_heldout_file();
std::filesystem::path default_crossover_table_file();

// one solved cross-over of the committed table; `coupling` is C12 / (eps0 t)
struct CrossoverRow {
    std::string set;   // "training" or "validation"
    Point point;
    double upper_thickness_um = 0;
    double length_um = 0;
    double coupling_af = 0;
    double coupling = 0;
    int panels = 0;
    int levels = 0;
    double last_change_pct = 0;
};

std::string crossover_table_csv(const std::vector<CrossoverRow>& rows, const std::string& command_line);

// every error names the file and line; a coupling that is not finite and positive, or a
// normalised coupling that does not equal C12 / (eps0 t) of its own row, is an error
std::vector<CrossoverRow> read_crossover_table(const std::filesystem::path& file);

// fits Eq. (3.13) on the table's training rows, which must be exactly the training grid, and
// evaluates it on its validation rows, which must be exactly the points of the validation file
std::vector<Outcome> run_crossover_fits(const kit::Stack& stack, const std::filesystem::path& heldout_file,
                                        const std::filesystem::path& table_file, const FitOptions& options = {});

std::vector<double> crossover_pair_start(const kit::Stack& stack, const MetalPair& pair);
std::vector<double> crossover_homogeneous_start();

}
