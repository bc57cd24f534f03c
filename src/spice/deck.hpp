#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bnc::spice {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a netlist in the form ngSpice_Circ takes, title line first and .end last;
// the name goes into every message and names the deck's copy in the run folder
struct Deck {
    std::string name;
    std::vector<std::string> lines;
};

using Values = std::map<std::string, std::string>;

// replaces every {name} by its value, and {{ and }} by single braces, so a SPICE
// expression is written {{expr}} in a template. a placeholder without a value, a value
// without a placeholder and an unmatched or garbled brace throw Error naming source and line
std::string render(const std::string& text, const Values& values, const std::string& source);

// the template file rendered and split into lines, named by the file's stem;
// a missing or unreadable file throws Error
Deck load_deck(const std::filesystem::path& file, const Values& values = {});

}
