#pragma once

#include <vector>

#include <Eigen/Dense>

#include "geometry/section.hpp"

namespace bnc::mom {

// dielectric regions over the ground plane, bottom up; the last is the half-space
struct Layers {
    std::vector<double> interface_um;     // tops of every region but the last
    std::vector<double> permittivity;     // relative, one per region

    static Layers of(const geometry::Section& section);
    int regions() const { return static_cast<int>(permittivity.size()); }
    double bottom(int region) const;
    double top(int region) const;
};

// one image of a line source at (x', y'): the point (x', scale y' + shift) with its amplitude;
// the potential is -(1 / (4 pi eps_source)) times the sum of amplitude ln |r - image|^2
struct Image {
    double amplitude = 0;
    double scale = 1;
    double shift = 0;
};

// images of a source in one region seen from an observation region, grouped by generation: the
// number of reflections and transmissions at dielectric interfaces along the wave's path.
// Reflections at the ground plane do not count, so generation 0 holds the source and its
// ground image, and a homogeneous medium has no other generation.
class ImageSeries {
public:
    ImageSeries(const Layers& layers, int source_region);

    // generation g of the images seen from `observation_region`, computing it if needed
    const std::vector<Image>& generation(int observation_region, int g);

    // summed magnitude of the waves that will make generations after g, which stays large
    // across a generation that happens to be empty for one region
    double remaining_amplitude(int g);

private:
    struct Wave {
        int region;
        bool upward;
        double start_um;
        double amplitude;
        double source_sign;   // the path length is source_sign * y' + offset at the start
        double offset_um;
    };

    void advance();

    Layers layers_;
    int source_;
    std::vector<Wave> pending_;                        // waves of the next generation
    std::vector<std::vector<std::vector<Image>>> done_; // [generation][observation region]
    std::vector<double> remaining_;                     // [generation]
};

// potential at `observation` of a unit line charge at `source`, summed until a generation adds
// less than `tolerance` of the total; regions are given because a point on an interface belongs
// to either side
double green_function(const Layers& layers, const Eigen::Vector2d& observation, int observation_region,
                      const Eigen::Vector2d& source, int source_region, double tolerance = 1e-13,
                      int max_generations = 2000);

}
