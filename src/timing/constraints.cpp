#include "timing/constraints.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <map>

namespace arrivalcalc::timing {

const Clock* Constraints::find_clock(const std::string& name) const
{
    for (const Clock& clock : clocks) {
        if (clock.name == name)
            return &clock;
    }
    return nullptr;
}

const Clock* Constraints::clock_of_port(const std::string& port) const
{
    for (const Clock& clock : clocks) {
        if (std::find(clock.ports.begin(), clock.ports.end(), port) != clock.ports.end())
            return &clock;
    }
    return nullptr;
}

std::optional<double> Constraints::input_transition(const std::string& port, bool rising) const
{
    for (auto entry = input_transitions.rbegin(); entry != input_transitions.rend(); ++entry) {
        bool covered = entry->all_inputs ||
                       std::find(entry->ports.begin(), entry->ports.end(), port) != entry->ports.end();
        const std::optional<double>& value = rising ? entry->rise : entry->fall;
        if (covered && value)
            return value;
    }
    return std::nullopt;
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
    std::map<std::string, Option> options;
    std::vector<const Word*> positionals;

    bool has(const std::string& name) const { return options.count(name) > 0; }
};

// Option name, and whether a value follows it
using OptionTable = std::map<std::string, bool>;

// Ports or clocks; all_inputs stands for every input
struct Targets {
    std::vector<std::string> names;
    bool all_inputs = false;
};

struct Edges {
    bool rise = false;
    bool fall = false;
};

class Reader {
public:
    Reader(const std::string& file, double time_unit) : file_(file), time_unit_(time_unit)
    {
        result_.file = file;
    }

    void command(const std::vector<Word>& words)
    {
        const Word& head = words.front();
        if (head.kind != Word::Kind::bare)
            fail_at(file_, head.line, "expected a command name, found " + describe(head));

        if (head.text == "create_clock")
            create_clock(words);
        else if (head.text == "set_clock_transition")
            set_clock_transition(words);
        else if (head.text == "set_input_transition")
            set_input_transition(words);
        else
            fail_at(file_, head.line, "unsupported command " + head.text);
    }

    Constraints take() { return std::move(result_); }

private:
    const std::string& file_;
    double time_unit_;
    Constraints result_;

    void create_clock(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, {{"-name", true}, {"-period", true}, {"-waveform", true}});
        int line = words.front().line;

        Clock clock;
        clock.line = line;

        // source ports
        if (arguments.positionals.empty())
            fail_at(file_, line, "create_clock needs a source port; virtual clocks are not supported");
        extra_words(arguments, 1);
        clock.ports = targets(*arguments.positionals.front(), "get_ports", false).names;

        // period
        if (!arguments.has("-period"))
            fail_at(file_, line, "create_clock needs -period");
        const Word& period = *arguments.options.at("-period").value;
        double period_value = number(period, "-period");
        if (period_value <= 0)
            fail_at(file_, period.line, "clock period must be positive, found " + single(period, "-period"));
        clock.period = seconds(period_value, period.line);
        clock.rise_edge = 0.0;
        clock.fall_edge = clock.period / 2;

        // waveform
        if (arguments.has("-waveform")) {
            const Word& waveform = *arguments.options.at("-waveform").value;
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

        // name
        if (arguments.has("-name")) {
            const Word& name = *arguments.options.at("-name").value;
            clock.name = single(name, "a clock name");
            check_name(clock.name, name.line);
        } else {
            clock.name = clock.ports.front();
        }

        // redefinitions
        if (const Clock* other = result_.find_clock(clock.name))
            fail_at(file_, line, "clock " + clock.name + " is already created at line " +
                                     std::to_string(other->line));
        for (const std::string& port : clock.ports) {
            if (const Clock* other = result_.clock_of_port(port))
                fail_at(file_, line, "port " + port + " already carries clock " + other->name +
                                         " from line " + std::to_string(other->line));
        }

        result_.clocks.push_back(std::move(clock));
    }

    void set_clock_transition(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, transition_options());
        Edges chosen = edges(arguments);
        expect_value_and_targets(arguments, words.front(), "a clock");
        double value = transition(*arguments.positionals[0]);
        const Word& list = *arguments.positionals[1];

        for (const std::string& name : targets(list, "get_clocks", false).names) {
            auto clock = std::find_if(result_.clocks.begin(), result_.clocks.end(),
                                      [&](const Clock& candidate) { return candidate.name == name; });
            if (clock == result_.clocks.end())
                fail_at(file_, list.line, "clock " + name + " is not created before this line");
            if (chosen.rise)
                clock->rise_transition = value;
            if (chosen.fall)
                clock->fall_transition = value;
        }
    }

