#include "spice/deck.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

namespace bnc::spice {

namespace {

bool starts_name(char character)
{
    return (character >= 'a' && character <= 'z') || (character >= 'A' && character <= 'Z') || character == '_';
}

bool continues_name(char character) { return starts_name(character) || (character >= '0' && character <= '9'); }

int line_of(const std::string& text, std::size_t position)
{
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + position, '\n'));
}

[[noreturn]] void fail(const std::string& source, const std::string& text, std::size_t position, const std::string& message)
{
    throw Error(source + ":" + std::to_string(line_of(text, position)) + ": " + message);
}

}

std::string render(const std::string& text, const Values& values, const std::string& source)
{
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;

    while (position < text.size()) {
        const char character = text[position];

        // escaped braces
        if ((character == '{' || character == '}') && position + 1 < text.size() && text[position + 1] == character) {
            result += character;
            position += 2;
            continue;
        }
        if (character == '}')
            fail(source, text, position, "a '}' without its '{' (write }} for a literal brace)");
        if (character != '{') {
            result += character;
            ++position;
            continue;
        }

        // placeholder
        const auto close = text.find('}', position + 1);
        if (close == std::string::npos)
            fail(source, text, position, "a '{' without its '}' (write {{ for a literal brace)");
        const std::string name = text.substr(position + 1, close - position - 1);
        if (name.empty() || !starts_name(name.front()) || !std::all_of(name.begin(), name.end(), continues_name))
            fail(source, text, position, "'{" + name + "}' is not a placeholder (write {{...}} for a SPICE expression)");
        const auto value = values.find(name);
        if (value == values.end())
            fail(source, text, position, "no value is given for the placeholder {" + name + "}");
        result += value->second;
        used.insert(name);
        position = close + 1;
    }

    for (const auto& [name, value] : values)
        if (used.count(name) == 0)
            throw Error(source + ": the value of '" + name + "' has no placeholder {" + name + "} in the template");
    return result;
}

Deck load_deck(const std::filesystem::path& file, const Values& values)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(file, status))
        throw Error("deck template not found: " + file.string());
    std::ifstream input(file, std::ios::binary);
    std::ostringstream text;
    text << input.rdbuf();
    if (!input)
        throw Error("deck template cannot be read: " + file.string());

    Deck deck;
    deck.name = file.stem().string();
    std::istringstream rendered(render(text.str(), values, file.string()));
    std::string line;
    while (std::getline(rendered, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        deck.lines.push_back(line);
    }
    return deck;
}

}
