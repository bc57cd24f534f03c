#include "mom/green.hpp"

#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>
#include <tuple>

namespace bnc::mom {

namespace {

// potential amplitudes of a wave meeting an interface from `from` toward `to`
double reflection(double from, double to) { return (from - to) / (from + to); }
double transmission(double from, double to) { return 2.0 * from / (from + to); }

// waves whose path so far is equal carry one summed amplitude; lengths are compared on a
// picometre grid, and two images on the same point are one image in any case
using WaveKey = std::tuple<int, bool, long long, double, long long>;

long long grid(double length_um) { return std::llround(length_um * 1e6); }

// images on the same point are summed
std::vector<Image> merged(const std::vector<Image>& images)
{
    std::map<std::pair<double, long long>, Image> by_point;
    for (const Image& image : images) {
        auto [place, inserted] = by_point.try_emplace({image.scale, grid(image.shift)}, image);
        if (!inserted)
            place->second.amplitude += image.amplitude;
    }
    std::vector<Image> result;
    for (const auto& [key, image] : by_point)
        if (image.amplitude != 0)
            result.push_back(image);
    return result;
}

}

Layers Layers::of(const geometry::Section& section)
{
    Layers layers;
    for (std::size_t i = 0; i < section.medium.size(); ++i) {
        layers.permittivity.push_back(section.medium[i].relative_permittivity);
        if (i + 1 < section.medium.size())
            layers.interface_um.push_back(section.medium[i].top_um);
    }
    return layers;
}

double Layers::bottom(int region) const { return region == 0 ? 0.0 : interface_um[region - 1]; }

double Layers::top(int region) const
{
    return region + 1 == regions() ? std::numeric_limits<double>::infinity() : interface_um[region];
}

ImageSeries::ImageSeries(const Layers& layers, int source_region) : layers_(layers), source_(source_region)
{
    if (source_region < 0 || source_region >= layers.regions())
        throw std::invalid_argument("ImageSeries: no such source region");

    // the source's own waves, up and down; the direct path is the source itself
    done_.emplace_back(layers_.regions());
    done_[0][source_].push_back({1.0, 1.0, 0.0});

    std::vector<Wave> current;
    const double top = layers_.top(source_);
    if (std::isfinite(top))
        current.push_back({source_, true, top, 1.0, -1.0, top});
    current.push_back({source_, false, layers_.bottom(source_), 1.0, 1.0, -layers_.bottom(source_)});

    // the source's waves arrive at the region's boundaries: ground reflections stay in this
    // generation, interface events start the next
    pending_.clear();
    std::vector<Wave> same;
    for (const Wave& wave : current) {
        if (!wave.upward && source_ == 0) {
            same.push_back({0, true, 0.0, -wave.amplitude, wave.source_sign, wave.offset_um});
            continue;
        }
        const int beyond = wave.upward ? source_ + 1 : source_ - 1;
        const double here = layers_.permittivity[source_];
        const double there = layers_.permittivity[beyond];
        pending_.push_back({source_, !wave.upward, wave.start_um, wave.amplitude * reflection(here, there),
                            wave.source_sign, wave.offset_um});
        pending_.push_back({beyond, wave.upward, wave.start_um, wave.amplitude * transmission(here, there),
                            wave.source_sign, wave.offset_um});
    }

    // waves that start at a boundary cross their whole region
    for (const Wave& wave : same) {
        done_[0][wave.region].push_back({wave.amplitude, -wave.source_sign, -wave.offset_um + wave.start_um});
        const double end = layers_.top(wave.region);
        if (!std::isfinite(end))
            continue;
        const double offset = wave.offset_um + end - wave.start_um;
        const double here = layers_.permittivity[wave.region];
        const double there = layers_.permittivity[wave.region + 1];
        pending_.push_back({wave.region, false, end, wave.amplitude * reflection(here, there), wave.source_sign, offset});
        pending_.push_back({wave.region + 1, true, end, wave.amplitude * transmission(here, there), wave.source_sign,
                            offset});
    }
    for (auto& list : done_[0])
        list = merged(list);
    double remaining = 0;
    for (const Wave& wave : pending_)
        remaining += std::abs(wave.amplitude);
    remaining_.push_back(remaining);
}

void ImageSeries::advance()
{
    std::vector<std::vector<Image>> images(layers_.regions());
    std::map<WaveKey, Wave> next;
    auto queue = [&](const Wave& wave) {
        const WaveKey key{wave.region, wave.upward, grid(wave.start_um), wave.source_sign, grid(wave.offset_um)};
        auto [place, inserted] = next.try_emplace(key, wave);
        if (!inserted)
            place->second.amplitude += wave.amplitude;
    };

    std::vector<Wave> work;
    work.swap(pending_);
    while (!work.empty()) {
        const Wave wave = work.back();
        work.pop_back();
        if (wave.amplitude == 0)
            continue;

        // seen at y: the path length is source_sign y' + offset + |y - start|
        const double along = wave.upward ? 1.0 : -1.0;
        images[wave.region].push_back(
            {wave.amplitude, -along * wave.source_sign, -along * (wave.offset_um - along * wave.start_um)});

        const double end = wave.upward ? layers_.top(wave.region) : layers_.bottom(wave.region);
        if (!std::isfinite(end))
            continue;
        const double offset = wave.offset_um + std::abs(end - wave.start_um);

        if (!wave.upward && wave.region == 0) {
            work.push_back({0, true, 0.0, -wave.amplitude, wave.source_sign, offset});
            continue;
        }
        const int beyond = wave.upward ? wave.region + 1 : wave.region - 1;
        const double here = layers_.permittivity[wave.region];
        const double there = layers_.permittivity[beyond];
        queue({wave.region, !wave.upward, end, wave.amplitude * reflection(here, there), wave.source_sign, offset});
        queue({beyond, wave.upward, end, wave.amplitude * transmission(here, there), wave.source_sign, offset});
    }

    double remaining = 0;
    for (const auto& [key, wave] : next) {
        pending_.push_back(wave);
        remaining += std::abs(wave.amplitude);
    }
    for (auto& list : images)
        list = merged(list);
    done_.push_back(std::move(images));
    remaining_.push_back(remaining);
}

double ImageSeries::remaining_amplitude(int g)
{
    generation(0, g);
    return remaining_[g];
}

const std::vector<Image>& ImageSeries::generation(int observation_region, int g)
{
    if (observation_region < 0 || observation_region >= layers_.regions() || g < 0)
        throw std::invalid_argument("ImageSeries: no such observation region or generation");
    while (static_cast<int>(done_.size()) <= g)
        advance();
    return done_[g][observation_region];
}

double green_function(const Layers& layers, const Eigen::Vector2d& observation, int observation_region,
                      const Eigen::Vector2d& source, int source_region, double tolerance, int max_generations)
{
    ImageSeries series(layers, source_region);
    const double across = observation.x() - source.x();
    double total = 0;
    bool quiet_before = false;
    for (int g = 0; g < max_generations; ++g) {
        double part = 0;
        for (const Image& image : series.generation(observation_region, g)) {
            const double rise = observation.y() - (image.scale * source.y() + image.shift);
            part += image.amplitude * std::log(across * across + rise * rise);
        }
        total += part;

        // a generation can be empty for one region pair, so the waves still under way must be
        // spent too
        const bool quiet = g > 0 && total != 0 && std::abs(part) <= tolerance * std::abs(total)
                           && series.remaining_amplitude(g) <= tolerance;
        if (quiet && quiet_before)
            return -total / (4.0 * M_PI * layers.permittivity[source_region]);
        quiet_before = quiet;
    }
    throw std::runtime_error("green_function: the image series did not converge");
}

}
