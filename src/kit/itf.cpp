#include "kit/itf.hpp"

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <system_error>

namespace bnc::kit {

namespace {

constexpr std::string_view blanks = " \t\r\f\v";

std::string_view trim(std::string_view text)
{
    const auto first = text.find_first_not_of(blanks);
    if (first == std::string_view::npos)
        return {};
    const auto last = text.find_last_not_of(blanks);
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_words(std::string_view text)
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

class Location {
public:
    Location(const std::filesystem::path& file, int line) : file_(file), line_(line) {}

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(file_.string() + ":" + std::to_string(line_) + ": " + message);
    }

    double number(const std::string& key, const std::string& text) const
    {
        double value = 0;
        const char* begin = text.data();
        const char* end = begin + text.size();
        const auto [stop, status] = std::from_chars(begin, end, value);
        if (status != std::errc() || stop != end)
            fail(key + "=" + text + " is not a number");
        if (!std::isfinite(value))
            fail(key + "=" + text + " is not a finite number");
        return value;
    }

private:
    const std::filesystem::path& file_;
    int line_;
};

// the name and the KEY=VALUE pairs of one braced statement
struct Statement {
    std::string name;
    std::map<std::string, std::string> values;
};

Statement parse_statement(const Location& where, std::string_view keyword, std::string_view rest)
{
    const auto open = rest.find('{');
    if (open == std::string_view::npos)
        where.fail(std::string(keyword) + " statement has no opening brace");
    const auto close = rest.find('}', open);
    if (close == std::string_view::npos)
        where.fail(std::string(keyword) + " statement has no closing brace");
    if (!trim(rest.substr(close + 1)).empty())
        where.fail("unexpected text after the closing brace: '" + std::string(trim(rest.substr(close + 1))) + "'");

    Statement statement;
    const auto name_words = split_words(rest.substr(0, open));
    if (name_words.size() != 1)
        where.fail(std::string(keyword) + " statement needs exactly one name before the brace");
    statement.name = name_words.front();
    if (statement.name.find_first_of("={}") != std::string::npos)
        where.fail("bad " + std::string(keyword) + " name '" + statement.name + "'");

    // spaces around '=' are accepted, so the body is split on '=' first
    std::string body(rest.substr(open + 1, close - open - 1));
    if (body.find('{') != std::string::npos)
        where.fail(std::string(keyword) + " " + statement.name + " has a second opening brace");
    std::string spaced;
    for (char character : body) {
        if (character == '=')
            spaced += " = ";
        else
            spaced += character;
    }
    const auto words = split_words(spaced);
    for (std::size_t i = 0; i < words.size(); i += 3) {
        if (i + 2 >= words.size() || words[i] == "=" || words[i + 1] != "=" || words[i + 2] == "=")
            where.fail(std::string(keyword) + " " + statement.name + " has a malformed KEY=VALUE entry near '" +
                        words[i] + "'");
        if (!statement.values.emplace(words[i], words[i + 2]).second)
            where.fail(std::string(keyword) + " " + statement.name + " sets " + words[i] + " twice");
    }
    return statement;
}

void check_keys(const Location& where, std::string_view keyword, const Statement& statement,
                const std::set<std::string>& required, const std::set<std::string>& optional)
{
    for (const auto& [key, value] : statement.values) {
        if (!required.count(key) && !optional.count(key))
            where.fail("unknown key " + key + " in " + std::string(keyword) + " " + statement.name);
    }
    for (const auto& key : required) {
        if (!statement.values.count(key))
            where.fail(std::string(keyword) + " " + statement.name + " is missing " + key);
    }
}

double positive(const Location& where, const Statement& statement, const std::string& key)
{
    const double value = where.number(key, statement.values.at(key));
    if (value <= 0)
        where.fail(key + " of " + statement.name + " must be positive, got " + statement.values.at(key));
    return value;
}

void place_layers(std::vector<Layer>& layers)
{
    // the file runs top down, so the stack is built from its last layer
    double dielectric_top = 0;
    for (auto layer = layers.rbegin(); layer != layers.rend(); ++layer) {
        layer->bottom_um = dielectric_top;
        layer->top_um = layer->bottom_um + layer->thickness_um;
        if (layer->kind == LayerKind::dielectric)
            dielectric_top = layer->top_um;
    }
}

}

Stack read_itf(const std::filesystem::path& file)
{
    std::ifstream input(file);
    if (!input)
        throw Error("cannot open ITF file " + file.string());

    Stack stack;
    stack.source = file;
    std::map<std::string, int> first_line;
    int technology_line = 0;

    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        const Location where(file, line);

        std::string_view content(text);
        content = trim(content.substr(0, content.find('$')));
        if (content.empty())
            continue;

        const auto keyword_end = content.find_first_of(std::string(blanks) + "={");
        const std::string keyword(content.substr(0, keyword_end));
        const std::string_view rest =
            keyword_end == std::string_view::npos ? std::string_view() : content.substr(keyword_end);

        if (keyword == "TECHNOLOGY") {
            const auto equals = rest.find('=');
            if (equals == std::string_view::npos || !trim(rest.substr(0, equals)).empty())
                where.fail("TECHNOLOGY needs the form TECHNOLOGY = name");
            const auto words = split_words(rest.substr(equals + 1));
            if (words.size() != 1)
                where.fail("TECHNOLOGY needs exactly one name");
            if (technology_line != 0)
                where.fail("TECHNOLOGY is set twice (lines " + std::to_string(technology_line) + " and " +
                            std::to_string(line) + ")");
            stack.technology = words.front();
            technology_line = line;
            continue;
        }

        if (keyword == "DIELECTRIC" || keyword == "CONDUCTOR") {
            const auto statement = parse_statement(where, keyword, rest);
            Layer layer;
            layer.name = statement.name;
            layer.line = line;
            if (keyword == "DIELECTRIC") {
                check_keys(where, keyword, statement, {"THICKNESS", "ER"}, {});
                layer.kind = LayerKind::dielectric;
                layer.thickness_um = positive(where, statement, "THICKNESS");
                layer.relative_permittivity = positive(where, statement, "ER");
            } else {
                check_keys(where, keyword, statement, {"THICKNESS", "WMIN", "SMIN", "RPSQ"}, {"LAYER_TYPE"});
                layer.kind = LayerKind::conductor;
                layer.thickness_um = positive(where, statement, "THICKNESS");
                layer.min_width_um = where.number("WMIN", statement.values.at("WMIN"));
                layer.min_spacing_um = where.number("SMIN", statement.values.at("SMIN"));
                layer.sheet_ohm = where.number("RPSQ", statement.values.at("RPSQ"));
                if (statement.values.count("LAYER_TYPE"))
                    layer.layer_type = statement.values.at("LAYER_TYPE");
            }

            const auto [earlier, fresh] = first_line.emplace(layer.name, line);
            if (!fresh) {
                const Layer& previous = *stack.find(layer.name);
                const std::string lines =
                    "(lines " + std::to_string(earlier->second) + " and " + std::to_string(line) + ")";
                if (layer.kind == LayerKind::conductor && previous.kind == LayerKind::conductor)
                    where.fail("conductor " + layer.name + " is listed twice " + lines);
                if (layer.kind == LayerKind::conductor || previous.kind == LayerKind::conductor)
                    where.fail(layer.name + " is listed as both a conductor and a dielectric " + lines);
                stack.notes.push_back("note: " + layer.name + " is listed twice " + lines + ", both are kept");
            }
            stack.layers.push_back(layer);
            continue;
        }

        if (keyword == "VIA") {
            const auto statement = parse_statement(where, keyword, rest);
            check_keys(where, keyword, statement, {"FROM", "TO", "AREA", "RPV"}, {});
            Via via;
            via.name = statement.name;
            via.from = statement.values.at("FROM");
            via.to = statement.values.at("TO");
            via.area_um2 = where.number("AREA", statement.values.at("AREA"));
            via.ohm_per_via = where.number("RPV", statement.values.at("RPV"));
            via.line = line;
            stack.vias.push_back(via);
            continue;
        }

        where.fail("unrecognized line '" + std::string(content) + "'");
    }
    if (input.bad())
        throw Error("error while reading ITF file " + file.string());

