#pragma once

#include "spef/spef.h"

#include <map>
#include <string>
#include <vector>

namespace arrivalcalc::rc {

struct Node {
    std::string name;
    double ground_capacitance = 0.0;            // farads
    double coupling_capacitance = 0.0;          // coupling capacitors placed here whole
    double pin_capacitance = 0.0;               // load pin for this edge
    int parent = -1;                            // -1 at the root and on a lumped net
    double resistance = 0.0;                    // ohms, to the parent
    bool load = false;

    double capacitance() const { return ground_capacitance + coupling_capacitance + pin_capacitance; }
};

struct Tree {
    std::string net;
    std::vector<Node> nodes;                    // root first, parents before children
    std::vector<int> loads;                     // in *CONN order
    bool lumped = false;                        // the net has no resistor
    int coupling_count = 0;
    double coupling_total = 0.0;

    int find(const std::string& name) const;    // -1 when absent
    double wire_capacitance() const;            // ground and coupling
    double pin_capacitance() const;
    double total_capacitance() const;
};

// Load pin name (as in *CONN) to its capacitance for one edge, in farads
using PinCapacitance = std::map<std::string, double>;

// The driver (*I with direction O, or *P with direction I) is the root. Every
// load pin must be in pins. A resistor loop, a floating node or an unreached
// load pin is an error naming the file, line, net and node.
Tree build_tree(const spef::Spef& spef, const spef::Net& net, const PinCapacitance& pins);

// Elmore delay per node in seconds, zero on a lumped net
std::vector<double> elmore(const Tree& tree);

}  // namespace arrivalcalc::rc
