#include "deck.h"
#include "kit.h"

#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <set>
#include <sstream>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

const char* const spiceinit_lines[] = {"set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"};

// first ramp's start
constexpr double ramp_start = 10e-12;

// Each output settles after its ramp, plus the cell's margin for its own delay
constexpr double capacitance_settle_margin = 1e-9;

// About 100 steps over the slower of the input ramp and the output edge
constexpr double steps_per_edge = 100.0;

std::string side_label(const SideState& side)
{
    std::string label;
    for (const auto& [pin, level] : side)
        label += pin + std::to_string(level);
    return label;
}

std::string side_title(const SideState& side)
{
    return side.empty() ? "no side inputs" : "side inputs " + side_levels(side);
}

std::string trigger(const Conditions& conditions, bool input_rising)
{
    double level = input_rising ? conditions.thresholds.input_rise : conditions.thresholds.input_fall;
    return "val=" + spice_number(level * conditions.vdd) + (input_rising ? " rise=1" : " fall=1");
}

}  // namespace

std::string spice_number(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string models_header(const std::string& header_file, const std::string& kit_description,
                          const std::string& corner, double temperature)
{
    if (!header_file.empty())
        return ".include \"" + fs::absolute(header_file).lexically_normal().string() + "\"";
    Kit kit = kit_for_corner(kit_description, corner);
    return ".lib \"" + kit.models + "\" " + kit.models_section + "\n.temp " + spice_number(temperature);
}

std::string folder_netlist(const std::string& folder, const std::string& cell)
{
    fs::path netlist = fs::path(folder) / (cell + ".spice");
    if (!fs::exists(netlist))
        throw Error("no netlist " + netlist.string() + " for cell " + cell);
    return fs::absolute(netlist).lexically_normal().string();
}

std::string source_name(const std::string& pin)
{
    return "v_" + lowercase(pin);
}

std::string supply_sources(const CellDescription& cell, double vdd)
{
    std::vector<std::string> lines;
    for (const PowerPin& pin : cell.power_pins)
        lines.push_back(source_name(pin.name) + " " + pin.name + " 0 " + spice_number(pin.high() ? vdd : 0.0));
    return join_words(lines, "\n");
}

std::map<std::string, std::string> deck_values(const CellDescription& cell, const DeckSetup& setup)
{
    return {
        {"CELL", cell.name},
        {"SPICEINIT", "run with a .spiceinit of: " + join_words({std::begin(spiceinit_lines),
                                                             std::end(spiceinit_lines)}, "; ")},
        {"HEADER", setup.header.empty() ? ".lib " + setup.models + " " + setup.models_section + "\n.include " +
                                              setup.netlist + "\n.temp " +
                                              spice_number(setup.conditions.temperature)
                                        : setup.header},
        {"PORTS", join_words(cell.ports, " ")},
        {"START", spice_number(ramp_start)},
    };
}

std::string pwl_values(const std::vector<std::pair<double, double>>& points)
{
    std::string text = "[";
    for (const auto& [time, level] : points)
        text += " " + spice_number(time) + " " + spice_number(level);
    return text + " ]";
}

void defined_subcircuits(const std::string& path, std::set<std::string>& names, int depth)
{
    if (depth > 8)
        throw Error(path + ": includes nest too deep");
    std::istringstream lines(read_file_text(path));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, argument;
        words >> keyword >> argument;
        keyword = lowercase(keyword);
        if (keyword == ".subckt")
            names.insert(argument);
        if (keyword == ".include" || keyword == ".inc") {
            if (argument.size() >= 2 && (argument.front() == '"' || argument.front() == '\''))
                argument = argument.substr(1, argument.size() - 2);
            fs::path included(argument);
            if (included.is_relative())
                included = fs::path(path).parent_path() / included;
            defined_subcircuits(included.string(), names, depth + 1);
        }
    }
}

std::string spiceinit_text()
{
    return join_words({std::begin(spiceinit_lines), std::end(spiceinit_lines)}, "\n") + "\n";
}

double ramp_time(double slew, const liberty::Thresholds& thresholds, bool rising)
{
    double lower = rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    if (!(upper > lower))
        throw Error("slew thresholds must have the upper above the lower");
    return slew * thresholds.slew_derate / (upper - lower);
}

