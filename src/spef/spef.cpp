#include "spef/spef.h"

#include "util/error.h"
#include "util/text.h"

#include <cctype>
#include <cmath>
#include <set>

namespace arrivalcalc::spef {

// Header units

std::optional<double> unit_scale(const std::string& keyword, double multiplier,
                                 const std::string& unit)
{
    struct UnitName {
        const char* keyword;
        const char* unit;
        double scale;
    };
    static const UnitName unit_names[] = {
        {"*T_UNIT", "NS", 1e-9},
        {"*T_UNIT", "PS", 1e-12},
        {"*C_UNIT", "PF", 1e-12},
        {"*C_UNIT", "FF", 1e-15},
        {"*R_UNIT", "OHM", 1.0},
        {"*R_UNIT", "KOHM", 1e3},
        {"*L_UNIT", "HENRY", 1.0},
        {"*L_UNIT", "MH", 1e-3},
        {"*L_UNIT", "UH", 1e-6},
    };

    if (!(multiplier > 0.0))
        return std::nullopt;
    for (const UnitName& name : unit_names) {
        if (keyword == name.keyword && unit == name.unit)
            return multiplier * name.scale;
    }
    return std::nullopt;
}

std::string unescape(const std::string& name)
{
    std::string plain;
    for (std::size_t i = 0; i < name.size(); ++i) {
        if (name[i] == '\\' && i + 1 < name.size())
            ++i;
        plain += name[i];
    }
    return plain;
}

std::string netlist_name(const std::string& name, const std::string& bus_delimiter)
{
    if (bus_delimiter.empty() || bus_delimiter == "[" || bus_delimiter == "[]")
        return unescape(name);

    // an escaped bracket is part of the name, not a bus bit
    char open = bus_delimiter[0];
    std::size_t end = name.size();
    if (bus_delimiter.size() == 2) {
        if (end < 2 || name[end - 1] != bus_delimiter[1] || name[end - 2] == '\\')
            return unescape(name);
        --end;
    }
    std::size_t start = end;
    while (start > 0 && std::isdigit(static_cast<unsigned char>(name[start - 1])))
        --start;
    if (start == end || start < 2 || name[start - 1] != open || name[start - 2] == '\\')
        return unescape(name);
    return unescape(name.substr(0, start - 1)) + "[" + name.substr(start, end - start) + "]";
}

PinName split_pin(const std::string& name, char delimiter)
{
    std::size_t split = std::string::npos;
    for (std::size_t i = 0; i < name.size(); ++i) {
        if (name[i] == '\\')
            ++i;
        else if (name[i] == delimiter)
            split = i;
    }

    if (split == std::string::npos)
        return {"", unescape(name)};
    return {unescape(name.substr(0, split)), unescape(name.substr(split + 1))};
}

const Connection* Net::find_connection(const std::string& node) const
{
    for (const Connection& connection : connections) {
        if (connection.name == node)
            return &connection;
    }
    return nullptr;
}

bool total_differs(const Net& net)
{
    // The limit is widened by a part in 1e9 so that a total written at
    // exactly 1% off is not flagged through rounding in the unit scaling.
    double limit = 0.01 * net.capacitor_sum * (1.0 + 1e-9);
    return std::abs(net.total_capacitance - net.capacitor_sum) > limit;
}

const Net* Spef::find_net(const std::string& name) const
{
    for (const Net& net : nets) {
        if (net.name == name)
            return &net;
    }
    return nullptr;
}

namespace {

struct Token {
    std::string text;
    bool quoted = false;
};

struct Line {
    int number = 0;
    std::vector<Token> tokens;
};

// Lines of tokens, comments removed

std::vector<Line> split_lines(const std::string& text, const std::string& file)
{
    std::vector<Line> lines;
    Line current;
    current.number = 1;
    int line_number = 1;
    int comment_start = 0;
    bool in_comment = false;
    std::size_t i = 0;

    auto end_line = [&]() {
        if (!current.tokens.empty())
            lines.push_back(current);
        current.tokens.clear();
        ++line_number;
        current.number = line_number;
    };

    while (i < text.size()) {
        char c = text[i];

        if (in_comment) {
            if (c == '*' && i + 1 < text.size() && text[i + 1] == '/') {
                in_comment = false;
                i += 2;
                continue;
            }
            if (c == '\n')
                end_line();
            ++i;
            continue;
        }

        if (c == '\n') {
            end_line();
            ++i;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
            continue;
        }

        if (c == '/' && i + 1 < text.size() && text[i + 1] == '/') {
            while (i < text.size() && text[i] != '\n')
                ++i;
            continue;
        }
        if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            in_comment = true;
            comment_start = line_number;
            i += 2;
            continue;
        }

        Token token;
        if (c == '"') {
            token.quoted = true;
            ++i;
            while (i < text.size() && text[i] != '"' && text[i] != '\n') {
                if (text[i] == '\\' && i + 1 < text.size() && text[i + 1] != '\n')
                    token.text += text[i++];
                token.text += text[i++];
            }
            if (i >= text.size() || text[i] != '"')
                fail_at(file, line_number, "unterminated string");
            ++i;
        } else {
            while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) {
                if (text[i] == '"')
                    fail_at(file, line_number, "quote inside a name");
                if (text[i] == '\\' && i + 1 < text.size() &&
                    !std::isspace(static_cast<unsigned char>(text[i + 1])))
                    token.text += text[i++];
                token.text += text[i++];
            }
        }
        current.tokens.push_back(token);
    }

