#include "geometry/stack_reduction.hpp"

#include <cmath>
#include <limits>
#include <sstream>

namespace bnc::geometry {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

[[noreturn]] void fail(const kit::Stack& stack, const std::string& message)
{
    throw Error("stack " + stack.source.string() + ": " + message);
}

// dielectric layers bottom up, which must fill the height from the ground plane without a gap
std::vector<const kit::Layer*> dielectrics(const kit::Stack& stack)
{
    std::vector<const kit::Layer*> list;
    for (auto layer = stack.layers.rbegin(); layer != stack.layers.rend(); ++layer)
        if (layer->kind == kit::LayerKind::dielectric)
            list.push_back(&*layer);
    if (list.empty())
        fail(stack, "there is no dielectric layer");

    double height = 0;
    for (const kit::Layer* layer : list) {
        if (!std::isfinite(layer->relative_permittivity) || !(layer->relative_permittivity > 0))
            fail(stack, "dielectric " + layer->name + " has relative permittivity "
                            + number(layer->relative_permittivity) + ", which is not a positive number");
        if (layer->bottom_um != height)
            fail(stack, "dielectric " + layer->name + " starts at " + number(layer->bottom_um)
                            + " um, not at the top of the layer below (" + number(height) + " um)");
        if (!std::isfinite(layer->top_um) || !(layer->top_um > layer->bottom_um))
            fail(stack, "dielectric " + layer->name + " from " + number(layer->bottom_um) + " to "
                            + number(layer->top_um) + " um is empty");
        height = layer->top_um;
    }
    return list;
}

std::size_t index_of(const kit::Stack& stack, const std::vector<const kit::Layer*>& list, const kit::Layer& layer)
{
    for (std::size_t i = 0; i < list.size(); ++i)
        if (list[i] == &layer)
            return i;
    fail(stack, "dielectric " + layer.name + " is not in the stack's own list");
}

MergedRegion merge(const std::vector<const kit::Layer*>& list, std::size_t first, std::size_t last)
{
    MergedRegion merged;
    std::vector<const kit::Layer*> run(list.begin() + first, list.begin() + last + 1);
    merged.region = Region{list[first]->bottom_um, list[last]->top_um, series_permittivity(run)};
    for (const kit::Layer* layer : run)
        merged.layers.push_back(layer->name);
    return merged;
}

MergedRegion single(const std::vector<const kit::Layer*>& list, std::size_t index)
{
    return merge(list, index, index);
}

std::vector<Region> regions_of(const std::vector<MergedRegion>& merged)
{
    std::vector<Region> regions;
    for (const MergedRegion& item : merged)
        regions.push_back(item.region);
    return regions;
}

std::string names(const std::vector<const kit::Layer*>& list, std::size_t first, std::size_t last)
{
    std::string text;
    for (std::size_t i = first; i <= last; ++i)
        text += (i > first ? ", " : "") + list[i]->name;
    return text;
}

struct Band {
    std::size_t first = 0;
    std::size_t last = 0;
};

}

double series_permittivity(const std::vector<const kit::Layer*>& layers)
{
    // a run of one permittivity keeps that value exactly
    bool uniform = !layers.empty();
    for (const kit::Layer* layer : layers)
        uniform = uniform && layer->relative_permittivity == layers.front()->relative_permittivity;
    if (uniform && std::isfinite(layers.front()->relative_permittivity) && layers.front()->relative_permittivity > 0)
        return layers.front()->relative_permittivity;

    double thickness = 0;
    double sum = 0;
    for (const kit::Layer* layer : layers) {
        const double height = layer->top_um - layer->bottom_um;
        thickness += height;
        sum += height / layer->relative_permittivity;
    }
    const double permittivity = thickness / sum;
    if (!std::isfinite(permittivity) || !(permittivity > 0))
        throw Error("series permittivity of " + std::to_string(layers.size()) + " layers is "
                    + number(permittivity) + ", not a positive number");
    return permittivity;
}

// a thin cap far above the traces takes the band's permittivity, a thick one does not
constexpr double largest_cap_share = 0.25;

// the near case may move the area capacitance under the lowest trace by no more than the
// bound on self capacitance
constexpr double largest_area_change = 0.02;

