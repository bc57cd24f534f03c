#include "kit/lef.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <system_error>

#include "kit/netlist.hpp"

namespace bnc::kit {

namespace {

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
            const auto tokens = split_words(std::string_view(raw).substr(0, raw.find('#')));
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

struct Token {
    std::string text;
    int line = 0;
};

std::string upper(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
    return text;
}

class TechReader {
public:
    explicit TechReader(const std::filesystem::path& file) : file_(file) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(file_.string() + ":" + std::to_string(line) + ": " + message);
    }

    TechLef read()
    {
        std::error_code status;
        if (!std::filesystem::is_regular_file(file_, status))
            throw Error("technology LEF file not found: " + file_.string());
        std::ifstream in(file_);
        if (!in)
            throw Error("cannot read technology LEF file " + file_.string());
        split(in);
        if (in.bad())
            throw Error("cannot read technology LEF file " + file_.string());

        TechLef lef;
        lef.source = file_;
        std::size_t index = 0;
        while (index < tokens_.size()) {
            const Token& first = tokens_[index];
            const std::string keyword = upper(first.text);
            if (keyword == "LAYER") {
                index = layer(index, lef);
            } else if (keyword == "END") {
                if (index + 1 < tokens_.size() && upper(tokens_[index + 1].text) == "LIBRARY")
                    break;
                fail(first.line, "END " + next_text(index) + " closes no group");
            } else if (keyword == "UNITS" || keyword == "PROPERTYDEFINITIONS" || keyword == "SPACING") {
                index = group_end(index + 1, keyword, true, first.line);
            } else if (keyword == "VIA" || keyword == "VIARULE" || keyword == "SITE" || keyword == "MACRO"
                       || keyword == "NONDEFAULTRULE") {
                if (index + 1 >= tokens_.size() || tokens_[index + 1].text == ";")
                    fail(first.line, first.text + " without a name");
                index = group_end(index + 2, tokens_[index + 1].text, false, first.line);
            } else if (keyword == "BEGINEXT") {
                while (index < tokens_.size() && upper(tokens_[index].text) != "ENDEXT")
                    ++index;
                if (index == tokens_.size())
                    fail(first.line, "BEGINEXT has no ENDEXT");
                ++index;
            } else {
                index = statement_end(index);
            }
        }
        return lef;
    }

private:
    // words with their lines, comments removed; a semicolon is a word of its own and a quoted
    // string is one word
    void split(std::istream& in)
    {
        std::string raw;
        int number = 0;
        while (std::getline(in, raw)) {
            ++number;
            std::string word;
            bool quoted = false;
            const auto close = [&] {
                if (!word.empty())
                    tokens_.push_back(Token{word, number});
                word.clear();
            };
            for (char letter : raw) {
                if (quoted) {
                    word += letter;
                    if (letter == '"') {
                        quoted = false;
                        close();
                    }
                } else if (letter == '"') {
                    close();
                    word += letter;
                    quoted = true;
                } else if (letter == '#') {
                    break;
                } else if (letter == ';') {
                    close();
                    tokens_.push_back(Token{";", number});
                } else if (std::isspace(static_cast<unsigned char>(letter))) {
                    close();
                } else {
                    word += letter;
                }
            }
            if (quoted)
                fail(number, "a quoted string is not closed on its line");
            close();
        }
    }

    std::string next_text(std::size_t index) const
    {
        return index + 1 < tokens_.size() ? tokens_[index + 1].text : std::string();
    }

    // the index past the semicolon that ends the statement starting at `index`
    std::size_t statement_end(std::size_t index) const
    {
        const Token& first = tokens_[index];
        for (std::size_t at = index; at < tokens_.size(); ++at) {
            if (tokens_[at].text == ";")
                return at + 1;
            if (at > index && upper(tokens_[at].text) == "END")
                fail(first.line, "the " + first.text + " statement has no semicolon before the END of line "
                                     + std::to_string(tokens_[at].line));
        }
        fail(first.line, "the " + first.text + " statement has no semicolon before the end of the file");
    }

