#include "kit/magic.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <system_error>

namespace bnc::kit {

namespace {

constexpr std::string_view blanks = " \t\r\f\v";

std::vector<std::string> words_of(std::string_view text)
{
    std::vector<std::string> words;
    std::size_t position = 0;
    while (true) {
        const auto first = text.find_first_not_of(blanks, position);
        if (first == std::string_view::npos)
            break;
        auto last = text.find_first_of(blanks, first);
        if (last == std::string_view::npos)
            last = text.size();
        words.emplace_back(text.substr(first, last - first));
        position = last;
    }
    return words;
}

[[noreturn]] void fail(const std::filesystem::path& file, int line, const std::string& message)
{
    throw Error(file.string() + ":" + std::to_string(line) + ": " + message);
}

template <typename Number>
bool parse(const std::string& text, Number& value)
{
    const char* begin = text.data();
    const char* end = begin + text.size();
    const auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end;
}

bool is_metal_plane(const std::string& plane)
{
    const std::string_view prefix = "metal";
    return plane.size() > prefix.size() && plane.compare(0, prefix.size(), prefix) == 0
           && std::all_of(plane.begin() + prefix.size(), plane.end(),
                          [](char character) { return character >= '0' && character <= '9'; });
}

}

const AreaCapacitance& MagicExtract::area_cap(const std::string& plane) const
{
    const AreaCapacitance* found = nullptr;
    for (const auto& entry : area_caps) {
        if (entry.plane != plane)
            continue;
        if (found != nullptr)
            throw Error(source.string() + ": plane " + plane + " has two nominal defaultareacap lines (lines "
                        + std::to_string(found->line) + " and " + std::to_string(entry.line) + ")");
        found = &entry;
    }
    if (found == nullptr)
        throw Error(source.string() + ": plane " + plane + " has no defaultareacap line in the nominal variant");
    return *found;
}

MagicExtract read_magic_extract(const std::filesystem::path& file)
{
    std::ifstream input(file);
    if (!input)
        throw Error("cannot open Magic tech file " + file.string());

    MagicExtract result;
    result.source = file;
    std::map<long, std::pair<std::string, int>> planes;   // by planeorder index
    std::string section;
    bool seen_extract = false;
    bool seen_style = false;
    bool seen_nominal = false;
    bool nominal = false;

    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        const int first_line = line;

        // a trailing backslash continues the line
        std::string joined = text;
        while (!joined.empty() && (joined.back() == '\\' || joined.back() == '\r')) {
            if (joined.back() == '\r') {
                joined.pop_back();
                continue;
            }
            joined.pop_back();
            if (!std::getline(input, text))
                fail(file, line, "the file ends after a continued line");
            ++line;
            joined += " " + text;
        }
        const auto words = words_of(std::string_view(joined).substr(0, joined.find('#')));
        if (words.empty())
            continue;

        // sections
        if (section.empty()) {
            section = words.front();
            seen_extract = seen_extract || section == "extract";
            continue;
        }
        if (words.size() == 1 && words.front() == "end") {
            section.clear();
            nominal = false;
            continue;
        }
        if (section != "extract")
            continue;

        const std::string& keyword = words.front();
        if (keyword == "style") {
            if (seen_style)
                fail(file, first_line, "a second extract style is given, and only one is read");
            seen_style = true;
        } else if (keyword == "variants") {
            nominal = words.size() == 2 && words[1] == "()";
            seen_nominal = seen_nominal || nominal;
        } else if (keyword == "planeorder") {
            long index = 0;
            if (words.size() != 3 || !parse(words[2], index))
                fail(file, first_line, "planeorder needs a plane name and an integer index");
            const auto [earlier, fresh] = planes.emplace(index, std::make_pair(words[1], first_line));
            if (!fresh)
                fail(file, first_line, "planeorder index " + words[2] + " is given to " + earlier->second.first
                                           + " at line " + std::to_string(earlier->second.second) + " already");
        } else if (keyword == "defaultareacap" && nominal) {
            AreaCapacitance entry;
            if (words.size() != 4)
                fail(file, first_line, "defaultareacap needs TYPES PLANE VALUE, got " + std::to_string(words.size() - 1)
                                           + " fields");
            entry.types = words[1];
            entry.plane = words[2];
            entry.line = first_line;
            if (!parse(words[3], entry.af_per_um2) || !std::isfinite(entry.af_per_um2))
                fail(file, first_line, "defaultareacap value '" + words[3] + "' is not a finite number");
            if (!(entry.af_per_um2 > 0))
                fail(file, first_line, "defaultareacap value " + words[3] + " is not positive");
            result.area_caps.push_back(entry);
        }
    }
    if (input.bad())
        throw Error("error while reading Magic tech file " + file.string());

    if (!seen_extract)
        throw Error(file.string() + ": no extract section");
    if (!section.empty())
        throw Error(file.string() + ": section " + section + " has no end line");
    if (!seen_nominal)
        throw Error(file.string() + ": no line 'variants ()', so the nominal variant is missing");

    for (const auto& [index, plane] : planes) {
        const auto& name = plane.first;
        for (const auto& earlier : result.metal_planes)
            if (earlier == name)
                fail(file, plane.second, "plane " + name + " is ordered twice");
        if (is_metal_plane(name))
            result.metal_planes.push_back(name);
    }
    if (result.metal_planes.empty())
        throw Error(file.string() + ": no planeorder line names a metal plane (metal1, metal2, ...)");
    for (const auto& plane : result.metal_planes)
        result.area_cap(plane);
    return result;
}

std::filesystem::path magic_extract_path(const std::string& kit)
{
    check_kit(kit);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set, so the Magic rules of " + kit + " cannot be found");

    const auto path = std::filesystem::path(root) / kit / "libs.tech" / "magic" / (kit + "-extract.tech");
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error("Magic extraction rules of " + kit + " not found: " + path.string());
    return path;
}

std::vector<MetalPlane> match_metal_planes(const Stack& stack, const MagicExtract& magic)
{
    const auto metals = stack.metals();
    if (metals.size() != magic.metal_planes.size()) {
        std::string itf_names;
        for (const auto* metal : metals)
            itf_names += (itf_names.empty() ? "" : ", ") + metal->name;
        std::string magic_names;
        for (const auto& plane : magic.metal_planes)
            magic_names += (magic_names.empty() ? "" : ", ") + plane;
        throw Error(std::to_string(metals.size()) + " routing metals in " + stack.source.string() + " (" + itf_names
                    + ") but " + std::to_string(magic.metal_planes.size()) + " metal planes in "
                    + magic.source.string() + " (" + magic_names + "), so they cannot be paired by order");
    }

    std::vector<MetalPlane> pairs;
    for (std::size_t i = 0; i < metals.size(); ++i)
        pairs.push_back(MetalPlane{metals[i], magic.metal_planes[i], magic.area_cap(magic.metal_planes[i])});
    return pairs;
}

}
