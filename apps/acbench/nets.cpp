#include "nets.h"

#include "util/error.h"
#include "write/ladder.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace arrivalcalc::bench {

namespace {

// Positions closer than this are one node
constexpr double position_tolerance = 1e-6;

std::string without_comment(const std::string& line)
{
    std::size_t hash = line.find('#');
    return hash == std::string::npos ? line : line.substr(0, hash);
}

std::string fixed(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string spice_node(const std::string& name)
{
    std::string text = name;
    std::replace(text.begin(), text.end(), ':', '_');
    std::replace(text.begin(), text.end(), '/', '_');
    return text;
}

}  // namespace

WireRc parse_layer_rc(const std::string& text, const std::string& layer, const std::string& label)
{
    std::optional<WireRc> found;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::vector<std::string> words = split_words(without_comment(line));
        if (words.empty() || words[0] != "set_layer_rc")
            continue;

        std::map<std::string, std::string> options;
        for (std::size_t i = 1; i < words.size(); ++i) {
            if (words[i].empty() || words[i][0] != '-' || i + 1 >= words.size())
                fail_at(label, number, "cannot read set_layer_rc: " + line);
            if (!options.emplace(words[i], words[i + 1]).second)
                fail_at(label, number, "option " + words[i] + " is given twice: " + line);
            ++i;
        }
        if (!options.count("-layer") || options.at("-layer") != layer)
            continue;

        if (found)
            fail_at(label, number, "layer " + layer + " is set twice");
        double capacitance =
            options.count("-capacitance") ? parse_number(options.at("-capacitance")).value_or(0.0) : 0.0;
        double resistance = options.count("-resistance") ? parse_number(options.at("-resistance")).value_or(0.0) : 0.0;
        if (!(capacitance > 0.0) || !(resistance > 0.0))
            fail_at(label, number, "layer " + layer + " needs a positive -capacitance and -resistance");

        // kohm and pF per micron
        found = WireRc{resistance * 1e3, capacitance * 1e-12};
    }
    if (!found)
        throw Error(label + ": no set_layer_rc for layer " + layer);
    return *found;
}

WireRc read_layer_rc(const std::string& path, const std::string& layer)
{
    return parse_layer_rc(read_file_text(path), layer, path);
}

ReceiverLayout receiver_layout(const std::string& word)
{
    if (word == "far_half")
        return ReceiverLayout::far_half;
    if (word == "whole_line")
        return ReceiverLayout::whole_line;
    throw Error("receiver layout " + word + " is neither far_half nor whole_line");
}

std::vector<NetPoint> parse_points(const std::string& text, const std::string& label, double default_slew)
{
    if (!(default_slew > 0.0) || !std::isfinite(default_slew))
        throw Error(label + ": the default input slew must be positive");
    std::vector<NetPoint> points;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::vector<std::string> words = split_words(without_comment(line));
        if (words.empty())
            continue;
        if (words.size() < 3 || words.size() > 5)
            fail_at(label, number, "expected length_um fanout layer [slew_ns] [layout], got: " + line);

        std::optional<double> length = parse_number(words[0]);
        std::optional<double> fanout = parse_number(words[1]);
        if (!length || !(*length > 0.0))
            fail_at(label, number, "length " + words[0] + " is not a positive number of microns");
        if (!fanout || *fanout < 1.0 || *fanout != std::floor(*fanout) || *fanout > 64.0)
            fail_at(label, number, "fanout " + words[1] + " is not a whole number from 1 to 64");
        if (words[2] != "met1" && words[2] != "met3")
            fail_at(label, number, "layer " + words[2] + " is neither met1 nor met3");

        // a layout, when given, is the last word
        ReceiverLayout layout = ReceiverLayout::far_half;
        std::size_t end = words.size();
        if (end > 3 && !parse_number(words.back())) {
            try {
                layout = receiver_layout(words.back());
            } catch (const Error& error) {
                fail_at(label, number, error.what());
            }
            --end;
        }
        if (end > 4)
            fail_at(label, number, "expected length_um fanout layer [slew_ns] [layout], got: " + line);
        double slew = default_slew;
        if (end == 4) {
            std::optional<double> given = parse_number(words[3]);
            if (!given || !(*given > 0.0) || !std::isfinite(*given))
                fail_at(label, number, "input slew " + words[3] + " is not a positive number of nanoseconds");
            slew = *given * 1e-9;
        }
        points.push_back({*length, static_cast<int>(*fanout), words[2], slew, layout});
    }
    if (points.empty())
        throw Error(label + ": no points");
    return points;
}

std::vector<NetPoint> read_points(const std::string& path, double default_slew)
{
    return parse_points(read_file_text(path), path, default_slew);
}

std::vector<double> receiver_taps(const NetPoint& point)
{
    std::vector<double> taps;
    int spread = point.fanout - 1;
    for (int j = 0; j < spread; ++j) {
        if (point.layout == ReceiverLayout::whole_line)
            taps.push_back((j + 1) * point.length / point.fanout);
        else
            taps.push_back(point.length / 2.0 + j * (point.length / 2.0) / spread);
    }
    taps.push_back(point.length);
    return taps;
}

double RcNetwork::total_capacitance() const
{
    double total = 0.0;
    for (const RcNode& node : nodes)
        total += node.capacitance;
    return total;
}

double RcNetwork::total_resistance() const
{
    double total = 0.0;
    for (const RcResistor& resistor : resistors)
        total += resistor.resistance;
    return total;
}

