#include "rc/net.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "geometry/csv.hpp"
#include "kit/itf.hpp"
#include "rc/net_table.hpp"

namespace bnc::rc {

namespace {

constexpr double atto = 1e-18;

const char* table_header = "layer,width_um,spacing_um,neighbours,r_ohm_per_um,c_ground_af_per_um,"
                           "c_coupling_af_per_um,c_total_af_per_um,mom_last_change_pct";

const char* temperature_header = "layer,reference_celsius,tc1_ppm_per_kelvin,lowest_celsius,highest_celsius";

std::string number(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

double field_number(const std::string& text, const std::string& column, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (text.empty() || used != text.size() || !std::isfinite(value))
        throw Error(where + ": " + column + " '" + text + "' is not a finite number");
    return value;
}

}

std::vector<TableRow> read_table(const std::filesystem::path& file, const std::string& layer)
{
    std::vector<TableRow> rows;
    std::map<std::tuple<int, double, double>, std::string> seen;
    geometry::read_csv_rows<Error>(
        file, table_header, "", "the per-length table", [&](const std::vector<std::string>& fields,
                                                            const std::string& where) {
            if (fields.size() != 9)
                throw Error(where + ": expected 9 fields, found " + std::to_string(fields.size()));
            if (fields[0] != layer)
                throw Error(where + ": a row of layer '" + fields[0] + "' in the table of " + layer);

            TableRow row;
            row.where = where;
            row.width_um = field_number(fields[1], "width_um", where);
            const double neighbours = field_number(fields[3], "neighbours", where);
            if (neighbours != 0 && neighbours != 2)
                throw Error(where + ": neighbours is " + fields[3] + ", not 0 or 2");
            row.neighbours = static_cast<int>(neighbours);
            if (row.neighbours == 0 && !fields[2].empty())
                throw Error(where + ": a row without neighbours gives spacing_um " + fields[2]);
            if (row.neighbours == 2)
                row.spacing_um = field_number(fields[2], "spacing_um", where);
            field_number(fields[4], "r_ohm_per_um", where);
            const double ground = field_number(fields[5], "c_ground_af_per_um", where);
            const double coupling = field_number(fields[6], "c_coupling_af_per_um", where);
            row.total_af_per_um = field_number(fields[7], "c_total_af_per_um", where);
            field_number(fields[8], "mom_last_change_pct", where);

            if (!(row.width_um > 0) || (row.neighbours == 2 && !(row.spacing_um > 0)))
                throw Error(where + ": width and spacing must be positive");
            if (!(row.total_af_per_um > 0) || ground < 0 || coupling < 0)
                throw Error(where + ": the total must be positive and its parts not negative");

            // the columns are written to four decimals
            if (std::abs(ground + row.neighbours * coupling - row.total_af_per_um) > 1e-3)
                throw Error(where + ": c_total_af_per_um " + fields[7] + " is not the ground plus "
                            + std::to_string(row.neighbours) + " couplings");

            const auto [earlier, added]
                = seen.emplace(std::make_tuple(row.neighbours, row.width_um, row.spacing_um), where);
            if (!added)
                throw Error(where + ": the row repeats the width and spacing of " + earlier->second);
            rows.push_back(row);
        });
    return rows;
}

namespace {

// a point of a line and its value
struct Knot {
    double at = 0;
    double value = 0;
};

// linear between the two knots around x, and the knot's own value on a knot; knots are sorted
double along(const std::vector<Knot>& knots, double x)
{
    const auto after = std::lower_bound(knots.begin(), knots.end(), x,
                                        [](const Knot& knot, double wanted) { return knot.at < wanted; });
    if (after->at == x)
        return after->value;
    const Knot& before = *(after - 1);
    return before.value + (after->value - before.value) * (x - before.at) / (after->at - before.at);
}

void check_wire(const Wire& wire)
{
    if (wire.layer.empty())
        throw Error("the wire has no layer");
    if (!std::isfinite(wire.width_um) || !(wire.width_um > 0))
        throw Error("the wire on " + wire.layer + " has width " + number(wire.width_um)
                    + " um, which is not a positive number");
    if (wire.spacing_um && (!std::isfinite(*wire.spacing_um) || !(*wire.spacing_um > 0)))
        throw Error("the wire on " + wire.layer + " has spacing " + number(*wire.spacing_um)
                    + " um, which is not a positive number");
}

std::string describe(const Wire& wire)
{
    std::string text = "a wire of " + number(wire.width_um) + " um on " + wire.layer;
    if (wire.spacing_um)
        text += " between grounded neighbours at " + number(*wire.spacing_um) + " um";
    return text;
}

}

NetReader::NetReader(const std::filesystem::path& file, std::string entry)
    : TomlReader(file), entry_(std::move(entry))
{
}

void NetReader::check_keys(const toml::table& table, std::initializer_list<std::string_view> more) const
{
    const std::vector<std::string_view> net_keys{"name", "driver", "layer", "width_um", "length_um", "receiver"};
    const auto known = [&](std::string_view key) {
        return key == "spacing_um" || std::find(net_keys.begin(), net_keys.end(), key) != net_keys.end()
               || std::find(more.begin(), more.end(), key) != more.end();
    };
    for (auto&& [key, node] : table)
        if (!known(key.str()))
            fail(node, "unknown key '" + std::string(key.str()) + "'");
    for (const auto& keys : {std::vector<std::string_view>(net_keys), std::vector<std::string_view>(more)})
        for (std::string_view key : keys)
            if (!table.contains(key))
                fail(table, "no key '" + std::string(key) + "'");
}

std::string NetReader::text(const toml::table& table, std::string_view key) const
{
    const std::string value = TomlReader::text(table, key, "");
    if (value.empty())
        fail(*table.get(key), "key '" + std::string(key) + "' is empty");
    return value;
}

double NetReader::size(const toml::table& table, std::string_view key) const
{
    const double value = number(table, key, "");
    if (!(value > 0))
        fail(*table.get(key), "key '" + std::string(key) + "' is " + rc::number(value) + ", which is not positive");
    return value;
}

std::pair<std::string, std::string> NetReader::pin(const toml::table& table, std::string_view key) const
{
    const std::string value = text(table, key);
    const auto slash = value.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == value.size()
        || value.find('/', slash + 1) != std::string::npos)
        fail(*table.get(key), "key '" + std::string(key) + "' is '" + value + "', which must read CELL/PIN");
    return {value.substr(0, slash), value.substr(slash + 1)};
}

Net NetReader::net(const toml::table& table, std::size_t index, std::initializer_list<std::string_view> more)
{
    const int line = static_cast<int>(table.source().begin.line);

    // name first, so that later messages can give it
    const toml::node* name_node = table.get("name");
    if (name_node && name_node->is_string() && !name_node->as_string()->get().empty())
        enter(entry_ + " '" + name_node->as_string()->get() + "'");
    else
        enter(entry_ + " " + std::to_string(index + 1));
    check_keys(table, more);

    Net net;
    net.line = line;
    net.name = text(table, "name");
    const auto [duplicate, inserted] = first_line_.emplace(net.name, line);
    if (!inserted)
        fail(table, "the name is used already by the " + entry_ + " at line " + std::to_string(duplicate->second));
    std::tie(net.driver_cell, net.driver_pin) = pin(table, "driver");
    std::tie(net.receiver_cell, net.receiver_pin) = pin(table, "receiver");
    net.wire.layer = text(table, "layer");
    net.wire.width_um = size(table, "width_um");
    net.wire.length_um = size(table, "length_um");
    if (table.contains("spacing_um"))
        net.wire.spacing_um = size(table, "spacing_um");
    return net;
}

std::vector<Net> read_nets(const std::filesystem::path& file)
{
    NetReader reader(file, "net");
    const toml::table root = reader.parse_list("net", "net file");
    const toml::array* list = root.get("net")->as_array();

    std::vector<Net> nets;
    for (std::size_t index = 0; index < list->size(); ++index)
        nets.push_back(reader.net(*list->get(index)->as_table(), index));
    return nets;
}

TableCapacitance table_capacitance(const Wire& wire, const std::filesystem::path& table_file)
{
    check_wire(wire);
    const auto rows = read_table(table_file, wire.layer);
    const std::string file = table_file.string();
    const int neighbours = wire.spacing_um ? 2 : 0;

    // lines of equal width, each sorted by spacing
    std::map<double, std::vector<Knot>> lines;
    std::set<double> spacings;
    for (const auto& row : rows)
        if (row.neighbours == neighbours) {
            lines[row.width_um].push_back(Knot{row.spacing_um, row.total_af_per_um});
            spacings.insert(row.spacing_um);
        }
    if (lines.empty())
        throw Error(file + " has no row " + (neighbours ? "with two neighbours" : "without neighbours"));
    for (auto& [width, knots] : lines)
        std::sort(knots.begin(), knots.end(), [](const Knot& a, const Knot& b) { return a.at < b.at; });

    const double lowest = lines.begin()->first;
    const double highest = lines.rbegin()->first;
    if (wire.width_um < lowest || wire.width_um > highest)
        throw Error(describe(wire) + ": the width lies outside the widths " + number(lowest) + " to " + number(highest)
                    + " um of " + file);

    TableCapacitance result;

    // without neighbours
    if (!wire.spacing_um) {
        std::vector<Knot> knots;
        for (const auto& [width, line] : lines)
            knots.push_back(Knot{width, line.front().value});
        result.c_f_per_um = along(knots, wire.width_um) * atto;
        return result;
    }

    // grid
    const double spacing = *wire.spacing_um;
    if (spacing < *spacings.begin() || spacing > *spacings.rbegin())
        throw Error(describe(wire) + ": the spacing lies outside the spacings " + number(*spacings.begin()) + " to "
                    + number(*spacings.rbegin()) + " um of " + file);
    std::vector<std::string> missing;
    for (const auto& [width, knots] : lines)
        for (double wanted : spacings)
            if (std::none_of(knots.begin(), knots.end(), [&](const Knot& knot) { return knot.at == wanted; }))
                missing.push_back("width " + number(width) + " spacing " + number(wanted));
    if (!missing.empty()) {
        result.note = file + ": the rows with two neighbours do not form a full grid (no row at ";
        for (std::size_t i = 0; i < missing.size(); ++i)
            result.note += (i ? ", " : "") + missing[i];
        result.note += "), so each width is interpolated over the spacings it holds";
    }

    // along spacing at the widths around the wire, then across them
    auto after = lines.lower_bound(wire.width_um);
    std::vector<std::pair<double, const std::vector<Knot>*>> around{{after->first, &after->second}};
    if (after->first != wire.width_um) {
        const auto before = std::prev(after);
        around.insert(around.begin(), {before->first, &before->second});
    }
    std::vector<Knot> across;
    for (const auto& [width, knots] : around) {
        if (spacing < knots->front().at || spacing > knots->back().at)
            throw Error(describe(wire) + ": the spacing lies outside the spacings " + number(knots->front().at) + " to "
                        + number(knots->back().at) + " um that " + file + " holds at width " + number(width)
                        + " um" + (result.note.empty() ? "" : " (" + result.note + ")"));
        across.push_back(Knot{width, along(*knots, spacing)});
    }
    result.c_f_per_um = along(across, wire.width_um) * atto;
    return result;
}

PerLength per_length(const Wire& wire, const std::filesystem::path& tables_folder, const std::string& kit,
                     CapacitanceSource source)
{
    check_wire(wire);

    // resistance from the ITF
    kit::Stack stack;
    try {
        stack = kit::read_itf(kit::itf_path(kit));
    } catch (const kit::Error& error) {
        throw Error(describe(wire) + ": " + error.what());
    }
    const kit::Layer* metal = stack.find(wire.layer);
    if (metal == nullptr || !metal->is_metal())
        throw Error(describe(wire) + ": " + wire.layer + " is not a routing metal of " + stack.source.string());
    if (!std::isfinite(metal->sheet_ohm) || !(metal->sheet_ohm > 0))
        throw Error(describe(wire) + ": the sheet resistance of " + wire.layer + " in " + stack.source.string()
                    + " is not a positive number");

    // the fits of Eq. 3.12 give the coupling of two lines and nothing else, so no C can be formed
    if (source == CapacitanceSource::formula) {
        if (wire.spacing_um)
            throw Error(describe(wire) + ": no fitted formula gives its capacitance. The fits of Eq. (3.12) of the "
                        "thesis on interconnect capacitance give the coupling of two lines alone, while the wire "
                        "needs its ground capacitance between two grounded neighbours and its coupling with a "
                        "third line present, which no formula of the project gives; blocknetcap fit also writes its "
                        "coefficients only into its Markdown report, so a value would need a new fit in this call");
        throw Error(describe(wire) + ": no fitted formula gives its capacitance. The fits of Eq. (3.12) of the "
                    "thesis on interconnect capacitance give coupling only, and the self-capacitance formulas of "
                    "its Section 3.2 are not fitted to the kit");
    }

    const auto capacitance = table_capacitance(wire, tables_folder / (wire.layer + ".csv"));
    PerLength result;
    result.r_ohm_per_um = metal->sheet_ohm / wire.width_um;
    result.c_f_per_um = capacitance.c_f_per_um;
    result.note = capacitance.note;
    return result;
}

std::vector<TemperatureCoefficient> read_temperature_coefficients(const std::filesystem::path& file)
{
    std::vector<TemperatureCoefficient> coefficients;
    geometry::read_csv_rows<Error>(
        file, temperature_header, "", "the temperature coefficient file",
        [&](const std::vector<std::string>& fields, const std::string& where) {
            if (fields.size() != 5)
                throw Error(where + ": expected 5 fields, found " + std::to_string(fields.size()));
            TemperatureCoefficient row;
            row.layer = fields[0];
            if (row.layer.empty())
                throw Error(where + ": the layer is empty");
            row.reference_celsius = field_number(fields[1], "reference_celsius", where);
            row.tc1_per_kelvin = field_number(fields[2], "tc1_ppm_per_kelvin", where) * 1e-6;
            row.lowest_celsius = field_number(fields[3], "lowest_celsius", where);
            row.highest_celsius = field_number(fields[4], "highest_celsius", where);
            if (!(row.lowest_celsius < row.highest_celsius))
                throw Error(where + ": lowest_celsius is not below highest_celsius");
            row.line = std::stoi(where.substr(where.rfind(':') + 1));
            for (const auto& earlier : coefficients)
                if (earlier.layer == row.layer)
                    throw Error(where + ": layer " + row.layer + " is given already at line "
                                + std::to_string(earlier.line));
            coefficients.push_back(row);
        });
    return coefficients;
}

double resistance_factor(const std::vector<TemperatureCoefficient>& coefficients, const std::string& layer,
                         double celsius)
{
    const auto found = std::find_if(coefficients.begin(), coefficients.end(),
                                    [&](const TemperatureCoefficient& row) { return row.layer == layer; });
    if (found == coefficients.end())
        throw Error("no temperature coefficient is given for " + layer);
    if (!std::isfinite(celsius) || celsius < found->lowest_celsius || celsius > found->highest_celsius)
        throw Error("the temperature " + number(celsius) + " C lies outside " + number(found->lowest_celsius) + " to "
                    + number(found->highest_celsius) + " C, where the coefficient of " + layer + " holds");
    return 1 + found->tc1_per_kelvin * (celsius - found->reference_celsius);
}

PerLength per_length_at(const Wire& wire, const std::filesystem::path& tables_folder, const std::string& kit,
                        double celsius, CapacitanceSource source)
{
    const auto coefficients = read_temperature_coefficients(tables_folder / temperature_file);
    const double factor = resistance_factor(coefficients, wire.layer, celsius);
    PerLength result = per_length(wire, tables_folder, kit, source);
    result.r_ohm_per_um *= factor;
    return result;
}

}