    // the index past END NAME, where a keyword's END matches without regard to case
    std::size_t group_end(std::size_t index, const std::string& name, bool keyword, int line) const
    {
        for (std::size_t at = index; at + 1 < tokens_.size(); ++at) {
            if (upper(tokens_[at].text) != "END")
                continue;
            const std::string& closing = tokens_[at + 1].text;
            if (keyword ? upper(closing) == name : closing == name)
                return at + 2;
        }
        fail(line, name + " has no END");
    }

    double width(const Token& token, const std::string& layer) const
    {
        double value = 0;
        const std::string& text = token.text;
        const auto [stop, status] = std::from_chars(text.data(), text.data() + text.size(), value);
        if (status != std::errc() || stop != text.data() + text.size() || !std::isfinite(value) || !(value > 0))
            fail(token.line, "the WIDTH '" + text + "' of LAYER " + layer + " is not a positive number");
        return value;
    }

    std::size_t layer(std::size_t index, TechLef& lef)
    {
        const int line = tokens_[index].line;
        if (index + 1 >= tokens_.size() || tokens_[index + 1].text == ";")
            fail(line, "LAYER without a name");
        LefLayer found{tokens_[index + 1].text, "", 0, line};
        if (const LefLayer* earlier = lef.find(found.name))
            fail(line, "LAYER " + found.name + " is given twice, first at line " + std::to_string(earlier->line));

        bool typed = false;
        bool sized = false;
        std::size_t at = index + 2;
        while (true) {
            if (at >= tokens_.size())
                fail(line, "LAYER " + found.name + " has no END");
            const Token& first = tokens_[at];
            const std::string keyword = upper(first.text);
            if (keyword == "END") {
                if (next_text(at) != found.name)
                    fail(first.line, "END " + next_text(at) + " does not close LAYER " + found.name + " of line "
                                         + std::to_string(line));
                at += 2;
                break;
            }
            if (keyword == "LAYER")
                fail(first.line, "LAYER begins before END " + found.name + " of line " + std::to_string(line));

            const std::size_t end = statement_end(at);
            const std::size_t words = end - at - 1;
            if (keyword == "TYPE") {
                if (typed)
                    fail(first.line, "LAYER " + found.name + " gives TYPE twice");
                if (words != 2)
                    fail(first.line, "garbled TYPE line of LAYER " + found.name + ", which must read TYPE type ;");
                found.type = upper(tokens_[at + 1].text);
                typed = true;
            } else if (keyword == "WIDTH") {
                if (sized)
                    fail(first.line, "LAYER " + found.name + " gives WIDTH twice");
                if (words != 2)
                    fail(first.line, "garbled WIDTH line of LAYER " + found.name + ", which must read WIDTH w ;");
                found.width_um = width(tokens_[at + 1], found.name);
                sized = true;
            }
            at = end;
        }
        lef.layers.push_back(found);
        return at;
    }

    const std::filesystem::path& file_;
    std::vector<Token> tokens_;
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

const LefLayer* TechLef::find(std::string_view name) const
{
    for (const auto& layer : layers)
        if (layer.name == name)
            return &layer;
    return nullptr;
}

TechLef read_tech_lef(const std::filesystem::path& file)
{
    return TechReader(file).read();
}

double routing_width_um(const TechLef& lef, std::string_view layer)
{
    const LefLayer* found = lef.find(layer);
    const std::string name(layer);
    if (found == nullptr)
        throw Error("LAYER " + name + " is not in " + lef.source.string());
    if (found->type != "ROUTING")
        throw Error("LAYER " + name + " of " + lef.source.string() + ":" + std::to_string(found->line)
                    + " is not a ROUTING layer");
    if (!(found->width_um > 0))
        throw Error("LAYER " + name + " of " + lef.source.string() + ":" + std::to_string(found->line)
                    + " gives no WIDTH");
    return found->width_um;
}

std::filesystem::path tech_lef_path(const std::string& kit)
{
    return stdcell_file(kit, std::filesystem::path("lef") / "sg13g2_tech.lef", "technology LEF");
}

}