    void set_input_transition(const std::vector<Word>& words)
    {
        Arguments arguments = split(words, transition_options());
        Edges chosen = edges(arguments);
        expect_value_and_targets(arguments, words.front(), "ports");

        InputTransition entry;
        entry.line = words.front().line;
        double value = transition(*arguments.positionals[0]);
        Targets ports = targets(*arguments.positionals[1], "get_ports", true);
        entry.ports = ports.names;
        entry.all_inputs = ports.all_inputs;
        if (chosen.rise)
            entry.rise = value;
        if (chosen.fall)
            entry.fall = value;
        result_.input_transitions.push_back(std::move(entry));
    }

    static OptionTable transition_options()
    {
        return {{"-rise", false}, {"-fall", false}, {"-min", false}, {"-max", false}};
    }

    // Words that start with a dash are options, except negative numbers
    Arguments split(const std::vector<Word>& words, const OptionTable& table)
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
            if (result.has(word.text))
                fail_at(file_, word.line, word.text + " is given twice");

            Option parsed;
            parsed.flag = &word;
            if (known->second) {
                if (i + 1 == words.size())
                    fail_at(file_, word.line, word.text + " needs a value");
                parsed.value = &words[++i];
            }
            result.options[word.text] = parsed;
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

    void expect_value_and_targets(const Arguments& arguments, const Word& head, const std::string& what)
    {
        if (arguments.positionals.empty())
            fail_at(file_, head.line, head.text + " needs a transition and " + what);
        if (arguments.positionals.size() == 1)
            fail_at(file_, arguments.positionals[0]->line, head.text + " needs " + what + " after the transition");
        extra_words(arguments, 2);
    }

    // We time max only: -max is what no flag means, and -min is refused so
    // that a min-only file cannot leave the max transition unset unnoticed.
    Edges edges(const Arguments& arguments)
    {
        if (arguments.has("-min"))
            fail_at(file_, arguments.options.at("-min").flag->line,
                    "-min is not supported; only max transitions are timed");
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

    Targets targets(const Word& word, const std::string& getter, bool allow_all_inputs)
    {
        if (word.kind != Word::Kind::command) {
            Targets result;
            result.names = names(word, getter);
            return result;
        }

        if (word.words.empty())
            fail_at(file_, word.line, "empty brackets");
        const Word& head = word.words.front();
        bool all_inputs = head.kind == Word::Kind::bare && head.text == "all_inputs";
        if (all_inputs && allow_all_inputs) {
            if (word.words.size() > 1)
                fail_at(file_, word.words[1].line, "all_inputs takes no arguments here");
            Targets result;
            result.all_inputs = true;
            return result;
        }
        if (head.kind != Word::Kind::bare || head.text != getter)
            fail_at(file_, head.line, "expected [" + getter + " ...], found " + describe(word));

        if (word.words.size() == 1)
            fail_at(file_, head.line, getter + " needs a name or a braced list");
        for (std::size_t i = 1; i < word.words.size(); ++i) {
            const Word& argument = word.words[i];
            if (argument.kind == Word::Kind::bare && argument.text[0] == '-')
                fail_at(file_, argument.line, "unknown option " + argument.text + " for " + getter);
        }
        if (word.words.size() > 2)
            fail_at(file_, word.words[2].line, "extra word " + describe(word.words[2]) + " in " + getter +
                                                   "; list several names in braces");

        Targets result;
        result.names = names(word.words[1], getter);
        return result;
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
        for (const std::string& name : result)
            check_name(name, word.line);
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
        int depth = 0;
        for (char c : name) {
            depth += c == '[';
            depth -= c == ']';
            if (depth < 0 || depth > 1)
                fail_at(file_, line, "unbalanced bracket in " + name);
        }
        if (depth != 0)
            fail_at(file_, line, "unbalanced bracket in " + name);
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

}  // namespace

Constraints read_constraints_text(const std::string& text, const std::string& file_label, double time_unit)
{
    if (!std::isfinite(time_unit) || time_unit <= 0)
        throw Error(file_label + ": time unit must be a positive number");

    Reader reader(file_label, time_unit);
    for (const Command& command : split_commands(text, file_label)) {
        std::size_t start = 0;
        while (start < command.text.size() && blank(command.text[start]))
            ++start;
        if (start == command.text.size())
            continue;

        // Tcl would fold the next line into the comment, command and all
        if (command.text[start] == '#') {
            if (command.lines.back() != command.lines[start])
                fail_at(file_label, command.lines[start], "comment ends in a continuation backslash");
            continue;
        }

        reader.command(Scanner(command, file_label).words());
    }
    return reader.take();
}

Constraints read_constraints(const std::string& path, double time_unit)
{
    return read_constraints_text(read_file_text(path), path, time_unit);
}

}  // namespace arrivalcalc::timing
