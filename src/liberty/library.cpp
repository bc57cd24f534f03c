#include "liberty/library.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <set>

namespace bnc::liberty {

namespace {

std::string_view trim(std::string_view text)
{
    constexpr std::string_view blanks = " \t\r\n\f\v";
    const auto first = text.find_first_not_of(blanks);
    if (first == std::string_view::npos)
        return {};
    const auto last = text.find_last_not_of(blanks);
    return text.substr(first, last - first + 1);
}

// groups that must be tables; any other group with values is read as one too
const std::set<std::string> table_types = {"cell_rise",       "cell_fall",       "rise_transition",
                                           "fall_transition", "rise_constraint", "fall_constraint"};

// K of a name PREFIX followed by the number K, or 0
std::size_t axis_number(std::string_view name, std::string_view prefix)
{
    if (name.size() <= prefix.size() || name.substr(0, prefix.size()) != prefix)
        return 0;
    std::size_t k = 0;
    const auto digits = name.substr(prefix.size());
    const auto [stop, status] = std::from_chars(digits.data(), digits.data() + digits.size(), k);
    return status == std::errc() && stop == digits.data() + digits.size() ? k : 0;
}

class Reader {
public:
    explicit Reader(const std::string& source) : source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(where(line) + ": " + message);
    }

    std::string where(int line) const { return source_ + ":" + std::to_string(line); }

    double number(int line, const std::string& what, std::string_view text) const
    {
        const auto word = trim(text);
        if (word.empty())
            fail(line, what + " has a missing value");
        // from_chars takes no leading '+', which Liberty writers do print
        const auto digits = word.front() == '+' ? word.substr(1) : word;
        double value = 0;
        const auto [stop, status] = std::from_chars(digits.data(), digits.data() + digits.size(), value);
        if (status == std::errc::result_out_of_range)
            fail(line, what + ": '" + std::string(word) + "' is out of the range of a double");
        if (status != std::errc() || stop != digits.data() + digits.size())
            fail(line, what + ": '" + std::string(word) + "' is not a number");
        if (!std::isfinite(value))
            fail(line, what + ": '" + std::string(word) + "' is not a finite number");
        return value;
    }

    // comma-separated numbers of one quoted string
    std::vector<double> numbers(const Value& value, const std::string& what) const
    {
        std::vector<double> list;
        std::string_view text = value.text;
        if (trim(text).empty())
            fail(value.line, what + " is empty");
        while (true) {
            const auto comma = text.find(',');
            list.push_back(number(value.line, what, text.substr(0, comma)));
            if (comma == std::string_view::npos)
                return list;
            text = text.substr(comma + 1);
        }
    }

    // the one attribute of that name in GROUP, or null; a second one is an error
    const Attribute* single(const Group& group, std::string_view name) const
    {
        const Attribute* found = nullptr;
        for (const auto& attribute : group.attributes) {
            if (attribute.name != name)
                continue;
            if (found != nullptr)
                fail(attribute.line, std::string(name) + " is given twice in " + group.type + " (" + group.name()
                                         + "), first at line " + std::to_string(found->line));
            found = &attribute;
        }
        return found;
    }

    std::string text(const Group& group, std::string_view name) const
    {
        const auto* attribute = single(group, name);
        return attribute == nullptr ? std::string() : attribute->text();
    }

    std::optional<double> optional_number(const Group& group, std::string_view name) const
    {
        const auto* attribute = single(group, name);
        if (attribute == nullptr)
            return std::nullopt;
        if (attribute->complex || attribute->values.size() != 1)
            fail(attribute->line, std::string(name) + " takes one number");
        return number(attribute->line, std::string(name), attribute->values.front().text);
    }

    std::vector<double> index(const Attribute& attribute, const std::string& owner) const
    {
        const std::string what = attribute.name + " of " + owner;
        if (!attribute.complex || attribute.values.size() != 1)
            fail(attribute.line, what + " must be one quoted list, as in " + attribute.name + " (\"1, 2\")");
        auto values = numbers(attribute.values.front(), what);
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                fail(attribute.line, what + " is not increasing at entry " + std::to_string(i + 1));
        return values;
    }

    static double prefix_scale(std::string_view prefix)
    {
        if (prefix.empty())
            return 1;
        if (prefix.size() != 1)
            return 0;
        switch (prefix.front()) {
        case 'f':
            return 1e-15;
        case 'p':
            return 1e-12;
        case 'n':
            return 1e-9;
        case 'u':
            return 1e-6;
        case 'm':
            return 1e-3;
        case 'k':
            return 1e3;
        case 'M':
            return 1e6;
        default:
            return 0;
        }
    }

