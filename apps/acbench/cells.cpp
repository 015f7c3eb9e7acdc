#include "cells.h"

#include "util/error.h"
#include "util/text.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

namespace arrivalcalc::bench {

using nlohmann::json;

const CellPin* CellDescription::find_pin(const std::string& pin_name) const
{
    for (const CellPin& pin : pins) {
        if (pin.name == pin_name)
            return &pin;
    }
    return nullptr;
}

bool CellDescription::three_state() const
{
    return std::any_of(pins.begin(), pins.end(), [](const CellPin& pin) { return !pin.three_state.empty(); });
}

const std::vector<std::string> delay_timing_types = {"combinational", "rising_edge", "clear",
                                                     "three_state_enable"};

const CellDescription* CellSet::find_cell(const std::string& cell_name) const
{
    for (const CellDescription& cell : cells) {
        if (cell.name == cell_name)
            return &cell;
    }
    return nullptr;
}

const CellDescription& described_cell(const CellSet& set, const std::string& name)
{
    for (const CellDescription& cell : set.cells) {
        if (cell.name == name || short_name(cell.name) == name)
            return cell;
    }
    throw Error("no cell " + name + " in the cell description");
}

namespace {

const std::set<std::string> known_power_types = {"primary_power", "primary_ground", "nwell", "pwell"};

class Reader {
public:
    explicit Reader(std::string label) : label_(std::move(label)) {}

