#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::spef {

// SI value of one unit as the header sets it
struct Units {
    double time = 0.0;                          // seconds
    double capacitance = 0.0;                   // farads
    double resistance = 0.0;                    // ohms
    double inductance = 0.0;                    // henries, zero without *L_UNIT
};

struct Connection {
    std::string name;                           // inst:pin, or a port
    bool port = false;                          // *P rather than *I
    char direction = 'I';                       // I, O or B
    std::optional<double> load;                 // *L, farads
    std::string driving_cell;                   // *D
    int line = 0;
};

// other_node is empty for a ground capacitor
struct Capacitor {
    long id = 0;
    std::string node;
    std::string other_node;
    double value = 0.0;                         // farads
    int line = 0;
};

struct Resistor {
    long id = 0;
    std::string node_1;
    std::string node_2;
    double value = 0.0;                         // ohms
    int line = 0;
};

struct Net {
    std::string name;
    double total_capacitance = 0.0;             // farads, as written on *D_NET
    double capacitor_sum = 0.0;                 // farads, ground and coupling, each once
    int line = 0;
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;

    const Connection* find_connection(const std::string& node) const;
};

// The *D_NET total is more than 1% away from the sum of its capacitors
bool total_differs(const Net& net);

struct Port {
    std::string name;
    char direction = 'I';
    int line = 0;
};

// Names are stored with name-map references already replaced.
struct Spef {
    std::string file;
    std::string version;
    std::string design;
    std::string date;
    std::string vendor;
    std::string program;
    std::string program_version;
    std::vector<std::string> design_flow;
    char divider = '/';
    char delimiter = ':';
    std::string bus_delimiter;
    Units units;
    std::map<long, std::string> name_map;
    std::vector<std::string> power_nets;
    std::vector<std::string> ground_nets;
    std::vector<Port> ports;
    std::vector<Net> nets;

    const Net* find_net(const std::string& name) const;
};

// Errors name the file and line.
Spef read_spef(const std::string& path);
Spef read_spef_text(const std::string& text, const std::string& file_label);

// SI size of one unit from a header line such as "*R_UNIT 1 KOHM", or
// nothing for a unit that IEEE 1481 does not allow under that keyword
std::optional<double> unit_scale(const std::string& keyword, double multiplier,
                                 const std::string& unit);

// Instance and pin of "inst:pin", split at the last unescaped delimiter and
// unescaped. The instance is empty for a top-level port.
struct PinName {
    std::string instance;
    std::string pin;
};
PinName split_pin(const std::string& name, char delimiter);

// Backslash escapes removed
std::string unescape(const std::string& name);

// A net or port name as the netlist names it: unescaped, and a trailing bus
// bit in the header's *BUS_DELIMITER written as "[3]"
std::string netlist_name(const std::string& name, const std::string& bus_delimiter);

}  // namespace arrivalcalc::spef
