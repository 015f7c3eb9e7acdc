#include "liberty/parser.h"

#include "util/error.h"

#include <cstring>

namespace arrivalcalc::liberty {

namespace {

enum class TokenKind { word, string, symbol, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    char symbol = 0;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file)
        : position_(text.data()), end_(text.data() + text.size()), file_(file)
    {
    }

    Token next()
    {
        skip_blanks();

        // the end of file is reported on the last line that holds a token
        Token token;
        token.line = position_ == end_ ? last_line_ : line_;
        if (position_ == end_)
            return token;
        last_line_ = line_;

        char c = *position_;
        if (std::strchr("(){}:;,", c)) {
            token.kind = TokenKind::symbol;
            token.symbol = c;
            ++position_;
            return token;
        }

        if (c == '"') {
            token.kind = TokenKind::string;
            ++position_;
            const char* start = position_;
            while (position_ != end_ && *position_ != '"') {
                // a string may run over lines, with or without a backslash
                if (*position_ == '\\' && position_ + 1 != end_ && position_[1] == '\n') {
                    token.text.append(start, position_);
                    position_ += 2;
                    ++line_;
                    start = position_;
                    continue;
                }
                if (*position_ == '\n')
                    ++line_;
                ++position_;
            }
            if (position_ == end_)
                fail_at(file_, token.line, "string is never closed");
            token.text.append(start, position_);
            ++position_;
            return token;
        }

        if (c == '\\')
            fail_at(file_, line_, "backslash not at the end of a line");

        token.kind = TokenKind::word;
        const char* start = position_;
        while (position_ != end_ && !is_separator(*position_))
            ++position_;
        token.text.assign(start, position_);
        return token;
    }

    int line() const { return line_; }

private:
    const char* position_;
    const char* end_;
    const std::string& file_;
    int line_ = 1;
    int last_line_ = 1;

    static bool is_separator(char c)
    {
        return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v' ||
               std::strchr("(){}:;,\"\\", c) != nullptr;
    }

    void skip_blanks()
    {
        while (position_ != end_) {
            char c = *position_;
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\') {
                // line continuation, trailing blanks allowed
                const char* look = position_ + 1;
                while (look != end_ && (*look == ' ' || *look == '\t' || *look == '\r'))
                    ++look;
                if (look == end_ || *look != '\n')
                    return;
                position_ = look + 1;
                ++line_;
            } else if (c == '/' && position_ + 1 != end_ && position_[1] == '*') {
                int start_line = line_;
                position_ += 2;
                while (position_ != end_ && !(*position_ == '*' && position_ + 1 != end_ &&
                                              position_[1] == '/')) {
                    if (*position_ == '\n')
                        ++line_;
                    ++position_;
                }
                if (position_ == end_)
                    fail_at(file_, start_line, "comment is never closed");
                position_ += 2;
            } else {
                return;
            }
        }
    }
};

class Parser {
public:
    Parser(const std::string& text, const std::string& file) : lexer_(text, file), file_(file)
    {
        advance();
    }

    Statement parse_file()
    {
        if (token_.kind == TokenKind::end)
            fail("file is empty");
        Statement top = statement();
        if (top.kind != Statement::Kind::group)
            fail_at(file_, top.line, "file does not start with a group");
        if (token_.kind != TokenKind::end)
            fail("text after the end of group " + top.name);
        return top;
    }

private:
    Lexer lexer_;
    const std::string& file_;
    Token token_;

    void advance() { token_ = lexer_.next(); }

    [[noreturn]] void fail(const std::string& message) const
    {
        fail_at(file_, token_.line, message);
    }

    std::string describe() const
    {
        switch (token_.kind) {
        case TokenKind::end:
            return "end of file";
        case TokenKind::symbol:
            return std::string("'") + token_.symbol + "'";
        case TokenKind::string:
            return "string \"" + token_.text.substr(0, 40) + "\"";
        default:
            return "'" + token_.text.substr(0, 40) + "'";
        }
    }

    bool at_symbol(char symbol) const
    {
        return token_.kind == TokenKind::symbol && token_.symbol == symbol;
    }

    void expect_symbol(char symbol, const std::string& context)
    {
        if (!at_symbol(symbol))
            fail(std::string("expected '") + symbol + "' " + context + ", found " + describe());
        advance();
    }

    std::string value(const std::string& context)
    {
        if (token_.kind != TokenKind::word && token_.kind != TokenKind::string)
            fail("expected a value " + context + ", found " + describe());
        std::string text = std::move(token_.text);
        advance();
        return text;
    }

    Statement statement()
    {
        if (token_.kind != TokenKind::word)
            fail("expected an attribute or group name, found " + describe());

        Statement result;
        result.name = std::move(token_.text);
        result.line = token_.line;
        advance();

        if (at_symbol(':')) {
            advance();
            result.kind = Statement::Kind::simple;
            result.values.push_back(value("for " + result.name));
            expect_symbol(';', "after the value of " + result.name);
            return result;
        }

        expect_symbol('(', "or ':' after " + result.name);
        if (!at_symbol(')')) {
            result.values.push_back(value("in " + result.name + "( )"));
            while (at_symbol(',')) {
                advance();
                result.values.push_back(value("in " + result.name + "( )"));
            }
        }
        expect_symbol(')', "to close " + result.name + "(");

        if (at_symbol(';')) {
            advance();
            result.kind = Statement::Kind::complex;
            return result;
        }

        if (!at_symbol('{'))
            fail("expected ';' or '{' after " + result.name + "( ), found " + describe());
        advance();
        result.kind = Statement::Kind::group;
        while (!at_symbol('}')) {
            if (token_.kind == TokenKind::end)
                fail("file ends inside group " + result.name + " opened at line " +
                     std::to_string(result.line));
            result.children.push_back(statement());
        }
        advance();
        return result;
    }
};

}  // namespace

Statement parse_liberty(const std::string& text, const std::string& file_label)
{
    return Parser(text, file_label).parse_file();
}

}  // namespace arrivalcalc::liberty
