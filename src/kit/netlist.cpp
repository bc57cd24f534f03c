#include "kit/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "kit/itf.hpp"

namespace bnc::kit {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
    return text;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream split(line);
    std::vector<std::string> words;
    std::string word;
    while (split >> word)
        words.push_back(word);
    return words;
}

}

std::filesystem::path cell_netlist_path(const std::string& kit)
{
    check_kit(kit);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set, so the cell netlist of " + kit + " cannot be found");

    const auto path =
        std::filesystem::path(root) / kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice";
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error("cell netlist of " + kit + " not found: " + path.string());
    return path;
}

std::vector<std::string> subcircuit_ports(const std::filesystem::path& netlist, const std::string& cell)
{
    std::ifstream input(netlist);
    if (!input)
        throw Error("cannot read the cell netlist " + netlist.string());

    const std::string wanted = lower(cell);
    std::vector<std::string> ports;
    int found_at = 0;
    bool continuing = false;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();

        // continuation of the .subckt line being read
        if (continuing) {
            if (!line.empty() && line.front() == '+') {
                for (const auto& word : words_of(line.substr(1)))
                    ports.push_back(word);
                continue;
            }
            continuing = false;
        }

        const auto words = words_of(line);
        if (words.size() < 2 || lower(words[0]) != ".subckt" || lower(words[1]) != wanted)
            continue;
        if (found_at != 0)
            throw Error(netlist.string() + ":" + std::to_string(line_number) + ": the cell " + cell
                        + " is defined a second time (first at line " + std::to_string(found_at) + ")");
        found_at = line_number;
        ports.assign(words.begin() + 2, words.end());
        continuing = true;
    }

    if (found_at == 0)
        throw Error("the cell " + cell + " has no .subckt in " + netlist.string());
    const auto parameter = std::find_if(ports.begin(), ports.end(),
                                        [](const std::string& word) {
                                            return word.find('=') != std::string::npos || lower(word) == "params:";
                                        });
    ports.erase(parameter, ports.end());
    if (ports.empty())
        throw Error(netlist.string() + ":" + std::to_string(found_at) + ": the cell " + cell + " has no ports");
    return ports;
}

}
