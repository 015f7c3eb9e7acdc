#include "arc_sequences.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace arrivalcalc::bench {

namespace {

constexpr double sequence_start = 10e-12;

// The clear pin is released this long before the first clock edge, far
// beyond the recovery time of any sky130_fd_sc_hd flip-flop
constexpr double release_lead = 1e-9;

// Pauses between the enable deck's steps
constexpr double float_gap = 100e-12;

// A switch holds the output at the rail it will leave until the enable input
// crosses its threshold, where the arc's delay starts. On its load alone the
// output is pushed past the supply when the data input changes (2.2 V at tt
// with 0.5 fF), and with a slow enable ramp the driver, partly on, draws it
// off the rail long before that point: released at the ramp's start, the
// rising 20 to 80% time at 1.6 ns and 0.5 fF was 507 ps against 205 ps.
// The switch's control ramp is centred on the crossing.
constexpr double hold_release_ramp = 10e-12;
const char* const hold_lines =
    "s_hold {{OUTPUT}} hold_rail hold_control 0 hold_switch\n"
    ".model hold_switch sw vt={{THRESHOLD}} vh=0 ron=100 roff=1e15";

// An output has settled within 1% of the swing from its rail, and an enable
// edge may start within 10% of the other rail
constexpr double settled_fraction = 0.01;
constexpr double start_fraction = 0.10;

std::string volts(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.4g V", value);
    return buffer;
}

std::string where(std::size_t slew, std::size_t load)
{
    return "at slew " + std::to_string(slew) + ", load " + std::to_string(load);
}

std::string crossing(const std::string& node, double level, bool rising, double from)
{
    return "v(" + node + ") val=" + spice_number(level) + (rising ? " rise=1" : " fall=1") +
           " td=" + spice_number(from);
}

// The alter, tran, meas and print lines of one table point
class PointBlock {
public:
    PointBlock(std::size_t slew, std::size_t load, const Conditions& conditions)
        : slew_(slew), load_(load), conditions_(conditions)
    {
    }

    void source(const std::string& pin, const Waveform& waveform)
    {
        lines_.push_back("alter @" + source_name(pin) + "[pwl] = " + waveform.pwl());
    }

    void transient(double load, double max_step, double stop)
    {
        lines_.push_back("alter cload = " + spice_number(load));
        lines_.push_back("tran " + spice_number(max_step) + " " + spice_number(stop + max_step));
    }

