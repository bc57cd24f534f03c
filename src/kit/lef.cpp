#include "kit/lef.hpp"

#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <system_error>

#include "kit/netlist.hpp"

namespace bnc::kit {

namespace {

std::vector<std::string> words(std::string_view text)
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

// a group inside a MACRO and the END line that closes it
struct Open {
    std::string keyword;
    std::string closing;   // the name after END, empty for a bare END
    int line = 0;
};

class Reader {
public:
    explicit Reader(const std::filesystem::path& file) : file_(file) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(file_.string() + ":" + std::to_string(line) + ": " + message);
    }

    double dimension(int line, const std::string& text, const std::string& what) const
    {
        double value = 0;
        const auto [stop, status] = std::from_chars(text.data(), text.data() + text.size(), value);
        if (status != std::errc() || stop != text.data() + text.size() || !std::isfinite(value) || !(value > 0))
            fail(line, "the SIZE " + what + " '" + text + "' is not a positive number");
        return value;
    }

    Lef read()
    {
        std::error_code status;
        if (!std::filesystem::is_regular_file(file_, status))
            throw Error("LEF file not found: " + file_.string());
        std::ifstream in(file_);
        if (!in)
            throw Error("cannot read LEF file " + file_.string());

        Lef lef;
        lef.source = file_;
        std::map<std::string, int> seen;
        std::string raw;
        int number = 0;
        bool in_macro = false;
        bool sized = false;
        bool in_properties = false;
        int properties_line = 0;
        std::vector<Open> open;

        while (std::getline(in, raw)) {
            ++number;
            const auto tokens = words(std::string_view(raw).substr(0, raw.find('#')));
            if (tokens.empty())
                continue;
            const auto& keyword = tokens.front();

            // the property definitions name MACRO as an object type
            if (in_properties) {
                if (keyword == "END" && tokens.size() >= 2 && tokens[1] == "PROPERTYDEFINITIONS")
                    in_properties = false;
                continue;
            }

            if (!in_macro) {
                if (keyword == "PROPERTYDEFINITIONS") {
                    in_properties = true;
                    properties_line = number;
                } else if (keyword == "MACRO") {
                    if (tokens.size() != 2)
                        fail(number, "MACRO takes one name");
                    const auto [earlier, added] = seen.emplace(tokens[1], number);
                    if (!added)
                        fail(number, "MACRO " + tokens[1] + " is given twice, first at line "
                                         + std::to_string(earlier->second));
                    lef.macros.push_back(Macro{tokens[1], 0, 0, number});
                    in_macro = true;
                    sized = false;
                } else if (keyword == "END" && tokens.size() >= 2 && tokens[1] == "LIBRARY") {
                    break;
                }
                continue;
            }

            auto& macro = lef.macros.back();
            if (keyword == "MACRO")
                fail(number, "MACRO begins before END " + macro.name + " of line " + std::to_string(macro.line));
            if (keyword == "PIN") {
                if (tokens.size() < 2)
                    fail(number, "PIN without a name in MACRO " + macro.name);
                open.push_back(Open{keyword, tokens[1], number});
            } else if (keyword == "OBS" || keyword == "PORT") {
                open.push_back(Open{keyword, "", number});
            } else if (keyword == "END") {
                const std::string name = tokens.size() >= 2 ? tokens[1] : "";
                if (!open.empty()) {
                    if (name != open.back().closing)
                        fail(number, "END " + name + " does not close " + open.back().keyword + " "
                                         + open.back().closing + " of line " + std::to_string(open.back().line));
                    open.pop_back();
                } else {
                    if (name != macro.name)
                        fail(number, "END " + name + " does not close MACRO " + macro.name);
                    if (!sized)
                        fail(macro.line, "MACRO " + macro.name + " has no SIZE");
                    in_macro = false;
                }
            } else if (keyword == "SIZE" && open.empty()) {
                if (sized)
                    fail(number, "MACRO " + macro.name + " gives SIZE twice");
                if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";")
                    fail(number, "garbled SIZE line of MACRO " + macro.name + ", which must read SIZE W BY H ;");
                macro.width_um = dimension(number, tokens[1], "width");
                macro.height_um = dimension(number, tokens[3], "height");
                sized = true;
            }
        }
        if (in.bad())
            throw Error("cannot read LEF file " + file_.string());
        if (in_properties)
            fail(properties_line, "PROPERTYDEFINITIONS has no END");
        if (in_macro)
            fail(lef.macros.back().line, "MACRO " + lef.macros.back().name + " has no END");
        return lef;
    }

private:
    const std::filesystem::path& file_;
};

}

const Macro* Lef::find(std::string_view name) const
{
    for (const auto& macro : macros)
        if (macro.name == name)
            return &macro;
    return nullptr;
}

Lef read_lef(const std::filesystem::path& file)
{
    return Reader(file).read();
}

double macro_area_um2(const std::filesystem::path& file, std::string_view cell)
{
    const Lef lef = read_lef(file);
    const Macro* macro = lef.find(cell);
    if (macro == nullptr)
        throw Error("the cell " + std::string(cell) + " has no MACRO in " + file.string());
    return macro->area_um2();
}

std::filesystem::path stdcell_lef_path(const std::string& kit)
{
    return stdcell_file(kit, std::filesystem::path("lef") / "sg13g2_stdcell.lef", "standard-cell LEF");
}

double cell_area_um2(const std::string& kit, std::string_view cell)
{
    return macro_area_um2(stdcell_lef_path(kit), cell);
}

}