    if (technology_line == 0)
        throw Error(file.string() + ": no TECHNOLOGY line");
    bool has_conductor = false;
    for (const auto& layer : stack.layers)
        has_conductor = has_conductor || layer.kind == LayerKind::conductor;
    if (!has_conductor)
        throw Error(file.string() + ": no CONDUCTOR is listed");

    // vias may come before the layers they join, so they are checked at the end
    for (const auto& via : stack.vias) {
        const Location where(file, via.line);
        for (const auto& end : {via.from, via.to}) {
            const Layer* layer = stack.find(end);
            if (layer == nullptr || layer->kind != LayerKind::conductor)
                where.fail("VIA " + via.name + " names " + end + ", which is not a conductor");
        }
    }

    place_layers(stack.layers);
    return stack;
}

const Layer* Stack::find(std::string_view name) const
{
    for (const auto& layer : layers) {
        if (layer.name == name)
            return &layer;
    }
    return nullptr;
}

const Layer& Stack::conductor(std::string_view name) const
{
    for (const auto& layer : layers) {
        if (layer.kind == LayerKind::conductor && layer.name == name)
            return layer;
    }
    throw Error("no conductor " + std::string(name) + " in " + source.string());
}

std::vector<const Layer*> Stack::metals() const
{
    std::vector<const Layer*> result;
    for (auto layer = layers.rbegin(); layer != layers.rend(); ++layer) {
        if (layer->is_metal())
            result.push_back(&*layer);
    }
    return result;
}

const Layer& Stack::holding_dielectric(const Layer& conductor) const
{
    if (conductor.kind != LayerKind::conductor)
        throw Error(conductor.name + " is not a conductor, so it has no holding dielectric");

    // a copy of the layer is matched by name, because conductor names are unique
    std::size_t index = layers.size();
    for (std::size_t i = 0; i < layers.size(); ++i) {
        if (&layers[i] == &conductor ||
            (layers[i].kind == LayerKind::conductor && layers[i].name == conductor.name)) {
            index = i;
            break;
        }
    }
    if (index == layers.size())
        throw Error("conductor " + conductor.name + " is not in " + source.string());

    while (index > 0) {
        --index;
        if (layers[index].kind == LayerKind::dielectric)
            return layers[index];
    }
    throw Error("no dielectric is listed above conductor " + conductor.name + " in " + source.string());
}

void check_kit(const std::string& kit)
{
    if (kit != default_kit)
        throw Error("unknown kit '" + kit + "': BlockNetCap serves only " + std::string(default_kit));
}

std::filesystem::path itf_path(const std::string& kit)
{
    check_kit(kit);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set, so the ITF file of " + kit + " cannot be found");

    const auto path = std::filesystem::path(root) / kit / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf";
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw Error("ITF file of " + kit + " not found: " + path.string());
    return path;
}

}