    // input threshold to output threshold, both counted from the edge's start
    void delay(const std::string& quantity, const std::string& input, bool input_rising, const std::string& output,
               bool output_rising, double from)
    {
        const liberty::Thresholds& thresholds = conditions_.thresholds;
        double vdd = conditions_.vdd;
        double input_level = (input_rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
        double output_level = (output_rising ? thresholds.output_rise : thresholds.output_fall) * vdd;
        measure(quantity, "trig " + crossing(input, input_level, input_rising, from) + " targ " +
                              crossing(output, output_level, output_rising, from));
    }

    // lower to upper slew threshold, not yet divided by the derate
    void transition(const std::string& quantity, const std::string& output, bool rising, double from)
    {
        const liberty::Thresholds& thresholds = conditions_.thresholds;
        double vdd = conditions_.vdd;
        double lower = (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * vdd;
        double upper = (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * vdd;
        measure(quantity, "trig " + crossing(output, rising ? lower : upper, rising, from) + " targ " +
                              crossing(output, rising ? upper : lower, rising, from));
    }

    void level(const std::string& quantity, const std::string& output, double at)
    {
        measure(quantity, "find v(" + output + ") at=" + spice_number(at));
    }

    // the measures are printed after the transient, because print reads them
    std::string text() const
    {
        std::string text = join_words(lines_, "\n") + "\n";
        for (const std::string& name : names_)
            text += "print " + name + "\n";
        return text + "destroy all\n";
    }

    const std::vector<std::string>& names() const { return names_; }

private:
    void measure(const std::string& quantity, const std::string& body)
    {
        std::string name = point_name(quantity, slew_, load_);
        lines_.push_back("meas tran " + name + " " + body);
        names_.push_back(name);
    }

    std::size_t slew_;
    std::size_t load_;
    const Conditions& conditions_;
    std::vector<std::string> lines_;
    std::vector<std::string> names_;
};

// Shared by both decks: sources, loads and the filled template
Deck sequence_deck(const std::string& template_text, const CellDescription& cell, const DeckSetup& setup,
                   const std::string& name, const std::string& title, const std::string& output,
                   const std::vector<std::string>& inputs, const std::vector<PointBlock>& blocks,
                   const std::string& extra_lines = "")
{
    Deck deck;
    deck.name = name;

    std::vector<std::string> sources, saved;
    for (const std::string& pin : inputs) {
        sources.push_back(source_name(pin) + " " + pin + " 0 pwl(0 0 1n 0)");
        saved.push_back("v(" + pin + ")");
    }
    saved.push_back("v(" + output + ")");
    if (!extra_lines.empty())
        sources.push_back(extra_lines);

    std::string points;
    for (const PointBlock& block : blocks) {
        points += block.text();
        deck.expected.insert(deck.expected.end(), block.names().begin(), block.names().end());
    }

    std::map<std::string, std::string> values = deck_values(cell, setup);
    values.erase("START");
    values.insert({
        {"TITLE", title},
        {"SUPPLIES", supply_sources(cell, setup.conditions.vdd)},
        {"SOURCES", join_words(sources, "\n")},
        {"OUTPUT_PIN", output},
        {"SAVED", join_words(saved, " ")},
        {"POINTS", points},
    });
    deck.text = fill_template(template_text, values, deck.name);
    return deck;
}

double result(const Deck& deck, const Results& results, const std::string& quantity, std::size_t slew,
              std::size_t load)
{
    std::string name = point_name(quantity, slew, load);
    auto found = results.find(name);
    if (found == results.end())
        throw Error("deck " + deck.name + ": no result " + name);
    return found->second;
}

void check_level(const Deck& deck, const Results& results, const std::string& quantity, std::size_t slew,
                 std::size_t load, double rail, double fraction, double vdd)
{
    double value = result(deck, results, quantity, slew, load);
    if (!(std::abs(value - rail) <= fraction * vdd))
        throw Error("deck " + deck.name + ": " + where(slew, load) + " the output is at " + volts(value) + " for " +
                    quantity + ", not within " + std::to_string(static_cast<int>(fraction * 100.0 + 0.5)) +
                    "% of " + volts(rail));
}

Table empty_table(const CellDescription& cell)
{
    return Table(cell.slew_index.size(), std::vector<double>(cell.load_index.size(), 0.0));
}

double positive_transition(const Deck& deck, double value, double derate, std::size_t slew, std::size_t load)
{
    if (!(value > 0.0))
        throw Error("deck " + deck.name + ": a transition " + where(slew, load) + " is not positive");
    return value / derate;
}

const Arc& arc_of_type(const CellDescription& cell, const std::string& timing_type)
{
    for (const Arc& arc : cell.arcs) {
        if (arc.timing_type == timing_type)
            return arc;
    }
    throw Error("cell " + cell.name + " has no " + timing_type + " arc");
}

}  // namespace

Waveform::Waveform(double level)
{
    points_.push_back({0.0, level});
}

void Waveform::ramp(double start, double duration, double level)
{
    if (!(start > points_.back().first) || !(duration > 0.0))
        throw Error("a waveform's ramps must follow each other in time");
    double held = points_.back().second;
    points_.push_back({start, held});
    points_.push_back({start + duration, level});
}

std::string Waveform::pwl() const
{
    return pwl_values(points_);
}

Deck register_deck(const std::string& template_text, const CellDescription& cell, const DeckSetup& setup)
{
    if (!cell.flip_flop)
        throw Error("cell " + cell.name + " has no ff group");
    const FlipFlop& flip_flop = *cell.flip_flop;
    const Conditions& conditions = setup.conditions;
    const liberty::Thresholds& thresholds = conditions.thresholds;
    double vdd = conditions.vdd;
    std::string output = arc_of_type(cell, "rising_edge").output_pin;
    bool clear = !flip_flop.clear.empty();

    std::vector<std::string> inputs = {flip_flop.clocked_on, flip_flop.next_state};
    if (clear)
        inputs.push_back(flip_flop.clear);
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "input" && std::find(inputs.begin(), inputs.end(), pin.name) == inputs.end())
            throw Error("cell " + cell.name + ": input " + pin.name + " is neither clock, data nor clear");
    }

