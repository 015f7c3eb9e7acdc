#pragma once

#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/tree.h"
#include "spef/spef.h"

#include <string>
#include <vector>

namespace arrivalcalc::rc {

// One *CONN entry of a net with its cell from the netlist
struct NetPin {
    std::string node;                           // as in the SPEF
    std::string instance;                       // empty for a top-level port
    std::string cell;                           // empty for a top-level port
    std::string pin;
    bool driver = false;
    double rise_capacitance = 0.0;              // loads only, farads
    double fall_capacitance = 0.0;
};

// Loads take their Liberty capacitance per edge, and a load port takes its
// *L value or zero. Errors name the SPEF or Liberty file and line.
std::vector<NetPin> net_pins(const spef::Spef& spef, const spef::Net& net,
                             const netlist::Module& module, const liberty::Library& library);

PinCapacitance pin_capacitance(const std::vector<NetPin>& pins, bool rising);

// A load pin's capacitance for one edge; a pin without it for both edges is
// an error naming the Liberty file and line
double load_capacitance(const liberty::Pin& pin, const std::string& cell, const std::string& library_file,
                        bool rising);

}  // namespace arrivalcalc::rc