    CellSet read(const json& root)
    {
        where_ = "";
        expect_keys(root, {"reach", "pin_capacitance", "constraints", "power_pins", "cells"});

        const json& reach = member(root, "reach");
        expect_keys(reach, {"slew_ns", "load_pf"});
        slew_reach_ = positive(member(reach, "slew_ns"), "reach.slew_ns") * 1e-9;
        load_reach_ = positive(member(reach, "load_pf"), "reach.load_pf") * 1e-12;

        CellSet set;
        const json& capacitance = member(root, "pin_capacitance");
        expect_keys(capacitance, {"slew_ns", "load_pf"});
        set.pin_capacitance.slew = positive(member(capacitance, "slew_ns"), "pin_capacitance.slew_ns") * 1e-9;
        set.pin_capacitance.load = positive(member(capacitance, "load_pf"), "pin_capacitance.load_pf") * 1e-12;

        bool constraints = root.contains("constraints");
        if (constraints) {
            const json& node = root["constraints"];
            expect_keys(node, {"load_pf", "degrade", "resolution_ps", "count_limit", "predicted_half_width_ps"});
            set.constraints.load = positive(member(node, "load_pf"), "constraints.load_pf") * 1e-12;
            set.constraints.degrade = positive(member(node, "degrade"), "constraints.degrade");
            set.constraints.resolution = positive(member(node, "resolution_ps"), "constraints.resolution_ps") * 1e-12;
            const json& limit = member(node, "count_limit");
            if (!limit.is_number_integer() || limit.get<int>() < 1)
                fail("constraints.count_limit must be a positive whole number");
            set.constraints.count_limit = limit.get<int>();
            set.constraints.predicted_half_width =
                positive(member(node, "predicted_half_width_ps"), "constraints.predicted_half_width_ps") * 1e-12;
        }

        std::map<std::string, std::string> power_types;
        const json& power = member(root, "power_pins");
        if (!power.is_object() || power.empty())
            fail("power_pins must be an object of pin types");
        for (const auto& [name, type] : power.items()) {
            std::string text = string(type, "power_pins." + name);
            if (!known_power_types.count(text))
                fail("power pin " + name + " has unknown type " + text);
            power_types[name] = text;
        }

        const json& cells = member(root, "cells");
        if (!cells.is_array() || cells.empty())
            fail("cells must be a non-empty array");
        for (const json& node : cells) {
            CellDescription cell = read_cell(node, power_types);
            if (set.find_cell(cell.name))
                fail("is described twice");
            if (cell.sequential() && !constraints)
                fail("a sequential cell needs the constraints setup");
            set.cells.push_back(std::move(cell));
        }
        return set;
    }

private:
    CellDescription read_cell(const json& node, const std::map<std::string, std::string>& power_types)
    {
        where_ = "";
        if (!node.is_object())
            fail("each cell must be an object");
        CellDescription cell;
        cell.name = string(member(node, "name"), "name");
        where_ = "cell " + cell.name + ": ";
        expect_keys(node, {"name", "ports", "pins", "arcs", "output_resistance_ohm", "slew_ns", "load_pf",
                           "slew_reach_ns", "settle_margin_ns", "ff", "constraint_slew_ns", "constraint_first_ns",
                           "constraint_check_ns", "capacitance_states", "table_check"});

        // ports and pins
        const json& ports = member(node, "ports");
        if (!ports.is_array() || ports.empty())
            fail("ports must be a non-empty array");
        for (const json& port : ports)
            cell.ports.push_back(string(port, "ports"));
        std::set<std::string> port_names(cell.ports.begin(), cell.ports.end());
        if (port_names.size() != cell.ports.size())
            fail("a port is named twice");

        const json& pins = member(node, "pins");
        if (!pins.is_array() || pins.empty())
            fail("pins must be a non-empty array");
        for (const json& pin_node : pins) {
            expect_keys(pin_node, {"name", "direction", "function", "clock", "three_state"});
            CellPin pin;
            pin.name = string(member(pin_node, "name"), "pin name");
            pin.direction = string(member(pin_node, "direction"), "pin direction");
            if (pin.direction == "output") {
                pin.function = string(member(pin_node, "function"), "function of " + pin.name);
                if (pin_node.contains("clock"))
                    fail("output " + pin.name + " cannot be a clock");
                if (pin_node.contains("three_state"))
                    pin.three_state = string(pin_node["three_state"], "three_state of " + pin.name);
            } else if (pin.direction != "input") {
                fail("pin " + pin.name + " has direction " + pin.direction + ", not input or output");
            } else if (pin_node.contains("function") || pin_node.contains("three_state")) {
                fail("input " + pin.name + " has a function or three_state");
            } else if (pin_node.contains("clock")) {
                if (!pin_node["clock"].is_boolean())
                    fail("clock of " + pin.name + " must be true or false");
                pin.clock = pin_node["clock"].get<bool>();
            }
            if (cell.find_pin(pin.name))
                fail("pin " + pin.name + " is described twice");
            if (!port_names.count(pin.name))
                fail("pin " + pin.name + " is not a port");
            cell.pins.push_back(pin);
        }

        for (const std::string& port : cell.ports) {
            bool is_power = power_types.count(port) > 0;
            bool is_pin = cell.find_pin(port) != nullptr;
            if (is_power && is_pin)
                fail("port " + port + " is both a power pin and a signal pin");
            if (!is_power && !is_pin)
                fail("port " + port + " is neither a power pin nor a described pin");
            if (is_power)
                cell.power_pins.push_back({port, power_types.at(port)});
        }

        // three-state and sequential parts
        for (const CellPin& pin : cell.pins) {
            if (pin.three_state.empty())
                continue;
            const CellPin* enable = cell.find_pin(pin.three_state);
            if (!enable || enable->direction != "input")
                fail("three_state of " + pin.name + " names " + pin.three_state + ", which is not an input");
            if (!cell.find_pin(pin.function) || cell.find_pin(pin.function)->direction != "input")
                fail("three-state output " + pin.name + " must follow one input, not " + pin.function);
        }
        if (node.contains("ff"))
            cell.flip_flop = read_flip_flop(node["ff"], cell);
        if (node.contains("constraint_slew_ns")) {
            if (!cell.sequential())
                fail("constraint_slew_ns needs an ff group");
            cell.constraint_slew_index = index(node["constraint_slew_ns"], "constraint_slew_ns", 1e-9);
        } else if (cell.sequential()) {
            fail("a cell with an ff group needs constraint_slew_ns");
        }
        if (node.contains("constraint_first_ns")) {
            if (!cell.sequential())
                fail("constraint_first_ns needs an ff group");
            cell.constraint_first_index = index(node["constraint_first_ns"], "constraint_first_ns", 1e-9);
            const std::vector<double>& grid = cell.constraint_slew_index;
            for (double slew : cell.constraint_first_index) {
                if (std::find(grid.begin(), grid.end(), slew) == grid.end())
                    fail("constraint_first_ns: " + nanoseconds(slew) + " is not a point of constraint_slew_ns");
            }
            if (cell.constraint_first_index.front() != grid.front() || cell.constraint_first_index.back() != grid.back())
                fail("constraint_first_ns must hold both ends of constraint_slew_ns");
        }
        if (node.contains("constraint_check_ns")) {
            if (!cell.sequential())
                fail("constraint_check_ns needs an ff group");
            cell.constraint_checks = read_constraint_checks(node["constraint_check_ns"], cell);
        } else if (cell.sequential()) {
            fail("a cell with an ff group needs constraint_check_ns");
        }
        if (node.contains("capacitance_states"))
            read_capacitance_states(node["capacitance_states"], cell);

        // arcs
        const json& arcs = member(node, "arcs");
        if (!arcs.is_array() || arcs.empty())
            fail("arcs must be a non-empty array");
        for (const json& arc : arcs)
            cell.arcs.push_back(read_arc(arc, cell));
        for (const CellPin& pin : cell.pins) {
            bool used = std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc& arc) {
                return arc.related_pin == pin.name || arc.output_pin == pin.name;
            });
            used = used || (cell.flip_flop && cell.flip_flop->next_state == pin.name);
            if (!used)
                fail("pin " + pin.name + " has no arc");
        }
        for (const CellPin& pin : cell.pins) {
            bool measured = cell.capacitance_states.count(pin.name) > 0 ||
                            std::any_of(cell.arcs.begin(), cell.arcs.end(), [&](const Arc& arc) {
                                return arc.combinational() && arc.related_pin == pin.name;
                            });
            if (pin.direction == "input" && !measured)
                fail("input " + pin.name + " starts no combinational arc and has no capacitance_states");
            if (!pin.three_state.empty() && !cell.capacitance_states.count(pin.name))
                fail("three-state output " + pin.name + " needs capacitance_states with its driver off");
        }