    if (in_comment)
        fail_at(file, comment_start, "comment is never closed");
    if (!current.tokens.empty())
        lines.push_back(current);
    return lines;
}

enum class State { header, name_map, power_nets, ground_nets, ports, net, conn, cap, res, after_net };

class Reader {
public:
    Reader(const std::string& text, const std::string& file) : file_(file)
    {
        result_.file = file;
        lines_ = split_lines(text, file);
    }

    Spef read()
    {
        for (const Line& line : lines_) {
            line_ = &line;
            const std::string& first = line.tokens[0].text;
            if (!line.tokens[0].quoted && is_keyword(first))
                keyword(first);
            else
                entry();
        }
        finish();
        return std::move(result_);
    }

private:
    const std::string& file_;
    Spef result_;
    std::vector<Line> lines_;
    const Line* line_ = nullptr;
    State state_ = State::header;
    std::set<std::string> header_seen_;
    Net* net_ = nullptr;
    std::set<std::string> net_names_;
    std::map<long, int> capacitor_lines_;
    std::map<long, int> resistor_lines_;

    [[noreturn]] void fail(const std::string& message) const
    {
        fail_at(file_, line_ ? line_->number : 1, message);
    }

    const std::vector<Token>& tokens() const { return line_->tokens; }

    static bool is_keyword(const std::string& text)
    {
        // *12 is a name-map reference, *I, *P and *N belong to *CONN entries
        if (text.size() < 2 || text[0] != '*')
            return false;
        if (std::isdigit(static_cast<unsigned char>(text[1])))
            return false;
        return !(text == "*I" || text == "*P" || text == "*N" || text == "*C" ||
                 text == "*L" || text == "*S" || text == "*D");
    }

    // Keywords

    void keyword(const std::string& word)
    {
        static const std::set<std::string> header_words = {
            "*SPEF",    "*DESIGN",    "*DATE",      "*VENDOR",        "*PROGRAM",
            "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER",     "*BUS_DELIMITER",
            "*T_UNIT",  "*C_UNIT",    "*R_UNIT",    "*L_UNIT"};
        static const std::set<std::string> unsupported = {
            "*PHYSICAL_PORTS", "*DEFINE", "*PDEFINE", "*R_NET", "*D_PNET",
            "*R_PNET",         "*INDUC",  "*VARIATION_PARAMETERS"};

        if (header_words.count(word)) {
            header(word);
            return;
        }
        if (unsupported.count(word))
            fail(word + " is not supported");

        if (word == "*NAME_MAP" || word == "*POWER_NETS" || word == "*GROUND_NETS" ||
            word == "*PORTS") {
            outside_net(word);
            check_header_complete();
            if (word == "*NAME_MAP") {
                if (!result_.name_map.empty())
                    fail("second *NAME_MAP");
                expect_count(1);
                state_ = State::name_map;
            } else if (word == "*PORTS") {
                expect_count(1);
                state_ = State::ports;
            } else {
                state_ = word == "*POWER_NETS" ? State::power_nets : State::ground_nets;
                for (std::size_t i = 1; i < tokens().size(); ++i)
                    net_list_name(tokens()[i]);
            }
            return;
        }

        if (word == "*D_NET") {
            outside_net(word);
            check_header_complete();
            begin_net();
            return;
        }

        if (word == "*CONN" || word == "*CAP" || word == "*RES") {
            expect_count(1);
            State next = word == "*CONN" ? State::conn : word == "*CAP" ? State::cap : State::res;
            if (!net_ || state_ == State::after_net)
                fail(word + " outside a *D_NET");
            if (static_cast<int>(next) <= static_cast<int>(state_))
                fail(word + " out of order in *D_NET " + net_->name);
            state_ = next;
            return;
        }

        if (word == "*END") {
            expect_count(1);
            if (!net_ || state_ == State::after_net)
                fail("*END outside a *D_NET");
            state_ = State::after_net;
            net_ = nullptr;
            return;
        }

        fail("unknown keyword " + word);
    }

