#pragma once

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <sstream>
#include <string>
#include <string_view>

#include <toml++/toml.hpp>

// the readers rely on parse_error being thrown, not returned
static_assert(TOML_EXCEPTIONS, "toml++ must be built with exceptions");

namespace bnc::geometry {

inline std::string toml_type_name(toml::node_type type)
{
    switch (type) {
    case toml::node_type::table: return "a table";
    case toml::node_type::array: return "an array";
    case toml::node_type::string: return "a string";
    case toml::node_type::integer: return "an integer";
    case toml::node_type::floating_point: return "a floating-point number";
    case toml::node_type::boolean: return "a boolean";
    case toml::node_type::date: return "a date";
    case toml::node_type::time: return "a time";
    case toml::node_type::date_time: return "a date-time";
    default: return "nothing";
    }
}

// messages of a TOML list file with its file and line, and the entry being read once it is entered;
// every failure throws Failure. `owner` begins each message about a key ("the section " or "")
template <typename Failure>
class TomlReader {
public:
    explicit TomlReader(const std::filesystem::path& file) : file_(file.string()) {}

    [[noreturn]] void fail(const toml::node& node, const std::string& what) const
    {
        throw Failure(file_ + ":" + std::to_string(node.source().begin.line) + ": " + where_ + what);
    }

    [[noreturn]] void fail(const std::string& what) const { throw Failure(file_ + ": " + where_ + what); }

    void enter(const std::string& where) { where_ = where + ": "; }

    void check_keys(const toml::table& table, std::initializer_list<std::string_view> required,
                    std::initializer_list<std::string_view> optional, const std::string& owner) const
    {
        for (auto&& [key, node] : table)
            if (std::find(required.begin(), required.end(), key.str()) == required.end()
                && std::find(optional.begin(), optional.end(), key.str()) == optional.end())
                fail(node, owner + "unknown key '" + std::string(key.str()) + "'");
        for (std::string_view key : required)
            if (!table.contains(key))
                fail(table, owner + "no key '" + std::string(key) + "'");
    }

    std::string text(const toml::table& table, std::string_view key, const std::string& owner) const
    {
        const toml::node& node = *table.get(key);
        if (!node.is_string())
            fail(node, owner + "key '" + std::string(key) + "' must be a string, not " + toml_type_name(node.type()));
        return node.as_string()->get();
    }

    // an integer or floating-point number that is finite
    double number(const toml::table& table, std::string_view key, const std::string& owner) const
    {
        const toml::node& node = *table.get(key);
        double value = 0;
        if (node.is_floating_point())
            value = node.as_floating_point()->get();
        else if (node.is_integer())
            value = static_cast<double>(node.as_integer()->get());
        else
            fail(node, owner + "key '" + std::string(key) + "' must be a number, not " + toml_type_name(node.type()));
        if (!std::isfinite(value))
            fail(node, owner + "key '" + std::string(key) + "' is not finite");
        return value;
    }

    // the file's one top-level key `list`, a non-empty array of tables; `what` names the file in messages
    toml::table parse_list(const std::string& list, const std::string& what) const
    {
        std::ifstream stream(file_, std::ios::binary);
        if (!stream)
            fail("cannot open the " + what);
        std::ostringstream content;
        content << stream.rdbuf();
        if (stream.bad())
            fail("cannot read the " + what);

        toml::table root;
        try {
            root = toml::parse(content.str(), file_);
        } catch (const toml::parse_error& error) {
            throw Failure(file_ + ":" + std::to_string(error.source().begin.line) + ": not valid TOML ("
                          + std::string(error.description()) + ")");
        }

        for (auto&& [key, node] : root)
            if (key.str() != list)
                fail(node, "unknown top-level key '" + std::string(key.str()) + "'");
        const toml::node* list_node = root.get(list);
        if (!list_node)
            fail("the file has no [[" + list + "]] table");
        const toml::array* entries = list_node->as_array();
        if (!entries || entries->empty() || !entries->is_array_of_tables())
            fail(*list_node, "'" + list + "' must be a non-empty array of tables ([[" + list + "]])");
        return root;
    }

private:
    std::string file_;
    std::string where_;
};

}
