#include "bench_nets.h"

#include "bench_sequential.h"
#include "cache.h"
#include "claimed.h"
#include "deck.h"
#include "liberty/liberty.h"
#include "liberty/nldm.h"
#include "netlist/verilog.h"
#include "pending.h"
#include "pool.h"
#include "runner.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"
#include "util/error.h"
#include "util/text.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <numeric>
#include <regex>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <tuple>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;
using nlohmann::json;

const std::vector<std::string> bench_figures = {"driver_delay", "driver_slew", "wire_delay", "far_end_slew"};

namespace {

const char* const edges[] = {"rise", "fall"};

// first input ramp's start
constexpr double ramp_start = 100e-12;

// bears on no delay or slew
constexpr double clock_period = 10e-9;

// A settled node lies within this share of the supply of its rail
constexpr double settle_tolerance = 0.01;

std::string number(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string fixed(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

std::string side_text(const SideState& side)
{
    return side.empty() ? "-" : side_levels(side);
}

const json& member(const json& node, const std::string& key, const std::string& label)
{
    if (!node.is_object() || !node.contains(key))
        throw Error(label + ": missing " + key);
    return node.at(key);
}

double positive(const json& node, const std::string& key, const std::string& label)
{
    const json& value = member(node, key, label);
    if (!value.is_number() || !(value.get<double>() > 0.0))
        throw Error(label + ": " + key + " must be a positive number");
    return value.get<double>();
}

std::string instance_name(std::size_t net)
{
    return "d" + std::to_string(net);
}

std::string input_node(std::size_t net, const std::string& pin)
{
    return "in" + std::to_string(net) + "_" + lowercase(pin);
}

std::string input_source(std::size_t net, const std::string& pin)
{
    return "v_" + input_node(net, pin);
}

std::string receiver_name(std::size_t net, std::size_t receiver)
{
    return "r" + std::to_string(net) + "_" + std::to_string(receiver);
}

}  // namespace

std::string result_name(std::size_t case_index, std::size_t net, const std::string& edge, const std::string& what)
{
    return "c" + std::to_string(case_index) + "_n" + std::to_string(net) + "_" + edge + "_" + what;
}

// Verilog, one input port per driver input
std::string design_verilog(const DeckPlan& plan, const std::string& receiver)
{
    const CellDescription& cell = *plan.driver;
    std::vector<std::string> ports, declarations, instances;
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        std::vector<std::string> connections;
        for (const std::string& pin : input_pins(cell)) {
            std::string port = instance_name(k) + "_" + pin;
            ports.push_back(port);
            declarations.push_back("  input " + port + ";");
            connections.push_back("." + pin + "(" + port + ")");
        }
        connections.push_back("." + plan.output + "(n" + std::to_string(k) + ")");
        declarations.push_back("  wire n" + std::to_string(k) + ";");
        instances.push_back("  " + cell.name + " " + instance_name(k) + " (" + join_words(connections, ", ") + ");");

        for (int j = 0; j < plan.points[k].fanout; ++j) {
            std::string name = receiver_name(k, j);
            ports.push_back(name + "_X");
            declarations.push_back("  output " + name + "_X;");
            instances.push_back("  " + receiver + " " + name + " (.A(n" + std::to_string(k) + "), .X(" + name +
                                "_X));");
        }
    }

    std::string text = "// Written by acbench nets\n";
    text += "module " + plan.top + " (" + join_words(ports, ", ") + ");\n";
    text += join_words(declarations, "\n") + "\n\n";
    text += join_words(instances, "\n") + "\n";
    text += "endmodule\n";
    return text;
}

// Each net's driver inputs take that net's input slew. A flip-flop's clock
// ports carry one propagated clock, because OpenSTA times a clocked arc only
// from a clock, and its other inputs take the deck's control slew.
std::string design_constraints(const DeckPlan& plan, double time_unit)
{
    const CellDescription& cell = *plan.driver;
    bool clocked = std::any_of(plan.cases.begin(), plan.cases.end(),
                               [&](const Case& entry) { return clocked_arc(cell.arcs[entry.arc]); });
    std::string clock_pin = clocked ? cell.flip_flop->clocked_on : "";

    std::string text = "# Written by acbench nets\n";
    std::vector<std::string> clock_ports;
    std::string transitions;
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        for (const std::string& pin : input_pins(cell)) {
            std::string port = instance_name(k) + "_" + pin;
            double slew = clocked && pin != clock_pin ? control_slew : plan.points[k].input_slew;
            transitions += "set_input_transition " + number(slew / time_unit) + " [get_ports " + port + "]\n";
            if (pin == clock_pin)
                clock_ports.push_back(port);
        }
    }
    if (clocked) {
        text += "create_clock -name bench_clock -period " + number(clock_period / time_unit) + " [get_ports {" +
                join_words(clock_ports, " ") + "}]\n";
        text += "set_propagated_clock [get_clocks bench_clock]\n";
    }
    return text + transitions;
}

// OpenSTA's cases: index instance related_pin output_pin {side levels}
std::string sta_cases(const DeckPlan& plan)
{
    std::string text;
    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
        const Arc& arc = plan.driver->arcs[plan.cases[c].arc];
        std::vector<std::string> levels;
        for (const auto& [pin, level] : plan.cases[c].side)
            levels.push_back(pin + " " + std::to_string(level));
        for (std::size_t k = 0; k < plan.networks.size(); ++k)
            text += std::to_string(c) + " " + instance_name(k) + " " + arc.related_pin + " " + arc.output_pin + " {" +
                    join_words(levels, " ") + "}\n";
    }
    return text;
}


namespace {

std::string pwl(const std::vector<std::pair<double, double>>& points)
{
    std::string text = "[";
    for (const auto& [time, value] : points)
        text += " " + number(time) + " " + number(value);
    return text + " ]";
}

// Port order of the cell's netlist; supplies keep their own names
std::string port_nodes(const CellDescription& cell, const std::map<std::string, std::string>& nodes)
{
    std::vector<std::string> ports;
    for (const std::string& port : cell.ports) {
        auto node = nodes.find(port);
        if (node != nodes.end())
            ports.push_back(node->second);
        else if (cell.find_pin(port))
            throw Error(cell.name + ": the bench gives pin " + port + " no node");
        else
            ports.push_back(port);
    }
    return join_words(ports, " ");
}

}  // namespace

