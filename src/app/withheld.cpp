#include "app/withheld.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <map>
#include <optional>
#include <random>
#include <stdexcept>

#include "app/grid_draws.hpp"
#include "kit/itf.hpp"
#include "liberty/library.hpp"
#include "rc/net_table.hpp"
#include "spice/corner.hpp"
#include "spice/deck.hpp"

namespace bnc::app {

namespace {

struct Arc {
    const char* cell;
    const char* pin;
    const char* related_pin;
};

// the driver arcs of the net bench, in the order the points are drawn
const Arc arcs[] = {{"sg13g2_dfrbp_1", "Q", "CLK"}, {"sg13g2_dlhq_1", "Q", "GATE"}};

const char* const drawn_corners[] = {"typ_1p20V_25C", "slow_1p08V_125C"};

const char* const receiver_cell = "sg13g2_dfrbp_1";
const char* const receiver_pin = "D";

constexpr std::int64_t width_grid_per_um = 200;
constexpr std::int64_t length_grid_per_um = 10;
constexpr std::int64_t slew_grid_per_ns = 10000;

constexpr double width_factor = 5;
constexpr double spacing_factor = 3;
constexpr double least_total_pf = 0.003;
constexpr double greatest_total_pf = 0.28;
constexpr double grid_share = 0.05;
constexpr int most_draws = 1000;

constexpr double rise_fall_share = 0.05;
constexpr double rise_fall_least_ps = 2;

std::string formatted(const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

// an arc of the Liberty with its grids in ns and pF
struct ArcTables {
    const Arc* arc = nullptr;
    const liberty::Table* rise = nullptr;
    const liberty::Table* fall = nullptr;
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

class Delays {
public:
    explicit Delays(const std::filesystem::path& file) : library_(liberty::read_liberty_file(file))
    {
        const std::string source = library_.source.string();
        if (!library_.units.time || !library_.units.capacitance)
            throw std::runtime_error(source + " gives no time_unit or capacitive_load_unit");
        time_si_ = library_.units.time->si;
        capacitance_si_ = library_.units.capacitance->si;

        for (const Arc& arc : arcs) {
            const liberty::Pin& pin = find_pin(arc.cell, arc.pin);
            const liberty::Timing* found = nullptr;
            for (const auto& timing : pin.timings)
                if (timing.related_pin == arc.related_pin) {
                    if (found != nullptr)
                        throw std::runtime_error(source + ": " + arc.cell + "/" + arc.pin + " has two timing groups from "
                                                 + arc.related_pin);
                    found = &timing;
                }
            if (found == nullptr)
                throw std::runtime_error(source + ": " + arc.cell + "/" + arc.pin + " has no timing group from "
                                         + arc.related_pin);

            ArcTables tables;
            tables.arc = &arc;
            tables.rise = found->table("cell_rise");
            tables.fall = found->table("cell_fall");
            if (tables.rise == nullptr || tables.fall == nullptr)
                throw std::runtime_error(source + ": the arc from " + arc.related_pin + " to " + arc.cell + "/" + arc.pin
                                         + " lacks cell_rise or cell_fall");
            for (const auto& axis : tables.rise->axes)
                for (double value : axis.values) {
                    if (axis.variable == "input_net_transition")
                        tables.slews_ns.push_back(value * time_si_ / 1e-9);
                    else if (axis.variable == "total_output_net_capacitance")
                        tables.loads_pf.push_back(value * capacitance_si_ / 1e-12);
                }
            if (tables.slews_ns.size() < 2 || tables.loads_pf.size() < 2)
                throw std::runtime_error(tables.rise->where + ": cell_rise needs an input slew and a load axis of two "
                                         "values or more");
            arcs_.push_back(tables);
        }

        const liberty::Pin& receiver = find_pin(receiver_cell, receiver_pin);
        if (!receiver.capacitance || !std::isfinite(*receiver.capacitance) || !(*receiver.capacitance > 0))
            throw std::runtime_error(source + ": " + receiver_cell + "/" + receiver_pin
                                     + " has no positive capacitance");
        receiver_pf_ = *receiver.capacitance * capacitance_si_ / 1e-12;
    }

    const ArcTables& arc(std::size_t index) const { return arcs_.at(index); }
    double receiver_pf() const { return receiver_pf_; }
    std::string name() const { return library_.name; }

    // cell_rise and cell_fall in ps
    std::pair<double, double> at(const ArcTables& tables, double slew_ns, double load_pf) const
    {
        const double slew = slew_ns * 1e-9 / time_si_;
        const double load = load_pf * 1e-12 / capacitance_si_;
        const double rise = tables.rise->lookup(slew, load) * time_si_ / 1e-12;
        const double fall = tables.fall->lookup(slew, load) * time_si_ / 1e-12;
        if (!std::isfinite(rise) || !std::isfinite(fall))
            throw std::runtime_error(tables.rise->where + ": cell_rise or cell_fall is not finite at " + std::to_string(slew_ns)
                                     + " ns and " + std::to_string(load_pf) + " pF");
        return {rise, fall};
    }

private:
    const liberty::Pin& find_pin(const char* cell_name, const char* pin_name) const
    {
        const liberty::Cell* cell = library_.cell(cell_name);
        if (cell == nullptr)
            throw std::runtime_error(library_.source.string() + " has no cell " + cell_name);
        const liberty::Pin* pin = cell->pin(pin_name);
        if (pin == nullptr)
            throw std::runtime_error(library_.source.string() + ": cell " + cell_name + " has no pin " + pin_name);
        return *pin;
    }

    liberty::Library library_;
    double time_si_ = 0;
    double capacitance_si_ = 0;
    std::vector<ArcTables> arcs_;
    double receiver_pf_ = 0;
};

// R and C per um of a wire at a corner's temperature, in ohm and pF
struct PerLength {
    double r_ohm = 0;
    double c_pf = 0;
};

PerLength per_length(const rc::Wire& wire, const WithheldSources& sources, const std::string& corner)
{
    const auto values = rc::per_length_at(wire, sources.tables, sources.kit, spice::corner(corner).celsius);
    PerLength result{values.r_ohm_per_um, values.c_f_per_um * 1e12};
    if (!std::isfinite(result.r_ohm) || !(result.r_ohm > 0) || !std::isfinite(result.c_pf) || !(result.c_pf > 0))
        throw std::runtime_error("the per-length R or C of a wire on " + wire.layer + " is not finite and positive");
    return result;
}

bool on_grid_equal(double value, std::int64_t steps, std::int64_t per_unit)
{
    return std::abs(value * static_cast<double>(per_unit) - static_cast<double>(steps)) < 1e-6;
}

bool equals_row(const std::vector<rc::TableRow>& rows, std::int64_t width, std::optional<std::int64_t> spacing)
{
    return std::any_of(rows.begin(), rows.end(), [&](const rc::TableRow& row) {
        if (!on_grid_equal(row.width_um, width, width_grid_per_um))
            return false;
        if (!spacing)
            return row.neighbours == 0;
        return row.neighbours == 2 && on_grid_equal(row.spacing_um, *spacing, width_grid_per_um);
    });
}

struct Point {
    std::string name;
    std::string corner;
    const ArcTables* arc = nullptr;
    const kit::Layer* layer = nullptr;
    std::int64_t width = 0;
    std::optional<std::int64_t> spacing;
    std::int64_t length = 0;
    std::int64_t slew = 0;
};

// a point's table and the comment of its figures
struct Written {
    std::string text;
    double share = 0;
    bool rise_fall_differ = false;
};

Written write_point(const Point& point, const WithheldSources& sources, const Delays& delays)
{
    rc::Wire wire{point.layer->name, static_cast<double>(point.width) / width_grid_per_um, 1.0, std::nullopt};
    if (point.spacing)
        wire.spacing_um = static_cast<double>(*point.spacing) / width_grid_per_um;
    const PerLength unit = per_length(wire, sources, point.corner);
    const double length_um = static_cast<double>(point.length) / length_grid_per_um;
    const double slew_ns = static_cast<double>(point.slew) / slew_grid_per_ns;

    const double r_ohm = unit.r_ohm * length_um;
    const double c_pf = unit.c_pf * length_um;
    const double total_pf = c_pf + delays.receiver_pf();
    const double elmore_ps = r_ohm * (c_pf / 2 + delays.receiver_pf());
    const auto [rise_ps, fall_ps] = delays.at(*point.arc, slew_ns, total_pf);

    Written written;
    written.share = elmore_ps / (elmore_ps + (rise_ps + fall_ps) / 2);
    written.rise_fall_differ = rise_fall_differ(rise_ps, fall_ps);

    const Arc& arc = *point.arc->arc;
    std::string& text = written.text;
    text += "\n[[point]]\n";
    text += "name = \"" + point.name + "\"\n";
    text += "corner = \"" + point.corner + "\"\n";
    text += "driver = \"" + std::string(arc.cell) + "/" + arc.pin + "\"\n";
    text += "related_pin = \"" + std::string(arc.related_pin) + "\"\n";
    text += "input_slew_ns = " + grid_text(point.slew, slew_grid_per_ns, 4) + "\n";
    text += "layer = \"" + point.layer->name + "\"\n";
    text += "width_um = " + grid_text(point.width, width_grid_per_um, 3) + "\n";
    text += "length_um = " + grid_text(point.length, length_grid_per_um, 1) + "\n";
    if (point.spacing)
        text += "spacing_um = " + grid_text(*point.spacing, width_grid_per_um, 3) + "\n";
    text += std::string("receiver = \"") + receiver_cell + "/" + receiver_pin + "\"\n";
    text += "# wire R " + formatted("%.1f", r_ohm) + " ohm, wire C " + formatted("%.5f", c_pf) + " pF, total C "
            + formatted("%.5f", total_pf) + " pF, Elmore " + formatted("%.1f", elmore_ps) + " ps, cell_rise "
            + formatted("%.1f", rise_ps) + " ps, cell_fall " + formatted("%.1f", fall_ps) + " ps, share "
            + formatted("%.3f", written.share) + "\n";
    return written;
}

}

std::string arc_related_pin(const std::string& driver_cell, const std::string& driver_pin)
{
    std::string known;
    for (const Arc& arc : arcs) {
        if (driver_cell == arc.cell && driver_pin == arc.pin)
            return arc.related_pin;
        known += (known.empty() ? "" : ", ") + std::string(arc.cell) + "/" + arc.pin;
    }
    throw rc::Error("the driver " + driver_cell + "/" + driver_pin + " has no arc in the net bench (known: " + known + ")");
}

bool near_grid(double value, const std::vector<double>& grid)
{
    return std::any_of(grid.begin(), grid.end(),
                       [&](double point) { return std::abs(value - point) < grid_share * point; });
}

bool rise_fall_differ(double rise_ps, double fall_ps)
{
    return std::abs(rise_ps - fall_ps) > std::max(rise_fall_share * std::min(rise_ps, fall_ps), rise_fall_least_ps);
}

std::vector<WithheldPoint> read_withheld(const std::filesystem::path& file)
{
    rc::NetReader reader(file, "point");
    const toml::table root = reader.parse_list("point", "withheld point file");
    const toml::array* list = root.get("point")->as_array();

    std::vector<WithheldPoint> points;
    for (std::size_t index = 0; index < list->size(); ++index) {
        const toml::table& table = *list->get(index)->as_table();
        WithheldPoint point;
        point.net = reader.net(table, index, {"corner", "related_pin", "input_slew_ns"});
        point.line = point.net.line;

        point.corner = reader.text(table, "corner");
        try {
            spice::corner(point.corner);
        } catch (const spice::Error& error) {
            reader.fail(*table.get("corner"), error.what());
        }

        point.related_pin = reader.text(table, "related_pin");
        std::string expected;
        try {
            expected = arc_related_pin(point.net.driver_cell, point.net.driver_pin);
        } catch (const rc::Error& error) {
            reader.fail(*table.get("driver"), error.what());
        }
        if (point.related_pin != expected)
            reader.fail(*table.get("related_pin"), "related_pin '" + point.related_pin + "' does not fit the driver "
                                                       + point.net.driver_cell + "/" + point.net.driver_pin
                                                       + ", whose arc starts at " + expected);

        point.input_slew_ns = reader.size(table, "input_slew_ns");
        points.push_back(std::move(point));
    }
    return points;
}

std::string generate_withheld(const WithheldSources& sources, std::uint64_t seed, int count,
                              const std::string& command_line)
{
    if (command_line.find_first_of("\r\n") != std::string::npos)
        throw std::runtime_error("the command line contains a line break and cannot go into the first line");

    kit::check_kit(sources.kit);
    const bool prefix_valid = !sources.prefix.empty() && std::isalpha(static_cast<unsigned char>(sources.prefix[0]))
                              && std::all_of(sources.prefix.begin(), sources.prefix.end(), [](char character) {
                                     return std::isalnum(static_cast<unsigned char>(character)) || character == '_';
                                 });
    if (!prefix_valid)
        throw std::runtime_error("the name prefix '" + sources.prefix
                                 + "' is not a letter followed by letters, digits and underscores");
    const kit::Stack stack = kit::read_itf(kit::itf_path(sources.kit));
    const auto metals = stack.metals();
    const int pairs = static_cast<int>(std::size(drawn_corners) * std::size(arcs));
    const int least = (static_cast<int>(metals.size()) + pairs - 1) / pairs;
    if (count < least)
        throw std::runtime_error("the count must be at least " + std::to_string(least) + " so that each of the "
                                 + std::to_string(metals.size()) + " metals is drawn, not " + std::to_string(count));

    const kit::Layer* metal1 = nullptr;
    std::map<std::string, std::vector<rc::TableRow>> rows;
    for (const auto* metal : metals) {
        if (!(std::isfinite(metal->min_width_um) && metal->min_width_um > 0 && std::isfinite(metal->min_spacing_um)
              && metal->min_spacing_um > 0))
            throw std::runtime_error("metal " + metal->name + " of " + stack.source.string()
                                     + " has no positive minimum width and spacing");
        if (metal->name == "Metal1")
            metal1 = metal;
        rows[metal->name] = rc::read_table(sources.tables / (metal->name + ".csv"), metal->name);
    }
    if (metal1 == nullptr)
        throw std::runtime_error(stack.source.string() + " has no routing metal Metal1");

    const Delays delays(sources.liberty);
    const double receiver_pf = delays.receiver_pf();

    std::mt19937_64 engine(seed);
    std::string text = "# generated by: " + command_line + "\n";
    text += "# after each point: wire R at the corner's temperature, wire C, total C with the receiver pin, the "
            "wire's Elmore time R (C/2 + C_receiver), cell_rise and cell_fall of "
            + delays.name() + " at the point's slew and total C, and the Elmore time's share of itself plus their mean\n";

    const int drawn = count * pairs;
    const std::size_t digits = std::max<std::size_t>(2, std::to_string(drawn + 2).size());
    const auto name_of = [&](int index) {
        std::string number = std::to_string(index + 1);
        number.insert(0, digits - number.size(), '0');
        return sources.prefix + number;
    };

    bool any_differ = false;
    int index = 0;
    for (const char* corner : drawn_corners)
        for (std::size_t arc_index = 0; arc_index < std::size(arcs); ++arc_index)
            for (int k = 0; k < count; ++k, ++index) {
                Point point;
                point.name = name_of(index);
                point.corner = corner;
                point.arc = &delays.arc(arc_index);
                point.layer = metals[static_cast<std::size_t>(index) % metals.size()];
                const bool neighbours = (static_cast<std::size_t>(index) / metals.size()) % 2 == 0;
                const kit::Layer& layer = *point.layer;

                // width and spacing off the table's rows
                for (int attempt = 0;; ++attempt) {
                    if (attempt == most_draws)
                        throw std::runtime_error(point.name + ": every one of " + std::to_string(most_draws)
                                                 + " wires drawn on " + layer.name + " equals a table row");
                    point.width = draw(engine, layer.min_width_um, width_factor * layer.min_width_um, width_grid_per_um);
                    const std::int64_t spacing =
                        draw(engine, layer.min_spacing_um, spacing_factor * layer.min_spacing_um, width_grid_per_um);
                    point.spacing = neighbours ? std::optional<std::int64_t>(spacing) : std::nullopt;
                    if (!equals_row(rows.at(layer.name), point.width, point.spacing))
                        break;
                }

                // input slew between the grid's slews
                const auto& slews = point.arc->slews_ns;
                for (int attempt = 0;; ++attempt) {
                    if (attempt == most_draws)
                        throw std::runtime_error(point.name + ": every one of " + std::to_string(most_draws)
                                                 + " input slews lies within 5% of a grid slew");
                    point.slew = draw(engine, slews.front(), slews.back(), slew_grid_per_ns);
                    const double slew_ns = static_cast<double>(point.slew) / slew_grid_per_ns;
                    if (slew_ns > slews.front() && slew_ns < slews.back() && !near_grid(slew_ns, slews))
                        break;
                }

                // total capacitance between the grid's loads, and the length that gives it
                rc::Wire wire{layer.name, static_cast<double>(point.width) / width_grid_per_um, 1.0, std::nullopt};
                if (point.spacing)
                    wire.spacing_um = static_cast<double>(*point.spacing) / width_grid_per_um;
                const double c_pf = per_length(wire, sources, point.corner).c_pf;
                const auto& loads = point.arc->loads_pf;
                for (int attempt = 0;; ++attempt) {
                    if (attempt == most_draws)
                        throw std::runtime_error(point.name + ": every one of " + std::to_string(most_draws)
                                                 + " total capacitances lies within 5% of a grid load");
                    const double wanted_pf =
                        least_total_pf * std::pow(greatest_total_pf / least_total_pf, uniform(engine));
                    point.length = std::llround((wanted_pf - receiver_pf) / c_pf * length_grid_per_um);
                    if (point.length < 1)
                        continue;
                    const double total_pf = c_pf * static_cast<double>(point.length) / length_grid_per_um + receiver_pf;
                    if (total_pf > loads.front() && total_pf < loads.back() && !near_grid(total_pf, loads))
                        break;
                }

                const Written written = write_point(point, sources, delays);
                any_differ = any_differ || written.rise_fall_differ;
                text += written.text;
            }

    // the longest minimum-width Metal1 wire without neighbours within the greatest total, whose wire
    // delay is a large share of the net's
    const std::int64_t min_width = std::llround(metal1->min_width_um * width_grid_per_um);
    const rc::Wire thin{metal1->name, static_cast<double>(min_width) / width_grid_per_um, 1.0, std::nullopt};
    const double thin_c_pf = per_length(thin, sources, drawn_corners[0]).c_pf;
    const auto total_at = [&](std::int64_t length) {
        return thin_c_pf * static_cast<double>(length) / length_grid_per_um + receiver_pf;
    };
    auto longest = static_cast<std::int64_t>(std::floor((greatest_total_pf - receiver_pf) / thin_c_pf * length_grid_per_um));
    while (longest > 0 && total_at(longest) > greatest_total_pf)
        --longest;
    while (total_at(longest + 1) <= greatest_total_pf)
        ++longest;
    if (longest < 1)
        throw std::runtime_error("no length of minimum-width Metal1 stays within " + formatted("%.3f", greatest_total_pf) + " pF");

    for (int fixed = 0; fixed < 2; ++fixed, ++index) {
        Point point;
        point.name = name_of(index);
        point.corner = drawn_corners[fixed];
        point.arc = &delays.arc(static_cast<std::size_t>(fixed));
        point.layer = metal1;
        point.width = min_width;
        point.length = longest;
        point.slew = std::llround(sources.fixed_slew_ns * slew_grid_per_ns);
        const double fixed_slew = static_cast<double>(point.slew) / slew_grid_per_ns;
        const auto& slews = point.arc->slews_ns;
        if (!(fixed_slew > slews.front() && fixed_slew < slews.back()) || near_grid(fixed_slew, slews))
            throw std::runtime_error("the fixed input slew of " + formatted("%.4f", fixed_slew)
                                     + " ns lies outside the grid or within 5% of a grid slew");

        const Written written = write_point(point, sources, delays);
        if (fixed == 0 && !(written.share >= least_elmore_share))
            throw std::runtime_error(point.name + ": the wire's Elmore time is a share of " + formatted("%.3f", written.share)
                                     + " of the net's delay, below " + formatted("%.1f", least_elmore_share));
        any_differ = any_differ || written.rise_fall_differ;
        text += written.text;
    }

    if (!any_differ)
        throw std::runtime_error("no point's cell_rise and cell_fall in " + sources.liberty.string()
                                 + " differ by more than max(5% of the smaller, 2 ps)");
    return text;
}

}
