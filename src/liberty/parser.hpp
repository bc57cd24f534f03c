#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace bnc::liberty {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one word or quoted string, with the line it starts on
struct Value {
    std::string text;
    bool quoted = false;
    int line = 0;
};

// `name : value ;` (simple) or `name (value, ...) ;` (complex)
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
    int line = 0;

    // the values joined by single blanks
    std::string text() const;
};

struct Group {
    std::string type;
    std::vector<Value> arguments;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    // the first argument, or empty
    std::string name() const;
    // the first attribute of that name, or null
    const Attribute* attribute(std::string_view name) const;
    // the groups of that type directly inside this one
    std::vector<const Group*> groups_of(std::string_view type) const;
};

// the library group of Liberty text, whose errors name SOURCE and the line
Group parse_liberty(std::string_view text, const std::string& source);

Group parse_liberty_file(const std::filesystem::path& file);

// the whole text of a Liberty file; a missing or unreadable file throws Error
std::string read_text(const std::filesystem::path& file);

}
