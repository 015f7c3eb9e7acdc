#pragma once

#include <map>
#include <string>
#include <unordered_map>
#include <vector>

namespace arrivalcalc::netlist {

// Bits are named "a" for a scalar and "a[3]" for one bit of a bus
struct Connection {
    std::string pin;
    std::vector<std::string> bits;              // as written, msb first; empty when left open
    std::string net;                            // flat netlist only: the joined net, empty when open
};

struct Instance {
    std::string name;
    std::string cell;
    std::vector<Connection> connections;
    int line = 0;

    // nullptr when the pin is not named on this instance
    const Connection* find_connection(const std::string& pin) const;
};

struct Signal {
    std::string name;
    std::string kind;                           // input, output, inout or wire
    bool bus = false;
    int msb = 0;
    int lsb = 0;
    int line = 0;

    // msb first
    std::vector<std::string> bits() const;
};

// assign left = right, bit for bit
struct Assign {
    std::vector<std::string> left;
    std::vector<std::string> right;
    int line = 0;
};

struct Module {
    std::string name;
    std::vector<std::string> ports;             // in header order
    std::vector<Signal> signals;
    std::vector<Instance> instances;
    std::vector<Assign> assigns;
    int line = 0;

    // Flat netlist only: every name of a net joined through an assign or a
    // port of a submodule, mapped to the one name the net is given
    std::unordered_map<std::string, std::string> aliases;

    void add_instance(Instance instance);
    void add_signal(Signal signal);

    const Instance* find_instance(const std::string& instance_name) const;
    const Signal* find_signal(const std::string& signal_name, const std::string& kind) const;

    // The input, output or inout declaring a port ("a") or a port bit
    // ("a[3]"), or nullptr
    const Signal* find_port(const std::string& bit) const;

    // The net's own name for any of its names; the name itself when it has
    // no other
    std::string net_name(const std::string& alias) const;

private:
    std::unordered_map<std::string, int> instance_index_;
    std::unordered_multimap<std::string, int> signal_index_;
};

struct Netlist {
    std::string file;
    std::vector<Module> modules;

    // The one module that no other module instantiates
    const Module& top() const;
    const Module* find_module(const std::string& name) const;
};

// Structural Verilog as the flow writes it: modules, port and wire
// declarations with ranges, instances with named connections, bit and part
// selects, concatenations and assign of one net to another. Anything else
// is an error naming the file and line.
Netlist read_verilog(const std::string& path);
Netlist read_verilog_text(const std::string& text, const std::string& file_label);

// The top module with every submodule instance replaced by its cells, named
// with the divider between hierarchy levels (u1/u2/cell). Every connection
// is one bit, and nets joined by assign or through a submodule's port are
// one net, named by a top-level port where it has one and otherwise by its
// highest-level name.
Module flatten(const Netlist& netlist, char divider = '/');

}  // namespace arrivalcalc::netlist
