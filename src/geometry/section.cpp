#include "geometry/section.hpp"
#include "geometry/stack_reduction.hpp"
#include "geometry/toml_list.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <sstream>


namespace bnc::geometry {

namespace {

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// the problem with a section, or an empty string
std::string problem(const Section& section)
{
    if (section.name.empty())
        return "the section name is empty";
    if (section.traces.empty())
        return "the section has no traces";

    // traces one by one
    for (const Trace& trace : section.traces) {
        const std::string which = "trace on " + trace.layer + " at left " + number(trace.left_um);
        if (!std::isfinite(trace.left_um) || !std::isfinite(trace.width_um)
            || !std::isfinite(trace.bottom_um) || !std::isfinite(trace.thickness_um))
            return which + " has a length that is not finite";
        if (!(trace.width_um > 0))
            return which + " has width " + number(trace.width_um) + ", which is not positive";
        if (trace.thickness_um < 0)
            return which + " has negative thickness " + number(trace.thickness_um);
        if (trace.bottom_um < 0)
            return which + " lies below the ground plane (bottom " + number(trace.bottom_um) + ")";
        if (trace.bottom_um == 0)
            return which + " touches the ground plane, which would short it";
        if (!std::isfinite(trace.wall_angle_deg) || !(trace.wall_angle_deg > 0) || trace.wall_angle_deg > 90)
            return which + " has wall angle " + number(trace.wall_angle_deg) + ", outside (0, 90] degrees";
        if (trace.wall_angle_deg != 90) {
            if (trace.thickness_um == 0)
                return which + " is a thin plate and cannot have a slanted wall";
            const double least = std::atan2(2.0 * trace.thickness_um, trace.width_um) * 180.0 / M_PI;
            if (!(trace.top_right_um() - trace.top_left_um() > 0))
                return which + " has wall angle " + number(trace.wall_angle_deg) + ", at or below atan(2t/w) = "
                       + number(least) + " degrees, so its top width is not positive";
        }
    }

    // order
    for (std::size_t i = 1; i < section.traces.size(); ++i) {
        const Trace& before = section.traces[i - 1];
        const Trace& after = section.traces[i];
        if (after.left_um < before.left_um
            || (after.left_um == before.left_um && after.bottom_um < before.bottom_um))
            return "traces are not sorted by left edge and bottom height";
    }

    // overlap, where touching edges count as overlap because the two conductors would be one
    for (std::size_t i = 0; i < section.traces.size(); ++i)
        for (std::size_t j = i + 1; j < section.traces.size(); ++j) {
            const Trace& a = section.traces[i];
            const Trace& b = section.traces[j];
            const bool across = b.left_um <= a.right_um() && a.left_um <= b.right_um();
            const bool up = b.bottom_um <= a.top_um() && a.bottom_um <= b.top_um();
            if (across && up)
                return "the trace on " + a.layer + " at left " + number(a.left_um) + " and the trace on "
                       + b.layer + " at left " + number(b.left_um)
                       + " overlap or touch (a gap of zero is not allowed)";
        }

    // medium
    if (section.medium.empty())
        return "the medium has no region";
    for (std::size_t i = 0; i < section.medium.size(); ++i) {
        const Region& region = section.medium[i];
        const bool last = i + 1 == section.medium.size();
        const std::string which = "medium region " + std::to_string(i + 1);
        if (!std::isfinite(region.relative_permittivity) || !(region.relative_permittivity > 0))
            return which + " has relative permittivity " + number(region.relative_permittivity)
                   + ", which is not a positive number";
        if (i == 0 && region.bottom_um != 0)
            return "the medium starts at " + number(region.bottom_um) + ", not at the ground plane";
        if (i > 0 && region.bottom_um != section.medium[i - 1].top_um)
            return which + " starts at " + number(region.bottom_um) + " but the region below ends at "
                   + number(section.medium[i - 1].top_um);
        if (last && region.top_um != std::numeric_limits<double>::infinity())
            return "the medium ends at " + number(region.top_um) + ", not at infinity";
        if (!last && !std::isfinite(region.top_um))
            return which + " reaches infinity but is not the top region";
        if (!(region.top_um > region.bottom_um))
            return which + " from " + number(region.bottom_um) + " to " + number(region.top_um) + " is empty";
    }
    // interfaces, which a trace may touch but never cross
    for (const Trace& trace : section.traces)
        for (std::size_t i = 0; i + 1 < section.medium.size(); ++i) {
            const double height = section.medium[i].top_um;
            if (trace.bottom_um < height && height < trace.top_um())
                return "trace on " + trace.layer + " at left " + number(trace.left_um) + " crosses the interface at "
                       + number(height);
        }
    return {};
}

void sort_traces(std::vector<Trace>& traces)
{
    std::stable_sort(traces.begin(), traces.end(), [](const Trace& a, const Trace& b) {
        if (a.left_um != b.left_um)
            return a.left_um < b.left_um;
        return a.bottom_um < b.bottom_um;
    });
}

// the routing metal of that name and the permittivity of the dielectric holding it;
// an empty message means success
struct Metal {
    const kit::Layer* layer = nullptr;
    double relative_permittivity = 0;
    std::string problem;
};

Metal find_metal(const kit::Stack& stack, const std::string& name)
{
    Metal result;
    const kit::Layer* layer = stack.find(name);
    if (!layer) {
        result.problem = "layer '" + name + "' is not in the stack";
        return result;
    }
    if (!layer->is_metal()) {
        result.problem = "layer '" + name + "' is not a routing metal";
        return result;
    }
    try {
        result.relative_permittivity = stack.holding_dielectric(*layer).relative_permittivity;
    } catch (const kit::Error& error) {
        result.problem = "layer '" + name + "' has no holding dielectric: " + error.what();
        return result;
    }
    result.layer = layer;
    return result;
}

// file and line prefix for messages; the section part is added once the name is known
class Reader : public TomlReader<Error> {
public:
    using TomlReader::TomlReader;