        cell.output_resistance = positive(member(node, "output_resistance_ohm"), "output_resistance_ohm");
        if (node.contains("settle_margin_ns"))
            cell.settle_margin = positive(node["settle_margin_ns"], "settle_margin_ns") * 1e-9;

        // grid
        cell.slew_index = index(member(node, "slew_ns"), "slew_ns", 1e-9);
        cell.load_index = index(member(node, "load_pf"), "load_pf", 1e-12);
        double slew_reach = slew_reach_;
        if (node.contains("slew_reach_ns"))
            slew_reach = positive(node["slew_reach_ns"], "slew_reach_ns") * 1e-9;
        if (cell.slew_index.back() < slew_reach * (1.0 - 1e-9))
            fail("slew index ends at " + nanoseconds(cell.slew_index.back()) + ", short of the " +
                 nanoseconds(slew_reach) + " it must reach");
        if (cell.load_index.back() < load_reach_ * (1.0 - 1e-9))
            fail("load index ends at " + picofarads(cell.load_index.back()) + ", short of the " +
                 picofarads(load_reach_) + " it must reach");

        const json& check = member(node, "table_check");
        expect_keys(check, {"slew_ns", "load_pf"});
        cell.check_slew_index =
            check_index(member(check, "slew_ns"), "table_check.slew_ns", 1e-9, cell.slew_index, nanoseconds);
        cell.check_load_index =
            check_index(member(check, "load_pf"), "table_check.load_pf", 1e-12, cell.load_index, picofarads);
        return cell;
    }

    // An index of its own, each point strictly between two grid points. As
    // for every index, one value is not enough: ngspice composes it into a
    // scalar, which the delay deck cannot index.
    std::vector<double> check_index(const json& node, const std::string& key, double scale,
                                    const std::vector<double>& grid, std::string (*text)(double))
    {
        std::vector<double> values = index(node, key, scale);
        for (double number : values) {
            if (!(number > grid.front() && number < grid.back()))
                fail(key + ": " + text(number) + " lies outside the grid");
            for (double point : grid) {
                if (std::abs(number - point) <= 1e-9 * point)
                    fail(key + ": " + text(number) + " is a grid point");
            }
        }
        return values;
    }

    // [CLK, constrained pin] pairs strictly inside the constraint index
    ConstraintChecks read_constraint_checks(const json& node, const CellDescription& cell)
    {
        expect_keys(node, {"setup_hold", "recovery_removal"});
        bool clear = !cell.flip_flop->clear.empty();
        if (clear != node.contains("recovery_removal"))
            fail(clear ? "constraint_check_ns needs recovery_removal, because the ff group has a clear"
                       : "constraint_check_ns has recovery_removal, but the ff group has no clear");
        auto pairs = [&](const std::string& key) {
            std::string label = "constraint_check_ns." + key;
            const json& list = member(node, key);
            if (!list.is_array() || list.empty())
                fail(label + " must be a non-empty array");
            std::vector<SlewPair> result;
            const std::vector<double>& grid = cell.constraint_slew_index;
            for (const json& pair : list) {
                if (!pair.is_array() || pair.size() != 2)
                    fail(label + " must hold [CLK, pin] pairs of slews");
                SlewPair slews{positive(pair[0], label) * 1e-9, positive(pair[1], label) * 1e-9};
                for (double slew : {slews.clock, slews.constrained}) {
                    if (!(slew > grid.front() && slew < grid.back()))
                        fail(label + ": " + nanoseconds(slew) + " lies outside the constraint index");
                }
                result.push_back(slews);
            }
            return result;
        };
        ConstraintChecks checks;
        checks.setup_hold = pairs("setup_hold");
        if (clear)
            checks.recovery_removal = pairs("recovery_removal");
        return checks;
    }

