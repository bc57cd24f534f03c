#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <system_error>

namespace bnc::kit {

namespace {

std::string lower(std::string_view text)
{
    std::string result(text);
    for (auto& character : result)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return result;
}


// ngspice ends a line at ';' and at a '$' that follows a blank
std::string_view strip_comment(std::string_view line)
{
    for (std::size_t i = 0; i < line.size(); ++i) {
        if (line[i] == ';')
            return line.substr(0, i);
        if (line[i] == '$' && i > 0 && (line[i - 1] == ' ' || line[i - 1] == '\t'))
            return line.substr(0, i);
    }
    return line;
}

struct LogicalLine {
    std::string text;
    int line = 0;
};

}

std::vector<std::string> split_words(std::string_view text)
{
    std::vector<std::string> found;
    std::size_t position = 0;
    while (true) {
        const auto first = text.find_first_not_of(" \t\r\f\v", position);
        if (first == std::string_view::npos)
            return found;
        auto last = text.find_first_of(" \t\r\f\v", first);
        if (last == std::string_view::npos)
            last = text.size();
        found.emplace_back(text.substr(first, last - first));
        position = last;
    }
}

std::filesystem::path stdcell_file(const std::string& kit, const std::filesystem::path& relative,
                                   const std::string& what)
{
    check_kit(kit);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set, so the " + what + " of " + kit + " cannot be found");

    const auto path = std::filesystem::path(root) / kit / "libs.ref" / "sg13g2_stdcell" / relative;
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error(what + " of " + kit + " not found: " + path.string());
    return path;
}

const Subcircuit* Netlist::find(std::string_view name) const
{
    const auto wanted = lower(name);
    for (const auto& subcircuit : subcircuits)
        if (lower(subcircuit.name) == wanted)
            return &subcircuit;
    return nullptr;
}

Netlist read_subcircuits(const std::filesystem::path& file)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(file, status))
        throw Error("SPICE netlist not found: " + file.string());
    std::ifstream in(file);
    if (!in)
        throw Error("cannot read SPICE netlist " + file.string());

    const auto fail = [&](int line, const std::string& message) {
        throw Error(file.string() + ":" + std::to_string(line) + ": " + message);
    };

    // comment lines may stand between a line and its continuations
    std::vector<LogicalLine> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        const auto text = strip_comment(raw);
        const auto first = text.find_first_not_of(" \t\r\f\v");
        if (first == std::string_view::npos || text[first] == '*')
            continue;
        if (text[first] == '+') {
            if (lines.empty())
                fail(number, "continuation line with no line before it");
            lines.back().text += " ";
            lines.back().text += text.substr(first + 1);
            continue;
        }
        lines.push_back(LogicalLine{std::string(text.substr(first)), number});
    }
    if (in.bad())
        throw Error("cannot read SPICE netlist " + file.string());

    Netlist netlist;
    netlist.source = file;
    std::map<std::string, int> seen;
    for (const auto& line : lines) {
        const auto tokens = split_words(line.text);
        if (tokens.empty() || lower(tokens.front()) != ".subckt")
            continue;
        if (tokens.size() < 2)
            fail(line.line, ".subckt without a name");

        Subcircuit subcircuit;
        subcircuit.name = tokens[1];
        subcircuit.line = line.line;
        for (std::size_t i = 2; i < tokens.size(); ++i) {
            if (tokens[i].find('=') != std::string::npos || lower(tokens[i]) == "params:")
                break;
            subcircuit.ports.push_back(tokens[i]);
        }

        std::set<std::string> distinct;
        for (const auto& port : subcircuit.ports)
            if (!distinct.insert(lower(port)).second)
                fail(line.line, "subcircuit " + subcircuit.name + " lists port " + port + " twice");
        const auto [earlier, added] = seen.emplace(lower(subcircuit.name), line.line);
        if (!added)
            fail(line.line, "subcircuit " + subcircuit.name + " is defined twice, first at line "
                                + std::to_string(earlier->second));
        netlist.subcircuits.push_back(std::move(subcircuit));
    }
    if (netlist.subcircuits.empty())
        throw Error(file.string() + ": no .subckt line");
    return netlist;
}

std::string subcircuit_text(const std::filesystem::path& file, std::string_view cell)
{
    const Netlist netlist = read_subcircuits(file);
    const Subcircuit* subcircuit = netlist.find(cell);
    if (subcircuit == nullptr)
        throw Error("the cell " + std::string(cell) + " has no .subckt in " + file.string());

    std::ifstream in(file);
    std::string raw;
    std::string text;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (number < subcircuit->line)
            continue;
        const auto tokens = split_words(strip_comment(raw));
        const std::string first = tokens.empty() ? "" : lower(tokens.front());
        if (number > subcircuit->line && first == ".subckt")
            throw Error(file.string() + ":" + std::to_string(number) + ": the subcircuit " + subcircuit->name
                        + " from line " + std::to_string(subcircuit->line) + " has no .ends before the next .subckt");
        text += raw + "\n";
        if (first == ".ends")
            return text;
    }
    throw Error(file.string() + ": the subcircuit " + subcircuit->name + " from line "
                + std::to_string(subcircuit->line) + " has no .ends");
}

PortComparison compare_ports(const Subcircuit& subcircuit, const std::vector<std::string>& expected)
{
    std::set<std::string> ports;
    for (const auto& port : subcircuit.ports)
        ports.insert(lower(port));
    std::set<std::string> wanted;
    for (const auto& name : expected)
        wanted.insert(lower(name));

    PortComparison comparison;
    for (const auto& name : expected)
        if (ports.count(lower(name)) == 0)
            comparison.missing.push_back(name);
    for (const auto& port : subcircuit.ports)
        if (wanted.count(lower(port)) == 0)
            comparison.extra.push_back(port);
    return comparison;
}

std::filesystem::path stdcell_liberty_path(const std::string& kit, const std::string& corner)
{
    check_kit(kit);
    if (std::find(stdcell_corners.begin(), stdcell_corners.end(), corner) == stdcell_corners.end()) {
        std::string known;
        for (const auto& name : stdcell_corners)
            known += (known.empty() ? "" : ", ") + std::string(name);
        throw Error("unknown corner '" + corner + "': " + kit + " ships the standard-cell Liberty of " + known);
    }
    return stdcell_file(kit, std::filesystem::path("lib") / ("sg13g2_stdcell_" + corner + ".lib"),
                        "standard-cell Liberty");
}

std::filesystem::path stdcell_netlist_path(const std::string& kit)
{
    return stdcell_file(kit, std::filesystem::path("spice") / "sg13g2_stdcell.spice", "standard-cell SPICE netlist");
}

std::vector<std::string> subcircuit_ports(const std::filesystem::path& file, std::string_view cell)
{
    const Netlist netlist = read_subcircuits(file);
    const Subcircuit* subcircuit = netlist.find(cell);
    if (subcircuit == nullptr)
        throw Error("the cell " + std::string(cell) + " has no .subckt in " + file.string());
    return subcircuit->ports;
}

}
