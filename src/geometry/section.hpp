#pragma once

#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/itf.hpp"

namespace bnc::geometry {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a dielectric region between two heights; the last one is the half-space
struct Region {
    double bottom_um = 0;
    double top_um = std::numeric_limits<double>::infinity();
    double relative_permittivity = 1;
};

// lengths in um; the ground plane is y = 0
struct Trace {
    std::string layer;
    double left_um = 0;
    double width_um = 0;
    double bottom_um = 0;
    double thickness_um = 0;
    // side walls of a symmetric trapezoid, measured from the base; 90 is a rectangle
    double wall_angle_deg = 90;

    double right_um() const { return left_um + width_um; }
    double top_um() const { return bottom_um + thickness_um; }
    // horizontal run of each side wall
    double inset_um() const;
    double top_left_um() const { return left_um + inset_um(); }
    double top_right_um() const { return right_um() - inset_um(); }
};

struct Section {
    std::string name;
    std::vector<Region> medium;   // bottom up, the first starting at the ground plane
    std::vector<Trace> traces;    // sorted by left edge

    bool homogeneous() const { return medium.size() == 1; }
};

// rejects an empty name or trace list, a length that is not finite, a width that is not
// positive, a negative thickness, a trace on or below the ground plane, a wall angle outside
// (atan(2t/w), 90], traces out of order, overlapping or touching traces, a medium with gaps
// and a trace that crosses an interface (touching one is allowed); the message names the section
void check(const Section& section);

// index of the medium region that holds the trace
std::size_t region_of(const Section& section, const Trace& trace);

// the stack gives each trace its height and thickness and the medium its permittivity;
// every error names the file, the line and the section
std::vector<Section> read_sections(const std::filesystem::path& file, const kit::Stack& stack);

// a homogeneous section in the dielectric that holds the layer
Section make_section(const std::string& name, const kit::Stack& stack, const std::string& layer,
                     const std::vector<std::pair<double, double>>& left_and_width_um);

}