    FlipFlop read_flip_flop(const json& node, const CellDescription& cell)
    {
        expect_keys(node, {"clocked_on", "next_state", "clear"});
        FlipFlop flip_flop;
        flip_flop.clocked_on = string(member(node, "clocked_on"), "ff.clocked_on");
        flip_flop.next_state = string(member(node, "next_state"), "ff.next_state");
        for (const std::string& pin : {flip_flop.clocked_on, flip_flop.next_state}) {
            if (!cell.find_pin(pin) || cell.find_pin(pin)->direction != "input")
                fail("ff names " + pin + ", which is not an input");
        }
        if (!cell.find_pin(flip_flop.clocked_on)->clock)
            fail("ff.clocked_on " + flip_flop.clocked_on + " is not marked as a clock");

        // an active-low clear, as !RESET_B
        if (node.contains("clear")) {
            std::string clear = string(node["clear"], "ff.clear");
            if (clear.size() < 2 || clear[0] != '!' || !cell.find_pin(clear.substr(1)) ||
                cell.find_pin(clear.substr(1))->direction != "input")
                fail("ff.clear must be ! and an input pin, not " + clear);
            flip_flop.clear = clear.substr(1);
        }
        return flip_flop;
    }

    void read_capacitance_states(const json& node, CellDescription& cell)
    {
        if (!node.is_object() || node.empty())
            fail("capacitance_states must be an object of pins");
        for (const auto& [pin_name, states] : node.items()) {
            const CellPin* pin = cell.find_pin(pin_name);
            if (!pin || (pin->direction != "input" && pin->three_state.empty()))
                fail("capacitance_states names " + pin_name + ", which is neither an input nor a three-state output");
            if (!states.is_array() || states.empty())
                fail("capacitance_states of " + pin_name + " must be a non-empty array");
            for (const json& state_node : states)
                cell.capacitance_states[pin_name].push_back(
                    side_state(state_node, cell, pin_name, "capacitance of " + pin_name));
        }
    }

    // every other input at 0 or 1
    SideState side_state(const json& node, const CellDescription& cell, const std::string& swung,
                         const std::string& name)
    {
        if (!node.is_object())
            fail(name + ": a side state must be an object of pin levels");
        SideState state;
        for (const auto& [pin, level] : node.items()) {
            if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
                fail(name + ": side input " + pin + " must be 0 or 1");
            state[pin] = level.get<int>();
        }
        for (const CellPin& pin : cell.pins) {
            bool side = pin.direction == "input" && pin.name != swung;
            if (side && !state.count(pin.name))
                fail(name + ": a side state leaves input " + pin.name + " unset");
            if (!side && state.count(pin.name))
                fail(name + ": a side state sets " + pin.name + ", which is not a side input");
        }
        for (const auto& [pin, level] : state) {
            if (!cell.find_pin(pin))
                fail(name + ": side input " + pin + " is not a pin");
        }
        return state;
    }

    Arc read_arc(const json& node, const CellDescription& cell)
    {
        expect_keys(node, {"related_pin", "output_pin", "timing_sense", "timing_type", "side_states"});
        Arc arc;
        arc.related_pin = string(member(node, "related_pin"), "related_pin");
        arc.output_pin = string(member(node, "output_pin"), "output_pin");
        arc.timing_sense = string(member(node, "timing_sense"), "timing_sense");
        if (node.contains("timing_type"))
            arc.timing_type = string(node["timing_type"], "timing_type");
        std::string name = arc.related_pin + " to " + arc.output_pin;

        const CellPin* related = cell.find_pin(arc.related_pin);
        const CellPin* output = cell.find_pin(arc.output_pin);
        if (!related || related->direction != "input")
            fail("arc " + name + " starts at " + arc.related_pin + ", which is not an input");
        if (!output || output->direction != "output")
            fail("arc " + name + " ends at " + arc.output_pin + ", which is not an output");
        if (std::find(delay_timing_types.begin(), delay_timing_types.end(), arc.timing_type) ==
            delay_timing_types.end())
            fail("arc " + name + " has timing_type " + arc.timing_type + ", not one of " +
                 join_words(delay_timing_types, ", "));

        // the sense each kind of arc must have; these kinds set their own inputs
        std::string sense;
        if (arc.timing_type == "rising_edge") {
            sense = "non_unate";
            if (!cell.flip_flop || cell.flip_flop->clocked_on != arc.related_pin)
                fail("rising_edge arc " + name + " must start at the ff's clocked_on pin");
        } else if (arc.timing_type == "clear") {
            sense = "positive_unate";
            if (!cell.flip_flop || cell.flip_flop->clear != arc.related_pin)
                fail("clear arc " + name + " must start at the ff's clear pin");
        } else if (arc.timing_type == "three_state_enable") {
            sense = "negative_unate";
            if (output->three_state != arc.related_pin)
                fail("three_state_enable arc " + name + " must start at " + arc.output_pin + "'s three_state pin");
        }
        if (!sense.empty()) {
            if (arc.timing_sense != sense)
                fail(arc.timing_type + " arc " + name + " must be " + sense + ", not " + arc.timing_sense);
            if (node.contains("side_states"))
                fail(arc.timing_type + " arc " + name + " sets its own inputs and takes no side_states");
            return arc;
        }
        if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
            fail("arc " + name + " has timing_sense " + arc.timing_sense +
                 ", not positive_unate or negative_unate");

        const json& states = member(node, "side_states");
        if (!states.is_array() || states.empty())
            fail("arc " + name + " needs at least one side state ({} when there is no side input)");
        for (const json& state_node : states) {
            SideState state = side_state(state_node, cell, arc.related_pin, "arc " + name);
            if (std::find(arc.side_states.begin(), arc.side_states.end(), state) != arc.side_states.end())
                fail("arc " + name + " lists a side state twice");
            arc.side_states.push_back(state);
        }
        return arc;
    }