    void check_keys(const toml::table& table, std::initializer_list<std::string_view> allowed,
                    const std::string& owner) const
    {
        TomlReader::check_keys(table, allowed, {}, owner + " has ");
    }

    void check_keys(const toml::table& table, std::initializer_list<std::string_view> required,
                    std::initializer_list<std::string_view> optional, const std::string& owner) const
    {
        TomlReader::check_keys(table, required, optional, owner + " has ");
    }

    std::string text(const toml::table& table, std::string_view key, const std::string& owner) const
    {
        return TomlReader::text(table, key, owner + " ");
    }

    double length(const toml::table& table, std::string_view key, const std::string& owner) const
    {
        return number(table, key, owner + " ");
    }
};

// regions bottom up; each but the last gives its top, and the last is the half-space
std::vector<Region> read_regions(const Reader& reader, const toml::array& list)
{
    if (list.empty())
        reader.fail(list, "the region list of the medium is empty");

    std::vector<Region> regions;
    double bottom = 0;
    for (std::size_t i = 0; i < list.size(); ++i) {
        const toml::node& node = *list.get(i);
        const std::string owner = "medium region " + std::to_string(i + 1);
        const bool last = i + 1 == list.size();
        const toml::table* table = node.as_table();
        if (!table)
            reader.fail(node, owner + " must be a table, not " + toml_type_name(node.type()));
        if (last && table->contains("top"))
            reader.fail(node, owner + " is the half-space and cannot have a top");
        if (last)
            reader.check_keys(*table, {"er"}, owner);
        else
            reader.check_keys(*table, {"top", "er"}, owner);

        Region region;
        region.bottom_um = bottom;
        region.relative_permittivity = reader.length(*table, "er", owner);
        if (!(region.relative_permittivity > 0))
            reader.fail(node, owner + " has relative permittivity " + number(region.relative_permittivity)
                                  + ", which is not positive");
        if (!last) {
            region.top_um = reader.length(*table, "top", owner);
            if (!(region.top_um > bottom))
                reader.fail(node, owner + " has its top at " + number(region.top_um) + ", not above its bottom at "
                                      + number(bottom));
            bottom = region.top_um;
        }
        regions.push_back(region);
    }
    return regions;
}

}

double Trace::inset_um() const
{
    if (wall_angle_deg == 90)
        return 0;
    return thickness_um / std::tan(wall_angle_deg * M_PI / 180.0);
}

std::size_t region_of(const Section& section, const Trace& trace)
{
    const double middle = 0.5 * (trace.bottom_um + trace.top_um());
    for (std::size_t i = 0; i < section.medium.size(); ++i)
        if (middle <= section.medium[i].top_um)
            return i;
    throw Error("section '" + section.name + "': no medium region holds the trace on " + trace.layer);
}

void check(const Section& section)
{
    const std::string found = problem(section);
    if (!found.empty())
        throw Error("section '" + section.name + "': " + found);
}

std::vector<Section> read_sections(const std::filesystem::path& file, const kit::Stack& stack)
{
    Reader reader(file);
    const toml::table root = reader.parse_list("section", "cross-section file");
    const toml::array* list = root.get("section")->as_array();

    std::vector<Section> sections;
    std::map<std::string, int> first_line;
    for (std::size_t index = 0; index < list->size(); ++index) {
        const toml::table& table = *list->get(index)->as_table();
        const int line = static_cast<int>(table.source().begin.line);

        // name first, so that later messages can give it
        const toml::node* name_node = table.get("name");
        if (name_node && name_node->is_string() && !name_node->as_string()->get().empty())
            reader.enter("section '" + name_node->as_string()->get() + "'");
        else
            reader.enter("section " + std::to_string(index + 1));
        reader.check_keys(table, {"name", "medium", "traces"}, "the section");
        Section section;
        section.name = reader.text(table, "name", "the section");
        if (section.name.empty())
            reader.fail(table, "the section name is empty");
        const auto [duplicate, inserted] = first_line.emplace(section.name, line);
        if (!inserted)
            reader.fail(table, "the name is used already by the section at line " + std::to_string(duplicate->second));

        // medium
        const toml::node& medium_node = *table.get("medium");
        std::string medium = "list";
        if (medium_node.is_string()) {
            medium = medium_node.as_string()->get();
            if (medium != "homogeneous" && medium != "reduced" && medium != "full")
                reader.fail(medium_node, "unknown medium '" + medium
                                             + "' (one of 'homogeneous', 'reduced', 'full' or a list of regions)");
        } else if (medium_node.is_array()) {
            section.medium = read_regions(reader, *medium_node.as_array());
        } else {
            reader.fail(medium_node, "the section key 'medium' must be a string or an array of tables, not "
                                         + toml_type_name(medium_node.type()));
        }

        // traces
        const toml::node& traces_node = *table.get("traces");
        const toml::array* traces = traces_node.as_array();
        if (!traces)
            reader.fail(traces_node, "the section key 'traces' must be an array, not " + toml_type_name(traces_node.type()));
        if (traces->empty())
            reader.fail(traces_node, "the trace list is empty");

        std::optional<double> permittivity;
        std::string permittivity_layer;
        for (std::size_t number_in_list = 0; number_in_list < traces->size(); ++number_in_list) {
            const toml::node& trace_node = *traces->get(number_in_list);
            const std::string owner = "trace " + std::to_string(number_in_list + 1);
            const toml::table* trace_table = trace_node.as_table();
            if (!trace_table)
                reader.fail(trace_node, owner + " must be a table, not " + toml_type_name(trace_node.type()));
            reader.check_keys(*trace_table, {"layer", "left", "width"}, {"wall_angle", "bottom", "thickness"}, owner);

            Trace trace;
            trace.layer = reader.text(*trace_table, "layer", owner);
            trace.left_um = reader.length(*trace_table, "left", owner);
            trace.width_um = reader.length(*trace_table, "width", owner);
            if (!(trace.width_um > 0))
                reader.fail(trace_node, owner + " has width " + number(trace.width_um) + ", which is not positive");
            if (trace_table->contains("wall_angle"))
                trace.wall_angle_deg = reader.length(*trace_table, "wall_angle", owner);

            // a synthetic stack may place its traces itself, and its layer names are labels
            const bool placed = trace_table->contains("bottom") || trace_table->contains("thickness");
            if (placed) {
                if (medium != "list")
                    reader.fail(trace_node, owner + " gives its own bottom or thickness, which only a listed medium allows");
                if (!trace_table->contains("bottom") || !trace_table->contains("thickness"))
                    reader.fail(trace_node, owner + " must give both bottom and thickness");
                trace.bottom_um = reader.length(*trace_table, "bottom", owner);
                trace.thickness_um = reader.length(*trace_table, "thickness", owner);
                section.traces.push_back(trace);
                continue;
            }

            const Metal metal = find_metal(stack, trace.layer);
            if (!metal.layer)
                reader.fail(trace_node, owner + ": " + metal.problem);
            trace.bottom_um = metal.layer->bottom_um;
            trace.thickness_um = metal.layer->thickness_um;

            if (!permittivity) {
                permittivity = metal.relative_permittivity;
                permittivity_layer = trace.layer;
            } else if (medium == "homogeneous" && *permittivity != metal.relative_permittivity) {
                reader.fail(trace_node, "a homogeneous medium cannot hold " + permittivity_layer
                                            + " (relative permittivity " + number(*permittivity) + ") and "
                                            + trace.layer + " (relative permittivity "
                                            + number(metal.relative_permittivity) + ")");
            }
            section.traces.push_back(trace);
        }
        if (medium == "homogeneous") {
            section.medium.push_back(Region{0, std::numeric_limits<double>::infinity(), *permittivity});
        } else if (medium == "reduced" || medium == "full") {
            std::vector<std::string> layers;
            for (const Trace& trace : section.traces)
                if (std::find(layers.begin(), layers.end(), trace.layer) == layers.end())
                    layers.push_back(trace.layer);
            try {
                section.medium = medium == "reduced" ? reduced_medium(stack, layers) : full_medium(stack);
            } catch (const Error& error) {
                reader.fail(medium_node, std::string("medium '") + medium + "': " + error.what());
            }
        }

        sort_traces(section.traces);
        const std::string found = problem(section);
        if (!found.empty())
            reader.fail(table, found);
        sections.push_back(std::move(section));
    }
    return sections;
}

Section make_section(const std::string& name, const kit::Stack& stack, const std::string& layer,
                     const std::vector<std::pair<double, double>>& left_and_width_um)
{
    const Metal metal = find_metal(stack, layer);
    if (!metal.layer)
        throw Error("section '" + name + "': " + metal.problem);

    Section section;
    section.name = name;
    section.medium.push_back(Region{0, std::numeric_limits<double>::infinity(), metal.relative_permittivity});
    for (const auto& [left, width] : left_and_width_um)
        section.traces.push_back(Trace{layer, left, width, metal.layer->bottom_um, metal.layer->thickness_um});

    sort_traces(section.traces);
    check(section);
    return section;
}

}
