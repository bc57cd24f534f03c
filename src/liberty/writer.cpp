#include "liberty/writer.hpp"

#include <array>
#include <cctype>
#include <charconv>
#include <cmath>
#include <map>
#include <set>
#include <utility>

namespace bnc::liberty {

namespace {

constexpr int first_digits = 6;
constexpr int most_digits = 17;

// %.6g, widened one digit at a time until the text reads back as the same double
std::string number(double value)
{
    if (value == 0)
        return "0";
    std::array<char, 40> text{};
    for (int digits = first_digits;; ++digits) {
        const auto written = std::to_chars(text.data(), text.data() + text.size(), value,
                                           std::chars_format::general, digits);
        double back = 0;
        std::from_chars(text.data(), written.ptr, back);
        if (back == value || digits == most_digits)
            return std::string(text.data(), written.ptr);
    }
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (const auto value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

bool is_identifier(const std::string& text)
{
    if (text.empty())
        return false;
    for (const char character : text)
        if (!std::isalnum(static_cast<unsigned char>(character)) && character != '_')
            return false;
    return true;
}

// text that can stand between double quotes on one line
bool is_quotable(const std::string& text)
{
    return text.find_first_of("\"\\\n\r") == std::string::npos;
}

const std::set<std::string> delay_timing_types = {
    "combinational",           "combinational_rise",       "combinational_fall",
    "three_state_enable",      "three_state_enable_rise",  "three_state_enable_fall",
    "three_state_disable",     "three_state_disable_rise", "three_state_disable_fall",
    "rising_edge",             "falling_edge",             "preset",
    "clear"};

const std::set<std::string> timing_senses = {"positive_unate", "negative_unate", "non_unate"};

struct Shape {
    std::size_t rows = 0;
    std::size_t columns = 0;

    bool operator<(const Shape& other) const
    {
        return std::pair(rows, columns) < std::pair(other.rows, other.columns);
    }
};

std::string template_name(const Shape& shape)
{
    return "delay_template_" + std::to_string(shape.rows) + "x" + std::to_string(shape.columns);
}

void line(std::string& out, int depth, const std::string& text)
{
    out.append(static_cast<std::size_t>(2 * depth), ' ');
    out += text;
    out += '\n';
}

class Writer {
public:
    explicit Writer(const LibraryView& library) : library_(library) {}

    std::string text()
    {
        if (!is_identifier(library_.name))
            fail("library '" + library_.name + "'", "the name must be a non-empty identifier");
        if (library_.cells.empty())
            fail(place(), "has no cell");

        // cells first, so that the templates they use are known
        std::string cells;
        std::set<std::string> names;
        for (const auto& cell : library_.cells) {
            if (!names.insert(cell.name).second)
                fail(place(cell), "is given twice");
            write_cell(cell, cells);
        }

        std::string out;
        comments(out);
        line(out, 0, "library (" + library_.name + ") {");
        header(out);
        for (const auto& [shape, first] : templates_)
            write_template(shape, *first, out);
        out += cells;
        line(out, 0, "}");
        return out;
    }

private:
    [[noreturn]] void fail(const std::string& where, const std::string& message) const
    {
        throw Error("Liberty writer: " + where + ": " + message);
    }

    std::string place() const { return "library " + library_.name; }

    std::string place(const CellView& cell) const { return place() + ", cell " + cell.name; }

    std::string place(const CellView& cell, const PinView& pin) const
    {
        return place(cell) + ", pin " + pin.name;
    }

    std::string place(const CellView& cell, const PinView& pin, const ArcTables& arc, const std::string& table) const
    {
        std::string text = place(cell, pin) + ", arc from " + arc.related_pin;
        if (!arc.timing_type.empty())
            text += " (" + arc.timing_type + ")";
        if (!arc.when.empty())
            text += " when " + arc.when;
        return table.empty() ? text : text + ", " + table;
    }

    double finite(double value, const std::string& where, const std::string& what) const
    {
        if (!std::isfinite(value))
            fail(where, what + " is not a finite number");
        return value;
    }

    double positive(double value, const std::string& where, const std::string& what) const
    {
        if (!(finite(value, where, what) > 0))
            fail(where, what + " is " + number(value) + ", but must be positive");
        return value;
    }

    void comments(std::string& out) const
    {
        if (library_.comments.empty())
            fail(place(), "has no comment line naming the command that wrote it");
        for (const auto& comment : library_.comments) {
            if (comment.find("*/") != std::string::npos || comment.find('\n') != std::string::npos)
                fail(place(), "the comment line '" + comment + "' holds '*/' or a line end");
            line(out, 0, "/* " + comment + " */");
        }
    }

    // the view's tables and capacitances are in ns and pF, so they are written only against those units
    std::string unit(const std::optional<Unit>& unit, const std::string& name, double si = 0,
                     const std::string& symbol = "") const
    {
        if (!unit)
            fail(place(), "has no " + name);
        if (unit->text.empty() || !is_quotable(unit->text))
            fail(place(), name + " '" + unit->text + "' cannot be written");
        if (si > 0 && !(std::abs(unit->si - si) <= 1e-12 * si))
            fail(place(), name + " is " + unit->text + ", but the tables and capacitances are in "
                              + symbol);
        return unit->text;
    }

    void header(std::string& out) const
    {
        const auto& units = library_.units;
        const auto capacitance = unit(units.capacitance, "capacitive_load_unit", 1e-12, "pF");
        const auto comma = capacitance.find(',');
        if (comma == std::string::npos || comma == 0 || comma + 1 == capacitance.size()
            || capacitance.find(',', comma + 1) != std::string::npos)
            fail(place(), "capacitive_load_unit '" + capacitance + "' is not a count and a unit, as in 1,pf");
        const auto current = unit(units.current, "current_unit");
        const auto time = unit(units.time, "time_unit", 1e-9, "ns");
        const auto voltage = unit(units.voltage, "voltage_unit");

        line(out, 1, "delay_model : table_lookup;");
        line(out, 1, "capacitive_load_unit (" + capacitance + ");");
        line(out, 1, "current_unit : \"" + current + "\";");
        if (units.leakage_power)
            line(out, 1, "leakage_power_unit : \"" + unit(units.leakage_power, "leakage_power_unit") + "\";");
        if (units.resistance)
            line(out, 1, "pulling_resistance_unit : \"" + unit(units.resistance, "pulling_resistance_unit") + "\";");
        line(out, 1, "time_unit : \"" + time + "\";");
        line(out, 1, "voltage_unit : \"" + voltage + "\";");

        const auto& limits = library_.thresholds;
        const auto percent = [&](double value, const std::string& name) {
            if (!(finite(value, place(), name) >= 0 && value <= 100))
                fail(place(), name + " is " + number(value) + ", outside 0 to 100");
            line(out, 1, name + " : " + number(value) + ";");
        };
        percent(limits.input_fall, "input_threshold_pct_fall");
        percent(limits.input_rise, "input_threshold_pct_rise");
        percent(limits.output_fall, "output_threshold_pct_fall");
        percent(limits.output_rise, "output_threshold_pct_rise");
        const double derate = positive(limits.slew_derate, place(), "slew_derate_from_library");
        line(out, 1, "slew_derate_from_library : " + number(derate) + ";");
        percent(limits.slew_lower_fall, "slew_lower_threshold_pct_fall");
        percent(limits.slew_lower_rise, "slew_lower_threshold_pct_rise");
        percent(limits.slew_upper_fall, "slew_upper_threshold_pct_fall");
        percent(limits.slew_upper_rise, "slew_upper_threshold_pct_rise");
        if (!(limits.slew_lower_fall < limits.slew_upper_fall) || !(limits.slew_lower_rise < limits.slew_upper_rise))
            fail(place(), "a lower slew threshold is not below its upper one");

        const auto process = number(finite(library_.nom_process, place(), "nom_process"));
        const auto temperature = number(finite(library_.nom_temperature, place(), "nom_temperature"));
        const auto voltage_value = number(positive(library_.nom_voltage, place(), "nom_voltage"));
        line(out, 1, "nom_process : " + process + ";");
        line(out, 1, "nom_temperature : " + temperature + ";");
        line(out, 1, "nom_voltage : " + voltage_value + ";");

        if (!is_identifier(library_.operating_conditions))
            fail(place(), "the operating conditions name '" + library_.operating_conditions
                              + "' is not a non-empty identifier");
        line(out, 1, "operating_conditions (" + library_.operating_conditions + ") {");
        line(out, 2, "process : " + process + ";");
        line(out, 2, "temperature : " + temperature + ";");
        line(out, 2, "voltage : " + voltage_value + ";");
        line(out, 1, "}");
        line(out, 1, "default_operating_conditions : " + library_.operating_conditions + ";");
    }

    static void write_template(const Shape& shape, const GridTable& first, std::string& out)
    {
        line(out, 1, "lu_table_template (" + template_name(shape) + ") {");
        line(out, 2, "variable_1 : input_net_transition;");
        line(out, 2, "variable_2 : total_output_net_capacitance;");
        line(out, 2, "index_1 (\"" + list(first.slews_ns) + "\");");
        line(out, 2, "index_2 (\"" + list(first.loads_pf) + "\");");
        line(out, 1, "}");
    }

    void axis(const std::vector<double>& values, const std::string& where, const std::string& what) const
    {
        if (values.empty())
            fail(where, what + " axis is empty");
        for (std::size_t i = 0; i < values.size(); ++i) {
            const std::string entry = what + " entry " + std::to_string(i + 1);
            if (finite(values[i], where, entry) < 0)
                fail(where, entry + " is " + number(values[i]) + ", below zero");
            if (i > 0 && !(values[i] > values[i - 1]))
                fail(where, what + " axis is not strictly increasing at entry " + std::to_string(i + 1));
        }
    }

    void write_table(const GridTable& table, const std::string& type, const std::string& where, std::string& out)
    {
        axis(table.slews_ns, where, "input slew");
        axis(table.loads_pf, where, "load");
        const auto rows = table.slews_ns.size();
        const auto columns = table.loads_pf.size();
        if (table.values.size() != rows)
            fail(where, "has " + std::to_string(table.values.size()) + " rows of values, but "
                            + std::to_string(rows) + " input slews");

        // a transition below or at zero is a failed measurement, while a delay may be negative
        const bool transition = type.find("transition") != std::string::npos;
        for (std::size_t r = 0; r < rows; ++r) {
            if (table.values[r].size() != columns)
                fail(where, "row " + std::to_string(r + 1) + " has " + std::to_string(table.values[r].size())
                                + " values, but there are " + std::to_string(columns) + " loads");
            for (std::size_t c = 0; c < columns; ++c) {
                const std::string entry =
                    "the value at row " + std::to_string(r + 1) + ", column " + std::to_string(c + 1);
                finite(table.values[r][c], where, entry);
                if (transition)
                    positive(table.values[r][c], where, entry);
            }
        }

        const Shape shape{rows, columns};
        templates_.emplace(shape, &table);
        line(out, 4, type + " (" + template_name(shape) + ") {");
        line(out, 5, "index_1 (\"" + list(table.slews_ns) + "\");");
        line(out, 5, "index_2 (\"" + list(table.loads_pf) + "\");");
        line(out, 5, "values ( \\");
        for (std::size_t r = 0; r < rows; ++r)
            line(out, 6, "\"" + list(table.values[r]) + "\"" + (r + 1 < rows ? ", \\" : " \\"));
        line(out, 5, ");");
        line(out, 4, "}");
    }

    void write_arc(const CellView& cell, const PinView& pin, const ArcTables& arc, std::string& out)
    {
        const auto where = place(cell, pin, arc, "");
        const PinView* related = nullptr;
        for (const auto& other : cell.pins)
            if (other.name == arc.related_pin)
                related = &other;
        if (related == nullptr || related->direction != "input")
            fail(where, "the related pin '" + arc.related_pin + "' is not an input of the cell");
        if (!arc.timing_type.empty() && delay_timing_types.count(arc.timing_type) == 0)
            fail(where, "timing_type '" + arc.timing_type + "' is not one of a delay arc");
        if (!arc.timing_sense.empty() && timing_senses.count(arc.timing_sense) == 0)
            fail(where, "timing_sense '" + arc.timing_sense + "' is not a Liberty timing sense");
        if (!is_quotable(arc.when))
            fail(where, "the when condition cannot be quoted");
        if (!arc.cell_rise && !arc.rise_transition && !arc.cell_fall && !arc.fall_transition)
            fail(where, "holds no table, so it is not characterised");

        // OpenSTA warns of a delay table without the transition of its edge
        if (arc.cell_rise.has_value() != arc.rise_transition.has_value())
            fail(where, "gives one of cell_rise and rise_transition without the other");
        if (arc.cell_fall.has_value() != arc.fall_transition.has_value())
            fail(where, "gives one of cell_fall and fall_transition without the other");

        line(out, 3, "timing () {");
        line(out, 4, "related_pin : \"" + arc.related_pin + "\";");
        if (!arc.timing_sense.empty())
            line(out, 4, "timing_sense : " + arc.timing_sense + ";");
        if (!arc.timing_type.empty())
            line(out, 4, "timing_type : " + arc.timing_type + ";");
        if (!arc.when.empty())
            line(out, 4, "when : \"" + arc.when + "\";");
        const std::array<std::pair<const std::optional<GridTable>*, const char*>, 4> tables = {{
            {&arc.cell_rise, "cell_rise"},
            {&arc.rise_transition, "rise_transition"},
            {&arc.cell_fall, "cell_fall"},
            {&arc.fall_transition, "fall_transition"},
        }};
        for (const auto& [table, type] : tables)
            if (*table)
                write_table(**table, type, place(cell, pin, arc, type), out);
        line(out, 3, "}");
    }

    void write_input(const CellView& cell, const PinView& pin, std::string& out) const
    {
        const auto where = place(cell, pin);
        if (!pin.function.empty() || pin.max_capacitance_pf || !pin.arcs.empty())
            fail(where, "an input takes no function, max_capacitance or delay arc");
        if (!pin.capacitance_pf)
            fail(where, "the input has no capacitance");
        line(out, 3, "capacitance : " + number(positive(*pin.capacitance_pf, where, "capacitance")) + ";");
        const std::array<std::pair<const std::optional<double>*, const char*>, 2> edges = {{
            {&pin.rise_capacitance_pf, "rise_capacitance"},
            {&pin.fall_capacitance_pf, "fall_capacitance"},
        }};
        for (const auto& [value, name] : edges)
            if (*value)
                line(out, 3, std::string(name) + " : " + number(positive(**value, where, name)) + ";");
    }

    void write_output(const CellView& cell, const PinView& pin, std::string& out)
    {
        const auto where = place(cell, pin);
        if (pin.clock || pin.capacitance_pf || pin.rise_capacitance_pf || pin.fall_capacitance_pf)
            fail(where, "an output takes no clock flag and no input capacitance");
        if (!is_quotable(pin.function))
            fail(where, "the function cannot be quoted");
        if (!pin.max_capacitance_pf)
            fail(where, "the output has no max_capacitance");
        if (pin.arcs.empty())
            fail(where, "the output has no characterised arc");
        if (!pin.function.empty())
            line(out, 3, "function : \"" + pin.function + "\";");
        const double limit = positive(*pin.max_capacitance_pf, where, "max_capacitance");
        line(out, 3, "max_capacitance : " + number(limit) + ";");
        for (const auto& arc : pin.arcs)
            write_arc(cell, pin, arc, out);
    }

    void write_state_group(const CellView& cell, const StateGroup& group, std::string& out) const
    {
        const auto where = place(cell) + ", " + group.type + " group";
        if (group.type != "ff" && group.type != "latch")
            fail(place(cell), "state group type '" + group.type + "' is neither ff nor latch");
        if (group.variables.size() != 2 || !is_identifier(group.variables[0]) || !is_identifier(group.variables[1]))
            fail(where, "takes two state variables, as in (IQ,IQN)");
        const auto has = [&](const char* name) { return group.attributes.count(name) != 0; };
        if (group.type == "ff" && !(has("clocked_on") && has("next_state")))
            fail(where, "an ff group needs clocked_on and next_state");
        line(out, 2, group.type + " (" + group.variables[0] + "," + group.variables[1] + ") {");
        for (const auto& [name, value] : group.attributes) {
            if (!is_identifier(name) || value.empty() || !is_quotable(value))
                fail(where, "the attribute " + name + " : '" + value + "' cannot be written");
            line(out, 3, name + " : \"" + value + "\";");
        }
        line(out, 2, "}");
    }

    void write_cell(const CellView& cell, std::string& out)
    {
        if (!is_identifier(cell.name))
            fail(place(cell), "the cell name is not a non-empty identifier");
        line(out, 1, "cell (" + cell.name + ") {");
        line(out, 2, "area : " + number(positive(cell.area_um2, place(cell), "area")) + ";");

        // every pin ahead of the arcs, which name them
        std::set<std::string> names;
        for (const auto& pin : cell.pins) {
            const auto where = place(cell, pin);
            if (!is_identifier(pin.name))
                fail(where, "the pin name is not a non-empty identifier");
            if (!names.insert(pin.name).second)
                fail(where, "is given twice");
            if (pin.direction != "input" && pin.direction != "output")
                fail(where, "direction '" + pin.direction + "' is neither input nor output");
        }

        bool output = false;
        for (const auto& pin : cell.pins) {
            line(out, 2, "pin (" + pin.name + ") {");
            line(out, 3, "direction : " + pin.direction + ";");
            if (pin.clock)
                line(out, 3, "clock : true;");
            if (pin.direction == "input") {
                write_input(cell, pin, out);
            } else {
                output = true;
                write_output(cell, pin, out);
            }
            line(out, 2, "}");
        }
        if (!output)
            fail(place(cell), "has no output, so no characterised arc");

        for (const auto& group : cell.state_groups)
            write_state_group(cell, group, out);
        line(out, 1, "}");
    }

    const LibraryView& library_;
    std::map<Shape, const GridTable*> templates_;   // the first table of each shape gives the template's index
};

}

LibraryView library_header(const Library& library)
{
    const auto need = [&](const std::optional<double>& value, const char* name) {
        if (!value)
            throw Error(library.source.string() + ": library " + library.name + " has no " + name);
        return *value;
    };
    LibraryView view;
    view.units = library.units;
    view.thresholds = library.thresholds();
    view.nom_process = need(library.nom_process, "nom_process");
    view.nom_voltage = need(library.nom_voltage, "nom_voltage");
    view.nom_temperature = need(library.nom_temperature, "nom_temperature");
    return view;
}

std::string write_liberty(const LibraryView& library)
{
    return Writer(library).text();
}

}
