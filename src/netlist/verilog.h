#pragma once

#include <string>
#include <vector>

namespace arrivalcalc::netlist {

struct Connection {
    std::string pin;
    std::string net;                            // "a" or "a[3]", empty when left open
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
};

struct Module {
    std::string name;
    std::vector<std::string> ports;             // in header order
    std::vector<Signal> signals;
    std::vector<Instance> instances;
    int line = 0;

    const Instance* find_instance(const std::string& instance_name) const;
    const Signal* find_signal(const std::string& signal_name, const std::string& kind) const;
};

struct Netlist {
    std::string file;
    std::vector<Module> modules;

    // The one module that no other module instantiates
    const Module& top() const;
};

// Structural Verilog: module, port and wire declarations, instances with
// named connections. Anything else is an error naming the file and line.
Netlist read_verilog(const std::string& path);
Netlist read_verilog_text(const std::string& text, const std::string& file_label);

}  // namespace arrivalcalc::netlist