    // "1ns" against the base unit "s"; the base is matched without regard to case, as in "1pf"
    Unit unit(int line, const std::string& name, std::string_view text, std::string_view base,
              const std::string& quantity) const
    {
        std::size_t split = 0;
        while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) || text[split] == '.'))
            ++split;
        const double count = number(line, name, text.substr(0, split));
        const auto suffix = text.substr(split);
        bool matches = suffix.size() >= base.size();
        for (std::size_t i = 0; matches && i < base.size(); ++i)
            matches = std::tolower(static_cast<unsigned char>(suffix[suffix.size() - base.size() + i]))
                      == std::tolower(static_cast<unsigned char>(base[i]));
        const double scale = matches ? prefix_scale(suffix.substr(0, suffix.size() - base.size())) : 0;
        if (scale == 0 || count <= 0)
            fail(line, name + " '" + std::string(text) + "' is not a unit of " + quantity);
        return Unit{std::string(text), count * scale, line};
    }

    std::optional<Unit> simple_unit(const Group& library, const std::string& name, std::string_view base,
                                    const std::string& quantity) const
    {
        const auto* attribute = single(library, name);
        if (attribute == nullptr)
            return std::nullopt;
        if (attribute->complex || attribute->values.size() != 1)
            fail(attribute->line, name + " takes one value, as in " + name + " : \"1ns\"");
        return unit(attribute->line, name, attribute->values.front().text, base, quantity);
    }

    Units units(const Group& library) const
    {
        Units result;
        result.time = simple_unit(library, "time_unit", "s", "time");
        result.voltage = simple_unit(library, "voltage_unit", "V", "voltage");
        result.current = simple_unit(library, "current_unit", "A", "current");
        result.resistance = simple_unit(library, "pulling_resistance_unit", "ohm", "resistance");
        result.leakage_power = simple_unit(library, "leakage_power_unit", "W", "power");
        if (const auto* load = single(library, "capacitive_load_unit")) {
            if (!load->complex || load->values.size() != 2)
                fail(load->line, "capacitive_load_unit takes a count and a unit, as in capacitive_load_unit (1, pf)");
            const std::string text = load->values[0].text + load->values[1].text;
            auto unit = this->unit(load->line, "capacitive_load_unit", text, "f", "capacitance");
            unit.text = load->values[0].text + "," + load->values[1].text;
            result.capacitance = unit;
        }
        return result;
    }

    TableTemplate table_template(const Group& group) const
    {
        TableTemplate result;
        result.name = group.name();
        result.line = group.line;
        if (result.name.empty())
            fail(group.line, group.type + " has no name");
        const std::string owner = group.type + " " + result.name;
        for (int k = 1;; ++k) {
            const auto* variable = single(group, "variable_" + std::to_string(k));
            if (variable == nullptr)
                break;
            result.variables.push_back(variable->text());
        }
        for (const auto& attribute : group.attributes) {
            const auto k = axis_number(attribute.name, "variable_") + axis_number(attribute.name, "index_");
            if (k > result.variables.size())
                fail(attribute.line, owner + " gives " + attribute.name + " but no variable_"
                                         + std::to_string(result.variables.size() + 1));
        }
        for (std::size_t k = 1; k <= result.variables.size(); ++k) {
            const auto* given = single(group, "index_" + std::to_string(k));
            result.indices.push_back(given == nullptr ? std::nullopt
                                                      : std::optional<std::vector<double>>(index(*given, owner)));
        }
        return result;
    }

    Table table(const Group& group, const std::map<std::string, TableTemplate>& templates) const
    {
        Table result;
        result.type = group.type;
        result.template_name = group.name();
        result.where = where(group.line);
        if (group.arguments.size() != 1 || result.template_name.empty())
            fail(group.line, group.type + " must name one template");
        const std::string owner = group.type + " (" + result.template_name + ")";

        std::size_t dimensions = 0;
        const TableTemplate* known = nullptr;
        if (result.template_name != "scalar") {
            const auto found = templates.find(result.template_name);
            if (found == templates.end())
                fail(group.line, owner + " names a template that no lu_table_template defines");
            known = &found->second;
            dimensions = known->variables.size();
        }
        for (const auto& attribute : group.attributes)
            if (axis_number(attribute.name, "index_") > dimensions)
                fail(attribute.line, owner + " gives " + attribute.name + ", but its template has "
                                         + std::to_string(dimensions) + " variables");

        // the table's own index replaces the template's
        for (std::size_t k = 1; k <= dimensions; ++k) {
            const std::string name = "index_" + std::to_string(k);
            Axis axis;
            axis.variable = known->variables[k - 1];
            if (const auto* own = single(group, name))
                axis.values = index(*own, owner);
            else if (known->indices[k - 1])
                axis.values = *known->indices[k - 1];
            else
                fail(group.line, owner + " has no " + name + ", and its template (line " + std::to_string(known->line)
                                     + ") has " + std::to_string(dimensions) + " variables but gives no " + name);
            result.axes.push_back(std::move(axis));
        }

        const auto* values = single(group, "values");
        if (values == nullptr)
            fail(group.line, owner + " has no values");
        if (!values->complex)
            fail(values->line, "values of " + owner + " must be a quoted list in parentheses");

        // a table of one or no axis may spread its values over several strings, while a wider one
        // has exactly one string per entry of index_1
        std::size_t row_length = 1;
        for (std::size_t d = 1; d < result.axes.size(); ++d)
            row_length *= result.axes[d].values.size();
        if (result.axes.size() >= 2) {
            const std::size_t rows = result.axes.front().values.size();
            if (values->values.size() != rows)
                fail(values->line, "values of " + owner + " has " + std::to_string(values->values.size())
                                       + " quoted rows, but index_1 has " + std::to_string(rows) + " entries");
            for (const auto& row : values->values) {
                const auto numbers = this->numbers(row, "values of " + owner);
                if (numbers.size() != row_length)
                    fail(row.line, "a row of values of " + owner + " has " + std::to_string(numbers.size())
                                       + " values, but index_2 has " + std::to_string(row_length) + " entries");
                result.values.insert(result.values.end(), numbers.begin(), numbers.end());
            }
        } else {
            for (const auto& row : values->values) {
                const auto numbers = this->numbers(row, "values of " + owner);
                result.values.insert(result.values.end(), numbers.begin(), numbers.end());
            }
            const std::size_t expected = result.axes.empty() ? 1 : result.axes.front().values.size();
            if (result.values.size() != expected)
                fail(values->line, "values of " + owner + " has " + std::to_string(result.values.size())
                                       + " values, but " + (result.axes.empty() ? std::string("a scalar table takes")
                                                                                 : std::string("index_1 has"))
                                       + " " + std::to_string(expected));
        }
        return result;
    }

    static std::map<std::string, std::string> simple_attributes(const Group& group)
    {
        std::map<std::string, std::string> found;
        for (const auto& attribute : group.attributes)
            if (!attribute.complex)
                found.emplace(attribute.name, attribute.text());
        return found;
    }

    Timing timing(const Group& group, const std::map<std::string, TableTemplate>& templates) const
    {
        Timing result;
        result.line = group.line;
        result.related_pin = text(group, "related_pin");
        result.timing_type = text(group, "timing_type");
        result.timing_sense = text(group, "timing_sense");
        result.when = text(group, "when");
        result.attributes = simple_attributes(group);
        for (const auto& inner : group.groups) {
            if (inner.attribute("values") == nullptr && table_types.count(inner.type) == 0)
                continue;
            if (result.tables.count(inner.type) != 0)
                fail(inner.line, inner.type + " is given twice in the timing group of line "
                                     + std::to_string(group.line));
            result.tables.emplace(inner.type, table(inner, templates));
        }
        return result;
    }

    std::vector<Pin> pins(const Group& group, const std::map<std::string, TableTemplate>& templates) const
    {
        if (group.arguments.empty())
            fail(group.line, "pin group without a name");
        Pin pin;
        pin.line = group.line;
        pin.direction = text(group, "direction");
        pin.capacitance = optional_number(group, "capacitance");
        pin.function = text(group, "function");
        pin.attributes = simple_attributes(group);
        for (const auto* timing : group.groups_of("timing"))
            pin.timings.push_back(this->timing(*timing, templates));

        // pin (A, B) declares two pins alike
        std::vector<Pin> named;
        for (const auto& argument : group.arguments) {
            named.push_back(pin);
            named.back().name = argument.text;
        }
        return named;
    }

    StateGroup state_group(const Group& group) const
    {
        StateGroup result;
        result.type = group.type;
        result.line = group.line;
        for (const auto& argument : group.arguments)
            result.variables.push_back(argument.text);
        if (result.variables.empty())
            fail(group.line, group.type + " group names no state variable");
        for (const auto& attribute : group.attributes) {
            if (attribute.complex)
                continue;
            if (!result.attributes.emplace(attribute.name, attribute.text()).second)
                fail(attribute.line, attribute.name + " is given twice in " + group.type + " (" + group.name() + ")");
        }
        return result;
    }

    Cell cell(const Group& group, const std::map<std::string, TableTemplate>& templates) const
    {
        Cell result;
        result.name = group.name();
        result.line = group.line;
        if (result.name.empty())
            fail(group.line, "cell group without a name");
        result.attributes = simple_attributes(group);
        std::map<std::string, int> seen;
        for (const auto& inner : group.groups) {
            if (inner.type == "pin") {
                for (auto& pin : pins(inner, templates)) {
                    const auto [earlier, added] = seen.emplace(pin.name, pin.line);
                    if (!added)
                        fail(pin.line, "pin " + pin.name + " of cell " + result.name + " is declared twice, first at line "
                                           + std::to_string(earlier->second));
                    result.pins.push_back(std::move(pin));
                }
            } else if (inner.type == "ff" || inner.type == "latch") {
                result.state_groups.push_back(state_group(inner));
            }
        }
        return result;
    }

