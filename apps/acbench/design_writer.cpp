#include "design_writer.h"

#include "runner.h"
#include "util/error.h"
#include "util/text.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <random>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

std::string number(double value)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

const CellDescription& described(const CellSet& cells, const std::string& name)
{
    const CellDescription* cell = cells.find_cell(name);
    if (!cell)
        throw Error("no cell " + name + " in the cell description");
    return *cell;
}

// The engine's output is taken modulo the count rather than through
// std::uniform_int_distribution, whose algorithm differs between standard
// libraries, so a seed writes the same design everywhere.
template <typename T>
const T& pick(std::mt19937& generator, const std::vector<T>& values)
{
    return values[generator() % values.size()];
}

std::string instance_name(std::size_t net)
{
    return "d" + std::to_string(net);
}

std::string net_name(std::size_t net)
{
    return "n" + std::to_string(net);
}

std::string input_port(std::size_t net, const std::string& pin)
{
    return instance_name(net) + "_" + pin;
}

std::string receiver_name(std::size_t net, int receiver)
{
    return "r" + std::to_string(net) + "_" + std::to_string(receiver);
}

}  // namespace

std::size_t Design::input_nets() const
{
    std::size_t count = 0;
    for (const DesignNet& net : nets)
        count += net.inputs.size();
    return count;
}

std::size_t Design::output_nets() const
{
    std::size_t count = 0;
    for (const DesignNet& net : nets)
        count += static_cast<std::size_t>(net.point.fanout);
    return count;
}

// Every draw is uniform and independent: the driver over the bench's
// drivers, the length and the fanout each over the values of the bench's
// points (every set, so a pair need not be a bench point), the layer over the
// bench's layers, and each input port's slew over the points' slews.
Design bench_design(const BenchDescription& bench, const CellSet& cells, const std::map<std::string, WireRc>& layer_rc,
                    int nets, unsigned seed)
{
    if (nets < 1)
        throw Error("a design needs at least one net, not " + std::to_string(nets));

    // what the draws choose from
    std::vector<const CellDescription*> drivers;
    for (const std::string& name : bench.drivers)
        drivers.push_back(&described(cells, name));
    std::vector<double> lengths, slews;
    std::vector<int> fanouts;
    for (const auto& [set, points] : bench.sets) {
        for (const NetPoint& point : points) {
            lengths.push_back(point.length);
            fanouts.push_back(point.fanout);
            slews.push_back(point.input_slew);
        }
    }
    if (drivers.empty() || lengths.empty() || bench.layers.empty())
        throw Error("the bench has no drivers, points or layers to draw a design from");
    for (const std::string& layer : bench.layers) {
        if (!layer_rc.count(layer))
            throw Error("no wire RC for layer " + layer);
    }
    const CellDescription& receiver = described(cells, bench.receiver);
    if (!receiver.find_pin("A") || output_pin(receiver) != "X")
        throw Error(receiver.name + ": the receiver needs pins A and X");

    Design design;
    design.top = "bench_design";
    design.receiver = receiver.name;
    std::mt19937 generator(seed);
    for (int k = 0; k < nets; ++k) {
        DesignNet net;
        net.driver = pick(generator, drivers);
        net.output = output_pin(*net.driver);
        net.inputs = input_pins(*net.driver);
        if (net.inputs.empty())
            throw Error(net.driver->name + ": a design driver needs an input pin");
        net.point.length = pick(generator, lengths);
        net.point.fanout = pick(generator, fanouts);
        net.point.layer = pick(generator, bench.layers);
        for (std::size_t i = 0; i < net.inputs.size(); ++i)
            net.input_slews.push_back(pick(generator, slews));
        net.point.input_slew = net.input_slews.front();

        std::vector<std::string> pins;
        for (int j = 0; j < net.point.fanout; ++j)
            pins.push_back(receiver_name(k, j) + ":A");
        net.network = bench_network(net.point, layer_rc.at(net.point.layer), bench.geometry, net_name(k),
                                    instance_name(k) + ":" + net.output, pins);
        design.nets.push_back(std::move(net));
    }
    return design;
}

std::string bench_design_verilog(const Design& design)
{
    std::vector<std::string> ports, declarations, instances;
    for (std::size_t k = 0; k < design.nets.size(); ++k) {
        const DesignNet& net = design.nets[k];
        std::vector<std::string> connections;
        for (const std::string& pin : net.inputs) {
            std::string port = input_port(k, pin);
            ports.push_back(port);
            declarations.push_back("  input " + port + ";");
            connections.push_back("." + pin + "(" + port + ")");
        }
        connections.push_back("." + net.output + "(" + net_name(k) + ")");
        declarations.push_back("  wire " + net_name(k) + ";");
        instances.push_back("  " + net.driver->name + " " + instance_name(k) + " (" +
                            join_words(connections, ", ") + ");");

        for (int j = 0; j < net.point.fanout; ++j) {
            std::string name = receiver_name(k, j);
            ports.push_back(name + "_X");
            declarations.push_back("  output " + name + "_X;");
            instances.push_back("  " + design.receiver + " " + name + " (.A(" + net_name(k) + "), .X(" + name +
                                "_X));");
        }
    }

    std::string text = "// Written by acbench design\n";
    text += "module " + design.top + " (\n    " + join_words(ports, ",\n    ") + ");\n";
    text += join_words(declarations, "\n") + "\n\n";
    text += join_words(instances, "\n") + "\n";
    text += "endmodule\n";
    return text;
}

std::string bench_design_spef(const Design& design)
{
    std::vector<RcNetwork> networks;
    networks.reserve(design.nets.size());
    for (const DesignNet& net : design.nets)
        networks.push_back(net.network);
    return networks_spef(networks, design.top, "acbench design");
}

std::string bench_design_sdc(const Design& design)
{
    std::string text = "# Written by acbench design\n";
    for (std::size_t k = 0; k < design.nets.size(); ++k) {
        const DesignNet& net = design.nets[k];
        for (std::size_t i = 0; i < net.inputs.size(); ++i)
            text += "set_input_transition " + number(net.input_slews[i] * 1e9) + " [get_ports " +
                    input_port(k, net.inputs[i]) + "]\n";
    }
    return text;
}

void write_design(const DesignOptions& options, std::ostream& out)
{
    if (options.output.empty())
        throw Error("give an output folder for the design");
    fs::path decks(options.decks);
    BenchDescription bench = read_bench((decks / "bench.json").string());
    CellSet cells = read_cells((decks / "cells.json").string());

    const char* flow_home = std::getenv("FLOW_HOME");
    if (!flow_home || !*flow_home)
        throw Error("FLOW_HOME is not set; it must name the flow folder that holds " + bench.set_rc);
    std::string set_rc = std::string(flow_home) + "/" + bench.set_rc;
    std::map<std::string, WireRc> layer_rc;
    for (const std::string& layer : bench.layers)
        layer_rc[layer] = read_layer_rc(set_rc, layer);

    Design design = bench_design(bench, cells, layer_rc, options.nets, options.seed);

    fs::path folder(options.output);
    fs::create_directories(folder);
    write_file((folder / "design.v").string(), bench_design_verilog(design));
    write_file((folder / "design.spef").string(), bench_design_spef(design));
    write_file((folder / "design.sdc").string(), bench_design_sdc(design));

    out << "acbench design: wrote " << design.net_count() << " nets into " << folder.string() << " ("
        << design.nets.size() << " driver nets, " << design.input_nets() << " on input ports, "
        << design.output_nets() << " on output ports), seed " << options.seed << "\n";
}

}  // namespace arrivalcalc::bench
