#include "embedded.h"

#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/pins.h"
#include "rc/tree.h"
#include "spef/spef.h"
#include "util/error.h"

#include <CLI/CLI.hpp>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

using namespace arrivalcalc;

namespace {

struct Options {
    std::string netlist;
    std::string spef;
    std::string liberty;
    std::string net;
    std::string csv;
};

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

std::string kit_liberty()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set, so the kit's tt Liberty cannot be found; give --liberty");
    std::string path = std::string(root) +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    if (!std::filesystem::is_regular_file(path))
        throw Error(path + ": no such file");
    return path;
}

// Rows of the report for one net and edge
struct Row {
    std::string node;
    double elmore = 0.0;
    std::string role;
    std::string cell;
    std::string pin;
};

void report_edge(const spef::Net& net, const rc::Tree& tree, const std::vector<rc::NetPin>& pins,
                 bool rising, std::ostream& text, std::ofstream* csv)
{
    std::vector<double> delay = rc::elmore(tree);
    const char* edge = rising ? "rise" : "fall";

    std::vector<Row> rows;
    for (std::size_t i = 0; i < tree.nodes.size(); ++i) {
        Row row;
        row.node = tree.nodes[i].name;
        row.elmore = delay[i];
        for (const rc::NetPin& pin : pins) {
            if (pin.node != row.node)
                continue;
            row.role = pin.driver ? "driver" : "load";
            row.cell = pin.cell.empty() ? "port" : pin.cell;
            row.pin = pin.pin;
        }
        rows.push_back(row);
    }

    double femto = 1e15;
    text << "net " << net.name << ", " << edge << "\n";
    text << "  wire capacitance   " << format("%10.3f fF", tree.wire_capacitance() * femto)
         << format(" (*D_NET total %.3f fF)", net.total_capacitance * femto) << "\n";
    text << "  pin capacitance    " << format("%10.3f fF", tree.pin_capacitance() * femto) << "\n";
    text << "  total capacitance  " << format("%10.3f fF", tree.total_capacitance() * femto) << "\n";
    text << "  coupling capacitors grounded: " << tree.coupling_count << ", total "
         << format("%.3f fF", tree.coupling_total * femto) << "\n";
    if (tree.lumped)
        text << "  no resistor: lumped load, wire delays are zero\n";

    std::size_t width = 4;
    for (const Row& row : rows)
        width = std::max(width, row.node.size());
    text << "  " << std::string("node") + std::string(width - 4, ' ') << "  Elmore (ps)\n";
    for (const Row& row : rows) {
        text << "  " << row.node << std::string(width - row.node.size(), ' ')
             << format("  %11.3f", row.elmore * 1e12);
        if (!row.role.empty())
            text << "  " << row.role << " " << row.cell << "/" << row.pin;
        text << "\n";
    }
    text << "\n";

    if (!csv)
        return;
    for (const Row& row : rows) {
        *csv << net.name << "," << edge << "," << row.node << "," << row.role << "," << row.cell
             << "," << row.pin << "," << format("%.6f", row.elmore * 1e12) << ","
             << format("%.6f", tree.wire_capacitance() * femto) << ","
             << format("%.6f", tree.pin_capacitance() * femto) << ","
             << format("%.6f", tree.total_capacitance() * femto) << "," << tree.coupling_count
             << "," << format("%.6f", tree.coupling_total * femto) << "\n";
    }
}

int run(const Options& options)
{
    if (options.netlist.empty() != options.spef.empty())
        throw Error("give --netlist and --spef together, or neither for the built-in lesson");

    bool lesson = options.netlist.empty();
    netlist::Netlist design = lesson
        ? netlist::read_verilog_text(lesson::netlist_text, "lwire.v (built in)")
        : netlist::read_verilog(options.netlist);
    spef::Spef parasitics = lesson
        ? spef::read_spef_text(lesson::spef_text, "lwire-1000.spef (built in)")
        : spef::read_spef(options.spef);
    liberty::Library library =
        liberty::read_liberty(options.liberty.empty() ? kit_liberty() : options.liberty);
    const netlist::Module& module = design.top();

    std::vector<const spef::Net*> nets;
    if (!options.net.empty()) {
        const spef::Net* net = parasitics.find_net(options.net);
        if (!net)
            throw Error(parasitics.file + ": no *D_NET " + options.net);
        nets.push_back(net);
    } else {
        for (const spef::Net& net : parasitics.nets)
            nets.push_back(&net);
    }

    std::ofstream csv;
    if (!options.csv.empty()) {
        csv.open(options.csv);
        if (!csv)
            throw Error(options.csv + ": cannot write");
        csv << "net,edge,node,role,cell,pin,elmore_ps,wire_fF,pin_fF,total_fF,coupling_count,coupling_fF\n";
    }

    std::cout << "netlist " << design.file << ", SPEF " << parasitics.file << ", Liberty "
              << library.file << "\n\n";
    for (const spef::Net* net : nets) {
        std::vector<rc::NetPin> pins = rc::net_pins(parasitics, *net, module, library);
        for (bool rising : {true, false}) {
            rc::Tree tree = rc::build_tree(parasitics, *net, rc::pin_capacitance(pins, rising));
            report_edge(*net, tree, pins, rising, std::cout, csv.is_open() ? &csv : nullptr);
        }
    }

    if (csv.is_open()) {
        csv.close();
        if (!csv)
            throw Error(options.csv + ": write error");
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"Elmore wire delays from a netlist, a SPEF and a Liberty file"};
    Options options;
    app.add_option("--netlist", options.netlist, "structural Verilog netlist")->check(CLI::ExistingFile);
    app.add_option("--spef", options.spef, "parasitics")->check(CLI::ExistingFile);
    app.add_option("--liberty", options.liberty,
                   "Liberty file (default: the kit's tt corner under PDK_ROOT)")
        ->check(CLI::ExistingFile);
    app.add_option("--net", options.net, "report this net only");
    app.add_option("--csv", options.csv, "also write every node's figures here");
    CLI11_PARSE(app, argc, argv);

    try {
        return run(options);
    } catch (const std::exception& error) {
        std::cerr << "arrivalcalc: " << error.what() << "\n";
        return 1;
    }
}
