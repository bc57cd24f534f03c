#include "liberty/parser.hpp"

#include <fstream>
#include <optional>
#include <sstream>
#include <system_error>

namespace bnc::liberty {

namespace {

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::word:
        return "'" + token.text + "'";
    case Kind::string:
        return "the string \"" + token.text + "\"";
    case Kind::end:
        return "the end of the file";
    default:
        return "'" + token.text + "'";
    }
}

bool is_blank(char character)
{
    return character == ' ' || character == '\t' || character == '\r' || character == '\f' || character == '\v';
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw Error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    const Token& peek()
    {
        if (!ahead_)
            ahead_ = scan();
        return *ahead_;
    }

    Token next()
    {
        if (ahead_) {
            Token token = std::move(*ahead_);
            ahead_.reset();
            return token;
        }
        return scan();
    }

    int line() const { return line_; }

private:
    // a backslash followed by blanks and a line end joins two lines
    std::size_t continuation_end(std::size_t at) const
    {
        std::size_t position = at + 1;
        while (position < text_.size() && is_blank(text_[position]))
            ++position;
        if (position < text_.size() && text_[position] == '\n')
            return position + 1;
        return std::string_view::npos;
    }

    void skip_space()
    {
        while (position_ < text_.size()) {
            const char character = text_[position_];
            if (character == '\n') {
                ++line_;
                ++position_;
            } else if (is_blank(character)) {
                ++position_;
            } else if (character == '\\' && continuation_end(position_) != std::string_view::npos) {
                position_ = continuation_end(position_);
                ++line_;
            } else if (character == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                const int opened = line_;
                const auto close = text_.find("*/", position_ + 2);
                if (close == std::string_view::npos)
                    fail(opened, "comment opened here is not closed");
                for (std::size_t k = position_; k < close; ++k)
                    if (text_[k] == '\n')
                        ++line_;
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    bool ends_word(std::size_t at) const
    {
        const char character = text_[at];
        switch (character) {
        case '(':
        case ')':
        case '{':
        case '}':
        case ':':
        case ';':
        case ',':
        case '"':
        case '\n':
            return true;
        case '/':
            return at + 1 < text_.size() && text_[at + 1] == '*';
        case '\\':
            return continuation_end(at) != std::string_view::npos;
        default:
            return is_blank(character);
        }
    }

    Token scan()
    {
        skip_space();
        Token token;
        token.line = line_;
        if (position_ >= text_.size())
            return token;

        const char character = text_[position_];
        const auto punctuation = [&](Kind kind) {
            token.kind = kind;
            token.text = std::string(1, character);
            ++position_;
            return token;
        };
        switch (character) {
        case '(':
            return punctuation(Kind::open_paren);
        case ')':
            return punctuation(Kind::close_paren);
        case '{':
            return punctuation(Kind::open_brace);
        case '}':
            return punctuation(Kind::close_brace);
        case ':':
            return punctuation(Kind::colon);
        case ';':
            return punctuation(Kind::semicolon);
        case ',':
            return punctuation(Kind::comma);
        case '"':
            return scan_string();
        default:
            break;
        }

        token.kind = Kind::word;
        const std::size_t first = position_;
        while (position_ < text_.size() && !ends_word(position_))
            ++position_;
        token.text = std::string(text_.substr(first, position_ - first));
        return token;
    }

    Token scan_string()
    {
        Token token;
        token.kind = Kind::string;
        token.line = line_;
        ++position_;
        while (true) {
            if (position_ >= text_.size() || text_[position_] == '\n')
                fail(token.line, "string opened here is not closed on its line");
            const char character = text_[position_];
            if (character == '"') {
                ++position_;
                return token;
            }
            if (character == '\\') {
                const auto joined = continuation_end(position_);
                if (joined != std::string_view::npos) {
                    position_ = joined;
                    ++line_;
                    continue;
                }
                if (position_ + 1 < text_.size() && text_[position_ + 1] == '"') {
                    token.text += '"';
                    position_ += 2;
                    continue;
                }
            }
            token.text += character;
            ++position_;
        }
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t position_ = 0;
    int line_ = 1;
    std::optional<Token> ahead_;
};

class Parser {
public:
    Parser(std::string_view text, const std::string& source) : lexer_(text, source) {}

    Group library()
    {
        Token first = lexer_.next();
        if (first.kind == Kind::end)
            lexer_.fail(first.line, "empty file, no library group");
        if (first.kind != Kind::word || first.text != "library")
            lexer_.fail(first.line, "expected the library group, found " + describe(first));

        Group root;
        root.type = "holder";
        statement(std::move(first), root);
        if (root.groups.empty())
            lexer_.fail(root.attributes.front().line, "library is an attribute here, not a group");

        const Token& after = lexer_.peek();
        if (after.kind != Kind::end)
            lexer_.fail(after.line, "text after the library group: " + describe(after));
        return std::move(root.groups.front());
    }

private:
    static bool is_value(const Token& token) { return token.kind == Kind::word || token.kind == Kind::string; }

    static Value value_of(Token&& token)
    {
        return Value{std::move(token.text), token.kind == Kind::string, token.line};
    }

    void skip_semicolon()
    {
        if (lexer_.peek().kind == Kind::semicolon)
            lexer_.next();
    }

    // NAME has been read; the rest of an attribute or a whole group follows
    void statement(Token&& name, Group& parent)
    {
        Token mark = lexer_.next();
        if (mark.kind == Kind::colon) {
            Attribute attribute{std::move(name.text), {}, false, name.line};
            Token value = lexer_.next();
            if (!is_value(value))
                lexer_.fail(name.line, attribute.name + " has no value before " + describe(value));
            int line = value.line;
            attribute.values.push_back(value_of(std::move(value)));
            // a value may run on over several words, up to ';' or the line's end
            while (is_value(lexer_.peek()) && lexer_.peek().line == line) {
                Token more = lexer_.next();
                line = more.line;
                attribute.values.push_back(value_of(std::move(more)));
            }
            skip_semicolon();
            parent.attributes.push_back(std::move(attribute));
            return;
        }
        if (mark.kind != Kind::open_paren)
            lexer_.fail(mark.line, "expected ':' or '(' after '" + name.text + "', found " + describe(mark));

        std::vector<Value> values = list(name);
        if (lexer_.peek().kind != Kind::open_brace) {
            skip_semicolon();
            parent.attributes.push_back(Attribute{std::move(name.text), std::move(values), true, name.line});
            return;
        }
        lexer_.next();

        Group group;
        group.type = std::move(name.text);
        group.arguments = std::move(values);
        group.line = name.line;
        body(group);
        parent.groups.push_back(std::move(group));
    }

    // after '(' up to and with ')'
    std::vector<Value> list(const Token& name)
    {
        std::vector<Value> values;
        if (lexer_.peek().kind == Kind::close_paren) {
            lexer_.next();
            return values;
        }
        while (true) {
            Token value = lexer_.next();
            if (value.kind == Kind::end)
                lexer_.fail(name.line, "the list of " + name.text + " opened here is not closed");
            if (!is_value(value))
                lexer_.fail(value.line, "missing value in the list of " + name.text + " before " + describe(value));
            values.push_back(value_of(std::move(value)));

            Token separator = lexer_.next();
            if (separator.kind == Kind::close_paren)
                return values;
            if (separator.kind == Kind::end)
                lexer_.fail(name.line, "the list of " + name.text + " opened here is not closed");
            if (separator.kind != Kind::comma)
                lexer_.fail(separator.line, "expected ',' or ')' in the list of " + name.text + ", found "
                                                + describe(separator));
        }
    }

    // after '{' up to and with '}'
    void body(Group& group)
    {
        while (true) {
            Token token = lexer_.next();
            if (token.kind == Kind::close_brace) {
                skip_semicolon();
                return;
            }
            if (token.kind == Kind::end) {
                std::string arguments;
                for (const auto& argument : group.arguments)
                    arguments += (arguments.empty() ? "" : ", ") + argument.text;
                lexer_.fail(group.line, "group " + group.type + " (" + arguments + ") opened here is not closed");
            }
            if (token.kind == Kind::semicolon)
                continue;
            if (token.kind != Kind::word)
                lexer_.fail(token.line, "expected an attribute or a group in " + group.type + ", found "
                                            + describe(token));
            statement(std::move(token), group);
        }
    }

    Lexer lexer_;
};

}

std::string Attribute::text() const
{
    std::string joined;
    for (const auto& value : values)
        joined += (joined.empty() ? "" : " ") + value.text;
    return joined;
}

std::string Group::name() const
{
    return arguments.empty() ? std::string() : arguments.front().text;
}

const Attribute* Group::attribute(std::string_view name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(std::string_view type) const
{
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

Group parse_liberty(std::string_view text, const std::string& source)
{
    return Parser(text, source).library();
}

std::string read_text(const std::filesystem::path& file)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(file, status))
        throw Error("Liberty file not found: " + file.string());
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error("cannot read Liberty file " + file.string());
    std::ostringstream content;
    content << in.rdbuf();
    if (in.bad())
        throw Error("cannot read Liberty file " + file.string());
    return content.str();
}

Group parse_liberty_file(const std::filesystem::path& file)
{
    return parse_liberty(read_text(file), file.string());
}

}