    // side inputs move with the grid's fastest ramp
    double fast_up = ramp_time(cell.slew_index.front(), thresholds, true);
    double fast_down = ramp_time(cell.slew_index.front(), thresholds, false);

    std::vector<PointBlock> blocks;
    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            PointTiming timing = point_timing(cell.slew_index[i], cell.load_index[j], cell, thresholds);
            double phase = std::max(timing.ramp_up, timing.ramp_down) + timing.settle;

            Waveform clock(0.0), data(0.0), reset(0.0);
            double time = sequence_start;
            if (clear) {
                reset.ramp(time, fast_up, vdd);
                time += fast_up;
            }
            time += release_lead;

            // a known 0 first
            clock.ramp(time, timing.ramp_up, vdd);
            time += phase;
            clock.ramp(time, timing.ramp_down, 0.0);
            time += phase / 2.0;
            data.ramp(time, fast_up, vdd);
            time += phase / 2.0;

            // Q rises
            double rise_edge = time;
            clock.ramp(time, timing.ramp_up, vdd);
            time += phase;
            double risen = time;
            clock.ramp(time, timing.ramp_down, 0.0);
            time += phase / 2.0;
            data.ramp(time, fast_down, 0.0);
            time += phase / 2.0;

            // Q falls
            double fall_edge = time;
            clock.ramp(time, timing.ramp_up, vdd);
            time += phase;
            double fallen = time;
            clock.ramp(time, timing.ramp_down, 0.0);
            time += phase / 2.0;

            // a 1 again, then the clear pin falls
            double clear_edge = 0.0;
            if (clear) {
                data.ramp(time, fast_up, vdd);
                time += phase / 2.0;
                clock.ramp(time, fast_up, vdd);
                time += phase;
                clock.ramp(time, fast_down, 0.0);
                time += phase / 2.0;
                clear_edge = time;
                reset.ramp(time, timing.ramp_down, 0.0);
                time += phase;
            }

            PointBlock block(i, j, conditions);
            block.source(flip_flop.clocked_on, clock);
            block.source(flip_flop.next_state, data);
            if (clear)
                block.source(flip_flop.clear, reset);
            block.transient(cell.load_index[j], timing.max_step, time);

            block.level("before_rise", output, rise_edge);
            block.delay("cell_rise", flip_flop.clocked_on, true, output, true, rise_edge);
            block.transition("rise_transition", output, true, rise_edge);
            block.level("after_rise", output, risen);
            block.delay("cell_fall", flip_flop.clocked_on, true, output, false, fall_edge);
            block.transition("fall_transition", output, false, fall_edge);
            block.level("after_fall", output, fallen);
            if (clear) {
                block.level("before_clear", output, clear_edge);
                block.delay("clear_fall", flip_flop.clear, false, output, false, clear_edge);
                block.transition("clear_transition", output, false, clear_edge);
                block.level("after_clear", output, time);
            }
            blocks.push_back(block);
        }
    }

    return sequence_deck(template_text, cell, setup, cell.name + ".registered", "flip-flop arcs", output, inputs,
                         blocks);
}

