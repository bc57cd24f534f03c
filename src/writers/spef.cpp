#include "writers/spef.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "writers/subckt.hpp"

namespace bnc::writers {

namespace {

constexpr double femtofarad = 1e-15;

bool plain_name(const std::string& name)
{
    if (name.empty())
        return false;
    const auto first = static_cast<unsigned char>(name.front());
    if (std::isalpha(first) == 0 && name.front() != '_')
        return false;
    for (const char character : name)
        if (std::isalnum(static_cast<unsigned char>(character)) == 0 && character != '_')
            return false;
    return true;
}

void check_name(const std::string& name, const std::string& what, const std::string& net)
{
    if (!plain_name(name))
        throw rc::Error("SPEF net " + net + ": the " + what + " '" + name
                        + "' must be a letter or underscore followed by letters, digits and underscores");
}

void check_value(double value, const std::string& what, const std::string& net)
{
    if (!std::isfinite(value) || value < 0)
        throw rc::Error("SPEF net " + net + ": the " + what + " must be finite and not negative, not "
                        + spice_number(value));
}

bool has_end(const SpefEnd& end)
{
    return !end.instance.empty() || !end.port.empty() || !end.pin.empty() || !end.cell.empty();
}

void check_end(const SpefEnd& end, const std::string& which, const std::string& net)
{
    if (!end.port.empty()) {
        if (!end.instance.empty() || !end.pin.empty() || !end.cell.empty())
            throw rc::Error("SPEF net " + net + ": the " + which + " is a port and an instance pin at once");
        check_name(end.port, which + " port", net);
        return;
    }
    if (end.instance.empty() || end.pin.empty() || end.cell.empty())
        throw rc::Error("SPEF net " + net + ": the " + which + " needs an instance, a pin and a cell, or a port");
    check_name(end.instance, which + " instance", net);
    check_name(end.pin, which + " pin", net);
    check_name(end.cell, which + " cell", net);
}

std::string femto(double farad)
{
    return spice_number(farad / femtofarad);
}

}

std::string spef(const std::string& design, const std::vector<SpefNet>& nets)
{
    if (!plain_name(design))
        throw rc::Error("SPEF design '" + design + "': the name must be a letter or underscore followed by letters, "
                        "digits and underscores");
    if (nets.empty())
        throw rc::Error("SPEF design " + design + ": no net to write");

    // net and end checks
    std::map<std::string, std::size_t> net_index;
    std::map<std::string, std::string> instance_cell;
    std::vector<std::string> instances;
    std::map<std::string, std::string> port_direction;
    std::vector<std::string> ports;
    for (std::size_t index = 0; index < nets.size(); ++index) {
        const SpefNet& net = nets[index];
        check_name(net.name, "name", net.name);
        if (!net_index.emplace(net.name, index).second)
            throw rc::Error("SPEF net " + net.name + ": the name is given twice in design " + design);
        if (net.ladder.sections < 1)
            throw rc::Error("SPEF net " + net.name + ": a ladder needs at least one section, not "
                            + std::to_string(net.ladder.sections));
        check_value(net.ladder.r_ohm, "resistance", net.name);
        check_value(net.ladder.c_f, "capacitance", net.name);
        if (!has_end(net.driver))
            throw rc::Error("SPEF net " + net.name + ": the net has no driver");
        check_end(net.driver, "driver", net.name);
        if (has_end(net.receiver))
            check_end(net.receiver, "receiver", net.name);

        for (const auto& [end, direction] : {std::pair<const SpefEnd*, const char*>{&net.driver, "I"},
                                             {&net.receiver, "O"}}) {
            if (!end->port.empty()) {
                if (!port_direction.emplace(end->port, direction).second)
                    throw rc::Error("SPEF net " + net.name + ": the port " + end->port + " is reached twice");
                ports.push_back(end->port);
            } else if (!end->instance.empty()) {
                const auto known = instance_cell.find(end->instance);
                if (known == instance_cell.end()) {
                    instance_cell.emplace(end->instance, end->cell);
                    instances.push_back(end->instance);
                } else if (known->second != end->cell) {
                    throw rc::Error("SPEF net " + net.name + ": the instance " + end->instance + " is of cell "
                                    + known->second + " and of " + end->cell);
                }
            }
        }
    }

    // coupling checks; each pair is given on one of its nets
    std::vector<std::vector<std::pair<std::size_t, double>>> coupled(nets.size());
    std::set<std::pair<std::size_t, std::size_t>> pairs;
    for (std::size_t index = 0; index < nets.size(); ++index) {
        const SpefNet& net = nets[index];
        for (const SpefCoupling& coupling : net.coupling) {
            const auto other = net_index.find(coupling.net);
            if (other == net_index.end())
                throw rc::Error("SPEF net " + net.name + ": the coupled net " + coupling.net + " is not in design "
                                + design);
            if (other->second == index)
                throw rc::Error("SPEF net " + net.name + ": a net cannot couple to itself");
            if (nets[other->second].ladder.sections != net.ladder.sections)
                throw rc::Error("SPEF net " + net.name + ": the coupled net " + coupling.net + " has "
                                + std::to_string(nets[other->second].ladder.sections) + " sections, not "
                                + std::to_string(net.ladder.sections));
            check_value(coupling.total_f, "coupling to " + coupling.net, net.name);
            const auto pair = std::minmax(index, other->second);
            if (!pairs.insert(pair).second)
                throw rc::Error("SPEF net " + net.name + ": the coupling to " + coupling.net + " is given twice");
            coupled[index].emplace_back(other->second, coupling.total_f);
            coupled[other->second].emplace_back(index, coupling.total_f);
        }
    }

    // header
    std::ostringstream text;
    text << "*SPEF \"IEEE 1481-1998\"\n";
    text << "*DESIGN \"" << design << "\"\n";
    text << "*DATE \"" << spef_date << "\"\n";
    text << "*VENDOR \"BlockNetCap\"\n";
    text << "*PROGRAM \"blocknetcap\"\n";
    text << "*VERSION \"" << program_version << "\"\n";
    // the receiver pin capacitance stays in the Liberty, and every name is local to the design
    text << "*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n";
    text << "*DIVIDER /\n";
    text << "*DELIMITER :\n";
    text << "*BUS_DELIMITER [ ]\n";
    text << "*T_UNIT 1 NS\n";
    text << "*C_UNIT 1 FF\n";
    text << "*R_UNIT 1 OHM\n";
    text << "*L_UNIT 1 HENRY\n";

    // nets first, then instances in the order they are reached
    text << "\n*NAME_MAP\n\n";
    std::map<std::string, std::string> instance_key;
    for (std::size_t index = 0; index < nets.size(); ++index)
        text << "*" << index + 1 << " " << nets[index].name << "\n";
    for (std::size_t index = 0; index < instances.size(); ++index) {
        const std::string key = "*" + std::to_string(nets.size() + index + 1);
        instance_key.emplace(instances[index], key);
        text << key << " " << instances[index] << "\n";
    }

    if (!ports.empty()) {
        text << "\n*PORTS\n\n";
        for (const auto& port : ports)
            text << port << " " << port_direction.at(port) << "\n";
    }

    const auto node = [&](std::size_t net_number, int k) {
        const SpefNet& net = nets[net_number];
        const int sections = net.ladder.sections;
        const SpefEnd* end = k == 0 ? &net.driver : k == sections && has_end(net.receiver) ? &net.receiver : nullptr;
        if (end == nullptr)
            return "*" + std::to_string(net_number + 1) + ":" + std::to_string(k);
        if (!end->port.empty())
            return end->port;
        return instance_key.at(end->instance) + ":" + end->pin;
    };

    for (std::size_t index = 0; index < nets.size(); ++index) {
        const SpefNet& net = nets[index];
        const int sections = net.ladder.sections;
        double total_f = net.ladder.c_f;
        for (const auto& [other, coupling_f] : coupled[index])
            total_f += coupling_f;
        text << "\n*D_NET *" << index + 1 << " " << femto(total_f) << "\n";

        text << "\n*CONN\n";
        if (!net.driver.port.empty())
            text << "*P " << net.driver.port << " I\n";
        else
            text << "*I " << node(index, 0) << " O *D " << net.driver.cell << "\n";
        if (!net.receiver.port.empty())
            text << "*P " << net.receiver.port << " O\n";
        else if (!net.receiver.instance.empty())
            text << "*I " << node(index, sections) << " I *D " << net.receiver.cell << "\n";

        // the two half capacitances that meet at an inner node are one entry
        text << "\n*CAP\n";
        int entry = 0;
        const double end_f = net.ladder.c_f / (2.0 * sections);
        const double inner_f = net.ladder.c_f / sections;
        for (int k = 0; k <= sections; ++k)
            text << ++entry << " " << node(index, k) << " " << femto(k == 0 || k == sections ? end_f : inner_f) << "\n";
        for (const auto& [other, coupling_f] : coupled[index])
            for (int k = 0; k <= sections; ++k)
                text << ++entry << " " << node(index, k) << " " << node(other, k) << " "
                     << femto(k == 0 || k == sections ? coupling_f / (2.0 * sections) : coupling_f / sections) << "\n";

        text << "\n*RES\n";
        const double section_ohm = net.ladder.r_ohm / sections;
        for (int k = 1; k <= sections; ++k)
            text << k << " " << node(index, k - 1) << " " << node(index, k) << " " << spice_number(section_ohm) << "\n";
        text << "*END\n";
    }
    return text.str();
}

namespace {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

double unit_factor(const std::vector<std::string>& words, const std::map<std::string, double>& units,
                   const std::string& where)
{
    if (words.size() != 3)
        throw rc::Error(where + ": a unit line needs a value and a unit");
    const auto unit = units.find(words[2]);
    char* end = nullptr;
    const double value = std::strtod(words[1].c_str(), &end);
    if (unit == units.end() || end == words[1].c_str() || *end != '\0' || !std::isfinite(value) || value <= 0)
        throw rc::Error(where + ": unknown unit " + words[1] + " " + words[2]);
    return value * unit->second;
}

}

SpefFile read_spef_text(const std::string& text, const std::string& source)
{
    SpefFile file;
    std::map<std::string, std::string> names;
    double farad_per_unit = 0;
    double ohm_per_unit = 0;
    enum class Part { header, name_map, ports, connections, capacitances, resistances, between };
    Part part = Part::header;
    SpefNetTotals* net = nullptr;
    std::set<std::string> nodes;

    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        const auto words = words_of(line);
        if (words.empty())
            continue;

        const auto value_of = [&](const std::string& word) {
            char* end = nullptr;
            const double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                throw rc::Error(where + ": '" + word + "' is not a finite number");
            return value;
        };
        // *12:Q or *12 through the name map
        const auto resolved = [&](const std::string& word) {
            if (word.empty() || word.front() != '*')
                return word;
            const auto colon = word.find(':');
            const std::string key = word.substr(0, colon);
            const auto found = names.find(key);
            if (found == names.end())
                throw rc::Error(where + ": " + key + " is not in the name map");
            return colon == std::string::npos ? found->second : found->second + word.substr(colon);
        };
        const auto need_net = [&]() {
            if (net == nullptr)
                throw rc::Error(where + ": an entry outside a *D_NET");
        };

        const std::string& key = words.front();
        if (key == "*NAME_MAP") {
            part = Part::name_map;
        } else if (key == "*PORTS") {
            part = Part::ports;
        } else if (key == "*D_NET") {
            if (net != nullptr)
                throw rc::Error(where + ": *D_NET before the *END of " + net->name);
            if (words.size() != 3)
                throw rc::Error(where + ": *D_NET needs a net and a total");
            if (farad_per_unit == 0 || ohm_per_unit == 0)
                throw rc::Error(where + ": *D_NET before *C_UNIT and *R_UNIT");
            file.nets.emplace_back();
            net = &file.nets.back();
            net->name = resolved(words[1]);
            net->total_f = value_of(words[2]) * farad_per_unit;
            nodes.clear();
            part = Part::between;
        } else if (key == "*CONN") {
            need_net();
            part = Part::connections;
        } else if (key == "*CAP") {
            need_net();
            part = Part::capacitances;
        } else if (key == "*RES") {
            need_net();
            part = Part::resistances;
        } else if (key == "*END") {
            need_net();
            if (words.size() != 1)
                throw rc::Error(where + ": *END takes nothing");
            net->nodes = static_cast<int>(nodes.size());
            net = nullptr;
            part = Part::between;
        } else if (part == Part::header) {
            if (key.front() != '*')
                throw rc::Error(where + ": '" + line + "' is not a header line");
            if (key == "*C_UNIT")
                farad_per_unit = unit_factor(words, {{"FF", 1e-15}, {"PF", 1e-12}}, where);
            else if (key == "*R_UNIT")
                ohm_per_unit = unit_factor(words, {{"OHM", 1.0}, {"KOHM", 1e3}}, where);
            file.header.push_back(line);
        } else if (part == Part::name_map) {
            if (words.size() != 2 || key.size() < 2 || key.front() != '*'
                || key.find_first_not_of("0123456789", 1) != std::string::npos)
                throw rc::Error(where + ": a name map entry is *INDEX NAME");
            if (!names.emplace(key, words[1]).second)
                throw rc::Error(where + ": " + key + " is mapped twice");
        } else if (part == Part::ports) {
            if (words.size() != 2 || (words[1] != "I" && words[1] != "O" && words[1] != "B"))
                throw rc::Error(where + ": a port entry is NAME I, O or B");
            file.ports.push_back(resolved(words[0]) + " " + words[1]);
        } else if (part == Part::connections) {
            need_net();
            const bool instance = key == "*I" && words.size() == 5 && words[3] == "*D";
            const bool port = key == "*P" && words.size() == 3;
            if ((!instance && !port) || (words[2] != "I" && words[2] != "O" && words[2] != "B"))
                throw rc::Error(where + ": a connection is *I PIN DIR *D CELL or *P PORT DIR");
            std::string connection = key + " " + resolved(words[1]) + " " + words[2];
            if (instance)
                connection += " *D " + words[4];
            net->connections.push_back(connection);
        } else if (part == Part::capacitances) {
            need_net();
            if (words.size() == 3) {
                net->ground_f += value_of(words[2]) * farad_per_unit;
                ++net->ground_entries;
                nodes.insert(resolved(words[1]));
            } else if (words.size() == 4) {
                net->coupling_f += value_of(words[3]) * farad_per_unit;
                ++net->coupling_entries;
                resolved(words[1]);
                resolved(words[2]);
            } else {
                throw rc::Error(where + ": a capacitance is ID NODE VALUE or ID NODE NODE VALUE");
            }
        } else if (part == Part::resistances) {
            need_net();
            if (words.size() != 4)
                throw rc::Error(where + ": a resistance is ID NODE NODE VALUE");
            net->resistance_ohm += value_of(words[3]) * ohm_per_unit;
            ++net->resistors;
            nodes.insert(resolved(words[1]));
            nodes.insert(resolved(words[2]));
        } else {
            throw rc::Error(where + ": '" + line + "' is not understood here");
        }
    }
    if (net != nullptr)
        throw rc::Error(source + ": *D_NET " + net->name + " has no *END");
    if (file.nets.empty())
        throw rc::Error(source + ": no *D_NET");
    return file;
}

SpefFile read_spef(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw rc::Error("cannot read " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    return read_spef_text(text.str(), file.string());
}

}
