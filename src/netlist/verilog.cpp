#include "netlist/verilog.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <functional>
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

std::vector<std::string> Signal::bits() const
{
    if (!bus)
        return {name};
    std::vector<std::string> result;
    int step = msb >= lsb ? -1 : 1;
    for (int bit = msb;; bit += step) {
        result.push_back(name + "[" + std::to_string(bit) + "]");
        if (bit == lsb)
            break;
    }
    return result;
}

void Module::add_instance(Instance instance)
{
    instance_index_[instance.name] = static_cast<int>(instances.size());
    instances.push_back(std::move(instance));
}

void Module::add_signal(Signal signal)
{
    signal_index_.emplace(signal.name, static_cast<int>(signals.size()));
    signals.push_back(std::move(signal));
}

const Instance* Module::find_instance(const std::string& instance_name) const
{
    auto found = instance_index_.find(instance_name);
    return found == instance_index_.end() ? nullptr : &instances[found->second];
}

const Signal* Module::find_signal(const std::string& signal_name, const std::string& kind) const
{
    auto [first, last] = signal_index_.equal_range(signal_name);
    const Signal* result = nullptr;
    for (auto entry = first; entry != last; ++entry) {
        const Signal& signal = signals[entry->second];
        if ((kind.empty() || signal.kind == kind) && (!result || entry->second < result - signals.data()))
            result = &signal;
    }
    return result;
}

const Signal* Module::find_port(const std::string& bit) const
{
    auto is_port = [](const Signal* signal) { return signal && signal->kind != "wire"; };

    for (auto entry = signal_index_.find(bit); entry != signal_index_.end() && entry->first == bit; ++entry) {
        const Signal& signal = signals[entry->second];
        if (is_port(&signal) && !signal.bus)
            return &signal;
    }

    // a bit of a bus port
    std::size_t open = bit.rfind('[');
    if (open == std::string::npos || bit.back() != ']' || open + 2 >= bit.size())
        return nullptr;
    std::string index = bit.substr(open + 1, bit.size() - open - 2);
    if (!std::all_of(index.begin(), index.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }) ||
        index.size() > 9)
        return nullptr;
    int number = std::stoi(index);
    std::string name = bit.substr(0, open);
    for (auto entry = signal_index_.find(name); entry != signal_index_.end() && entry->first == name; ++entry) {
        const Signal& signal = signals[entry->second];
        if (is_port(&signal) && signal.bus && number >= std::min(signal.msb, signal.lsb) &&
            number <= std::max(signal.msb, signal.lsb))
            return &signal;
    }
    return nullptr;
}

std::string Module::net_name(const std::string& alias) const
{
    auto found = aliases.find(alias);
    return found == aliases.end() ? alias : found->second;
}