std::vector<ArcTables> register_tables(const Deck& deck, const CellDescription& cell, const Conditions& conditions,
                                       const Results& results)
{
    double vdd = conditions.vdd;
    double derate = conditions.thresholds.slew_derate;
    bool clear = cell.flip_flop && !cell.flip_flop->clear.empty();

    ArcTables registered;
    registered.cell_rise = registered.cell_fall = registered.rise_transition = registered.fall_transition =
        empty_table(cell);
    ArcTables cleared;
    cleared.cell_fall = cleared.fall_transition = empty_table(cell);

    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            auto value = [&](const char* quantity) { return result(deck, results, quantity, i, j); };

            check_level(deck, results, "before_rise", i, j, 0.0, settled_fraction, vdd);
            check_level(deck, results, "after_rise", i, j, vdd, settled_fraction, vdd);
            check_level(deck, results, "after_fall", i, j, 0.0, settled_fraction, vdd);
            registered.cell_rise[i][j] = value("cell_rise");
            registered.cell_fall[i][j] = value("cell_fall");
            registered.rise_transition[i][j] = positive_transition(deck, value("rise_transition"), derate, i, j);
            registered.fall_transition[i][j] = positive_transition(deck, value("fall_transition"), derate, i, j);

            if (clear) {
                check_level(deck, results, "before_clear", i, j, vdd, settled_fraction, vdd);
                check_level(deck, results, "after_clear", i, j, 0.0, settled_fraction, vdd);
                cleared.cell_fall[i][j] = value("clear_fall");
                cleared.fall_transition[i][j] = positive_transition(deck, value("clear_transition"), derate, i, j);
            }
        }
    }

    std::vector<ArcTables> tables;
    for (const Arc& arc : cell.arcs) {
        if (arc.timing_type == "rising_edge")
            tables.push_back(registered);
        else if (arc.timing_type == "clear")
            tables.push_back(cleared);
        else
            throw Error("cell " + cell.name + ": arc " + arc.related_pin + " to " + arc.output_pin + " is " +
                        arc.timing_type + ", not a flip-flop arc");
    }
    return tables;
}

Deck enable_deck(const std::string& template_text, const CellDescription& cell, const Arc& arc,
                 const DeckSetup& setup)
{
    if (arc.timing_type != "three_state_enable")
        throw Error("cell " + cell.name + ": arc " + arc.related_pin + " to " + arc.output_pin +
                    " is not a three_state_enable arc");
    const CellPin* output = cell.find_pin(arc.output_pin);
    const std::string& enable = arc.related_pin;
    const std::string& data = output->function;
    const Conditions& conditions = setup.conditions;
    const liberty::Thresholds& thresholds = conditions.thresholds;
    double vdd = conditions.vdd;

    std::vector<std::string> inputs = {enable, data, "hold_rail", "hold_control"};
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "input" && pin.name != enable && pin.name != data)
            throw Error("cell " + cell.name + ": input " + pin.name + " is neither the enable nor the data input");
    }

    double fast_up = ramp_time(cell.slew_index.front(), thresholds, true);
    double fast_down = ramp_time(cell.slew_index.front(), thresholds, false);

    std::vector<PointBlock> blocks;
    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            PointTiming timing = point_timing(cell.slew_index[i], cell.load_index[j], cell, thresholds);
            double phase = timing.ramp_down + timing.settle;

            // driven low at the start; off, data up, released, on
            Waveform off(0.0), level(0.0), rail(0.0), hold(vdd);
            double time = sequence_start;
            off.ramp(time, fast_up, vdd);
            time += fast_up + float_gap;
            level.ramp(time, fast_up, vdd);
            time += fast_up + float_gap;
            double rise_edge = time;
            double rise_crossing = rise_edge + timing.ramp_down * (1.0 - thresholds.input_fall);
            hold.ramp(rise_crossing - hold_release_ramp / 2.0, hold_release_ramp, 0.0);
            off.ramp(time, timing.ramp_down, 0.0);
            time = std::max(time + phase, rise_crossing + hold_release_ramp);
            double risen = time;

            // held high again; off, data down, released, on
            rail.ramp(time, fast_up, vdd);
            time += fast_up + float_gap;
            off.ramp(time, fast_up, vdd);
            time += fast_up + float_gap;
            hold.ramp(time, hold_release_ramp, vdd);
            time += hold_release_ramp + float_gap;
            level.ramp(time, fast_down, 0.0);
            time += fast_down + float_gap;
            double fall_edge = time;
            double fall_crossing = fall_edge + timing.ramp_down * (1.0 - thresholds.input_fall);
            hold.ramp(fall_crossing - hold_release_ramp / 2.0, hold_release_ramp, 0.0);
            off.ramp(time, timing.ramp_down, 0.0);
            time = std::max(time + phase, fall_crossing + hold_release_ramp);

            PointBlock block(i, j, conditions);
            block.source(enable, off);
            block.source(data, level);
            block.source("hold_rail", rail);
            block.source("hold_control", hold);
            block.transient(cell.load_index[j], timing.max_step, time);

            block.level("before_rise", arc.output_pin, rise_crossing);
            block.delay("cell_rise", enable, false, arc.output_pin, true, rise_edge);
            block.transition("rise_transition", arc.output_pin, true, rise_edge);
            block.level("after_rise", arc.output_pin, risen);
            block.level("before_fall", arc.output_pin, fall_crossing);
            block.delay("cell_fall", enable, false, arc.output_pin, false, fall_edge);
            block.transition("fall_transition", arc.output_pin, false, fall_edge);
            block.level("after_fall", arc.output_pin, time);
            blocks.push_back(block);
        }
    }

    std::string hold_switch = fill_template(hold_lines, {{"OUTPUT", arc.output_pin},
                                                         {"THRESHOLD", spice_number(vdd / 2.0)}}, "hold switch");
    return sequence_deck(template_text, cell, setup, cell.name + "." + enable + "-" + arc.output_pin + ".enable",
                         "three-state enable arc", arc.output_pin, inputs, blocks, hold_switch);
}