PointTiming point_timing(double slew, double load, const CellDescription& cell,
                         const liberty::Thresholds& thresholds)
{
    PointTiming timing;
    timing.ramp_up = ramp_time(slew, thresholds, true);
    timing.ramp_down = ramp_time(slew, thresholds, false);

    double time_constant = cell.output_resistance * load;
    timing.settle = cell.settle_margin + settle_time_constants * time_constant;
    double edge = std::max(timing.ramp_up, timing.ramp_down) + 2.0 * time_constant + edge_floor;
    timing.max_step = edge / steps_per_edge;
    return timing;
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& label)
{
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            result += text.substr(position);
            break;
        }
        std::size_t close = text.find("}}", open);
        if (close == std::string::npos)
            throw Error(label + ": unclosed {{ in the template");
        std::string name = text.substr(open + 2, close - open - 2);
        auto value = values.find(name);
        if (value == values.end())
            throw Error(label + ": the template's {{" + name + "}} has no value");
        result += text.substr(position, open - position) + value->second;
        used.insert(name);
        position = close + 2;
    }

    for (const auto& [name, value] : values) {
        if (!used.count(name))
            throw Error(label + ": the template has no {{" + name + "}}");
    }
    return result;
}

std::string point_name(const std::string& quantity, std::size_t slew, std::size_t load)
{
    return quantity + "_" + std::to_string(slew) + "_" + std::to_string(load);
}

std::string charge_name(const std::string& edge, const std::string& pin, std::size_t measurement)
{
    return "charge_" + edge + "_" + lowercase(pin) + "_" + std::to_string(measurement);
}

Deck delay_deck(const std::string& template_text, const CellDescription& cell, const Arc& arc,
                const SideState& side, const DeckSetup& setup)
{
    const Conditions& conditions = setup.conditions;
    const liberty::Thresholds& thresholds = conditions.thresholds;
    double vdd = conditions.vdd;
    bool positive = arc.timing_sense == "positive_unate";

    Deck deck;
    deck.name = cell.name + "." + arc.related_pin + "-" + arc.output_pin;
    if (!side.empty())
        deck.name += "." + side_label(side);

    // sources
    std::string sources = supply_sources(cell, vdd);
    for (const auto& [pin, level] : side)
        sources += "\n" + source_name(pin) + " " + pin + " 0 " + spice_number(level ? vdd : 0.0);

    // per point timing
    std::vector<std::string> ramps_up, ramps_down, loads, settles, steps;
    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            PointTiming timing =
                point_timing(cell.slew_index[i], cell.load_index[j], cell, thresholds);
            steps.push_back(spice_number(timing.max_step));
            if (j == 0) {
                ramps_up.push_back(spice_number(timing.ramp_up));
                ramps_down.push_back(spice_number(timing.ramp_down));
            }
            if (i == 0) {
                loads.push_back(spice_number(cell.load_index[j]));
                settles.push_back(spice_number(timing.settle));
            }
        }
    }

    std::map<std::string, std::string> values = deck_values(cell, setup);
    values.insert({
        {"RELATED_PIN", arc.related_pin},
        {"OUTPUT_PIN", arc.output_pin},
        {"SIDE_STATE", side_title(side)},
        {"SUPPLIES", sources},
        {"RISE_RAMPS", join_words(ramps_up, " ")},
        {"FALL_RAMPS", join_words(ramps_down, " ")},
        {"LOADS", join_words(loads, " ")},
        {"SETTLES", join_words(settles, " ")},
        {"STEPS", join_words(steps, " ")},
        {"SLEW_COUNT", std::to_string(cell.slew_index.size())},
        {"LOAD_COUNT", std::to_string(cell.load_index.size())},
        {"VDD", spice_number(vdd)},
        {"CELL_RISE_TRIGGER", trigger(conditions, positive)},
        {"CELL_FALL_TRIGGER", trigger(conditions, !positive)},
        {"OUTPUT_RISE_LEVEL", spice_number(thresholds.output_rise * vdd)},
        {"OUTPUT_FALL_LEVEL", spice_number(thresholds.output_fall * vdd)},
        {"SLEW_LOWER_RISE", spice_number(thresholds.slew_lower_rise * vdd)},
        {"SLEW_UPPER_RISE", spice_number(thresholds.slew_upper_rise * vdd)},
        {"SLEW_LOWER_FALL", spice_number(thresholds.slew_lower_fall * vdd)},
        {"SLEW_UPPER_FALL", spice_number(thresholds.slew_upper_fall * vdd)},
    });
    deck.text = fill_template(template_text, values, deck.name);

    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            for (const char* quantity : {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "settled_first", "settled_second"})
                deck.expected.push_back(point_name(quantity, i, j));
        }
    }
    return deck;
}