Deck bench_deck(const std::string& template_text, const DeckPlan& plan, const CellDescription& receiver,
                const DeckConditions& conditions)
{
    const CellDescription& cell = *plan.driver;
    const liberty::Thresholds& thresholds = conditions.thresholds;
    double vdd = conditions.vdd;
    Deck deck;
    deck.name = plan.name;

    // supplies and inputs
    std::vector<std::string> supplies;
    for (const PowerPin& pin : conditions.power_pins)
        supplies.push_back("v_" + lowercase(pin.name) + " " + pin.name + " 0 " + number(pin.high() ? vdd : 0.0));
    if (plan.points.size() != plan.networks.size())
        throw Error("deck " + plan.name + ": " + std::to_string(plan.points.size()) + " points for " +
                    std::to_string(plan.networks.size()) + " nets");
    if (!(plan.max_step > 0.0) || !(plan.settle > 0.0))
        throw Error("deck " + plan.name + ": its step and settling time are not set");
    std::vector<std::string> sources, saved;
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        if (!(plan.points[k].input_slew > 0.0))
            throw Error("deck " + plan.name + ": net " + std::to_string(k) + " has no input slew");
        for (const std::string& pin : input_pins(cell)) {
            sources.push_back(input_source(k, pin) + " " + input_node(k, pin) + " 0 pwl(0 0 1e-9 0)");
            saved.push_back("v(" + input_node(k, pin) + ")");
        }
    }

    // nets and instances
    std::vector<std::string> subcircuits, instances;
    for (std::size_t k = 0; k < plan.networks.size(); ++k) {
        const RcNetwork& network = plan.networks[k];
        std::string net = "net" + std::to_string(k);
        std::string driver_node = "drv" + std::to_string(k);
        subcircuits.push_back(network_subcircuit(network, net));
        saved.push_back("v(" + driver_node + ")");

        std::map<std::string, std::string> driver_nodes = {{plan.output, driver_node}};
        for (const std::string& pin : input_pins(cell))
            driver_nodes[pin] = input_node(k, pin);
        instances.push_back("x" + instance_name(k) + " " + port_nodes(cell, driver_nodes) + " " + cell.name);

        std::string net_line = "xn" + std::to_string(k) + " " + driver_node;
        for (std::size_t j = 0; j < network.receivers.size(); ++j) {
            std::string pin_node = "rcv" + std::to_string(k) + "_" + std::to_string(j);
            net_line += " " + pin_node;
            saved.push_back("v(" + pin_node + ")");
            std::string output_node = "out" + std::to_string(k) + "_" + std::to_string(j);
            instances.push_back("x" + receiver_name(k, j) + " " +
                                port_nodes(receiver, {{"A", pin_node}, {output_pin(receiver), output_node}}) + " " +
                                receiver.name);
        }
        instances.push_back(net_line + " " + net);
    }

    // every net's ramps start together; the fall waits for the slowest
    std::vector<double> ramps_up, ramps_down;
    for (const NetPoint& point : plan.points) {
        ramps_up.push_back(ramp_time(point.input_slew, thresholds, true));
        ramps_down.push_back(ramp_time(point.input_slew, thresholds, false));
    }
    double slowest_up = *std::max_element(ramps_up.begin(), ramps_up.end());
    double slowest_down = *std::max_element(ramps_down.begin(), ramps_down.end());
    double hold = ramp_start + slowest_up + plan.settle;
    double end = hold + slowest_down + plan.settle;
    double control = std::max(ramp_time(control_slew, thresholds, true), ramp_time(control_slew, thresholds, false));
    ClockedTimes clock_times = clocked_times(ramp_start, control, slowest_up, slowest_down, plan.settle);

    std::string cases;
    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
        const Arc& arc = cell.arcs[plan.cases[c].arc];
        bool clocked = clocked_arc(arc);
        bool positive = arc.timing_sense == "positive_unate";
        cases += "\n* case " + std::to_string(c) + ": " + arc.related_pin + " to " + arc.output_pin + ", " +
                 (clocked ? std::string("clocked from reset")
                  : plan.cases[c].side.empty() ? std::string("no side inputs")
                                               : "side inputs " + side_text(plan.cases[c].side)) +
                 "\n";
        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            for (const std::string& pin : input_pins(cell)) {
                std::string source = input_source(k, pin);
                if (clocked) {
                    cases += "alter @" + source + "[pwl] = " +
                             pwl(clocked_source(cell, pin, clock_times, control, ramps_up[k], ramps_down[k], vdd)) +
                             "\n";
                    continue;
                }
                if (pin == arc.related_pin) {
                    cases += "alter @" + source + "[pwl] = " +
                             pwl({{0, 0}, {ramp_start, 0}, {ramp_start + ramps_up[k], vdd}, {hold, vdd},
                                  {hold + ramps_down[k], 0}}) +
                             "\n";
                    continue;
                }
                auto side = plan.cases[c].side.find(pin);
                if (side == plan.cases[c].side.end())
                    throw Error(cell.name + ": arc " + arc.related_pin + " leaves input " + pin + " without a level");
                double level = side->second ? vdd : 0.0;
                cases += "alter @" + source + "[pwl] = " + pwl({{0, level}, {1, level}}) + "\n";
            }
        }

        // A clocked case counts each output edge's crossings only after its
        // own clock window opens, past the reset release for the rise.
        double first_settled = clocked ? clock_times.first_hold : hold;
        double second_settled = clocked ? clock_times.second_hold : end;
        double run_end = clocked ? clock_times.end : end;
        auto window = [&](bool rising) {
            if (!clocked)
                return std::string();
            return " td=" + number(rising ? clock_times.release : clock_times.data_fall);
        };
        cases += "tran " + number(plan.max_step) + " " + number(run_end + 2.0 * plan.max_step) + " 0 " +
                 number(plan.max_step) + "\n";

        std::vector<std::string> names;
        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            std::string driver_node = "v(drv" + std::to_string(k) + ")";
            for (const char* edge_name : edges) {
                std::string edge = edge_name;
                bool rising = edge == "rise";
                bool input_rising = clocked || rising == positive;
                double middle = (rising ? thresholds.output_rise : thresholds.output_fall) * vdd;
                double input_level = (input_rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
                double lower = (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * vdd;
                double upper = (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * vdd;
                std::string cross = window(rising) + (rising ? " rise=1" : " fall=1");
                std::string input_cross = window(rising) + (input_rising ? " rise=1" : " fall=1");
                std::string first = number(rising ? lower : upper);
                std::string second = number(rising ? upper : lower);

                auto measure = [&](const std::string& name, const std::string& body) {
                    cases += "meas tran " + name + " " + body + "\n";
                    names.push_back(name);
                };
                measure(result_name(c, k, edge, "delay"),
                        "trig v(" + input_node(k, arc.related_pin) + ") val=" + number(input_level) + input_cross +
                            " targ " + driver_node + " val=" + number(middle) + cross);
                measure(result_name(c, k, edge, "dslew"), "trig " + driver_node + " val=" + first + cross + " targ " +
                                                              driver_node + " val=" + second + cross);
                for (std::size_t j = 0; j < plan.networks[k].receivers.size(); ++j) {
                    std::string pin = "v(rcv" + std::to_string(k) + "_" + std::to_string(j) + ")";
                    measure(result_name(c, k, edge, "wire" + std::to_string(j)),
                            "trig " + driver_node + " val=" + number(middle) + cross + " targ " + pin + " val=" +
                                number(middle) + cross);
                    measure(result_name(c, k, edge, "far" + std::to_string(j)),
                            "trig " + pin + " val=" + first + cross + " targ " + pin + " val=" + second + cross);
                }
            }

            // the far end settles after each edge
            std::string far = "v(rcv" + std::to_string(k) + "_" + std::to_string(plan.networks[k].receivers.size() - 1) +
                              ")";
            for (const auto& [what, at] :
                 {std::pair<std::string, double>{"first", first_settled}, {"second", second_settled}}) {
                std::string name = "c" + std::to_string(c) + "_n" + std::to_string(k) + "_settled_" + what;
                cases += "meas tran " + name + " find " + far + " at=" + number(at) + "\n";
                names.push_back(name);
            }
        }
        for (const std::string& name : names)
            cases += "print " + name + "\n";
        cases += "destroy all\n";
        deck.expected.insert(deck.expected.end(), names.begin(), names.end());
    }

    std::vector<std::string> netlist_lines;
    for (const std::string& netlist : conditions.netlists)
        netlist_lines.push_back(".include \"" + netlist + "\"");

    std::map<std::string, std::string> values = {
        {"DRIVER", cell.name},
        {"LAYER", plan.layer},
        {"SET", plan.set},
        {"SPICEINIT", "run with a .spiceinit of: " + join_words({"set ngbehavior=hsa", "set ng_nomodcheck",
                                                             "set num_threads=1"}, "; ")},
        {"HEADER", conditions.header},
        {"NETLISTS", join_words(netlist_lines, "\n")},
        {"SUPPLIES", join_words(supplies, "\n")},
        {"SOURCES", join_words(sources, "\n")},
        {"SUBCIRCUITS", join_words(subcircuits, "\n")},
        {"INSTANCES", join_words(instances, "\n")},
        {"SAVED", join_words(saved, " ")},
        {"CASES", cases},
    };
    deck.text = fill_template(template_text, values, "decks/bench_nets.spice");
    return deck;
}