    std::vector<double> index(const json& node, const std::string& key, double scale)
    {
        if (!node.is_array() || node.size() < 2)
            fail(key + " must hold at least two values");
        std::vector<double> values;
        for (const json& value : node) {
            double number = positive(value, key) * scale;
            if (!values.empty() && !(number > values.back()))
                fail(key + " must increase strictly");
            values.push_back(number);
        }
        return values;
    }

    double positive(const json& node, const std::string& key)
    {
        if (!node.is_number() || !std::isfinite(node.get<double>()) || !(node.get<double>() > 0.0))
            fail(key + " must be a positive number");
        return node.get<double>();
    }

    std::string string(const json& node, const std::string& key)
    {
        if (!node.is_string() || node.get<std::string>().empty())
            fail(key + " must be a non-empty string");
        return node.get<std::string>();
    }

    const json& member(const json& node, const std::string& key)
    {
        if (!node.is_object() || !node.contains(key))
            fail("missing " + key);
        return node.at(key);
    }

    void expect_keys(const json& node, const std::set<std::string>& allowed)
    {
        if (!node.is_object())
            fail("expected an object");
        for (const auto& item : node.items()) {
            if (!allowed.count(item.key()))
                fail("unknown key " + item.key());
        }
    }

    static std::string nanoseconds(double seconds)
    {
        char buffer[48];
        std::snprintf(buffer, sizeof buffer, "%g ns", seconds * 1e9);
        return buffer;
    }

    static std::string picofarads(double farads)
    {
        char buffer[48];
        std::snprintf(buffer, sizeof buffer, "%g pF", farads * 1e12);
        return buffer;
    }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(label_ + ": " + where_ + message);
    }

    std::string label_;
    std::string where_;
    double slew_reach_ = 0.0;
    double load_reach_ = 0.0;
};

}  // namespace

CellSet read_cells_text(const std::string& text, const std::string& label)
{
    json root;
    try {
        root = json::parse(text);
    } catch (const json::parse_error& error) {
        throw Error(label + ": not valid JSON (" + error.what() + ")");
    }
    return Reader(label).read(root);
}

CellSet read_cells(const std::string& path)
{
    return read_cells_text(read_file_text(path), path);
}

std::string output_pin(const CellDescription& cell)
{
    std::vector<std::string> outputs;
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "output")
            outputs.push_back(pin.name);
    }
    if (outputs.size() != 1)
        throw Error(cell.name + ": needs exactly one output pin");
    return outputs[0];
}

std::vector<std::string> input_pins(const CellDescription& cell)
{
    std::vector<std::string> inputs;
    for (const CellPin& pin : cell.pins) {
        if (pin.direction == "input")
            inputs.push_back(pin.name);
    }
    return inputs;
}

std::string short_name(const std::string& name)
{
    std::size_t separator = name.rfind("__");
    return separator == std::string::npos ? name : name.substr(separator + 2);
}

std::string side_levels(const SideState& side)
{
    std::vector<std::string> levels;
    for (const auto& [pin, level] : side)
        levels.push_back(pin + "=" + std::to_string(level));
    return join_words(levels, " ");
}

}  // namespace arrivalcalc::bench