RcNetwork bench_network(const NetPoint& point, const WireRc& rc, const NetGeometry& geometry,
                        const std::string& net, const std::string& driver_pin,
                        const std::vector<std::string>& receiver_pins)
{
    if (!(point.length > 0.0) || point.fanout < 1)
        throw Error("net " + net + ": needs a positive length and fanout");
    if (static_cast<int>(receiver_pins.size()) != point.fanout)
        throw Error("net " + net + ": " + std::to_string(receiver_pins.size()) + " receiver pins for a fanout of " +
                    std::to_string(point.fanout));
    if (!(geometry.segment > 0.0) || !(geometry.stub > 0.0))
        throw Error("net " + net + ": segment and stub lengths must be positive");

    std::vector<double> taps = receiver_taps(point);

    // line positions: segment boundaries and taps
    std::vector<double> positions;
    int segments = static_cast<int>(std::ceil(point.length / geometry.segment - position_tolerance));
    for (int k = 0; k <= segments; ++k)
        positions.push_back(std::min(k * geometry.segment, point.length));
    positions.insert(positions.end(), taps.begin(), taps.end());
    std::sort(positions.begin(), positions.end());
    std::vector<double> line;
    for (double position : positions) {
        if (line.empty() || position - line.back() > position_tolerance)
            line.push_back(position);
    }

    RcNetwork network;
    network.net = net;
    network.receivers.assign(receiver_pins.size(), -1);

    // line nodes; the far end is the last receiver's pin
    for (std::size_t k = 0; k < line.size(); ++k) {
        std::string name = net + ":" + std::to_string(k);
        if (k == 0)
            name = driver_pin;
        if (k + 1 == line.size()) {
            name = receiver_pins.back();
            network.receivers.back() = static_cast<int>(k);
        }
        network.nodes.push_back({name, 0.0});
    }
    for (std::size_t k = 1; k < line.size(); ++k) {
        double length = line[k] - line[k - 1];
        network.nodes[k - 1].capacitance += rc.capacitance * length / 2.0;
        network.nodes[k].capacitance += rc.capacitance * length / 2.0;
        network.resistors.push_back({static_cast<int>(k - 1), static_cast<int>(k), rc.resistance * length});
    }

    // stubs to the other receivers
    for (std::size_t j = 0; j + 1 < receiver_pins.size(); ++j) {
        auto at = std::find_if(line.begin(), line.end(),
                               [&](double position) { return std::abs(position - taps[j]) <= position_tolerance; });
        int tap = static_cast<int>(at - line.begin());
        int pin = static_cast<int>(network.nodes.size());
        network.nodes.push_back({receiver_pins[j], rc.capacitance * geometry.stub / 2.0});
        network.nodes[tap].capacitance += rc.capacitance * geometry.stub / 2.0;
        network.resistors.push_back({tap, pin, rc.resistance * geometry.stub});
        network.receivers[j] = pin;
    }

    std::set<std::string> names;
    for (const RcNode& node : network.nodes) {
        if (!names.insert(node.name).second)
            throw Error("net " + net + ": node " + node.name + " is named twice");
    }
    return network;
}

std::string networks_spef(const std::vector<RcNetwork>& networks, const std::string& design,
                          const std::string& program)
{
    std::string text = write::spef_header(design, program);

    for (const RcNetwork& network : networks) {
        text += "\n*D_NET " + network.net + " " + fixed(network.total_capacitance() * 1e12) + "\n";

        text += "*CONN\n";
        text += "*I " + network.nodes.at(0).name + " O\n";
        for (int receiver : network.receivers)
            text += "*I " + network.nodes.at(receiver).name + " I\n";

        text += "*CAP\n";
        for (std::size_t k = 0; k < network.nodes.size(); ++k)
            text += std::to_string(k + 1) + " " + network.nodes[k].name + " " +
                    fixed(network.nodes[k].capacitance * 1e12) + "\n";

        text += "*RES\n";
        for (std::size_t k = 0; k < network.resistors.size(); ++k) {
            const RcResistor& resistor = network.resistors[k];
            text += std::to_string(k + 1) + " " + network.nodes.at(resistor.from).name + " " +
                    network.nodes.at(resistor.to).name + " " + fixed(resistor.resistance * 1e-3) + "\n";
        }
        text += "*END\n";
    }
    return text;
}

std::string network_subcircuit(const RcNetwork& network, const std::string& name)
{
    std::vector<std::string> node_names(network.nodes.size());
    for (std::size_t k = 0; k < network.nodes.size(); ++k)
        node_names[k] = spice_node(network.nodes[k].name);

    std::string text = ".subckt " + name + " " + node_names[0];
    for (int receiver : network.receivers)
        text += " " + node_names.at(receiver);
    text += "\n";

    for (std::size_t k = 0; k < network.nodes.size(); ++k) {
        if (network.nodes[k].capacitance > 0.0)
            text += "c" + std::to_string(k + 1) + " " + node_names[k] + " 0 " +
                    fixed(network.nodes[k].capacitance) + "\n";
    }
    for (std::size_t k = 0; k < network.resistors.size(); ++k) {
        const RcResistor& resistor = network.resistors[k];
        text += "r" + std::to_string(k + 1) + " " + node_names.at(resistor.from) + " " + node_names.at(resistor.to) +
                " " + fixed(resistor.resistance) + "\n";
    }
    text += ".ends " + name + "\n";
    return text;
}

}  // namespace arrivalcalc::bench