// A run's far ends sit at the rail each edge drives them to
void check_settled(const DeckPlan& plan, const std::map<std::string, double>& values, double vdd)
{
    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
        const Arc& arc = plan.driver->arcs[plan.cases[c].arc];
        bool rises_first = clocked_arc(arc) || arc.timing_sense == "positive_unate";
        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            for (const auto& [what, high] :
                 {std::pair<std::string, bool>{"first", rises_first}, {"second", !rises_first}}) {
                std::string name = "c" + std::to_string(c) + "_n" + std::to_string(k) + "_settled_" + what;
                auto found = values.find(name);
                if (found == values.end())
                    throw Error("deck " + plan.name + ": no " + name);
                double value = found->second;
                double rail = high ? vdd : 0.0;
                if (std::abs(value - rail) > settle_tolerance * vdd)
                    throw Error("deck " + plan.name + ": " + name + " = " + number(value) + " V has not reached " +
                                number(rail) + " V; the transient is too short");
            }
        }
    }
}

void check_edge(const timing::EdgeResult& edge, const std::vector<double>& receiver_slews, const std::string& where)
{
    if (edge.failed)
        throw Error(where + " failed in the calculator: " + edge.failure);
    if (edge.ceff.outside)
        throw Error(where + ": the driver's table was read by extrapolation at Ceff " + number(edge.ceff.ceff) + " F");
    if (receiver_slews.empty())
        throw Error(where + ": the receiver has no slew index");

    // The receivers' outputs are open here and in ngspice, so the calculator
    // reads their delay below the load grid. That delay is no bench figure;
    // the far-end slew, which is, must lie on the receiver's slew index.
    for (const timing::LoadResult& load : edge.loads) {
        if (load.far_end_slew < receiver_slews.front() || load.far_end_slew > receiver_slews.back())
            throw Error(where + ": the far-end slew " + number(load.far_end_slew) + " s at " + load.pin.name() +
                        " lies outside the receiver's slew index");
    }
}

NetTiming net_timing(const liberty::Cell& driver, const std::string& output, const NetPoint& point,
                     const RcNetwork& network, double receiver_capacitance, double settle_margin,
                     const liberty::Thresholds& thresholds, const std::vector<std::string>& related_pins)
{
    const liberty::Pin* pin = driver.find_pin(output);
    if (!pin)
        throw Error(driver.name + ": no output pin " + output + " in the Liberty");
    double load = network.total_capacitance() + point.fanout * receiver_capacitance;
    if (!(load > 0.0) || !(point.input_slew > 0.0))
        throw Error("net " + network.net + ": needs a positive load and input slew");

    // largest table delay and slew resistance over the arcs and edges
    double delay = 0.0;
    double resistance = 0.0;
    bool found = false;
    for (const liberty::TimingArc& arc : pin->timing) {
        if (!related_pins.empty() &&
            std::find(related_pins.begin(), related_pins.end(), arc.related_pin) == related_pins.end())
            continue;
        for (bool rising : {true, false}) {
            const std::optional<liberty::Table>& delay_table = rising ? arc.cell_rise : arc.cell_fall;
            const std::optional<liberty::Table>& slew_table = rising ? arc.rise_transition : arc.fall_transition;
            if (!delay_table || !slew_table)
                continue;
            double tail = rising ? std::log((1.0 - thresholds.slew_lower_rise) / (1.0 - thresholds.slew_upper_rise))
                                 : std::log(thresholds.slew_upper_fall / thresholds.slew_lower_fall);
            double slew = liberty::lookup_slew_load(*slew_table, point.input_slew, load).value * thresholds.slew_derate;
            delay = std::max(delay, liberty::lookup_slew_load(*delay_table, point.input_slew, load).value);
            resistance = std::max(resistance, slew / (tail * load));
            found = true;
        }
    }
    if (!found)
        throw Error(driver.name + ": no delay and slew tables into " + output +
                    (related_pins.empty() ? "" : " from " + join_words(related_pins, ", ")));

    double time_constant = (resistance + network.total_resistance()) * load;
    double ramp = std::max(ramp_time(point.input_slew, thresholds, true), ramp_time(point.input_slew, thresholds, false));
    NetTiming timing;
    timing.edge = ramp + 2.0 * time_constant + edge_floor;
    timing.settle = settle_margin + delay + settle_time_constants * time_constant;
    return timing;
}

