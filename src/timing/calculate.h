#pragma once

#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/moments.h"
#include "spef/spef.h"
#include "timing/constraints.h"
#include "timing/design.h"

#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::timing {

struct LoadResult {
    std::string node;                           // tree node
    PinRef pin;
    std::string port_load;                      // an output port's load from set_load, *L or none
    double pin_capacitance = 0.0;               // F, for this edge
    double elmore = 0.0;                        // s
    double wire_delay = 0.0;                    // s, driver pin to load pin at the middle level
    double far_end_slew = 0.0;                  // s, Liberty slew (divided by the derate)
    // The worst arc of the receiver's own stage from this pin
    std::string receiver_arc;                   // "A -> X rise", empty when none
    double receiver_load = 0.0;                 // F, Ceff or the lumped load
    bool receiver_effective = false;            // receiver_load is a Ceff
    std::optional<double> receiver_delay;       // s
    double receiver_slew = 0.0;                 // s, the pin's slew in that stage: its worst
    bool receiver_outside = false;              // receiver lookup needed extrapolation
    bool receiver_failed = false;               // an arc of that stage failed
};

struct EdgeResult {
    bool rising = true;                         // output edge at the driver
    std::string input_pin;
    bool input_rising = true;
    double input_slew = 0.0;                    // s
    std::string ideal_clock;                    // the input slew is this ideal clock's transition
    double wire_capacitance = 0.0;              // F, ground and grounded coupling
    double pin_capacitance = 0.0;               // F, loads for this edge
    double total_capacitance = 0.0;
    rc::Moments moments;
    rc::PiModel pi;
    dcalc::CeffResult ceff;                     // empty for a port driver
    double driver_pin_slew = 0.0;               // s, from the tree response
    double response_delay = 0.0;                // s, driver pin's middle crossing in the tree response
    int response_steps = 0;
    std::vector<LoadResult> loads;
    bool failed = false;
    std::string failure;
    std::string constant;                       // not timed: the tie that holds the input, else empty
};

struct ArcResult {
    const liberty::TimingArc* timing = nullptr; // null for a port driver
    std::string from_pin;                       // empty for a port driver
    std::string to_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string driving_cell;                   // a port's set_driving_cell: "cell A -> X"
    std::vector<EdgeResult> edges;
};

struct NetResult {
    std::string net;
    PinRef driver;
    std::string constant;                       // never switches: the tie that holds it, else empty
    bool open = false;                          // an output connected to nothing
    bool parasitics = false;                    // a *D_NET was read for it
    bool lumped = false;                        // no resistor
    double spef_total = 0.0;                    // F, as written on *D_NET
    double spef_capacitor_sum = 0.0;            // F, its *CAP entries, coupling once
    bool spef_total_differs = false;            // the two are more than 1% apart
    int node_count = 0;
    int resistor_count = 0;
    int coupling_count = 0;
    double coupling_total = 0.0;
    std::vector<ArcResult> arcs;
};

// An honoured SDC command that the design leaves without effect
struct NotUsed {
    std::string command;
    std::string file;
    int line = 0;
    std::string reason;
};

struct Analysis {
    std::vector<NetResult> nets;                // level order
    int failed_edges = 0;
    std::vector<NotUsed> not_used;
};

struct Options {
    dcalc::CeffOptions ceff;
};

// Every net in level order: input ports take their constraint slew as an
// ideal ramp, cell drivers their DMP model per delay arc and edge, and each
// load pin's slew for the next stage is the worst over the arcs that reach it.
// A tie cell's output (function "0" or "1") never switches, nor does a net
// whose every delay arc starts at such a net; arcs from these are listed as
// constant and not timed.
Analysis analyse(const netlist::Netlist& netlist, const liberty::Library& library, const spef::Spef* spef,
                 const Constraints& constraints, const Options& options = {});

const NetResult* find_net(const Analysis& analysis, const std::string& net);
const EdgeResult* find_edge(const NetResult& net, const std::string& from_pin, bool rising);

}  // namespace arrivalcalc::timing