std::vector<CapacitanceMeasurement> capacitance_measurements(const CellDescription& cell, bool driver_off)
{
    std::vector<CapacitanceMeasurement> measurements;
    auto add = [&](const std::string& pin, const SideState& side) {
        bool known = std::any_of(measurements.begin(), measurements.end(), [&](const CapacitanceMeasurement& other) {
            return other.pin == pin && other.side == side;
        });
        if (!known)
            measurements.push_back({pin, side});
    };

    for (const CellPin& pin : cell.pins) {
        if (driver_off ? pin.three_state.empty() : pin.direction != "input")
            continue;
        for (const Arc& arc : cell.arcs) {
            if (arc.related_pin != pin.name || !arc.combinational())
                continue;
            for (const SideState& side : arc.side_states)
                add(pin.name, side);
        }
        auto states = cell.capacitance_states.find(pin.name);
        if (states != cell.capacitance_states.end()) {
            for (const SideState& side : states->second)
                add(pin.name, side);
        }
    }
    return measurements;
}

Deck capacitance_deck(const std::string& template_text, const CellDescription& cell,
                      const PinCapacitanceSetup& measurement, const DeckSetup& setup, bool driver_off)
{
    const Conditions& conditions = setup.conditions;
    double vdd = conditions.vdd;
    std::vector<CapacitanceMeasurement> measurements = capacitance_measurements(cell, driver_off);
    if (measurements.empty())
        throw Error("cell " + cell.name + ": no pin to measure" + (driver_off ? " with the driver off" : ""));

    Deck deck;
    deck.name = cell.name + (driver_off ? ".capacitance_driver_off" : ".capacitance");

    double ramp_up = ramp_time(measurement.slew, conditions.thresholds, true);
    double ramp_down = ramp_time(measurement.slew, conditions.thresholds, false);
    double settle = capacitance_settle_margin +
                    settle_time_constants * cell.output_resistance * measurement.load;
    double step = (std::max(ramp_up, ramp_down) + edge_floor) / steps_per_edge;

    auto swung = [&](const CellPin& pin) {
        return pin.direction == "input" || (driver_off && !pin.three_state.empty());
    };

    std::vector<std::string> inputs, loads, saved;
    for (const CellPin& pin : cell.pins) {
        if (!swung(pin)) {
            loads.push_back("cload_" + lowercase(pin.name) + " " + pin.name + " 0 " + spice_number(measurement.load));
        } else {
            inputs.push_back(source_name(pin.name) + " " + pin.name + " 0 pwl(0 0 1n 0)");
            saved.push_back("i(" + source_name(pin.name) + ")");
        }
    }

    // the pin under test swings, the others hold their side level
    std::vector<std::string> blocks;
    for (std::size_t k = 0; k < measurements.size(); ++k) {
        const CapacitanceMeasurement& item = measurements[k];
        std::string block = "* " + item.pin + " swings, " + side_title(item.side) + "\n";
        for (const CellPin& pin : cell.pins) {
            if (!swung(pin))
                continue;
            std::string source = source_name(pin.name);
            bool swings = pin.name == item.pin;
            std::string low = spice_number(swings ? 0.0 : (item.side.at(pin.name) ? vdd : 0.0));
            std::string high = swings ? spice_number(vdd) : low;
            block += "alter @" + source + "[pwl] = [ 0 " + low + " $&t_start " + low + " $&t_rise " + high +
                     " $&t_hold " + high + " $&t_fall " + low + " ]\n";
        }
        block += "tran " + spice_number(step) + " $&t_stop\n";

        std::string source = source_name(item.pin);
        std::string rise = charge_name("rise", item.pin, k);
        std::string fall = charge_name("fall", item.pin, k);
        block += "meas tran " + rise + " integ i(" + source + ") from=$&t_start to=$&t_hold\n";
        block += "meas tran " + fall + " integ i(" + source + ") from=$&t_hold to=$&t_end\n";
        block += "print " + rise + "\nprint " + fall + "\ndestroy all\n";
        blocks.push_back(block);
        deck.expected.push_back(rise);
        deck.expected.push_back(fall);
    }

    std::map<std::string, std::string> values = deck_values(cell, setup);
    values.insert({
        {"SUPPLIES", supply_sources(cell, vdd)},
        {"INPUT_SOURCES", join_words(inputs, "\n")},
        {"OUTPUT_LOADS", join_words(loads, "\n")},
        {"SAVED_CURRENTS", join_words(saved, " ")},
        {"RISE_RAMP", spice_number(ramp_up)},
        {"FALL_RAMP", spice_number(ramp_down)},
        {"SETTLE", spice_number(settle)},
        {"STEP", spice_number(step)},
        {"MEASUREMENTS", join_words(blocks, "\n")},
    });
    deck.text = fill_template(template_text, values, deck.name);
    return deck;
}

}  // namespace arrivalcalc::bench