const Module* Netlist::find_module(const std::string& name) const
{
    for (const Module& module : modules) {
        if (module.name == name)
            return &module;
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
        fail_at(file, modules.front().line, "no top module: every module is instantiated by another");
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
    "always", "begin", "case", "defparam", "end", "function", "generate", "genvar",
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
            if (position_ < text_.size() && text_[position_] == '\'') {
                std::string constant = token.text;
                while (position_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[position_])) ||
                                                    text_[position_] == '\'' || text_[position_] == '_'))
                    constant += text_[position_++];
                fail_at(file_, line_, "constant " + constant + " is not supported");
            }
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
        std::set<std::string> names;
        while (token_.kind != TokenKind::end) {
            if (!is_word("module"))
                fail("expected module, found " + describe());
            Module parsed = module();
            if (!names.insert(parsed.name).second)
                fail_at(file_, parsed.line, "module " + parsed.name + " is defined twice");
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
    std::unordered_map<std::string, std::string> bit_owners_;      // bit -> its signal, in this module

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
        bit_owners_.clear();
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
                    std::string port = identifier("a port name");
                    if (std::find(result.ports.begin(), result.ports.end(), port) != result.ports.end())
                        fail("port " + port + " is listed twice");
                    result.ports.push_back(port);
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
            else if (is_word("assign"))
                assign(result);
            else
                instance(result);
        }
        advance();

        for (const std::string& port : result.ports) {
            const Signal* declared = result.find_signal(port, "input");
            declared = declared ? declared : result.find_signal(port, "output");
            declared = declared ? declared : result.find_signal(port, "inout");
            if (!declared)
                fail_at(file_, result.line, "port " + port + " of module " + result.name + " has no direction");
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
            const Signal* other = module.find_signal(signal.name, "");
            if (other && (other->bus != signal.bus || other->msb != signal.msb || other->lsb != signal.lsb))
                fail(signal.name + " is declared with two ranges");
            if (signal.kind != "wire") {
                if (std::find(module.ports.begin(), module.ports.end(), signal.name) == module.ports.end())
                    fail(signal.kind + " " + signal.name + " is not in the port list of " + module.name);
                for (const Signal& other : module.signals) {
                    if (other.name == signal.name && other.kind != "wire")
                        fail("port " + signal.name + " is declared " + other.kind + " and " + signal.kind);
                }
            }
            // an escaped scalar named y[0] beside a bus y would be one of its bits
            for (const std::string& bit : signal.bits()) {
                auto [entry, fresh] = bit_owners_.emplace(bit, signal.name);
                if (!fresh && entry->second != signal.name)
                    fail(signal.name + " has bit " + bit + ", which is also a bit of " + entry->second);
            }
            module.add_signal(signal);
            if (!is_symbol(","))
                break;
            advance();
        }
        expect(";");
    }

    void assign(Module& module)
    {
        Assign result;
        result.line = token_.line;
        advance();
        result.left = expression(module);
        expect("=");
        result.right = expression(module);
        expect(";");
        if (result.left.size() != result.right.size())
            fail_at(file_, result.line, "assign joins " + std::to_string(result.left.size()) + " bits to " +
                                            std::to_string(result.right.size()));
        module.assigns.push_back(std::move(result));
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
                    connection.bits = expression(module);
                expect(")");
                result.connections.push_back(connection);
                if (!is_symbol(","))
                    break;
                advance();
            }
        }
        expect(")");
        expect(";");
        module.add_instance(std::move(result));
    }

    // A net, a bit or part select of one, or a concatenation of these, msb first
    std::vector<std::string> expression(const Module& module)
    {
        std::vector<std::string> bits;
        if (is_symbol("{")) {
            advance();
            if (token_.kind == TokenKind::number)
                fail("replication is not supported");
            while (true) {
                std::vector<std::string> part = expression(module);
                bits.insert(bits.end(), part.begin(), part.end());
                if (!is_symbol(","))
                    break;
                advance();
            }
            if (is_symbol("{"))
                fail("replication is not supported");
            expect("}");
            return bits;
        }

        std::string name = identifier("a net name");
        const Signal* signal = module.find_signal(name, "");
        if (!signal)
            fail("net " + name + " is not declared");
        if (!is_symbol("["))
            return signal->bits();

        advance();
        int first = integer();
        int last = first;
        if (is_symbol(":")) {
            advance();
            last = integer();
        }
        expect("]");
        int low = std::min(signal->msb, signal->lsb);
        int high = std::max(signal->msb, signal->lsb);
        for (int bit : {first, last}) {
            if (!signal->bus || bit < low || bit > high)
                fail("bit " + std::to_string(bit) + " is outside " + name + "'s declaration");
        }
        if (first != last && (first > last) != (signal->msb > signal->lsb))
            fail("part select [" + std::to_string(first) + ":" + std::to_string(last) + "] runs against " + name +
                 "'s declaration");
        int step = first > last ? -1 : 1;
        for (int bit = first;; bit += step) {
            bits.push_back(name + "[" + std::to_string(bit) + "]");
            if (bit == last)
                break;
        }
        return bits;
    }
};

// Nets of the flat netlist as a union-find over every bit of every module
// copy. A net is named by a top-level port where it has one, else by its
// name nearest the top, else by the first name made.
class Flattener {
public:
    Flattener(const Netlist& netlist, char divider) : netlist_(netlist), divider_(divider) {}

    Module run()
    {
        const Module& top = netlist_.top();
        flat_.name = top.name;
        flat_.line = top.line;
        flat_.ports = top.ports;
        for (const Signal& signal : top.signals) {
            if (signal.kind != "wire")
                flat_.add_signal(signal);
        }

        std::vector<std::string> stack;
        expand(top, "", {}, 0, stack);

        // name each net
        std::vector<int> chosen(names_.size(), -1);
        for (int id = 0; id < static_cast<int>(names_.size()); ++id) {
            int root = find(id);
            int& best = chosen[root];
            if (best < 0 || rank_[id] < rank_[best])
                best = id;
        }
        for (int id = 0; id < static_cast<int>(names_.size()); ++id) {
            const std::string& name = names_[chosen[find(id)]];
            if (name != names_[id])
                flat_.aliases[names_[id]] = name;
        }
        for (auto& [instance, pins] : pending_) {
            Instance& cell = flat_.instances[instance];
            for (auto& [connection, id] : pins) {
                cell.connections[connection].net = names_[chosen[find(id)]];
                cell.connections[connection].bits = {cell.connections[connection].net};
            }
        }
        return std::move(flat_);
    }

private:
    const Netlist& netlist_;
    char divider_;
    Module flat_;
    std::vector<int> parent_;
    std::vector<std::string> names_;
    std::vector<std::pair<int, int>> rank_;     // (port first, depth)
    std::unordered_map<std::string, int> ids_;
    std::vector<std::pair<int, std::vector<std::pair<int, int>>>> pending_;     // instance, (connection, net)