    void outside_net(const std::string& word) const
    {
        if (net_)
            fail(word + " inside *D_NET " + net_->name + ", which has no *END");
    }

    void expect_count(std::size_t count) const
    {
        if (tokens().size() != count)
            fail("unexpected '" + tokens()[count].text + "' after " + tokens()[0].text);
    }

    // Header

    void header(const std::string& word)
    {
        if (state_ != State::header)
            fail(word + " after the header");
        if (!header_seen_.insert(word).second)
            fail("second " + word);

        const auto& fields = tokens();
        auto one_string = [&](std::string& target) {
            if (fields.size() != 2 || !fields[1].quoted)
                fail(word + " needs one quoted string");
            target = fields[1].text;
        };
        auto hierarchy_character = [&](char& target) {
            if (fields.size() != 2 || fields[1].text.size() != 1 ||
                std::string("./:|").find(fields[1].text[0]) == std::string::npos)
                fail(word + " needs one of . / : |");
            target = fields[1].text[0];
        };

        if (word == "*SPEF")
            one_string(result_.version);
        else if (word == "*DESIGN")
            one_string(result_.design);
        else if (word == "*DATE")
            one_string(result_.date);
        else if (word == "*VENDOR")
            one_string(result_.vendor);
        else if (word == "*PROGRAM")
            one_string(result_.program);
        else if (word == "*VERSION")
            one_string(result_.program_version);
        else if (word == "*DESIGN_FLOW") {
            if (fields.size() < 2)
                fail("*DESIGN_FLOW needs at least one quoted string");
            for (std::size_t i = 1; i < fields.size(); ++i) {
                if (!fields[i].quoted)
                    fail("*DESIGN_FLOW takes quoted strings only");
                result_.design_flow.push_back(fields[i].text);
            }
        } else if (word == "*DIVIDER")
            hierarchy_character(result_.divider);
        else if (word == "*DELIMITER")
            hierarchy_character(result_.delimiter);
        else if (word == "*BUS_DELIMITER")
            bus_delimiter();
        else
            unit(word);
    }

    void bus_delimiter()
    {
        std::string text;
        for (std::size_t i = 1; i < tokens().size(); ++i)
            text += tokens()[i].text;
        bool good = (text.size() == 1 || text.size() == 2) &&
                    std::string("[{(<").find(text[0]) != std::string::npos &&
                    (text.size() == 1 || std::string("]})>").find(text[1]) != std::string::npos);
        if (!good)
            fail("*BUS_DELIMITER needs an opening and an optional closing bracket");
        result_.bus_delimiter = text;
    }

    void unit(const std::string& word)
    {
        if (tokens().size() != 3)
            fail(word + " needs a multiplier and a unit");
        std::optional<double> multiplier = parse_number(tokens()[1].text);
        if (!multiplier || !(*multiplier > 0.0))
            fail(word + " multiplier '" + tokens()[1].text + "' is not a positive number");
        std::optional<double> scale = unit_scale(word, *multiplier, tokens()[2].text);
        if (!scale)
            fail("unit '" + tokens()[2].text + "' is not allowed for " + word);

        if (word == "*T_UNIT")
            result_.units.time = *scale;
        else if (word == "*C_UNIT")
            result_.units.capacitance = *scale;
        else if (word == "*R_UNIT")
            result_.units.resistance = *scale;
        else
            result_.units.inductance = *scale;
    }

    void check_header_complete()
    {
        if (state_ != State::header)
            return;
        for (const char* word : {"*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER",
                                 "*T_UNIT", "*C_UNIT", "*R_UNIT"}) {
            if (!header_seen_.count(word))
                fail(std::string("header has no ") + word);
        }
        state_ = State::after_net;
    }

    // Entries of the current section