void set_deck_timing(DeckPlan& plan, const std::vector<NetTiming>& nets, double steps_per_edge)
{
    if (nets.empty() || !(steps_per_edge > 0.0))
        throw Error("deck " + plan.name + ": no nets to time");
    double fastest = nets.front().edge;
    double slowest = nets.front().settle;
    for (const NetTiming& net : nets) {
        fastest = std::min(fastest, net.edge);
        slowest = std::max(slowest, net.settle);
    }
    plan.max_step = fastest / steps_per_edge;
    plan.settle = slowest;
}

double check_step(const std::map<std::string, double>& values, const std::map<std::string, double>& finer,
                  const std::vector<std::string>& names, double relative, const std::string& deck)
{
    double worst = 0.0;
    std::string worst_name;
    for (const std::string& name : names) {
        if (name.find("_settled_") != std::string::npos)
            continue;
        auto coarse = values.find(name);
        auto fine = finer.find(name);
        if (coarse == values.end() || fine == finer.end())
            throw Error("deck " + deck + ": the step check has no " + name);
        if (!(std::abs(fine->second) > 0.0))
            throw Error("deck " + deck + ": " + name + " is zero at the finer step");
        double change = std::abs(coarse->second - fine->second) / std::abs(fine->second);
        if (!std::isfinite(change))
            throw Error("deck " + deck + ": " + name + " is not finite");
        if (change > worst || worst_name.empty()) {
            worst = change;
            worst_name = name;
        }
    }
    if (worst_name.empty())
        throw Error("deck " + deck + ": the step check has no result to compare");
    if (worst > relative)
        throw Error("deck " + deck + ": " + worst_name + " moves by " + fixed(100.0 * worst, 4) +
                    "% at a finer step, more than " + fixed(100.0 * relative, 4) + "%");
    return worst;
}

void check_claimable(const dcalc::OutputCharacteristic& characteristic, const std::string& where)
{
    if (characteristic.fallback())
        throw Error(where + " falls back to the linear driver (" + dcalc::characteristic_name(characteristic.kind) +
                    "); list it on the pending list");
    if (characteristic.saturating() && !characteristic.settled)
        throw Error(where + ": its output characteristic has not settled (slope ratio " +
                    fixed(characteristic.slope_ratio, 3) + " against " + fixed(characteristic.previous_ratio, 3) +
                    " over the loads below); extend its load index or list it on the pending list");
}

namespace {

// OpenSTA's figures by case, instance, edge, figure and load pin
using StaKey = std::tuple<std::size_t, std::string, std::string, std::string, std::string>;

std::map<StaKey, double> run_sta(const DeckPlan& plan, const std::string& script, const std::string& liberty)
{
    fs::path log = plan.folder / "sta.log";
    std::string command = "cd '" + plan.folder.string() + "' && LIBERTY='" + liberty +
                          "' NETLIST=design.v TOP=" + plan.top +
                          " SPEF=design.spef SDC=design.sdc CASES=cases.tcl sta -no_init -no_splash -exit '" + script +
                          "' > sta.log 2>&1";
    int status = std::system(command.c_str());
    std::string text = fs::exists(log) ? read_file_text(log.string()) : "";
    if (status != 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        std::string tail = text.size() > 2000 ? text.substr(text.size() - 2000) : text;
        throw Error("deck " + plan.name + ": OpenSTA failed (" + log.string() + "):\n" + tail);
    }

    std::map<StaKey, double> figures;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> parts;
        for (std::string word; words >> word;)
            parts.push_back(word);
        if (parts.empty() || parts[0] != "sta")
            continue;
        std::optional<double> index = parse_number(parts.size() == 8 ? parts[1] : "");
        std::optional<double> value = parse_number(parts.size() == 8 ? parts[7] : "");
        if (parts.size() != 8 || !index || !value)
            throw Error(log.string() + ": cannot read the line: " + line);
        StaKey key{static_cast<std::size_t>(*index), parts[2], parts[4], parts[5], parts[6]};
        if (!figures.emplace(key, *value * 1e-12).second)
            throw Error(log.string() + ": a figure is given twice: " + line);
    }
    if (figures.empty())
        throw Error(log.string() + ": OpenSTA printed no figures");
    return figures;
}

const timing::EdgeResult& calculated_edge(const timing::Analysis& analysis, const DeckPlan& plan, std::size_t net,
                                          const Arc& arc, bool rising, const std::vector<double>& receiver_slews)
{
    std::string name = "n" + std::to_string(net);
    const timing::NetResult* result = timing::find_net(analysis, name);
    if (!result)
        throw Error("deck " + plan.name + ": the calculator has no net " + name);
    for (const timing::ArcResult& arc_result : result->arcs) {
        if (arc_result.from_pin != arc.related_pin || arc_result.timing_sense != arc.timing_sense)
            continue;
        for (const timing::EdgeResult& edge : arc_result.edges) {
            if (edge.rising != rising)
                continue;
            check_edge(edge, receiver_slews,
                       "deck " + plan.name + ": net " + name + " arc " + arc.related_pin + " " + arc.timing_sense +
                           (rising ? " rise" : " fall"));
            return edge;
        }
    }
    throw Error("deck " + plan.name + ": the calculator has no arc " + arc.related_pin + " " + arc.timing_sense +
                " on net " + name);
}

std::string seconds_text(double value)
{
    return fixed(value, 1);
}

}  // namespace

namespace {
BenchDescription read_description(const std::string& text, const std::string& label);
}  // namespace

BenchDescription parse_bench(const std::string& text, const std::string& label)
{
    try {
        return read_description(text, label);
    } catch (const json::exception& error) {
        throw Error(label + ": " + error.what());
    }
}