std::vector<MergedRegion> reduce_stack(const kit::Stack& stack, const std::vector<std::string>& layers)
{
    if (layers.empty())
        fail(stack, "no trace layer is given");
    const auto list = dielectrics(stack);

    // band of each trace layer
    Band band;
    std::string band_layer;
    double lowest_bottom = infinity;
    double highest_top = -infinity;
    for (const std::string& name : layers) {
        const kit::Layer* metal = stack.find(name);
        if (metal == nullptr)
            fail(stack, "layer '" + name + "' is not in the stack");
        if (!metal->is_metal())
            fail(stack, "layer '" + name + "' is not a routing metal");
        const kit::Layer* holder = nullptr;
        try {
            holder = &stack.holding_dielectric(*metal);
        } catch (const kit::Error& error) {
            fail(stack, error.what());
        }

        const std::size_t index = index_of(stack, list, *holder);
        const double permittivity = list[index]->relative_permittivity;
        Band own{index, index};
        while (own.first > 0 && list[own.first - 1]->relative_permittivity == permittivity)
            --own.first;
        while (own.last + 1 < list.size() && list[own.last + 1]->relative_permittivity == permittivity)
            ++own.last;

        if (band_layer.empty()) {
            band = own;
            band_layer = name;
        } else if (own.first != band.first || own.last != band.last) {
            fail(stack, "layers " + band_layer + " and " + name + " lie in different bands of equal permittivity ("
                            + names(list, band.first, band.last) + " and " + names(list, own.first, own.last)
                            + "), so one medium of at most three regions cannot hold both");
        }
        lowest_bottom = std::min(lowest_bottom, metal->bottom_um);
        highest_top = std::max(highest_top, metal->top_um);
    }

    // the top layer of the stack continues as the half-space, so a band that holds it has no top
    const bool band_is_top = band.last + 1 == list.size();
    const double band_bottom = list[band.first]->bottom_um;
    const double band_top = band_is_top ? infinity : list[band.last]->top_um;
    const std::string band_text = "the band of relative permittivity "
                                  + number(list[band.first]->relative_permittivity) + " ("
                                  + names(list, band.first, band.last) + ", " + number(band_bottom) + " to "
                                  + number(band_top) + " um)";
    if (lowest_bottom < band_bottom || highest_top > band_top)
        fail(stack, "traces from " + number(lowest_bottom) + " to " + number(highest_top) + " um reach out of "
                        + band_text);

    std::vector<MergedRegion> result;
    if (band_is_top) {
        if (band.first > 0)
            result.push_back(merge(list, 0, band.first - 1));
        MergedRegion half_space = merge(list, band.first, band.last);
        half_space.region.top_um = infinity;
        result.push_back(half_space);
        return result;
    }

    // far from the traces the top layer stays the half-space, because a low permittivity such as
    // air still lowers the fringe capacitance from there, while a thin cap between band and top
    // layer takes the band's permittivity: a series merge would change the permittivity at the
    // traces themselves
    if (band_top - highest_top > lowest_bottom) {
        const std::size_t top_layer = list.size() - 1;
        const double cap = list[top_layer]->bottom_um - band_top;
        if (cap > largest_cap_share * (band_top - highest_top))
            fail(stack, "the layers between " + band_text + " and the top layer are " + number(cap)
                            + " um thick, more than a quarter of their distance above the traces ("
                            + number(band_top - highest_top) + " um), so the band cannot take them over");
        if (band.first > 0)
            result.push_back(merge(list, 0, band.first - 1));
        MergedRegion middle = merge(list, band.first, top_layer - 1);
        middle.region.relative_permittivity = list[band.first]->relative_permittivity;
        result.push_back(middle);
        MergedRegion half_space = single(list, top_layer);
        half_space.region.top_um = infinity;
        result.push_back(half_space);
        return result;
    }

    // the band ends close above the traces, so its upper interfaces are kept
    const std::size_t middle = band.last + 1;
    const std::size_t above = list.size() - middle - 1;
    if (above != 1) {
        const std::string found = above == 0 ? std::string("no layer lies above it")
                                             : std::to_string(above) + " layers lie above it ("
                                                   + names(list, middle + 1, list.size() - 1) + ")";
        fail(stack, band_text + " ends " + number(band_top - highest_top) + " um above the traces, not farther than "
                        + number(lowest_bottom) + " um, so " + list[middle]->name
                        + " would be the middle region, but " + found
                        + ", and the moment method takes exactly one half-space above the middle region");
    }
    // the merged bottom region must keep the area capacitance under the lowest trace
    double resistance = 0;
    for (const kit::Layer* layer : list)
        if (layer->top_um <= lowest_bottom)
            resistance += (layer->top_um - layer->bottom_um) / layer->relative_permittivity;
    MergedRegion bottom = merge(list, 0, band.last);
    const double area_change = bottom.region.relative_permittivity * resistance / lowest_bottom - 1.0;
    if (std::abs(area_change) > largest_area_change)
        fail(stack, "merging every layer up to the top of " + band_text + " changes the area capacitance under the "
                        + "lowest trace by " + number(100.0 * area_change) + "%, more than "
                        + number(100.0 * largest_area_change) + "%");
    result.push_back(bottom);
    result.push_back(single(list, middle));
    MergedRegion half_space = single(list, middle + 1);
    half_space.region.top_um = infinity;
    result.push_back(half_space);
    return result;
}

std::vector<Region> reduced_medium(const kit::Stack& stack, const std::vector<std::string>& layers)
{
    return regions_of(reduce_stack(stack, layers));
}

std::vector<MergedRegion> full_stack(const kit::Stack& stack)
{
    const auto list = dielectrics(stack);
    std::vector<MergedRegion> result;
    for (std::size_t i = 0; i < list.size(); ++i)
        result.push_back(single(list, i));
    result.back().region.top_um = infinity;
    return result;
}

std::vector<Region> full_medium(const kit::Stack& stack)
{
    return regions_of(full_stack(stack));
}

}