    void entry()
    {
        switch (state_) {
        case State::name_map:
            name_map_entry();
            break;
        case State::power_nets:
        case State::ground_nets:
            for (const Token& token : tokens())
                net_list_name(token);
            break;
        case State::ports:
            port_entry();
            break;
        case State::conn:
            connection_entry();
            break;
        case State::cap:
            capacitor_entry();
            break;
        case State::res:
            resistor_entry();
            break;
        case State::net:
            fail("expected *CONN, *CAP, *RES or *END in *D_NET " + net_->name + ", found '" +
                 tokens()[0].text + "'");
        default:
            fail("unexpected '" + tokens()[0].text + "'");
        }
    }

    void name_map_entry()
    {
        if (tokens().size() != 2)
            fail("name map entry needs an index and a name");
        const std::string& index = tokens()[0].text;
        if (index.size() < 2 || index[0] != '*')
            fail("name map index '" + index + "' does not start with *");
        long number = parse_id(index.substr(1), "name map index");
        if (!result_.name_map.emplace(number, tokens()[1].text).second)
            fail("name map index " + index + " is defined twice");
    }

    void net_list_name(const Token& token)
    {
        std::string name = resolve(token.text);
        if (state_ == State::power_nets)
            result_.power_nets.push_back(name);
        else
            result_.ground_nets.push_back(name);
    }

    void port_entry()
    {
        if (tokens().size() < 2)
            fail("port entry needs a name and a direction");
        Port port;
        port.name = resolve(tokens()[0].text);
        port.direction = direction(tokens()[1].text);
        port.line = line_->number;
        Connection attributes;
        read_attributes(2, attributes);
        result_.ports.push_back(port);
    }

    // *D_NET name total

    void begin_net()
    {
        if (tokens().size() > 3 && tokens()[3].text == "*V")
            fail("routing confidence *V is not supported");
        if (tokens().size() != 3)
            fail("*D_NET needs a net name and a total capacitance");

        Net net;
        net.name = resolve(tokens()[1].text);
        net.total_capacitance = value(tokens()[2].text, "total capacitance") *
                                result_.units.capacitance;
        net.line = line_->number;
        if (!net_names_.insert(net.name).second)
            fail("net " + net.name + " has a second *D_NET");

        result_.nets.push_back(std::move(net));
        net_ = &result_.nets.back();
        capacitor_lines_.clear();
        resistor_lines_.clear();
        state_ = State::net;
    }

    void connection_entry()
    {
        const std::string& kind = tokens()[0].text;

        if (kind == "*N") {
            if (tokens().size() != 5 || tokens()[2].text != "*C")
                fail("*N entry needs a node and *C coordinates");
            resolve(tokens()[1].text);
            value(tokens()[3].text, "coordinate", true);
            value(tokens()[4].text, "coordinate", true);
            return;
        }

        if (kind != "*I" && kind != "*P")
            fail("expected *I, *P or *N in *CONN of " + net_->name + ", found '" + kind + "'");
        if (tokens().size() < 3)
            fail(kind + " entry needs a name and a direction");

        Connection connection;
        connection.port = kind == "*P";
        connection.name = resolve(tokens()[1].text);
        connection.direction = direction(tokens()[2].text);
        connection.line = line_->number;
        if (!connection.port && split_pin(connection.name, result_.delimiter).instance.empty())
            fail("*I entry '" + connection.name + "' is not instance" + result_.delimiter + "pin");
        if (net_->find_connection(connection.name))
            fail(connection.name + " is connected twice in net " + net_->name);
        read_attributes(3, connection);
        net_->connections.push_back(connection);
    }

    // *C x y, *L cap, *S slew slew [threshold threshold], *D cell
    void read_attributes(std::size_t start, Connection& connection)
    {
        const auto& fields = tokens();
        std::set<std::string> seen;
        std::size_t i = start;

        auto number_at = [&](std::size_t position, const char* what, bool signed_value) {
            if (position >= fields.size())
                fail(std::string("missing ") + what + " after " + fields[i].text);
            return value(fields[position].text, what, signed_value);
        };

        while (i < fields.size()) {
            const std::string& word = fields[i].text;
            if (!seen.insert(word).second)
                fail("second " + word + " on one entry");
            if (word == "*C") {
                number_at(i + 1, "coordinate", true);
                number_at(i + 2, "coordinate", true);
                i += 3;
            } else if (word == "*L") {
                connection.load = number_at(i + 1, "load", false) * result_.units.capacitance;
                i += 2;
            } else if (word == "*S") {
                number_at(i + 1, "slew", false);
                number_at(i + 2, "slew", false);
                i += 3;
                if (i < fields.size() && fields[i].text[0] != '*') {
                    number_at(i, "threshold", false);
                    number_at(i + 1, "threshold", false);
                    i += 2;
                }
            } else if (word == "*D") {
                if (i + 1 >= fields.size())
                    fail("missing cell after *D");
                connection.driving_cell = resolve(fields[i + 1].text);
                i += 2;
            } else {
                fail("unknown connection field '" + word + "'");
            }
        }
    }

