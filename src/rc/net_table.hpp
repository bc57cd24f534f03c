#pragma once

#include <cstddef>
#include <filesystem>
#include <initializer_list>
#include <map>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

#include "geometry/toml_list.hpp"
#include "rc/net.hpp"

namespace bnc::rc {

// a TOML list whose tables hold the keys of a net (name, driver, layer, width_um, length_um,
// spacing_um where neighbours stand, receiver) and possibly keys of their own; every message names the
// file, the line and the entry by its name ("net 'q1'", "point 'p1'")
class NetReader : public geometry::TomlReader<Error> {
public:
    // `entry` names one table in messages ("net", "point")
    NetReader(const std::filesystem::path& file, std::string entry);

    // enters the table for messages and reads its net; `more` are the table's own keys, all required,
    // which the caller reads. A name given twice in one reader throws
    Net net(const toml::table& table, std::size_t index, std::initializer_list<std::string_view> more = {});

    // a string that is not empty
    std::string text(const toml::table& table, std::string_view key) const;

    // a finite positive number
    double size(const toml::table& table, std::string_view key) const;

    // CELL/PIN with one slash and a name on each side
    std::pair<std::string, std::string> pin(const toml::table& table, std::string_view key) const;

private:
    void check_keys(const toml::table& table, std::initializer_list<std::string_view> more) const;

    std::string entry_;
    std::map<std::string, int> first_line_;
};

}