namespace {

BenchDescription read_description(const std::string& text, const std::string& label)
{
    json root;
    try {
        root = json::parse(text);
    } catch (const json::exception& error) {
        throw Error(label + ": " + error.what());
    }

    BenchDescription bench;
    for (const json& driver : member(root, "drivers", label)) {
        if (!driver.is_string())
            throw Error(label + ": drivers must be cell names");
        bench.drivers.push_back(driver.get<std::string>());
    }
    const json& receiver = member(root, "receiver", label);
    if (!receiver.is_string())
        throw Error(label + ": receiver must be a cell name");
    bench.receiver = receiver.get<std::string>();
    bench.input_slew = positive(root, "input_slew_ns", label) * 1e-9;
    bench.geometry.segment = positive(root, "segment_um", label);
    bench.geometry.stub = positive(root, "stub_um", label);
    for (const json& layer : member(root, "layers", label))
        bench.layers.push_back(layer.get<std::string>());
    bench.set_rc = member(root, "set_rc", label).get<std::string>();
    for (const auto& [name, points] : member(root, "sets", label).items()) {
        for (const json& point : points) {
            if (!point.is_array() || point.size() < 3 || point.size() > 4 || !point[0].is_number() ||
                !point[1].is_number_integer() || !point[2].is_number() || (point.size() == 4 && !point[3].is_string()))
                throw Error(label + ": set " + name + " needs [length_um, fanout, input_slew_ns] triples, each with" +
                            " an optional receiver layout");
            ReceiverLayout layout = ReceiverLayout::far_half;
            if (point.size() == 4) {
                try {
                    layout = receiver_layout(point[3].get<std::string>());
                } catch (const Error& error) {
                    throw Error(label + ": set " + name + ": " + error.what());
                }
            }
            double length = point[0].get<double>();
            int fanout = point[1].get<int>();
            double slew = point[2].get<double>();
            if (!(length > 0.0) || fanout < 1 || fanout > 64 || !(slew > 0.0))
                throw Error(label + ": set " + name + " has a point of length " + number(length) + " um, fanout " +
                            std::to_string(fanout) + " and input slew " + number(slew) +
                            " ns; lengths and slews must be positive and fanouts 1 to 64");
            bench.sets[name].push_back({length, fanout, "", slew * 1e-9, layout});
        }
    }
    const json& allowance = member(root, "allowance", label);
    bench.allowance.relative = positive(allowance, "relative", label);
    bench.allowance.absolute = positive(allowance, "absolute_ps", label) * 1e-12;
    bench.steps_per_edge = positive(root, "steps_per_edge", label);
    const json& check = member(root, "step_check", label);
    bench.step_check_set = member(check, "set", label).get<std::string>();
    bench.step_check_layer = member(check, "layer", label).get<std::string>();
    bench.step_check_divisor = positive(check, "divisor", label);
    bench.step_check_relative = positive(check, "relative", label);
    if (!bench.sets.count(bench.step_check_set) ||
        std::find(bench.layers.begin(), bench.layers.end(), bench.step_check_layer) == bench.layers.end())
        throw Error(label + ": step_check names no set and layer of the bench");
    if (!(bench.step_check_divisor > 1.0))
        throw Error(label + ": step_check divisor must be above 1");
    if (bench.drivers.empty() || bench.layers.empty() || bench.sets.empty())
        throw Error(label + ": drivers, layers and sets must not be empty");
    return bench;
}

}  // namespace

BenchDescription read_bench(const std::string& path)
{
    return parse_bench(read_file_text(path), path);
}

std::string bench_csv(const std::vector<BenchRow>& rows, const Allowance& allowance)
{
    std::string text =
        "corner,set,layer,length_um,fanout,input_slew_ps,driver,instance,related_pin,timing_sense,side_state,edge,"
        "figure,load_pin,"
        "ngspice_ps,ours_ps,ours_error_ps,ours_error_pct,ours_ratio,sta_ps,sta_error_ps,sta_error_pct,sta_ratio,"
        "claimed\n";
    for (const BenchRow& row : rows) {
        auto errors = [&](double value) {
            double error = value - row.ngspice;
            return fixed(value * 1e12, 4) + "," + fixed(error * 1e12, 4) + "," +
                   fixed(100.0 * error / std::abs(row.ngspice), 3) + "," +
                   fixed(allowance.ratio(value, row.ngspice), 4);
        };
        text += row.corner + "," + row.set + "," + row.layer + "," + number(row.length) + "," +
                std::to_string(row.fanout) + "," + fixed(row.input_slew * 1e12, 3) + "," + row.driver + "," +
                row.instance + "," + row.related_pin + "," +
                row.timing_sense + "," + row.side_state + "," + row.edge + "," + row.figure + "," + row.load_pin +
                "," + fixed(row.ngspice * 1e12, 4) + "," + errors(row.ours) + "," +
                (row.sta ? errors(*row.sta) : ",,,") + "," + (row.claimed ? "yes" : "no") + "\n";
    }
    return text;
}

std::string bench_figures_text(const std::vector<BenchRow>& rows, const Allowance& allowance)
{
    std::vector<std::string> sets;
    for (const BenchRow& row : rows) {
        if (std::find(sets.begin(), sets.end(), row.set) == sets.end())
            sets.push_back(row.set);
    }

    std::string text;
    for (const std::string& set : sets) {
        for (const std::string& figure : bench_figures) {
            Worst ours, sta;
            Spread spread;
            for (const BenchRow& row : rows) {
                if (row.set != set || row.figure != figure || !row.claimed)
                    continue;
                ours.consider(row.ours, row.ngspice, allowance, row.driver);
                spread.consider(row.ours, row.ngspice);
                if (row.sta)
                    sta.consider(*row.sta, row.ngspice, allowance, row.driver);
            }
            std::string prefix = figure + "_" + set;
            if (ours.found) {
                text += prefix + "_ratio = " + fixed(ours.ratio, 4) + "\n";
                text += prefix + "_worst_pct = " + fixed(spread.percent, 3) + "\n";
                text += prefix + "_worst_ps = " + fixed(spread.picoseconds, 3) + "\n";
            }
            if (sta.found)
                text += "sta_" + prefix + "_ratio = " + fixed(sta.ratio, 4) + "\n";
        }
    }
    return text;
}

