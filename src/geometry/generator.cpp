#include "geometry/generator.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <random>
#include <set>

#include "geometry/section.hpp"

namespace bnc::geometry {

namespace {

constexpr std::int64_t grid_per_um = 200;

// grid steps as decimal text, built from integers to avoid depending on float printing
std::string grid_text(std::int64_t steps)
{
    const std::int64_t thousandths = steps * 1000 / grid_per_um;
    std::string fraction = std::to_string(thousandths % 1000);
    fraction.insert(0, 3 - fraction.size(), '0');
    while (fraction.size() > 1 && fraction.back() == '0')
        fraction.pop_back();
    return std::to_string(thousandths / 1000) + "." + fraction;
}

std::string quoted(const std::string& text)
{
    static const char* const hex = "0123456789ABCDEF";
    std::string result = "\"";
    for (const char character : text) {
        const auto code = static_cast<unsigned char>(character);
        if (character == '"' || character == '\\') {
            result += '\\';
            result += character;
        } else if (code < 0x20 || code == 0x7f) {
            result += "\\u00";
            result += hex[code >> 4];
            result += hex[code & 0xf];
        } else {
            result += character;
        }
    }
    return result + "\"";
}

// the raw 32-bit output scaled to [0, 1)
double uniform(std::mt19937& engine)
{
    return static_cast<double>(engine() & 0xffffffffu) / 4294967296.0;
}

// lengths from the minimum to factor times it, in grid steps
struct Range {
    double minimum_um = 0;
    double factor = 1;
    std::int64_t lowest = 0;
    std::int64_t highest = 0;
};

Range grid_range(double minimum_um, double factor, const std::string& what)
{
    // the slack absorbs the binary error of minima such as 0.21, which sit on the grid
    constexpr double slack = 1e-6;
    Range range{minimum_um, factor, 0, 0};
    range.lowest = static_cast<std::int64_t>(std::ceil(minimum_um * grid_per_um - slack));
    range.highest = static_cast<std::int64_t>(std::floor(minimum_um * factor * grid_per_um + slack));
    if (range.highest < range.lowest)
        throw Error("no length on the 0.005 um grid lies between the " + what + " and "
                    + std::to_string(factor) + " times it");
    return range;
}

// log-uniform, so each doubling of the length between the limits is drawn equally often
std::int64_t draw(std::mt19937& engine, const Range& range)
{
    const double length_um = range.minimum_um * std::pow(range.factor, uniform(engine));
    const std::int64_t steps = std::llround(length_um * grid_per_um);
    return std::clamp(steps, range.lowest, range.highest);
}

struct LayerRanges {
    std::string name;
    Range width;
    Range gap;
    double thickness_um;
};

}

std::string generate_sections(const kit::Stack& stack, const GeneratorOptions& options,
                              const std::string& command_line)
{
    // options
    if (options.count < 1)
        throw Error("the section count must be at least 1, not " + std::to_string(options.count));
    if (options.max_traces < 1)
        throw Error("the largest trace count must be at least 1, not " + std::to_string(options.max_traces));
    if (!(options.max_factor >= 1 && options.max_factor <= largest_max_factor))
        throw Error("the size factor must lie between 1 and " + std::to_string(largest_max_factor) + ", not "
                    + std::to_string(options.max_factor));
    if (options.layers.empty())
        throw Error("no layer is given to draw from");
    if (options.slanted_every < 0)
        throw Error("the slanted-wall spacing must not be negative, not " + std::to_string(options.slanted_every));
    if (options.medium.find_first_of("\"\\\r\n") != std::string::npos)
        throw Error("the medium name cannot be written into the file: " + options.medium);
    if (command_line.find_first_of("\r\n") != std::string::npos)
        throw Error("the command line contains a line break and cannot go into the first line");

    // layers
    std::vector<LayerRanges> layers;
    std::set<std::string> seen;
    for (const std::string& name : options.layers) {
        if (!seen.insert(name).second)
            throw Error("layer '" + name + "' is given twice");
        const kit::Layer* layer = stack.find(name);
        if (!layer)
            throw Error("layer '" + name + "' is not in the stack");
        if (!layer->is_metal())
            throw Error("layer '" + name + "' is not a routing metal");
        if (!(std::isfinite(layer->min_width_um) && layer->min_width_um > 0))
            throw Error("layer '" + name + "' has no positive minimum width");
        if (!(std::isfinite(layer->min_spacing_um) && layer->min_spacing_um > 0))
            throw Error("layer '" + name + "' has no positive minimum spacing");
        layers.push_back(LayerRanges{name,
                                     grid_range(layer->min_width_um, options.max_factor, "minimum width of " + name),
                                     grid_range(layer->min_spacing_um, options.max_factor,
                                                "minimum spacing of " + name),
                                     layer->thickness_um});
    }

    std::string text = "# generated by: " + command_line + "\n";
    std::mt19937 engine(options.seed);
    const std::size_t digits = std::max<std::size_t>(2, std::to_string(options.count).size());

    // the pairing of layer and trace count shifts by one after each full cycle of both, so every
    // pairing comes up within layers times max_traces sections
    const std::int64_t layer_count = static_cast<std::int64_t>(layers.size());
    const std::int64_t cycle = std::lcm(layer_count, static_cast<std::int64_t>(options.max_traces));

    for (std::int64_t index = 0; index < options.count; ++index) {
        const LayerRanges& layer = layers[static_cast<std::size_t>(index % layer_count)];
        const int trace_count = static_cast<int>((index + index / cycle) % options.max_traces) + 1;

        std::string number = std::to_string(index + 1);
        number.insert(0, digits - number.size(), '0');
        const std::string name = "s" + number + "_" + layer.name + "_n" + std::to_string(trace_count);

        text += "\n[[section]]\n";
        text += "name = " + quoted(name) + "\n";
        text += "medium = " + quoted(options.medium) + "\n";
        text += "traces = [\n";

        // gap before width, left to right
        std::vector<std::int64_t> lefts, widths;
        std::int64_t left = 0;
        for (int trace = 0; trace < trace_count; ++trace) {
            if (trace > 0)
                left += draw(engine, layer.gap);
            lefts.push_back(left);
            widths.push_back(draw(engine, layer.width));
            left += widths.back();
        }

        // slanted walls stay a degree clear of the narrowest trace's zero top width, in tenths
        std::string wall;
        if (options.slanted_every > 0 && index % options.slanted_every == options.slanted_every - 1) {
            double lowest = 0;
            for (std::int64_t width : widths)
                lowest = std::max(lowest, std::atan2(2.0 * layer.thickness_um, static_cast<double>(width) / grid_per_um) * 180.0 / M_PI);
            const std::int64_t from = static_cast<std::int64_t>(std::ceil((lowest + 1.0) * 10.0));
            const double draw_fraction = uniform(engine);
            if (from < 900) {
                const std::int64_t tenths = from + static_cast<std::int64_t>(draw_fraction * static_cast<double>(900 - from));
                wall = ", wall_angle = " + std::to_string(tenths / 10) + "." + std::to_string(tenths % 10);
            }
        }
        for (std::size_t trace = 0; trace < widths.size(); ++trace)
            text += "  { layer = " + quoted(layer.name) + ", left = " + grid_text(lefts[trace])
                    + ", width = " + grid_text(widths[trace]) + wall + " },\n";
        text += "]\n";
    }
    return text;
}

}