ArcTables enable_tables(const Deck& deck, const CellDescription& cell, const Conditions& conditions,
                        const Results& results)
{
    double vdd = conditions.vdd;
    double derate = conditions.thresholds.slew_derate;

    ArcTables tables;
    tables.cell_rise = tables.cell_fall = tables.rise_transition = tables.fall_transition = empty_table(cell);
    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            auto value = [&](const char* quantity) { return result(deck, results, quantity, i, j); };

            check_level(deck, results, "before_rise", i, j, 0.0, start_fraction, vdd);
            check_level(deck, results, "after_rise", i, j, vdd, settled_fraction, vdd);
            check_level(deck, results, "before_fall", i, j, vdd, start_fraction, vdd);
            check_level(deck, results, "after_fall", i, j, 0.0, settled_fraction, vdd);
            tables.cell_rise[i][j] = value("cell_rise");
            tables.cell_fall[i][j] = value("cell_fall");
            tables.rise_transition[i][j] = positive_transition(deck, value("rise_transition"), derate, i, j);
            tables.fall_transition[i][j] = positive_transition(deck, value("fall_transition"), derate, i, j);
        }
    }
    return tables;
}

std::vector<DelaySession> delay_sessions(const CellDescription& cell, const DeckSetup& setup,
                                         const std::string& delay_template, const std::string& sequence_template)
{
    std::vector<DelaySession> sessions;
    for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc) {
        for (const SideState& side : cell.arcs[arc].side_states)
            sessions.push_back(
                {DelayKind::combinational, arc, delay_deck(delay_template, cell, cell.arcs[arc], side, setup)});
        if (cell.arcs[arc].timing_type == "three_state_enable")
            sessions.push_back({DelayKind::enable, arc, enable_deck(sequence_template, cell, cell.arcs[arc], setup)});
    }
    if (cell.sequential())
        sessions.push_back({DelayKind::registered, 0, register_deck(sequence_template, cell, setup)});
    return sessions;
}

std::vector<ArcTables> cell_tables(const std::vector<DelaySession>& sessions, const std::vector<const Results*>& results,
                                   const CellDescription& cell, const Conditions& conditions)
{
    if (results.size() != sessions.size())
        throw Error(cell.name + ": " + std::to_string(results.size()) + " results for " +
                    std::to_string(sessions.size()) + " delay sessions");
    std::vector<std::vector<ArcTables>> states(cell.arcs.size());
    for (std::size_t number = 0; number < sessions.size(); ++number) {
        const DelaySession& session = sessions[number];
        const Results& values = *results[number];
        switch (session.kind) {
        case DelayKind::combinational:
            states.at(session.arc).push_back(
                delay_tables(session.deck, cell, cell.arcs[session.arc], conditions, values));
            break;
        case DelayKind::enable:
            states.at(session.arc).push_back(enable_tables(session.deck, cell, conditions, values));
            break;
        case DelayKind::registered: {
            std::vector<ArcTables> tables = register_tables(session.deck, cell, conditions, values);
            for (std::size_t arc = 0; arc < tables.size(); ++arc)
                states.at(arc).push_back(tables[arc]);
            break;
        }
        }
    }
    std::vector<ArcTables> tables;
    for (const std::vector<ArcTables>& arc_states : states)
        tables.push_back(slowest_side_state(arc_states));
    return tables;
}

}  // namespace arrivalcalc::bench