void bench_nets(const NetsOptions& options, std::ostream& out, std::ostream& progress)
{
    auto start = std::chrono::steady_clock::now();
    fs::path decks_folder(options.decks);

    // descriptions
    BenchDescription bench = read_bench((decks_folder / "bench.json").string());
    CellSet cells = read_cells((decks_folder / "cells.json").string());
    std::string liberty_path = options.liberty.empty()
                                   ? "build/lib/" + options.corner + "/arrivalcalc_" + options.corner + ".lib"
                                   : options.liberty;
    liberty::Library library = liberty::read_liberty(liberty_path);
    liberty_path = fs::absolute(liberty_path).lexically_normal().string();
    std::string template_text = read_file_text((decks_folder / "bench_nets.spice").string());

    const char* flow_home = std::getenv("FLOW_HOME");
    if (!flow_home || !*flow_home)
        throw Error("FLOW_HOME is not set; it must name the flow folder that holds " + bench.set_rc);
    std::string set_rc = std::string(flow_home) + "/" + bench.set_rc;

    if (const char* signoff_vdd = std::getenv("SIGNOFF_VDD"); signoff_vdd && *signoff_vdd) {
        std::optional<double> vdd = parse_number(signoff_vdd);
        if (!vdd || std::abs(*vdd - library.nominal_voltage) > 1e-6)
            throw Error("SIGNOFF_VDD " + std::string(signoff_vdd) + " differs from the Liberty's nom_voltage " +
                        number(library.nominal_voltage));
    }

    std::vector<const CellDescription*> drivers;
    for (const std::string& name : options.drivers.empty() ? bench.drivers : options.drivers)
        drivers.push_back(&described_cell(cells, name));
    const CellDescription& receiver = described_cell(cells, bench.receiver);
    const liberty::Cell* receiver_cell = library.find_cell(receiver.name);
    if (!receiver_cell || !receiver_cell->find_pin("A"))
        throw Error(liberty_path + ": no receiver " + receiver.name + " with pin A");
    const liberty::Pin& receiver_pin = *receiver_cell->find_pin("A");

    // header and netlists
    DeckConditions conditions;
    conditions.vdd = library.nominal_voltage;
    conditions.thresholds = library.thresholds;
    conditions.power_pins = receiver.power_pins;
    conditions.receiver_capacitance = std::max(receiver_pin.capacitance_for(true), receiver_pin.capacitance_for(false));
    conditions.header = models_header(options.header, (decks_folder / "kit.json").string(), options.corner,
                                      library.nominal_temperature);
    if (options.header.empty())
        conditions.header += "\n.param vdd=" + number(conditions.vdd);
    std::set<std::string> defined;
    for (const std::string& netlist : options.netlists) {
        defined_subcircuits(netlist, defined);
        conditions.netlists.push_back(fs::absolute(netlist).lexically_normal().string());
    }
    std::vector<const CellDescription*> simulated = drivers;
    simulated.push_back(&receiver);
    for (const CellDescription* cell : simulated) {
        if (defined.count(cell->name))
            continue;
        conditions.netlists.push_back(folder_netlist(options.netlist_folder, cell->name));
        defined.insert(cell->name);
    }

    // points by set and layer, four nets to a deck
    std::vector<std::pair<std::string, std::vector<NetPoint>>> groups;
    if (!options.points.empty()) {
        std::vector<NetPoint> points = read_points(options.points, bench.input_slew);
        for (const std::string& layer : {std::string("met1"), std::string("met3")}) {
            std::vector<NetPoint> on_layer;
            for (const NetPoint& point : points) {
                if (point.layer == layer)
                    on_layer.push_back(point);
            }
            for (std::size_t first = 0; first < on_layer.size(); first += 4)
                groups.push_back({"points", std::vector<NetPoint>(on_layer.begin() + first,
                                                                  on_layer.begin() + std::min(first + 4, on_layer.size()))});
        }
    } else {
        std::vector<std::string> sets = options.sets;
        if (sets.empty()) {
            for (const auto& [name, points] : bench.sets)
                sets.push_back(name);
        }
        for (const std::string& set : sets) {
            auto found = bench.sets.find(set);
            if (found == bench.sets.end())
                throw Error("decks/bench.json: no set " + set);
            for (const std::string& layer : bench.layers) {
                std::vector<NetPoint> points;
                for (NetPoint point : found->second) {
                    point.layer = layer;
                    points.push_back(point);
                }
                groups.push_back({set, points});
            }
        }
    }

    // plans and design files
    fs::path corner_folder = fs::path(options.output) / options.corner;
    std::vector<DeckPlan> plans;
    std::vector<Deck> decks;
    std::vector<std::pair<std::size_t, Deck>> step_checks;    // plan index, finer deck
    std::map<std::string, WireRc> layer_rc;
    for (const CellDescription* driver : drivers) {
        std::size_t group_index = 0;
        for (const auto& [set, points] : groups) {
            DeckPlan plan;
            plan.driver = driver;
            plan.output = output_pin(*driver);
            plan.set = set;
            plan.layer = points.front().layer;
            plan.points = points;
            plan.name = "bench." + short_name(driver->name) + "." + plan.layer + "." + set;
            if (set == "points")
                plan.name += std::to_string(group_index);
            plan.top = "bench_" + short_name(driver->name) + "_" + plan.layer + "_" + set;
            plan.folder = corner_folder / plan.name;
            ++group_index;

            if (!layer_rc.count(plan.layer))
                layer_rc[plan.layer] = read_layer_rc(set_rc, plan.layer);
            for (std::size_t k = 0; k < points.size(); ++k) {
                std::vector<std::string> pins;
                for (int j = 0; j < points[k].fanout; ++j)
                    pins.push_back(receiver_name(k, j) + ":A");
                plan.networks.push_back(bench_network(points[k], layer_rc[plan.layer], bench.geometry,
                                                      "n" + std::to_string(k), instance_name(k) + ":" + plan.output,
                                                      pins));
            }
            plan.cases = bench_cases(*driver);
            std::vector<std::string> related_pins;
            for (const Case& entry : plan.cases) {
                const std::string& pin = driver->arcs[entry.arc].related_pin;
                if (std::find(related_pins.begin(), related_pins.end(), pin) == related_pins.end())
                    related_pins.push_back(pin);
            }

            const liberty::Cell* driver_cell = library.find_cell(driver->name);
            if (!driver_cell)
                throw Error(liberty_path + ": no driver " + driver->name);
            std::vector<NetTiming> timings;
            for (std::size_t k = 0; k < points.size(); ++k)
                timings.push_back(net_timing(*driver_cell, plan.output, points[k], plan.networks[k],
                                             conditions.receiver_capacitance, driver->settle_margin,
                                             conditions.thresholds, related_pins));
            set_deck_timing(plan, timings, bench.steps_per_edge);

            fs::create_directories(plan.folder);
            write_file((plan.folder / "design.v").string(), design_verilog(plan, receiver.name));
            write_file((plan.folder / "design.spef").string(),
                       networks_spef(plan.networks, plan.top, "acbench nets"));
            write_file((plan.folder / "design.sdc").string(), design_constraints(plan, library.time_unit));
            write_file((plan.folder / "cases.tcl").string(), sta_cases(plan));

            Deck deck = bench_deck(template_text, plan, receiver, conditions);
            write_file((plan.folder / "deck.spice").string(), deck.text);
            decks.push_back(deck);

            // the same deck's first case at a finer step, once per driver
            if (set == bench.step_check_set && plan.layer == bench.step_check_layer) {
                DeckPlan finer = plan;
                finer.name += ".finer_step";
                finer.max_step /= bench.step_check_divisor;
                finer.cases.resize(1);
                Deck check = bench_deck(template_text, finer, receiver, conditions);
                write_file((plan.folder / "deck_finer_step.spice").string(), check.text);
                step_checks.push_back({plans.size(), check});
            }
            plans.push_back(std::move(plan));
        }
    }

    // ngspice, the longest sessions first: a step check costs about as many
    // cases as its divisor, and a deck one per case
    Cache cache(options.cache);
    std::vector<Deck> every_deck = decks;
    std::vector<double> weights;
    for (const DeckPlan& plan : plans)
        weights.push_back(static_cast<double>(plan.cases.size()));
    for (const auto& [index, deck] : step_checks) {
        every_deck.push_back(deck);
        weights.push_back(bench.step_check_divisor);
    }
    std::vector<std::size_t> order(every_deck.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t first, std::size_t second) { return weights[first] > weights[second]; });
    std::vector<Deck> queue;
    for (std::size_t index : order)
        queue.push_back(every_deck[index]);
    std::vector<RunResult> ran = run_pool(queue, cache, options.jobs, options.runs, progress);
    std::vector<RunResult> results(every_deck.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        results[order[k]] = ran[k];

    // step checks
    std::vector<std::pair<std::string, double>> step_changes;
    for (std::size_t i = 0; i < step_checks.size(); ++i) {
        const auto& [index, deck] = step_checks[i];
        double worst = check_step(results[index].values, results[decks.size() + i].values, deck.expected,
                                  bench.step_check_relative, deck.name);
        step_changes.push_back({decks[index].name, worst});
    }

    // calculator and OpenSTA on the same files
    std::string sta_script = fs::absolute(options.sta_script).lexically_normal().string();
    std::vector<BenchRow> rows;
    std::vector<ArcEdge> every;
    for (const CellDescription* driver : drivers) {
        for (const Arc& arc : driver->arcs) {
            if (!bench_arc(arc))
                continue;
            for (const char* edge : edges)
                every.push_back({options.corner, short_name(driver->name), arc.related_pin, arc.timing_sense, edge});
        }
    }
    std::vector<ArcEdge> claimed = read_claimed(options.claimed);
    auto is_claimed = [&](const ArcEdge& arc) {
        return std::any_of(claimed.begin(), claimed.end(), [&](const ArcEdge& entry) { return same_arc_edge(entry, arc); });
    };

    for (std::size_t d = 0; d < plans.size(); ++d) {
        const DeckPlan& plan = plans[d];
        const std::map<std::string, double>& values = results[d].values;
        check_settled(plan, values, conditions.vdd);

        netlist::Netlist netlist = netlist::read_verilog((plan.folder / "design.v").string());
        spef::Spef spef = spef::read_spef((plan.folder / "design.spef").string());
        timing::Constraints constraints =
            timing::read_constraints((plan.folder / "design.sdc").string(), library.time_unit);
        timing::Analysis analysis = timing::analyse(netlist, library, &spef, constraints);
        std::map<StaKey, double> sta = run_sta(plan, sta_script, liberty_path);
        progress << "acbench: compared " << plan.name << std::endl;

        for (std::size_t k = 0; k < plan.networks.size(); ++k) {
            for (std::size_t arc_index = 0; arc_index < plan.driver->arcs.size(); ++arc_index) {
                const Arc& arc = plan.driver->arcs[arc_index];
                if (!bench_arc(arc))
                    continue;
                for (const char* edge_name : edges) {
                    std::string edge = edge_name;
                    bool rising = edge == "rise";

                    // slowest side state, as in the Liberty
                    std::optional<std::size_t> chosen;
                    for (std::size_t c = 0; c < plan.cases.size(); ++c) {
                        if (plan.cases[c].arc != arc_index)
                            continue;
                        if (!chosen || values.at(result_name(c, k, edge, "delay")) >
                                           values.at(result_name(*chosen, k, edge, "delay")))
                            chosen = c;
                    }
                    if (!chosen)
                        throw Error("deck " + plan.name + ": no case for arc " + arc.related_pin);
                    std::size_t c = *chosen;
                    const timing::EdgeResult& calculated = calculated_edge(analysis, plan, k, arc, rising, receiver.slew_index);

                    // a clock port's slew must be its input transition, not an ideal clock's
                    if (!calculated.ideal_clock.empty() ||
                        std::abs(calculated.input_slew - plan.points[k].input_slew) > 1e-6 * plan.points[k].input_slew)
                        throw Error("deck " + plan.name + ": the calculator times " + instance_name(k) + "/" +
                                    arc.related_pin + " at " + number(calculated.input_slew) + " s, not the net's " +
                                    number(plan.points[k].input_slew) + " s");

                    BenchRow base;
                    base.corner = options.corner;
                    base.set = plan.set;
                    base.layer = plan.layer;
                    base.length = plan.points[k].length;
                    base.fanout = plan.points[k].fanout;
                    base.layout = plan.points[k].layout;
                    base.input_slew = plan.points[k].input_slew;
                    base.driver = short_name(plan.driver->name);
                    base.instance = instance_name(k);
                    base.related_pin = arc.related_pin;
                    base.timing_sense = arc.timing_sense;
                    base.side_state = side_text(plan.cases[c].side);
                    base.edge = edge;
                    base.claimed = is_claimed({options.corner, base.driver, arc.related_pin, arc.timing_sense, edge});
                    if (base.claimed)
                        check_claimable(calculated.ceff.characteristic,
                                        "deck " + plan.name + ": claimed arc " + base.driver + " " +
                                            arc.related_pin + " " + arc.timing_sense + " " + edge);

                    auto add = [&](const std::string& figure, const std::string& load_pin, const std::string& measure,
                                   double ours, double derate) {
                        BenchRow row = base;
                        row.figure = figure;
                        row.load_pin = load_pin;
                        row.ngspice = values.at(result_name(c, k, edge, measure)) / derate;
                        row.ours = ours;
                        auto found = sta.find(StaKey{c, base.instance, edge, figure, load_pin});
                        if (found == sta.end())
                            throw Error("deck " + plan.name + ": OpenSTA gave no " + figure + " for case " +
                                        std::to_string(c) + " " + base.instance + " " + edge + " " + load_pin);
                        row.sta = found->second;
                        rows.push_back(row);
                    };

                    double derate = conditions.thresholds.slew_derate;
                    add("driver_delay", "-", "delay", calculated.ceff.delay, 1.0);
                    add("driver_slew", "-", "dslew", calculated.driver_pin_slew, derate);
                    for (std::size_t j = 0; j < plan.networks[k].receivers.size(); ++j) {
                        std::string instance = receiver_name(k, j);
                        auto load = std::find_if(calculated.loads.begin(), calculated.loads.end(),
                                                 [&](const timing::LoadResult& entry) {
                                                     return entry.pin.instance == instance && entry.pin.pin == "A";
                                                 });
                        if (load == calculated.loads.end())
                            throw Error("deck " + plan.name + ": the calculator has no load " + instance + "/A");
                        add("wire_delay", instance + "/A", "wire" + std::to_string(j), load->wire_delay, 1.0);
                        add("far_end_slew", instance + "/A", "far" + std::to_string(j), load->far_end_slew, derate);
                    }
                }
            }
        }
    }

    // claims
    // A part of the bench, run while designing, is not held to the list
    bool gated = options.points.empty() && options.drivers.empty() && options.sets.empty();
    if (gated) {
        std::vector<PendingRow> pending = read_pending(options.pending);
        check_claims(every, claimed, pending, options.corner, options.claimed);
        for (const ArcEdge& arc : claimed) {
            if (arc.corner != options.corner)
                continue;
            bool has_result = std::any_of(rows.begin(), rows.end(), [&](const BenchRow& row) {
                return row.driver == arc.driver && row.related_pin == arc.related_pin &&
                       row.timing_sense == arc.timing_sense && row.edge == arc.edge;
            });
            if (!has_result)
                throw Error(options.claimed + ":" + std::to_string(arc.line) + ": claimed arc " + arc.label() +
                            " has no result");
        }
    }

    // CSV, report and figures
    fs::create_directories(corner_folder);
    std::string csv_name = options.points.empty() ? "nets.csv" : "points.csv";
    write_file((corner_folder / csv_name).string(), bench_csv(rows, bench.allowance));

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    std::string report = "acbench nets --corner " + options.corner + "\n\n";
    report += session_lines(results);
    report += "wall seconds: " + seconds_text(wall) + " on " + std::to_string(options.jobs) + " workers\n\n";
    for (const auto& [name, change] : step_changes)
        report += "step check: " + name + ", first case, against its run at 1/" +
                  number(bench.step_check_divisor) + " of the step, largest change " + fixed(100.0 * change, 4) +
                  "% (limit " +
                  fixed(100.0 * bench.step_check_relative, 4) + "%)\n";
    if (!step_changes.empty())
        report += "\n";

    // worst per driver, edge, figure and set
    char line[200];
    std::snprintf(line, sizeof line, "%-10s %-5s %-13s %-7s %8s %9s %9s %8s %9s %9s\n", "driver", "edge", "figure",
                  "set", "ratio", "error %", "error ps", "sta", "sta %", "sta ps");
    report += line;
    std::vector<std::string> sets;
    for (const BenchRow& row : rows) {
        if (std::find(sets.begin(), sets.end(), row.set) == sets.end())
            sets.push_back(row.set);
    }
    for (const CellDescription* driver : drivers) {
        for (const char* edge : edges) {
            for (const std::string& figure : bench_figures) {
                for (const std::string& set : sets) {
                    Worst ours, other;
                    for (const BenchRow& row : rows) {
                        if (row.driver != short_name(driver->name) || row.edge != edge || row.figure != figure ||
                            row.set != set)
                            continue;
                        ours.consider(row.ours, row.ngspice, bench.allowance, row.related_pin);
                        if (row.sta)
                            other.consider(*row.sta, row.ngspice, bench.allowance, row.related_pin);
                    }
                    if (!ours.found)
                        continue;
                    std::snprintf(line, sizeof line, "%-10s %-5s %-13s %-7s %8.3f %+9.2f %+9.2f %8.3f %+9.2f %+9.2f\n",
                                  short_name(driver->name).c_str(), edge, figure.c_str(), set.c_str(), ours.ratio,
                                  ours.percent, ours.error * 1e12, other.ratio, other.percent, other.error * 1e12);
                    report += line;
                }
            }
        }
    }

    // worst per arc edge, over every figure and set
    report += "\nworst per arc edge over every figure and set (ratio to the allowance)\n";
    for (const ArcEdge& arc : every) {
        Worst worst;
        for (const BenchRow& row : rows) {
            if (row.driver != arc.driver || row.related_pin != arc.related_pin ||
                row.timing_sense != arc.timing_sense || row.edge != arc.edge)
                continue;
            worst.consider(row.ours, row.ngspice, bench.allowance,
                           row.figure + " " + row.set + " " + row.layer + " " + number(row.length) + " um fanout " +
                               std::to_string(row.fanout) +
                               (row.layout == ReceiverLayout::whole_line ? " over the whole line" : "") +
                               (row.load_pin == "-" ? "" : " at " + row.load_pin));
        }
        if (!worst.found)
            continue;
        bool on_claim = is_claimed(arc);
        std::snprintf(line, sizeof line, "%-46s %-9s %7.3f %+8.2f%% %+8.2f ps  %s\n", arc.label().c_str(),
                      on_claim ? "claimed" : "unclaimed", worst.ratio, worst.percent, worst.error * 1e12,
                      worst.where.c_str());
        report += line;
    }
    write_file((corner_folder / (options.points.empty() ? "nets.txt" : "points.txt")).string(), report);

    out << bench_figures_text(rows, bench.allowance) << std::flush;
    progress << "acbench: wrote " << (corner_folder / csv_name).string() << std::endl;
}

}  // namespace arrivalcalc::bench
