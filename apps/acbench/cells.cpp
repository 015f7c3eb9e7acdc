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

const CellDescription* CellSet::find_cell(const std::string& cell_name) const
{
    for (const CellDescription& cell : cells) {
        if (cell.name == cell_name)
            return &cell;
    }
    return nullptr;
}

namespace {

const std::set<std::string> known_power_types = {"primary_power", "primary_ground", "nwell", "pwell"};

class Reader {
public:
    explicit Reader(std::string label) : label_(std::move(label)) {}

    CellSet read(const json& root)
    {
        where_ = "";
        expect_keys(root, {"reach", "pin_capacitance", "power_pins", "cells"});

        const json& reach = member(root, "reach");
        expect_keys(reach, {"slew_ns", "load_pf"});
        slew_reach_ = positive(member(reach, "slew_ns"), "reach.slew_ns") * 1e-9;
        load_reach_ = positive(member(reach, "load_pf"), "reach.load_pf") * 1e-12;

        CellSet set;
        const json& capacitance = member(root, "pin_capacitance");
        expect_keys(capacitance, {"slew_ns", "load_pf"});
        set.pin_capacitance.slew = positive(member(capacitance, "slew_ns"), "pin_capacitance.slew_ns") * 1e-9;
        set.pin_capacitance.load = positive(member(capacitance, "load_pf"), "pin_capacitance.load_pf") * 1e-12;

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
                           "slew_reach_ns", "settle_margin_ns"});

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
            expect_keys(pin_node, {"name", "direction", "function"});
            CellPin pin;
            pin.name = string(member(pin_node, "name"), "pin name");
            pin.direction = string(member(pin_node, "direction"), "pin direction");
            if (pin.direction == "output")
                pin.function = string(member(pin_node, "function"), "function of " + pin.name);
            else if (pin.direction != "input")
                fail("pin " + pin.name + " has direction " + pin.direction + ", not input or output");
            else if (pin_node.contains("function"))
                fail("input " + pin.name + " has a function");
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
            if (!used)
                fail("pin " + pin.name + " has no arc");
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
        return cell;
    }

    Arc read_arc(const json& node, const CellDescription& cell)
    {
        expect_keys(node, {"related_pin", "output_pin", "timing_sense", "side_states"});
        Arc arc;
        arc.related_pin = string(member(node, "related_pin"), "related_pin");
        arc.output_pin = string(member(node, "output_pin"), "output_pin");
        arc.timing_sense = string(member(node, "timing_sense"), "timing_sense");
        std::string name = arc.related_pin + " to " + arc.output_pin;

        const CellPin* related = cell.find_pin(arc.related_pin);
        const CellPin* output = cell.find_pin(arc.output_pin);
        if (!related || related->direction != "input")
            fail("arc " + name + " starts at " + arc.related_pin + ", which is not an input");
        if (!output || output->direction != "output")
            fail("arc " + name + " ends at " + arc.output_pin + ", which is not an output");
        if (arc.timing_sense != "positive_unate" && arc.timing_sense != "negative_unate")
            fail("arc " + name + " has timing_sense " + arc.timing_sense +
                 ", not positive_unate or negative_unate");

        const json& states = member(node, "side_states");
        if (!states.is_array() || states.empty())
            fail("arc " + name + " needs at least one side state ({} when there is no side input)");
        for (const json& state_node : states) {
            if (!state_node.is_object())
                fail("arc " + name + ": a side state must be an object of pin levels");
            SideState state;
            for (const auto& [pin, level] : state_node.items()) {
                if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
                    fail("arc " + name + ": side input " + pin + " must be 0 or 1");
                state[pin] = level.get<int>();
            }
            for (const CellPin& pin : cell.pins) {
                bool side = pin.direction == "input" && pin.name != arc.related_pin;
                if (side && !state.count(pin.name))
                    fail("arc " + name + ": a side state leaves input " + pin.name + " unset");
                if (!side && state.count(pin.name))
                    fail("arc " + name + ": a side state sets " + pin.name + ", which is not a side input");
            }
            for (const auto& [pin, level] : state) {
                if (!cell.find_pin(pin))
                    fail("arc " + name + ": side input " + pin + " is not a pin");
            }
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
