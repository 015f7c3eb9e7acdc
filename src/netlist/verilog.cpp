#include "netlist/verilog.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <set>

namespace arrivalcalc::netlist {

const Connection* Instance::find_connection(const std::string& pin) const
{
    for (const Connection& connection : connections) {
        if (connection.pin == pin)
            return &connection;
    }
    return nullptr;
}

const Instance* Module::find_instance(const std::string& instance_name) const
{
    for (const Instance& instance : instances) {
        if (instance.name == instance_name)
            return &instance;
    }
    return nullptr;
}

const Signal* Module::find_signal(const std::string& signal_name, const std::string& kind) const
{
    for (const Signal& signal : signals) {
        if (signal.name == signal_name && (kind.empty() || signal.kind == kind))
            return &signal;
    }
    return nullptr;
}

const Module& Netlist::top() const
{
    std::set<std::string> instantiated;
    for (const Module& module : modules) {
        for (const Instance& instance : module.instances)
            instantiated.insert(instance.cell);
    }

    const Module* top = nullptr;
    for (const Module& module : modules) {
        if (instantiated.count(module.name))
            continue;
        if (top)
            fail_at(file, module.line, "second top module " + module.name + " beside " + top->name);
        top = &module;
    }
    if (!top)
        throw Error(file + ": no top module");
    return *top;
}

namespace {

enum class TokenKind { identifier, number, symbol, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    int line = 0;
};

const std::set<std::string> unsupported_keywords = {
    "always", "assign", "begin", "case", "defparam", "end", "function", "generate", "genvar",
    "initial", "integer", "localparam", "parameter", "primitive", "real", "reg", "specify",
    "supply0", "supply1", "task", "tri", "tri0", "tri1", "wand", "wor"};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        skip_blanks();
        Token token;
        token.line = line_;
        if (position_ >= text_.size())
            return token;

        char c = text_[position_];
        if (c == '\\') {
            // escaped identifier runs to the next blank
            token.kind = TokenKind::identifier;
            ++position_;
            while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])))
                token.text += text_[position_++];
            if (token.text.empty())
                fail_at(file_, line_, "empty escaped identifier");
            return token;
        }
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            token.kind = TokenKind::identifier;
            while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                                                text_[position_] == '_' || text_[position_] == '$'))
                token.text += text_[position_++];
            return token;
        }
        if (std::isdigit(static_cast<unsigned char>(c))) {
            token.kind = TokenKind::number;
            while (position_ < text_.size() && std::isdigit(static_cast<unsigned char>(text_[position_])))
                token.text += text_[position_++];
            if (position_ < text_.size() && text_[position_] == '\'')
                fail_at(file_, line_, "constant " + token.text + "'... is not supported");
            return token;
        }
        if (c == '`')
            fail_at(file_, line_, "compiler directive is not supported");
        if (c == '"')
            fail_at(file_, line_, "string is not supported");

        token.kind = TokenKind::symbol;
        token.text = std::string(1, c);
        ++position_;
        return token;
    }

