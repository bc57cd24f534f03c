#pragma once

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace bnc::geometry {

// one line of a CSV file split at its commas; a trailing comma gives an empty last field
inline std::vector<std::string> csv_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream split(line);
    std::string field;
    while (std::getline(split, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.emplace_back();
    return fields;
}

// calls `row` with the fields of every line after the header, and "file:line" for its errors. Empty
// lines and lines starting with # are skipped, and a trailing carriage return is dropped. A file that
// cannot be read, a first line other than `header`, no header and no row throw Failure, whose text
// begins with `prefix` and names the file as `what`.
template <typename Failure>
void read_csv_rows(const std::filesystem::path& file, const std::string& header, const std::string& prefix,
                   const std::string& what,
                   const std::function<void(const std::vector<std::string>& fields, const std::string& where)>& row)
{
    std::ifstream in(file);
    if (!in)
        throw Failure(prefix + "cannot read " + what + " " + file.string());

    std::string line;
    int line_number = 0;
    bool header_seen = false;
    int rows = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = file.string() + ":" + std::to_string(line_number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        if (!header_seen) {
            if (line != header)
                throw Failure(where + ": expected the header '" + header + "'");
            header_seen = true;
            continue;
        }
        row(csv_fields(line), where);
        ++rows;
    }
    if (!header_seen)
        throw Failure(prefix + what + " " + file.string() + " has no header");
    if (rows == 0)
        throw Failure(prefix + what + " " + file.string() + " has no row");
}

}