    void capacitor_entry()
    {
        const auto& fields = tokens();
        if (fields.size() != 3 && fields.size() != 4)
            fail("capacitor entry needs an id, one or two nodes and a value");

        Capacitor capacitor;
        capacitor.id = parse_id(fields[0].text, "capacitor id");
        capacitor.node = resolve(fields[1].text);
        if (fields.size() == 4)
            capacitor.other_node = resolve(fields[2].text);
        capacitor.value = value(fields.back().text, "capacitance") * result_.units.capacitance;
        capacitor.line = line_->number;
        check_unique(capacitor_lines_, capacitor.id, "capacitor");
        net_->capacitor_sum += capacitor.value;
        net_->capacitors.push_back(capacitor);
    }

    void resistor_entry()
    {
        const auto& fields = tokens();
        if (fields.size() != 4)
            fail("resistor entry needs an id, two nodes and a value");

        Resistor resistor;
        resistor.id = parse_id(fields[0].text, "resistor id");
        resistor.node_1 = resolve(fields[1].text);
        resistor.node_2 = resolve(fields[2].text);
        resistor.value = value(fields[3].text, "resistance") * result_.units.resistance;
        resistor.line = line_->number;
        check_unique(resistor_lines_, resistor.id, "resistor");
        net_->resistors.push_back(resistor);
    }

    void check_unique(std::map<long, int>& lines, long id, const char* what) const
    {
        auto [found, added] = lines.emplace(id, line_->number);
        if (!added)
            fail(std::string(what) + " id " + std::to_string(id) + " repeated in net " + net_->name +
                 ", first at line " + std::to_string(found->second));
    }

    // Fields

    long parse_id(const std::string& text, const char* what) const
    {
        bool digits = !text.empty() && text.size() < 10;
        for (char c : text)
            digits = digits && std::isdigit(static_cast<unsigned char>(c));
        if (!digits)
            fail(std::string(what) + " '" + text + "' is not a positive integer");
        long number = std::stol(text);
        if (number <= 0)
            fail(std::string(what) + " '" + text + "' is not a positive integer");
        return number;
    }

    double value(const std::string& text, const char* what, bool signed_value = false) const
    {
        std::optional<double> number = parse_number(text);
        if (!number) {
            std::size_t first = text.find(':');
            if (first != std::string::npos && text.find(':', first + 1) != std::string::npos)
                fail(std::string(what) + " '" + text + "' is a min:typ:max triplet, which is not supported");
            fail(std::string(what) + " '" + text + "' is not a number");
        }
        if (!signed_value && *number < 0.0)
            fail(std::string(what) + " '" + text + "' is negative");
        return *number;
    }

    char direction(const std::string& text) const
    {
        if (text != "I" && text != "O" && text != "B")
            fail("direction '" + text + "' is not I, O or B");
        return text[0];
    }

    // *12 and *12:A through the name map
    std::string resolve(const std::string& text) const
    {
        if (text.empty() || text[0] != '*')
            return text;
        std::size_t end = 1;
        while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end])))
            ++end;
        if (end == 1 || (end < text.size() && text[end] != result_.delimiter))
            fail("bad name reference '" + text + "'");
        long index = std::stol(text.substr(1, end - 1));
        auto found = result_.name_map.find(index);
        if (found == result_.name_map.end())
            fail("name map has no entry " + text.substr(0, end));
        return found->second + text.substr(end);
    }

    void finish()
    {
        if (net_)
            fail("file ends inside *D_NET " + net_->name + " opened at line " +
                 std::to_string(net_->line) + ", with no *END");
        check_header_complete();
    }
};

}  // namespace

Spef read_spef_text(const std::string& text, const std::string& file_label)
{
    return Reader(text, file_label).read();
}

Spef read_spef(const std::string& path)
{
    return read_spef_text(read_file_text(path), path);
}

}  // namespace arrivalcalc::spef