private:
    const std::string& text_;
    const std::string& file_;
    std::size_t position_ = 0;
    int line_ = 1;

    void skip_blanks()
    {
        while (position_ < text_.size()) {
            char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (text_.compare(position_, 2, "//") == 0) {
                while (position_ < text_.size() && text_[position_] != '\n')
                    ++position_;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                int start = line_;
                std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos)
                    fail_at(file_, start, "comment is never closed");
                for (std::size_t i = position_; i < close; ++i)
                    line_ += text_[i] == '\n';
                position_ = close + 2;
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

    Netlist parse()
    {
        Netlist result;
        result.file = file_;
        while (token_.kind != TokenKind::end) {
            if (!is_word("module"))
                fail("expected module, found " + describe());
            Module parsed = module();
            for (const Module& other : result.modules) {
                if (other.name == parsed.name)
                    fail_at(file_, parsed.line, "module " + parsed.name + " is defined twice");
            }
            result.modules.push_back(std::move(parsed));
        }
        if (result.modules.empty())
            fail_at(file_, token_.line, "file holds no module");
        return result;
    }

private:
    Lexer lexer_;
    const std::string& file_;
    Token token_;

    void advance() { token_ = lexer_.next(); }

    [[noreturn]] void fail(const std::string& message) const { fail_at(file_, token_.line, message); }

    std::string describe() const
    {
        if (token_.kind == TokenKind::end)
            return "end of file";
        return "'" + token_.text + "'";
    }

    bool is_word(const char* word) const
    {
        return token_.kind == TokenKind::identifier && token_.text == word;
    }

    bool is_symbol(const char* symbol) const
    {
        return token_.kind == TokenKind::symbol && token_.text == symbol;
    }

    void expect(const char* symbol)
    {
        if (!is_symbol(symbol))
            fail(std::string("expected '") + symbol + "', found " + describe());
        advance();
    }

    std::string identifier(const char* what)
    {
        if (token_.kind != TokenKind::identifier)
            fail(std::string("expected ") + what + ", found " + describe());
        if (unsupported_keywords.count(token_.text))
            fail(token_.text + " is not supported in a structural netlist");
        std::string text = token_.text;
        advance();
        return text;
    }

    int integer()
    {
        if (token_.kind != TokenKind::number)
            fail("expected a number, found " + describe());
        if (token_.text.size() > 9)
            fail("number " + token_.text + " is too large");
        int value = std::stoi(token_.text);
        advance();
        return value;
    }

    Module module()
    {
        Module result;
        result.line = token_.line;
        advance();
        result.name = identifier("a module name");

        if (is_symbol("#"))
            fail("module parameters are not supported");
        if (is_symbol("(")) {
            advance();
            if (!is_symbol(")")) {
                while (true) {
                    if (is_word("input") || is_word("output") || is_word("inout"))
                        fail("port declarations in the module header are not supported");
                    result.ports.push_back(identifier("a port name"));
                    if (!is_symbol(","))
                        break;
                    advance();
                }
            }
            expect(")");
        }
        expect(";");

        while (!is_word("endmodule")) {
            if (token_.kind == TokenKind::end)
                fail("file ends inside module " + result.name + " opened at line " +
                     std::to_string(result.line));
            if (is_word("input") || is_word("output") || is_word("inout") || is_word("wire"))
                declaration(result);
            else
                instance(result);
        }
        advance();

        for (const std::string& port : result.ports) {
            bool declared = false;
            for (const Signal& signal : result.signals)
                declared = declared || (signal.name == port && signal.kind != "wire");
            if (!declared)
                fail_at(file_, result.line, "port " + port + " of module " + result.name +
                                                " has no direction");
        }
        return result;
    }

    void declaration(Module& module)
    {
        Signal signal;
        signal.kind = token_.text;
        signal.line = token_.line;
        advance();

        if (is_symbol("[")) {
            advance();
            signal.bus = true;
            signal.msb = integer();
            expect(":");
            signal.lsb = integer();
            expect("]");
        }

        while (true) {
            signal.name = identifier("a signal name");
            if (is_symbol("="))
                fail("net assignment in a declaration is not supported");
            if (module.find_signal(signal.name, signal.kind))
                fail(signal.kind + " " + signal.name + " is declared twice");
            if (signal.kind != "wire") {
                bool listed = false;
                for (const std::string& port : module.ports)
                    listed = listed || port == signal.name;
                if (!listed)
                    fail(signal.kind + " " + signal.name + " is not in the port list of " + module.name);
                for (const Signal& other : module.signals) {
                    if (other.name == signal.name && other.kind != "wire")
                        fail("port " + signal.name + " is declared " + other.kind + " and " + signal.kind);
                }
            }
            module.signals.push_back(signal);
            if (!is_symbol(","))
                break;
            advance();
        }
        expect(";");
    }

    void instance(Module& module)
    {
        Instance result;
        result.line = token_.line;
        result.cell = identifier("a declaration or an instance");
        if (is_symbol("#"))
            fail("parameter overrides on instances are not supported");
        result.name = identifier("an instance name");
        if (module.find_instance(result.name))
            fail("instance " + result.name + " is defined twice");
        expect("(");

        if (!is_symbol(")")) {
            while (true) {
                if (!is_symbol("."))
                    fail("instance " + result.name + " uses a positional connection; only .pin(net) is supported");
                advance();
                Connection connection;
                connection.pin = identifier("a pin name");
                if (result.find_connection(connection.pin))
                    fail("pin " + connection.pin + " of " + result.name + " is connected twice");
                expect("(");
                if (!is_symbol(")"))
                    connection.net = net(module);
                expect(")");
                result.connections.push_back(connection);
                if (!is_symbol(","))
                    break;
                advance();
            }
        }
        expect(")");
        expect(";");
        module.instances.push_back(std::move(result));
    }

    std::string net(const Module& module)
    {
        if (is_symbol("{"))
            fail("concatenation is not supported");
        std::string name = identifier("a net name");
        const Signal* signal = module.find_signal(name, "");
        if (!signal)
            fail("net " + name + " is not declared");
        if (!is_symbol("["))
            return name;

        advance();
        int bit = integer();
        if (is_symbol(":"))
            fail("part selects are not supported");
        expect("]");
        int low = std::min(signal->msb, signal->lsb);
        int high = std::max(signal->msb, signal->lsb);
        if (!signal->bus || bit < low || bit > high)
            fail("bit " + std::to_string(bit) + " is outside " + name + "'s declaration");
        return name + "[" + std::to_string(bit) + "]";
    }
};

}  // namespace

Netlist read_verilog_text(const std::string& text, const std::string& file_label)
{
    return Parser(text, file_label).parse();
}

Netlist read_verilog(const std::string& path)
{
    return read_verilog_text(read_file_text(path), path);
}

}  // namespace arrivalcalc::netlist