private:
    const std::string& source_;
};

}

const Table* Timing::table(std::string_view type) const
{
    const auto found = tables.find(std::string(type));
    return found == tables.end() ? nullptr : &found->second;
}

const Pin* Cell::pin(std::string_view name) const
{
    for (const auto& pin : pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

const Cell* Library::cell(std::string_view name) const
{
    for (const auto& cell : cells)
        if (cell.name == name)
            return &cell;
    return nullptr;
}

Thresholds Library::thresholds() const
{
    const auto need = [&](const std::optional<double>& value, const char* name) {
        if (!value)
            throw Error(source.string() + ": library " + this->name + " has no " + name);
        return *value;
    };
    Thresholds result;
    result.input_rise = need(input_threshold_pct_rise, "input_threshold_pct_rise");
    result.input_fall = need(input_threshold_pct_fall, "input_threshold_pct_fall");
    result.output_rise = need(output_threshold_pct_rise, "output_threshold_pct_rise");
    result.output_fall = need(output_threshold_pct_fall, "output_threshold_pct_fall");
    result.slew_lower_rise = need(slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise");
    result.slew_lower_fall = need(slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall");
    result.slew_upper_rise = need(slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise");
    result.slew_upper_fall = need(slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall");
    result.slew_derate = need(slew_derate_from_library, "slew_derate_from_library");
    return result;
}

Library read_liberty(std::string_view text, const std::string& source)
{
    const Group root = parse_liberty(text, source);
    const Reader reader(source);

    Library library;
    library.source = source;
    library.name = root.name();
    library.units = reader.units(root);
    library.input_threshold_pct_rise = reader.optional_number(root, "input_threshold_pct_rise");
    library.input_threshold_pct_fall = reader.optional_number(root, "input_threshold_pct_fall");
    library.output_threshold_pct_rise = reader.optional_number(root, "output_threshold_pct_rise");
    library.output_threshold_pct_fall = reader.optional_number(root, "output_threshold_pct_fall");
    library.slew_lower_threshold_pct_rise = reader.optional_number(root, "slew_lower_threshold_pct_rise");
    library.slew_lower_threshold_pct_fall = reader.optional_number(root, "slew_lower_threshold_pct_fall");
    library.slew_upper_threshold_pct_rise = reader.optional_number(root, "slew_upper_threshold_pct_rise");
    library.slew_upper_threshold_pct_fall = reader.optional_number(root, "slew_upper_threshold_pct_fall");
    library.slew_derate_from_library = reader.optional_number(root, "slew_derate_from_library");
    library.nom_process = reader.optional_number(root, "nom_process");
    library.nom_voltage = reader.optional_number(root, "nom_voltage");
    library.nom_temperature = reader.optional_number(root, "nom_temperature");

    for (const auto* group : root.groups_of("lu_table_template")) {
        auto made = reader.table_template(*group);
        const auto [earlier, added] = library.templates.emplace(made.name, made);
        if (!added)
            reader.fail(group->line, "lu_table_template " + made.name + " is defined twice, first at line "
                                         + std::to_string(earlier->second.line));
    }

    std::map<std::string, int> seen;
    for (const auto* group : root.groups_of("cell")) {
        auto cell = reader.cell(*group, library.templates);
        const auto [earlier, added] = seen.emplace(cell.name, cell.line);
        if (!added)
            reader.fail(cell.line, "cell " + cell.name + " is defined twice, first at line "
                                       + std::to_string(earlier->second));
        library.cells.push_back(std::move(cell));
    }
    return library;
}

Library read_liberty_file(const std::filesystem::path& file)
{
    auto library = read_liberty(read_text(file), file.string());
    library.source = file;
    return library;
}

}
