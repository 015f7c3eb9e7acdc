#pragma once

#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Per micron of a routing layer
struct WireRc {
    double resistance = 0.0;                     // ohm
    double capacitance = 0.0;                    // F
};

// set_layer_rc -layer LAYER of the flow platform's setRC.tcl, which gives
// kohm and pF per micron
WireRc read_layer_rc(const std::string& path, const std::string& layer);
WireRc parse_layer_rc(const std::string& text, const std::string& layer, const std::string& label);

// Where the receivers sit along the line
enum class ReceiverLayout {
    far_half,                                    // the last at the far end, the others from the middle on
    whole_line,                                  // every length / fanout, the last at the far end
};

struct NetPoint {
    double length = 0.0;                         // um
    int fanout = 0;
    std::string layer;
    double input_slew = 0.0;                     // s, Liberty slew at every driver input
    ReceiverLayout layout = ReceiverLayout::far_half;
};

// "far_half" or "whole_line"; any other word throws
ReceiverLayout receiver_layout(const std::string& word);

// "length fanout layer [slew_ns] [layout]" per line, # to the end of a line
// is a comment; a line without a slew takes default_slew (s), and one
// without a layout is far_half
std::vector<NetPoint> read_points(const std::string& path, double default_slew);
std::vector<NetPoint> parse_points(const std::string& text, const std::string& label, double default_slew);

struct NetGeometry {
    double segment = 25.0;                       // um
    double stub = 10.0;                          // um
};

// Distance of each receiver's tap from the driver, in um. The last receiver
// sits at the far end and the others are spread evenly over the far half,
// or over the whole line.
std::vector<double> receiver_taps(const NetPoint& point);

struct RcNode {
    std::string name;                            // SPEF node: inst:pin or net:N
    double capacitance = 0.0;                    // F to ground
};

struct RcResistor {
    int from = 0;                                // node indices
    int to = 0;
    double resistance = 0.0;                     // ohm
};

// One bench net. Node 0 is the driver pin, and receivers[j] the node of
// receiver pin j.
struct RcNetwork {
    std::string net;
    std::vector<RcNode> nodes;
    std::vector<RcResistor> resistors;
    std::vector<int> receivers;

    double total_capacitance() const;
    double total_resistance() const;
};

// The line is cut at every segment boundary and at every tap, with half of
// each piece's capacitance at either end. A stub is one piece.
RcNetwork bench_network(const NetPoint& point, const WireRc& rc, const NetGeometry& geometry,
                        const std::string& net, const std::string& driver_pin,
                        const std::vector<std::string>& receiver_pins);

// Whole SPEF file in 1 NS, 1 PF, 1 KOHM
std::string networks_spef(const std::vector<RcNetwork>& networks, const std::string& design,
                          const std::string& program);

// .subckt NAME with the driver pin first, then the receiver pins in order
std::string network_subcircuit(const RcNetwork& network, const std::string& name);

}  // namespace arrivalcalc::bench