    int find(int id)
    {
        while (parent_[id] != id) {
            parent_[id] = parent_[parent_[id]];
            id = parent_[id];
        }
        return id;
    }

    void join(int first, int second)
    {
        first = find(first);
        second = find(second);
        if (first != second)
            parent_[std::max(first, second)] = std::min(first, second);
    }

    int make(const std::string& name, bool port, int depth, int line)
    {
        if (ids_.count(name))
            fail_at(netlist_.file, line, "net " + name + " of the flat netlist is named twice");
        int id = static_cast<int>(names_.size());
        ids_[name] = id;
        parent_.push_back(id);
        names_.push_back(name);
        rank_.push_back({port ? 0 : 1, depth});
        return id;
    }

    // bound: a port bit of this copy -> its net in the parent
    void expand(const Module& module, const std::string& prefix, const std::unordered_map<std::string, int>& bound,
                int depth, std::vector<std::string>& stack)
    {
        if (std::find(stack.begin(), stack.end(), module.name) != stack.end())
            fail_at(netlist_.file, module.line, "module " + module.name + " instantiates itself");
        stack.push_back(module.name);

        std::unordered_map<std::string, int> local;
        for (const Signal& signal : module.signals) {
            for (const std::string& bit : signal.bits()) {
                if (local.count(bit))
                    continue;
                bool port = depth == 0 && module.find_port(bit);
                local[bit] = make(prefix + bit, port, depth, signal.line);

                // a port bit of a submodule is one more name of the net above
                auto outer = bound.find(bit);
                if (outer != bound.end())
                    join(local[bit], outer->second);
            }
        }

        for (const Assign& assign : module.assigns) {
            for (std::size_t i = 0; i < assign.left.size(); ++i)
                join(local.at(assign.left[i]), local.at(assign.right[i]));
        }

        for (const Instance& instance : module.instances) {
            std::string name = prefix + instance.name;
            if (const Module* child = netlist_.find_module(instance.cell)) {
                std::unordered_map<std::string, int> ports;
                for (const Connection& connection : instance.connections) {
                    const Signal* port = child->find_signal(connection.pin, "input");
                    port = port ? port : child->find_signal(connection.pin, "output");
                    port = port ? port : child->find_signal(connection.pin, "inout");
                    if (!port)
                        fail_at(netlist_.file, instance.line,
                                "module " + child->name + " has no port " + connection.pin);
                    if (connection.bits.empty())
                        continue;
                    std::vector<std::string> bits = port->bits();
                    if (bits.size() != connection.bits.size())
                        fail_at(netlist_.file, instance.line,
                                "port " + connection.pin + " of " + child->name + " has " +
                                    std::to_string(bits.size()) + " bits but " + instance.name + " connects " +
                                    std::to_string(connection.bits.size()));
                    for (std::size_t i = 0; i < bits.size(); ++i)
                        ports[bits[i]] = local.at(connection.bits[i]);
                }
                expand(*child, name + divider_, ports, depth + 1, stack);
                continue;
            }

            Instance cell;
            cell.name = name;
            cell.cell = instance.cell;
            cell.line = instance.line;
            std::vector<std::pair<int, int>> pins;
            for (const Connection& connection : instance.connections) {
                if (connection.bits.size() > 1)
                    fail_at(netlist_.file, instance.line,
                            "pin " + connection.pin + " of cell " + instance.cell + " connects " +
                                std::to_string(connection.bits.size()) + " bits");
                Connection flat{connection.pin, connection.bits, ""};
                if (!connection.bits.empty())
                    pins.push_back({static_cast<int>(cell.connections.size()), local.at(connection.bits[0])});
                cell.connections.push_back(flat);
            }
            if (flat_.find_instance(cell.name))
                fail_at(netlist_.file, instance.line, "instance " + cell.name + " of the flat netlist is named twice");
            pending_.push_back({static_cast<int>(flat_.instances.size()), pins});
            flat_.add_instance(std::move(cell));
        }
        stack.pop_back();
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

Module flatten(const Netlist& netlist, char divider)
{
    return Flattener(netlist, divider).run();
}

}  // namespace arrivalcalc::netlist
