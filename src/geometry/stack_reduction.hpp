#pragma once

#include <string>
#include <vector>

#include "geometry/section.hpp"
#include "kit/itf.hpp"

namespace bnc::geometry {

// a region of a medium and the dielectric layers merged into it, bottom up
struct MergedRegion {
    Region region;
    std::vector<std::string> layers;
};

// at most three regions for traces on the given routing metals. The band is the run of dielectric
// layers of equal permittivity that holds every trace layer, and everything below it is merged by
// the series rule. A band at the top of the stack is the half-space. A band whose top lies farther
// above the highest trace than the lowest trace lies above the ground plane keeps its permittivity
// up to the stack's top layer, which is the half-space. Otherwise the band merges into the bottom
// region, the layer above it is the middle region, and the one layer above that is the half-space.
// A rule that cannot be applied throws Error naming the stack.
std::vector<MergedRegion> reduce_stack(const kit::Stack& stack, const std::vector<std::string>& layers);

std::vector<Region> reduced_medium(const kit::Stack& stack, const std::vector<std::string>& layers);

// every dielectric layer bottom up, a name listed twice giving two regions; the top layer
// continues as the half-space
std::vector<MergedRegion> full_stack(const kit::Stack& stack);

std::vector<Region> full_medium(const kit::Stack& stack);

// thickness over the sum of thickness / permittivity, which keeps the parallel-plate capacitance
double series_permittivity(const std::vector<const kit::Layer*>& layers);

}
