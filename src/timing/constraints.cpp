#include "timing/constraints.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace arrivalcalc::timing {

bool names_port(const std::string& name, const std::string& bit)
{
    if (name == bit)
        return true;
    std::size_t size = name.size();
    if (bit.size() < size + 3 || bit.compare(0, size, name) != 0 || bit[size] != '[' || bit.back() != ']')
        return false;
    return std::all_of(bit.begin() + size + 1, bit.end() - 1,
                       [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

namespace {

bool names_any(const std::vector<std::string>& names, const std::string& bit)
{
    return std::any_of(names.begin(), names.end(),
                       [&](const std::string& name) { return names_port(name, bit); });
}

// InputTransition and DrivingCell
template <typename Entry>
bool covers(const Entry& entry, const std::string& bit)
{
    if (entry.all_inputs)
        return !(entry.no_clocks && names_any(entry.clock_ports, bit));
    return names_any(entry.ports, bit);
}

void add_names(std::vector<PortName>& result, const std::vector<std::string>& names, const std::string& command,
               const std::string& file, int line)
{
    for (const std::string& name : names)
        result.push_back({name, command, file, line});
}

}  // namespace

const Clock* Constraints::find_clock(const std::string& name) const
{
    for (const Clock& clock : clocks) {
        if (clock.name == name)
            return &clock;
    }
    return nullptr;
}

const Clock* Constraints::clock_of_port(const std::string& bit) const
{
    for (const Clock& clock : clocks) {
        if (names_any(clock.ports, bit))
            return &clock;
    }
    return nullptr;
}

std::vector<const Clock*> Constraints::clocks_of_port(const std::string& bit) const
{
    std::vector<const Clock*> result;
    for (const Clock& clock : clocks) {
        if (names_any(clock.ports, bit))
            result.push_back(&clock);
    }
    return result;
}

std::optional<double> Constraints::input_transition(const std::string& bit, bool rising) const
{
    for (auto entry = input_transitions.rbegin(); entry != input_transitions.rend(); ++entry) {
        const std::optional<double>& value = rising ? entry->rise : entry->fall;
        if (value && covers(*entry, bit))
            return value;
    }
    return std::nullopt;
}

const DrivingCell* Constraints::driving_cell(const std::string& bit) const
{
    for (auto entry = driving_cells.rbegin(); entry != driving_cells.rend(); ++entry) {
        if (covers(*entry, bit))
            return &*entry;
    }
    return nullptr;
}

std::optional<double> Constraints::port_load(const std::string& bit) const
{
    for (auto entry = loads.rbegin(); entry != loads.rend(); ++entry) {
        if (entry->all_outputs || names_any(entry->ports, bit))
            return entry->capacitance;
    }
    return std::nullopt;
}

std::vector<PortName> Constraints::port_names() const
{
    std::vector<PortName> result;
    for (const Clock& clock : clocks) {
        std::string command = clock.generated ? "create_generated_clock" : "create_clock";
        add_names(result, clock.ports, command, clock.file, clock.line);
        if (clock.source_is_port)
            result.push_back({clock.source, command, clock.file, clock.line});
    }
    for (const InputTransition& entry : input_transitions)
        add_names(result, entry.ports, "set_input_transition", entry.file, entry.line);
    for (const DrivingCell& entry : driving_cells)
        add_names(result, entry.ports, "set_driving_cell", entry.file, entry.line);
    for (const PortLoad& entry : loads)
        add_names(result, entry.ports, "set_load", entry.file, entry.line);
    for (const UnusedCommand& entry : unused)
        add_names(result, entry.ports, entry.command, entry.file, entry.line);
    return result;
}

namespace {

bool blank(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

// One command with its continuations joined, and the file line of each character
struct Command {
    std::string text;
    std::vector<int> lines;
};

std::vector<Command> split_commands(const std::string& text, const std::string& file)
{
    std::vector<Command> result;
    Command current;
    int line = 1;

    for (std::size_t i = 0; i < text.size(); ++i) {
        char c = text[i];
        if (c == '\\' && i + 1 == text.size())
            fail_at(file, line, "file ends after a continuation backslash");

        // backslash-newline and the next indent read as one blank, as in Tcl
        bool crlf = c == '\\' && text.compare(i + 1, 2, "\r\n") == 0;
        if (c == '\\' && (text[i + 1] == '\n' || crlf)) {
            i += crlf ? 2 : 1;
            ++line;
            while (i + 1 < text.size() && (text[i + 1] == ' ' || text[i + 1] == '\t'))
                ++i;
            current.text += ' ';
            current.lines.push_back(line);
            continue;
        }

        if (c == '\n') {
            result.push_back(std::move(current));
            current = Command();
            ++line;
            continue;
        }
        current.text += c;
        current.lines.push_back(line);
    }
    result.push_back(std::move(current));
    return result;
}

// A bare word, a braced list or a bracketed command
struct Word {
    enum class Kind { bare, braced, command };
    Kind kind = Kind::bare;
    std::string text;                           // bare word, or what is between the braces
    std::vector<std::string> items;             // braced list
    std::vector<Word> words;                    // bracketed command
    int line = 0;
};

std::string describe(const Word& word)
{
    if (word.kind == Word::Kind::braced)
        return "'{" + word.text + "}'";
    if (word.kind == Word::Kind::command) {
        if (word.words.empty() || word.words.front().kind != Word::Kind::bare)
            return "a bracketed command";
        return "'[" + word.words.front().text + " ...]'";
    }
    return "'" + word.text + "'";
}

// Tcl quoting, variables and escapes are refused rather than half-handled
class Scanner {
public:
    Scanner(const Command& command, const std::string& file) : command_(command), file_(file) {}

    std::vector<Word> words() { return word_list(false, 0); }

private:
    const Command& command_;
    const std::string& file_;
    std::size_t position_ = 0;

    bool at_end() const { return position_ >= command_.text.size(); }

    char peek() const { return command_.text[position_]; }

    int line() const { return at_end() ? command_.lines.back() : command_.lines[position_]; }

    [[noreturn]] void fail(const std::string& message) const { fail_at(file_, line(), message); }

    std::vector<Word> word_list(bool bracketed, int open_line)
    {
        std::vector<Word> result;
        while (true) {
            while (!at_end() && blank(peek()))
                ++position_;

            if (at_end()) {
                if (bracketed)
                    fail_at(file_, open_line, "'[' is never closed");
                return result;
            }
            if (peek() == ']') {
                if (!bracketed)
                    fail("']' has no matching '['");
                ++position_;
                return result;
            }
            result.push_back(word());
        }
    }

    Word word()
    {
        Word result;
        result.line = line();

        if (peek() == '{') {
            braced(result);
            end_of_word("'}'");
        } else if (peek() == '[') {
            ++position_;
            result.kind = Word::Kind::command;
            result.words = word_list(true, result.line);
            end_of_word("']'");
        } else {
            bare(result);
        }
        return result;
    }

    void braced(Word& result)
    {
        result.kind = Word::Kind::braced;
        ++position_;
        std::string item;
        while (true) {
            if (at_end())
                fail_at(file_, result.line, "'{' is never closed");
            char c = peek();
            if (c == '}')
                break;
            if (c == '{')
                fail("nested braces are not supported");
            if (c == '\\')
                fail("backslash escapes are not supported");

            if (blank(c)) {
                if (!item.empty())
                    result.items.push_back(item);
                item.clear();
            } else {
                item += c;
            }
            result.text += c;
            ++position_;
        }
        if (!item.empty())
            result.items.push_back(item);
        ++position_;
    }

    void bare(Word& result)
    {
        while (!at_end() && !blank(peek()) && peek() != ']') {
            char c = peek();
            if (c == '}')
                fail("'}' has no matching '{'");
            if (c == '{')
                fail("'{' inside the word " + result.text + " is not supported");
            if (c == '[')
                fail("unbraced '[' after " + result.text + "; a bus bit is written {" + result.text + "[3]}");
            if (c == '$')
                fail("variables are not supported");
            if (c == ';')
                fail("';' between commands is not supported; put one command on a line");
            if (c == '"')
                fail("quoted strings are not supported");
            if (c == '\\')
                fail("backslash escapes are not supported");
            result.text += c;
            ++position_;
        }
    }

    // Tcl would glue on what follows a close, as in [get_ports a]b
    void end_of_word(const char* close)
    {
        if (!at_end() && !blank(peek()) && peek() != ']')
            fail(std::string("extra characters after ") + close);
    }
};

struct Option {
    const Word* flag = nullptr;
    const Word* value = nullptr;                // nullptr for a flag without one
};

struct Arguments {
    std::map<std::string, Option> options;      // the first of each
    std::vector<Option> sequence;               // every option in order, repeats included
    std::vector<const Word*> positionals;

    bool has(const std::string& name) const { return options.count(name) > 0; }
    const Word& value(const std::string& name) const { return *options.at(name).value; }
    int line(const std::string& name) const { return options.at(name).flag->line; }
};

// Option name, and whether a value follows it
using OptionTable = std::map<std::string, bool>;

// What one object list names
struct Objects {
    std::vector<std::string> ports;
    std::vector<std::string> pins;              // inst/pin
    std::vector<std::string> clocks;
    std::vector<std::string> cells;
    std::vector<std::string> nets;
    bool all_inputs = false;
    bool no_clocks = false;
    bool all_outputs = false;
    bool all_clocks = false;
    bool design = false;                        // [current_design]
};

// Plain names are read as the getter `plain` reads them, or refused when it
// is empty. A list command holds getters, as write_sdc writes several kinds.
struct Accepted {
    std::string plain;
    std::vector<std::string> commands;
    bool list = false;
};

struct Edges {
    bool rise = false;
    bool fall = false;
};

bool is_call(const Word& word, const std::string& command)
{
    return word.kind == Word::Kind::command && !word.words.empty() &&
           word.words.front().kind == Word::Kind::bare && word.words.front().text == command;
}

bool overlaps(const std::vector<std::string>& names, const std::string& name)
{
    return std::any_of(names.begin(), names.end(), [&](const std::string& other) {
        return names_port(other, name) || names_port(name, other);
    });
}

bool same_scale(double a, double b)
{
    return std::fabs(a / b - 1) < 1e-6;
}

// Scale of a unit such as ns, 1ps, 10fF or kohm. As in OpenSTA the suffix
// matches in any case and the prefix letter exactly.
std::optional<double> unit_scale(const std::string& text, const std::string& suffix)
{
    if (text.size() < suffix.size() || lowercase(text.substr(text.size() - suffix.size())) != lowercase(suffix))
        return std::nullopt;
    std::string prefix = text.substr(0, text.size() - suffix.size());

    // multiple, as 1, 10 or 100.0
    double multiple = 1;
    std::size_t position = 0;
    if (position < prefix.size() && prefix[position] == '1') {
        ++position;
        for (; position < prefix.size() && prefix[position] == '0'; ++position)
            multiple *= 10;
        if (position < prefix.size() && prefix[position] == '.') {
            ++position;
            while (position < prefix.size() && prefix[position] == '0')
                ++position;
        }
    }

    // prefix letter
    static const std::map<char, double> scales = {{'M', 1e6},  {'k', 1e3},   {'m', 1e-3}, {'u', 1e-6},
                                                  {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15}};
    double scale = 1;
    if (position < prefix.size()) {
        auto found = scales.find(prefix[position]);
        if (found == scales.end())
            return std::nullopt;
        scale = found->second;
        ++position;
    }
    if (position != prefix.size())
        return std::nullopt;
    return multiple * scale;
}

std::string unit_text(double scale, const std::string& suffix)
{
    static const std::pair<const char*, double> prefixes[] = {{"M", 1e6},  {"k", 1e3},  {"", 1.0},
                                                              {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},
                                                              {"p", 1e-12}, {"f", 1e-15}};
    for (auto [prefix, size] : prefixes) {
        for (int multiple : {1, 10, 100}) {
            if (same_scale(scale, size * multiple))
                return std::to_string(multiple) + prefix + suffix;
        }
    }
    char text[32];
    std::snprintf(text, sizeof text, "%g", scale);
    return text + suffix;
}

class Reader {
public:
    Reader(double time_unit, double capacitance_unit) : time_unit_(time_unit), capacitance_unit_(capacitance_unit) {}

    void read(const std::string& text, const std::string& file)
    {
        file_ = file;
        files_.push_back(file);
        for (const Command& command : split_commands(text, file_)) {
            std::size_t start = 0;
            while (start < command.text.size() && blank(command.text[start]))
                ++start;
            if (start == command.text.size())
                continue;

            // Tcl would fold the next line into the comment, command and all
            if (command.text[start] == '#') {
                if (command.lines.back() != command.lines[start])
                    fail_at(file_, command.lines[start], "comment ends in a continuation backslash");
                continue;
            }

            this->command(Scanner(command, file_).words());
        }
    }

    Constraints take()
    {
        result_.file = join_words(files_, ", ");
        return std::move(result_);
    }

private:
    std::string file_;
    std::vector<std::string> files_;
    double time_unit_;
    double capacitance_unit_;
    Constraints result_;

    // File number and line of each unused entry, and the file number of each
    // clock, so that a redefined clock is listed in file order
    std::vector<std::pair<std::size_t, int>> unused_places_;
    std::map<std::string, std::size_t> clock_files_;

    void command(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        if (head.kind != Word::Kind::bare)
            fail_at(file_, head.line, "expected a command name, found " + describe(head));

        const std::string& name = head.text;
        if (name == "create_clock")
            create_clock(words);
        else if (name == "create_generated_clock")
            create_generated_clock(words);
        else if (name == "set_clock_transition")
            set_clock_transition(words);
        else if (name == "set_propagated_clock")
            set_propagated_clock(words);
        else if (name == "set_input_transition")
            set_input_transition(words);
        else if (name == "set_driving_cell")
            set_driving_cell(words);
        else if (name == "set_load")
            set_load(words);
        else if (name == "set_input_delay" || name == "set_output_delay")
            port_delay(words);
        else if (name == "set_false_path" || name == "set_max_delay" || name == "set_min_delay")
            path_exception(words);
        else if (name == "set_clock_uncertainty")
            set_clock_uncertainty(words);
        else if (name == "set_clock_latency")
            set_clock_latency(words);
        else if (name == "set_clock_groups")
            set_clock_groups(words);
        else if (name == "set_max_fanout" || name == "set_max_capacitance" || name == "set_max_transition")
            design_rule(words);
        else if (name == "set_units")
            set_units(words);
        else if (name == "current_design")
            current_design(words);
        else
            fail_at(file_, head.line, "unsupported command " + name);
    }

    void create_clock(const std::vector<Word>& words)
    {
        Arguments arguments =
            split(words, {{"-name", true}, {"-period", true}, {"-waveform", true}, {"-add", false}});
        int line = words.front().line;

        Clock clock;
        clock.file = file_;
        clock.line = line;

        // source ports, or none for a virtual clock
        extra_words(arguments, 1);
        if (arguments.positionals.empty()) {
            if (!arguments.has("-name"))
                fail_at(file_, line, "create_clock needs -name or a source port");
            clock.is_virtual = true;
        } else {
            clock.ports = objects(*arguments.positionals.front(), {"get_ports", {"get_ports"}}).ports;
        }
        if (arguments.has("-add") && !arguments.has("-name"))
            fail_at(file_, arguments.line("-add"), "create_clock -add needs -name");

        // period
        if (!arguments.has("-period"))
            fail_at(file_, line, "create_clock needs -period");
        const Word& period = arguments.value("-period");
        double period_value = number(period, "-period");
        if (period_value <= 0)
            fail_at(file_, period.line, "clock period must be positive, found " + single(period, "-period"));
        clock.period = seconds(period_value, period.line);
        clock.rise_edge = 0.0;
        clock.fall_edge = clock.period / 2;

        // waveform
        if (arguments.has("-waveform")) {
            const Word& waveform = arguments.value("-waveform");
            if (waveform.kind != Word::Kind::braced || waveform.items.size() != 2)
                fail_at(file_, waveform.line, "-waveform takes a braced rise and fall edge, as {0 1}; found " +
                                                  describe(waveform));
            double rise = parse_edge(waveform.items[0], waveform.line);
            double fall = parse_edge(waveform.items[1], waveform.line);
            if (rise < 0 || rise >= period_value || fall <= rise || fall - rise >= period_value)
                fail_at(file_, waveform.line, "waveform " + describe(waveform) + " does not fit period " +
                                                  single(period, "-period"));
            clock.rise_edge = seconds(rise, waveform.line);
            clock.fall_edge = seconds(fall, waveform.line);
        }

        clock.name = arguments.has("-name") ? plain_name(arguments.value("-name"), "a clock name")
                                            : clock.ports.front();
        add_clock(std::move(clock), arguments.has("-add"));
    }

    // We keep the targets and source so that the caller can find them, and
    // leave the period at 0 because the master is not traced to the source.
    void create_generated_clock(const std::vector<Word>& words)
    {
        Arguments arguments =
            split(words, {{"-name", true}, {"-source", true}, {"-divide_by", true}, {"-multiply_by", true},
                          {"-edges", true}, {"-invert", false}, {"-master_clock", true}, {"-add", false}});
        int line = words.front().line;
        const Accepted pins_or_ports = {"", {"get_pins", "get_ports"}};

        Clock clock;
        clock.generated = true;
        clock.file = file_;
        clock.line = line;

        // targets
        if (arguments.positionals.empty())
            fail_at(file_, line, "create_generated_clock needs target pins or ports");
        extra_words(arguments, 1);
        Objects targets = objects(*arguments.positionals.front(), pins_or_ports);
        clock.ports = targets.ports;
        clock.pins = targets.pins;

        // source
        if (!arguments.has("-source"))
            fail_at(file_, line, "create_generated_clock needs -source");
        const Word& source_word = arguments.value("-source");
        Objects source = objects(source_word, pins_or_ports);
        if (source.ports.size() + source.pins.size() != 1)
            fail_at(file_, source_word.line, "-source takes one pin or port, found " + describe(source_word));
        clock.source_is_port = !source.ports.empty();
        clock.source = clock.source_is_port ? source.ports.front() : source.pins.front();

        // division
        int forms = arguments.has("-divide_by") + arguments.has("-multiply_by") + arguments.has("-edges");
        if (forms != 1)
            fail_at(file_, line, "create_generated_clock needs exactly one of -divide_by, -multiply_by and -edges");
        for (const char* option : {"-divide_by", "-multiply_by"}) {
            if (arguments.has(option))
                check_whole(arguments.value(option), option);
        }
        if (arguments.has("-edges"))
            check_edges(arguments.value("-edges"));

        // master
        if (arguments.has("-master_clock"))
            one_clock(arguments.value("-master_clock"), "-master_clock");

        if (arguments.has("-name"))
            clock.name = plain_name(arguments.value("-name"), "a clock name");
        else if (arguments.has("-add"))
            fail_at(file_, arguments.line("-add"), "create_generated_clock -add needs -name");
        else
            clock.name = clock.pins.empty() ? clock.ports.front() : clock.pins.front();
        add_clock(std::move(clock), arguments.has("-add"));
    }

    void set_clock_transition(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, transition_options());
        Edges chosen = edges(arguments);
        value_and_objects(arguments, words.front(), "transition", "a clock");
        double value = transition(*arguments.positionals[0]);

        for (Clock* clock : clocks_of(*arguments.positionals[1])) {
            if (chosen.rise)
                clock->rise_transition = value;
            if (chosen.fall)
                clock->fall_transition = value;
            clock->transition_file = file_;
            clock->transition_line = words.front().line;
        }
    }

    void set_propagated_clock(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, {});
        if (arguments.positionals.empty())
            fail_at(file_, words.front().line, "set_propagated_clock needs clocks");
        extra_words(arguments, 1);

        const Word& list = *arguments.positionals.front();
        if (is_call(list, "get_ports") || is_call(list, "get_pins"))
            fail_at(file_, list.line, "set_propagated_clock on a port or pin is not supported; give the clock");
        for (Clock* clock : clocks_of(list))
            clock->propagated = true;
    }

    void set_input_transition(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, transition_options());
        Edges chosen = edges(arguments);
        value_and_objects(arguments, words.front(), "transition", "ports");

        InputTransition entry;
        entry.file = file_;
        entry.line = words.front().line;
        double value = transition(*arguments.positionals[0]);
        Objects ports = objects(*arguments.positionals[1], inputs());
        entry.ports = ports.ports;
        entry.all_inputs = ports.all_inputs;
        entry.no_clocks = ports.no_clocks;
        if (entry.no_clocks)
            entry.clock_ports = clock_sources();
        if (chosen.rise)
            entry.rise = value;
        if (chosen.fall)
            entry.fall = value;
        result_.input_transitions.push_back(std::move(entry));
    }

    void set_driving_cell(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, {{"-lib_cell", true},
                                            {"-pin", true},
                                            {"-from_pin", true},
                                            {"-input_transition_rise", true},
                                            {"-input_transition_fall", true},
                                            {"-max", false},
                                            {"-min", false}});
        int line = words.front().line;
        refuse_min(arguments, "driving cells");
        if (arguments.positionals.empty())
            fail_at(file_, line, "set_driving_cell needs ports");
        extra_words(arguments, 1);
        if (!arguments.has("-lib_cell"))
            fail_at(file_, line, "set_driving_cell needs -lib_cell");

        // A cell without a slew at its input would need one made up here
        if (!arguments.has("-input_transition_rise") || !arguments.has("-input_transition_fall"))
            fail_at(file_, line,
                    "set_driving_cell needs -input_transition_rise and -input_transition_fall; "
                    "we take no default slew at the driving cell's input");

        DrivingCell entry;
        entry.file = file_;
        entry.line = line;
        entry.cell = plain_name(arguments.value("-lib_cell"), "a cell name");
        if (arguments.has("-pin"))
            entry.pin = plain_name(arguments.value("-pin"), "a pin name");
        if (arguments.has("-from_pin"))
            entry.from_pin = plain_name(arguments.value("-from_pin"), "a pin name");
        entry.rise_transition = transition(arguments.value("-input_transition_rise"));
        entry.fall_transition = transition(arguments.value("-input_transition_fall"));

        Objects ports = objects(*arguments.positionals.front(), inputs());
        entry.ports = ports.ports;
        entry.all_inputs = ports.all_inputs;
        entry.no_clocks = ports.no_clocks;
        if (entry.no_clocks)
            entry.clock_ports = clock_sources();
        result_.driving_cells.push_back(std::move(entry));
    }

    void set_load(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, {{"-pin_load", false},
                                            {"-wire_load", false},
                                            {"-subtract_pin_load", false},
                                            {"-max", false},
                                            {"-min", false}});
        refuse_min(arguments, "loads");
        if (arguments.has("-wire_load"))
            fail_at(file_, arguments.line("-wire_load"),
                    "set_load -wire_load is not supported; the wire capacitance comes from the SPEF");
        if (arguments.has("-subtract_pin_load"))
            fail_at(file_, arguments.line("-subtract_pin_load"), "set_load -subtract_pin_load is not supported");
        value_and_objects(arguments, words.front(), "load", "ports");

        const Word& list = *arguments.positionals[1];
        if (is_call(list, "get_nets"))
            fail_at(file_, list.line, "set_load on a net is not supported");

        PortLoad entry;
        entry.file = file_;
        entry.line = words.front().line;
        entry.capacitance = load(*arguments.positionals[0]);
        Objects ports = objects(list, outputs());
        entry.ports = ports.ports;
        entry.all_outputs = ports.all_outputs;
        result_.loads.push_back(std::move(entry));
    }

    void port_delay(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        Arguments arguments = split(words, {{"-clock", true},
                                            {"-clock_fall", false},
                                            {"-add_delay", false},
                                            {"-rise", false},
                                            {"-fall", false},
                                            {"-max", false},
                                            {"-min", false}});
        value_and_objects(arguments, head, "delay", "ports");
        number(*arguments.positionals[0], "delay");

        if (arguments.has("-clock"))
            one_clock(arguments.value("-clock"), "-clock");
        else if (arguments.has("-clock_fall"))
            fail_at(file_, arguments.line("-clock_fall"), "-clock_fall needs -clock");

        Accepted ports = head.text == "set_input_delay" ? inputs() : outputs();
        keep({head.text, objects(*arguments.positionals[1], ports).ports, file_, head.line});
    }

    void path_exception(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        bool delay = head.text != "set_false_path";

        OptionTable table = {{"-rise", false}, {"-fall", false}};
        for (const char* edge : {"-", "-rise_", "-fall_"}) {
            for (const char* point : {"from", "to", "through"})
                table[edge + std::string(point)] = true;
        }
        if (delay) {
            table["-ignore_clock_latency"] = false;
        } else {
            table["-setup"] = false;
            table["-hold"] = false;
        }
        Arguments arguments = split(words, table, {"-through", "-rise_through", "-fall_through"});

        if (delay) {
            if (arguments.positionals.empty())
                fail_at(file_, head.line, head.text + " needs a delay");
            extra_words(arguments, 1);
            number(*arguments.positionals.front(), "delay");
        } else {
            extra_words(arguments, 0);
        }

        UnusedCommand entry{head.text, {}, file_, head.line};
        bool points = false;
        for (const Option& option : arguments.sequence) {
            if (!option.value)
                continue;
            const std::string& flag = option.flag->text;
            Accepted accepted{"", {"get_ports", "get_pins", "get_cells"}, true};
            if (flag.find("through") != std::string::npos) {
                accepted.commands.push_back("get_nets");
            } else {
                accepted.commands.push_back("get_clocks");
                accepted.commands.push_back(flag.find("from") != std::string::npos ? "all_inputs" : "all_outputs");
            }

            Objects found = objects(*option.value, accepted);
            for (const std::string& clock : found.clocks)
                created_clock(clock, option.value->line);
            entry.ports.insert(entry.ports.end(), found.ports.begin(), found.ports.end());
            points = true;
        }
        if (!points)
            fail_at(file_, head.line, head.text + " needs -from, -to or -through");
        keep(std::move(entry));
    }

    void set_clock_uncertainty(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        Arguments arguments = split(words, {{"-from", true},
                                            {"-rise_from", true},
                                            {"-fall_from", true},
                                            {"-to", true},
                                            {"-rise_to", true},
                                            {"-fall_to", true},
                                            {"-rise", false},
                                            {"-fall", false},
                                            {"-setup", false},
                                            {"-hold", false}});
        const Option* from = one_of(arguments, {"-from", "-rise_from", "-fall_from"});
        const Option* to = one_of(arguments, {"-to", "-rise_to", "-fall_to"});

        // between clocks
        if (from || to) {
            if (!from || !to)
                fail_at(file_, (from ? from : to)->flag->line,
                        "set_clock_uncertainty between clocks needs both -from and -to");
            if (arguments.positionals.empty())
                fail_at(file_, head.line, "set_clock_uncertainty needs a value");
            extra_words(arguments, 1);
            number(*arguments.positionals.front(), "uncertainty");
            clocks_of(*from->value);
            clocks_of(*to->value);
            keep({head.text, {}, file_, head.line});
            return;
        }

        // on clocks, ports or pins; OpenSTA takes edges only between clocks
        for (const char* edge : {"-rise", "-fall"}) {
            if (arguments.has(edge))
                fail_at(file_, arguments.line(edge),
                        std::string(edge) + " is only for uncertainty between clocks, with -from and -to");
        }
        value_and_objects(arguments, head, "value", "clocks, ports or pins");
        number(*arguments.positionals[0], "uncertainty");
        const Word& list = *arguments.positionals[1];
        Objects found = objects(list, clock_objects());
        clocks_in(found, list.line);
        keep({head.text, found.ports, file_, head.line});
    }

    void set_clock_latency(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        Arguments arguments = split(words, {{"-source", false},
                                            {"-clock", true},
                                            {"-rise", false},
                                            {"-fall", false},
                                            {"-min", false},
                                            {"-max", false},
                                            {"-early", false},
                                            {"-late", false}});
        for (const char* flag : {"-early", "-late"}) {
            if (arguments.has(flag) && !arguments.has("-source"))
                fail_at(file_, arguments.line(flag), std::string(flag) + " is only for source latency, with -source");
        }
        value_and_objects(arguments, head, "latency", "clocks, ports or pins");
        number(*arguments.positionals[0], "latency");
        if (arguments.has("-clock"))
            one_clock(arguments.value("-clock"), "-clock");

        const Word& list = *arguments.positionals[1];
        Objects found = objects(list, clock_objects());
        clocks_in(found, list.line);
        keep({head.text, found.ports, file_, head.line});
    }

    void set_clock_groups(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        Arguments arguments = split(words,
                                    {{"-name", true},
                                     {"-logically_exclusive", false},
                                     {"-physically_exclusive", false},
                                     {"-asynchronous", false},
                                     {"-allow_paths", false},
                                     {"-group", true}},
                                    {"-group"});
        extra_words(arguments, 0);
        if (arguments.has("-name"))
            plain_name(arguments.value("-name"), "a group name");

        int kinds = arguments.has("-logically_exclusive") + arguments.has("-physically_exclusive") +
                    arguments.has("-asynchronous");
        if (kinds != 1)
            fail_at(file_, head.line,
                    "set_clock_groups needs exactly one of -logically_exclusive, -physically_exclusive and "
                    "-asynchronous");
        if (arguments.has("-allow_paths") && !arguments.has("-asynchronous"))
            fail_at(file_, arguments.line("-allow_paths"), "-allow_paths is only for -asynchronous groups");

        if (!arguments.has("-group"))
            fail_at(file_, head.line, "set_clock_groups needs -group");
        for (const Option& option : arguments.sequence) {
            if (option.flag->text == "-group")
                clocks_of(*option.value);
        }
        keep({head.text, {}, file_, head.line});
    }

    // set_max_fanout, set_max_capacitance and set_max_transition
    void design_rule(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        std::string what = head.text.substr(std::string("set_max_").size());
        OptionTable table;
        if (what == "transition")
            table = {{"-clock_path", false}, {"-data_path", false}, {"-rise", false}, {"-fall", false}};
        Arguments arguments = split(words, table);
        value_and_objects(arguments, head, what, "ports or [current_design]");

        const Word& value = *arguments.positionals[0];
        if (number(value, what) < 0)
            fail_at(file_, value.line, what + " must not be negative, found " + single(value, what));

        Accepted limited{"get_ports", {"get_ports"}};
        if (what == "fanout") {
            limited.commands.push_back("all_inputs");
        } else {
            limited.commands.insert(limited.commands.begin() + 1, "get_pins");
            limited.commands.push_back("all_outputs");
        }
        if (what == "transition") {
            limited.commands.insert(limited.commands.begin() + 2, "get_clocks");
            limited.commands.push_back("all_clocks");
        }
        limited.commands.push_back("current_design");

        const Word& list = *arguments.positionals[1];
        Objects found = objects(list, limited);
        clocks_in(found, list.line);
        keep({head.text, found.ports, file_, head.line});
    }

    // OpenSTA's set_units sets nothing: it checks the units against the
    // library's. We do the same for time and capacitance, the two we scale by.
    void set_units(const std::vector<Word>& words)
    {
        static const std::map<std::string, std::pair<std::string, std::string>> units = {
            {"-time", {"s", "ns"}},         {"-capacitance", {"F", "pF"}}, {"-resistance", {"ohm", "kohm"}},
            {"-voltage", {"V", "V"}},       {"-current", {"A", "mA"}},     {"-power", {"W", "nW"}},
            {"-distance", {"m", "um"}}};
        OptionTable table;
        for (const auto& unit : units)
            table[unit.first] = true;
        Arguments arguments = split(words, table);
        extra_words(arguments, 0);

        for (const Option& option : arguments.sequence) {
            const std::string& flag = option.flag->text;
            const auto& [suffix, example] = units.at(flag);
            std::string text = single(*option.value, "a unit");
            std::optional<double> scale = unit_scale(text, suffix);
            if (!scale)
                fail_at(file_, option.value->line,
                        "set_units " + flag + " '" + text + "' is not a unit such as " + example);

            double expected = flag == "-time" ? time_unit_ : flag == "-capacitance" ? capacitance_unit_ : *scale;
            if (!same_scale(*scale, expected))
                fail_at(file_, option.value->line,
                        "set_units " + flag + " " + text + " does not match the library " + flag.substr(1) +
                            " unit " + unit_text(expected, suffix));
        }
        keep({words.front().text, {}, file_, words.front().line});
    }

    void current_design(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, {});
        if (arguments.positionals.empty())
            fail_at(file_, words.front().line, "current_design needs a design name");
        extra_words(arguments, 1);
        plain_name(*arguments.positionals.front(), "a design name");
        keep({words.front().text, {}, file_, words.front().line});
    }

    static OptionTable transition_options()
    {
        return {{"-rise", false}, {"-fall", false}, {"-min", false}, {"-max", false}};
    }

    static Accepted inputs() { return {"get_ports", {"get_ports", "all_inputs"}}; }

    static Accepted outputs() { return {"get_ports", {"get_ports", "all_outputs"}}; }

    static Accepted clock_objects() { return {"get_clocks", {"get_clocks", "all_clocks", "get_ports", "get_pins"}}; }

    void one_clock(const Word& word, const std::string& option)
    {
        Objects found = objects(word, {"get_clocks", {"get_clocks"}});
        if (found.clocks.size() != 1)
            fail_at(file_, word.line, option + " takes one clock, found " + describe(word));
        created_clock(found.clocks.front(), word.line);
    }

    // The one option of the group that is given, or nullptr
    const Option* one_of(const Arguments& arguments, const std::vector<std::string>& group)
    {
        const Option* result = nullptr;
        for (const std::string& name : group) {
            if (!arguments.has(name))
                continue;
            if (result)
                fail_at(file_, arguments.line(name), result->flag->text + " and " + name + " cannot both be given");
            result = &arguments.options.at(name);
        }
        return result;
    }

    // Words that start with a dash are options, except negative numbers
    Arguments split(const std::vector<Word>& words, const OptionTable& table,
                    const std::set<std::string>& repeatable = {})
    {
        const std::string& command = words.front().text;
        Arguments result;
        for (std::size_t i = 1; i < words.size(); ++i) {
            const Word& word = words[i];
            bool option = word.kind == Word::Kind::bare && !word.text.empty() && word.text[0] == '-' &&
                          !parse_number(word.text);
            if (!option) {
                result.positionals.push_back(&word);
                continue;
            }

            auto known = table.find(word.text);
            if (known == table.end())
                fail_at(file_, word.line, "unknown option " + word.text + " for " + command);
            if (result.has(word.text) && repeatable.count(word.text) == 0)
                fail_at(file_, word.line, word.text + " is given twice");

            Option parsed;
            parsed.flag = &word;
            if (known->second) {
                if (i + 1 == words.size())
                    fail_at(file_, word.line, word.text + " needs a value");
                parsed.value = &words[++i];
            }
            result.options.emplace(word.text, parsed);
            result.sequence.push_back(parsed);
        }
        return result;
    }

    void extra_words(const Arguments& arguments, std::size_t expected)
    {
        if (arguments.positionals.size() > expected) {
            const Word& extra = *arguments.positionals[expected];
            fail_at(file_, extra.line, "extra word " + describe(extra));
        }
    }

    void value_and_objects(const Arguments& arguments, const Word& head, const std::string& value,
                           const std::string& what)
    {
        if (arguments.positionals.empty())
            fail_at(file_, head.line, head.text + " needs a " + value + " and " + what);
        if (arguments.positionals.size() == 1)
            fail_at(file_, arguments.positionals[0]->line,
                    head.text + " needs " + what + " after the " + value);
        extra_words(arguments, 2);
    }

    // We time max only: -max is what no flag means, and -min is refused so
    // that a min-only file cannot leave the max value unset unnoticed.
    void refuse_min(const Arguments& arguments, const std::string& what)
    {
        if (arguments.has("-min"))
            fail_at(file_, arguments.line("-min"), "-min is not supported; only max " + what + " are timed");
    }

    Edges edges(const Arguments& arguments)
    {
        refuse_min(arguments, "transitions");
        Edges result;
        result.rise = arguments.has("-rise");
        result.fall = arguments.has("-fall");
        if (!result.rise && !result.fall)
            result.rise = result.fall = true;
        return result;
    }

    double transition(const Word& word)
    {
        double value = number(word, "transition");
        if (value < 0)
            fail_at(file_, word.line, "transition must not be negative, found " + single(word, "transition"));
        return seconds(value, word.line);
    }

    double load(const Word& word)
    {
        double value = number(word, "load");
        if (value < 0)
            fail_at(file_, word.line, "load must not be negative, found " + single(word, "load"));
        double result = value * capacitance_unit_;
        if (!std::isfinite(result))
            fail_at(file_, word.line, "load is out of range");
        return result;
    }

    void check_whole(const Word& word, const std::string& what)
    {
        double value = number(word, what);
        if (value < 1 || value != std::floor(value))
            fail_at(file_, word.line, what + " takes a positive whole number, found " + single(word, what));
    }

    void check_edges(const Word& word)
    {
        bool odd = word.kind == Word::Kind::braced && word.items.size() >= 3 && word.items.size() % 2 == 1;
        if (!odd)
            fail_at(file_, word.line, "-edges takes an odd count of three or more edges, as {1 3 5}; found " +
                                          describe(word));
        double previous = 0;
        for (const std::string& item : word.items) {
            std::optional<double> edge = parse_number(item);
            if (!edge || *edge <= previous || *edge != std::floor(*edge))
                fail_at(file_, word.line, "-edges must be whole edge numbers rising from 1, found " + describe(word));
            previous = *edge;
        }
    }

    // Ports that carry a clock so far, which all_inputs -no_clocks leaves out
    std::vector<std::string> clock_sources() const
    {
        std::vector<std::string> result;
        for (const Clock& clock : result_.clocks)
            result.insert(result.end(), clock.ports.begin(), clock.ports.end());
        return result;
    }

    std::string place(const std::string& file, int line) const
    {
        return "line " + std::to_string(line) + (file == file_ ? "" : " of " + file);
    }

    // A port or pin carries one clock unless -add says otherwise. A clock of
    // the same name is replaced, as SDC redefines it, and kept in unused.
    void add_clock(Clock clock, bool add)
    {
        auto earlier = std::find_if(result_.clocks.begin(), result_.clocks.end(),
                                    [&](const Clock& other) { return other.name == clock.name; });

        for (auto other = result_.clocks.begin(); other != result_.clocks.end(); ++other) {
            if (add || other == earlier)
                continue;
            for (const std::string& port : clock.ports) {
                if (overlaps(other->ports, port))
                    fail_at(file_, clock.line, "port " + port + " already carries clock " + other->name + " from " +
                                                   place(other->file, other->line));
            }
            for (const std::string& pin : clock.pins) {
                if (std::find(other->pins.begin(), other->pins.end(), pin) != other->pins.end())
                    fail_at(file_, clock.line, "pin " + pin + " already carries clock " + other->name + " from " +
                                                   place(other->file, other->line));
            }
        }

        if (earlier != result_.clocks.end()) {
            UnusedCommand entry{earlier->generated ? "create_generated_clock" : "create_clock", earlier->ports,
                                earlier->file, earlier->line};
            if (earlier->source_is_port)
                entry.ports.push_back(earlier->source);
            keep(std::move(entry), clock_files_.at(earlier->name));
            result_.clocks.erase(earlier);
        }
        clock_files_[clock.name] = files_.size() - 1;
        result_.clocks.push_back(std::move(clock));
    }

    // In file order, which only an earlier clock definition can break
    void keep(UnusedCommand entry, std::optional<std::size_t> file_number = std::nullopt)
    {
        std::pair<std::size_t, int> key{file_number.value_or(files_.size() - 1), entry.line};
        auto position = std::upper_bound(unused_places_.begin(), unused_places_.end(), key);
        result_.unused.insert(result_.unused.begin() + (position - unused_places_.begin()), std::move(entry));
        unused_places_.insert(position, key);
    }

    Clock& created_clock(const std::string& name, int line)
    {
        auto clock = std::find_if(result_.clocks.begin(), result_.clocks.end(),
                                  [&](const Clock& candidate) { return candidate.name == name; });
        if (clock == result_.clocks.end())
            fail_at(file_, line, "clock " + name + " is not created before this line");
        return *clock;
    }

    std::vector<Clock*> clocks_of(const Word& word)
    {
        return clocks_in(objects(word, {"get_clocks", {"get_clocks", "all_clocks"}}), word.line);
    }

    std::vector<Clock*> clocks_in(const Objects& found, int line)
    {
        std::vector<Clock*> result;
        for (const std::string& name : found.clocks)
            result.push_back(&created_clock(name, line));
        if (found.all_clocks) {
            if (result_.clocks.empty())
                fail_at(file_, line, "[all_clocks] finds no clock; none is created before this line");
            for (Clock& clock : result_.clocks)
                result.push_back(&clock);
        }
        return result;
    }

    Objects objects(const Word& word, const Accepted& accepted)
    {
        Objects result;
        if (word.kind != Word::Kind::command) {
            if (accepted.plain.empty())
                fail_at(file_, word.line, "expected " + choices(accepted) + ", found " + describe(word));
            collect(result, accepted.plain, names(word, accepted.plain));
            return result;
        }

        if (accepted.list && is_call(word, "list")) {
            if (word.words.size() == 1)
                fail_at(file_, word.line, "empty list");
            for (std::size_t i = 1; i < word.words.size(); ++i) {
                const Word& item = word.words[i];
                if (item.kind != Word::Kind::command || is_call(item, "list"))
                    fail_at(file_, item.line,
                            "expected " + choices(accepted) + " in the list, found " + describe(item));
                call(item, accepted, result);
            }
            return result;
        }

        call(word, accepted, result);
        return result;
    }

    // One bracketed getter or all_ command
    void call(const Word& word, const Accepted& accepted, Objects& result)
    {
        if (word.words.empty())
            fail_at(file_, word.line, "empty brackets");
        const Word& head = word.words.front();
        bool known = head.kind == Word::Kind::bare &&
                     std::find(accepted.commands.begin(), accepted.commands.end(), head.text) !=
                         accepted.commands.end();
        if (!known)
            fail_at(file_, head.line, "expected " + choices(accepted) + ", found " + describe(word));
        const std::string& command = head.text;

        if (command == "current_design") {
            if (word.words.size() > 1)
                fail_at(file_, word.words[1].line, "current_design takes no arguments here");
            result.design = true;
            return;
        }

        if (command.compare(0, 4, "all_") == 0) {
            for (std::size_t i = 1; i < word.words.size(); ++i) {
                const Word& argument = word.words[i];
                bool no_clocks = command == "all_inputs" && argument.kind == Word::Kind::bare &&
                                 argument.text == "-no_clocks";
                if (!no_clocks)
                    fail_at(file_, argument.line,
                            command == "all_inputs" ? "all_inputs takes only -no_clocks, found " + describe(argument)
                                                    : command + " takes no arguments");
                result.no_clocks = true;
            }
            if (command == "all_inputs")
                result.all_inputs = true;
            else if (command == "all_outputs")
                result.all_outputs = true;
            else
                result.all_clocks = true;
            return;
        }

        if (word.words.size() == 1)
            fail_at(file_, head.line, command + " needs a name or a braced list");
        for (std::size_t i = 1; i < word.words.size(); ++i) {
            const Word& argument = word.words[i];
            if (argument.kind == Word::Kind::bare && argument.text[0] == '-')
                fail_at(file_, argument.line, "unknown option " + argument.text + " for " + command);
        }
        if (word.words.size() > 2)
            fail_at(file_, word.words[2].line, "extra word " + describe(word.words[2]) + " in " + command +
                                                   "; list several names in braces");
        collect(result, command, names(word.words[1], command));
    }

    static std::string choices(const Accepted& accepted)
    {
        std::string text;
        for (std::size_t i = 0; i < accepted.commands.size(); ++i) {
            const std::string& command = accepted.commands[i];
            if (i > 0)
                text += i + 1 == accepted.commands.size() ? " or " : ", ";
            bool bare = command.compare(0, 4, "all_") == 0 || command == "current_design";
            text += bare ? "[" + command + "]" : "[" + command + " ...]";
        }
        return text;
    }

    static void collect(Objects& result, const std::string& getter, const std::vector<std::string>& names)
    {
        std::vector<std::string>& list = getter == "get_ports"    ? result.ports
                                         : getter == "get_pins"   ? result.pins
                                         : getter == "get_clocks" ? result.clocks
                                         : getter == "get_cells"  ? result.cells
                                                                  : result.nets;
        list.insert(list.end(), names.begin(), names.end());
    }

    std::vector<std::string> names(const Word& word, const std::string& getter)
    {
        std::vector<std::string> result;
        if (word.kind == Word::Kind::command)
            fail_at(file_, word.line, "expected names for " + getter + ", found " + describe(word));
        if (word.kind == Word::Kind::bare)
            result.push_back(word.text);
        else
            result = word.items;

        if (result.empty())
            fail_at(file_, word.line, "empty list " + describe(word));
        for (const std::string& name : result) {
            if (getter == "get_pins")
                check_pin(name, word.line);
            else
                check_name(name, word.line);
        }
        return result;
    }

    // Patterns would match nothing here, since we compare names exactly
    void check_name(const std::string& name, int line)
    {
        if (name.find_first_of("*?") != std::string::npos)
            fail_at(file_, line, "wildcards are not supported, found " + name);
        if (name.find_first_of("$;\"\\") != std::string::npos)
            fail_at(file_, line, "not a plain name: " + name);

        // bus bits only, as a[3]
        std::size_t open = name.find('[');
        std::string bus = name.substr(0, open);
        bool bit = open == std::string::npos || (!bus.empty() && names_port(bus, name));
        if (!bit || bus.find(']') != std::string::npos)
            fail_at(file_, line, "brackets are only for a bus bit, as a[3]; found " + name);
    }

    void check_pin(const std::string& name, int line)
    {
        std::size_t start = 0;
        int parts = 0;
        while (true) {
            std::size_t slash = name.find('/', start);
            std::string part = name.substr(start, slash == std::string::npos ? slash : slash - start);
            if (part.empty())
                fail_at(file_, line, "expected a pin as inst/pin, found " + name);
            check_name(part, line);
            ++parts;
            if (slash == std::string::npos)
                break;
            start = slash + 1;
        }
        if (parts < 2)
            fail_at(file_, line, "expected a pin as inst/pin, found " + name);
    }

    std::string plain_name(const Word& word, const std::string& what)
    {
        std::string name = single(word, what);
        check_name(name, word.line);
        return name;
    }

    std::string single(const Word& word, const std::string& what)
    {
        if (word.kind == Word::Kind::bare)
            return word.text;
        if (word.kind == Word::Kind::braced && word.items.size() == 1)
            return word.items.front();
        fail_at(file_, word.line, "expected " + what + ", found " + describe(word));
    }

    double number(const Word& word, const std::string& what)
    {
        std::string text = single(word, what);
        std::optional<double> value = parse_number(text);
        if (!value)
            fail_at(file_, word.line, what + " '" + text + "' is not a number");
        return *value;
    }

    double parse_edge(const std::string& text, int line)
    {
        std::optional<double> value = parse_number(text);
        if (!value)
            fail_at(file_, line, "waveform edge '" + text + "' is not a number");
        return *value;
    }

    double seconds(double value, int line)
    {
        double result = value * time_unit_;
        if (!std::isfinite(result))
            fail_at(file_, line, "time is out of range");
        return result;
    }
};

void check_units(const std::string& label, double time_unit, double capacitance_unit)
{
    if (!std::isfinite(time_unit) || time_unit <= 0)
        throw Error(label + ": time unit must be a positive number");
    if (!std::isfinite(capacitance_unit) || capacitance_unit <= 0)
        throw Error(label + ": capacitance unit must be a positive number");
}

}  // namespace

Constraints read_constraints_text(const std::string& text, const std::string& file_label, double time_unit,
                                  double capacitance_unit)
{
    check_units(file_label, time_unit, capacitance_unit);
    Reader reader(time_unit, capacitance_unit);
    reader.read(text, file_label);
    return reader.take();
}

Constraints read_constraints(const std::vector<std::string>& paths, double time_unit, double capacitance_unit)
{
    if (paths.empty())
        throw Error("no SDC file given");
    check_units(join_words(paths, ", "), time_unit, capacitance_unit);

    Reader reader(time_unit, capacitance_unit);
    for (const std::string& path : paths)
        reader.read(read_file_text(path), path);
    return reader.take();
}

Constraints read_constraints(const std::string& path, double time_unit, double capacitance_unit)
{
    return read_constraints(std::vector<std::string>{path}, time_unit, capacitance_unit);
}

}  // namespace arrivalcalc::timing
