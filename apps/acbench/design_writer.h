#pragma once

#include "bench_nets.h"
#include "cells.h"
#include "nets.h"

#include <cstddef>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

struct DesignOptions {
    int nets = 10000;
    unsigned seed = 1;
    std::string output;
    std::string decks = "decks";
};

// One driver net of a written design
struct DesignNet {
    const CellDescription* driver = nullptr;
    std::string output;                          // driver's output pin
    std::vector<std::string> inputs;             // driver's input pins, each on its own port
    std::vector<double> input_slews;             // s, one per input
    NetPoint point;
    RcNetwork network;
};

struct Design {
    std::string top;
    std::string receiver;
    std::vector<DesignNet> nets;

    std::size_t input_nets() const;
    std::size_t output_nets() const;
    std::size_t net_count() const { return nets.size() + input_nets() + output_nets(); }
};

// Draws the design's nets from the bench's drivers, points and layers. The
// same seed gives the same design.
Design bench_design(const BenchDescription& bench, const CellSet& cells, const std::map<std::string, WireRc>& layer_rc,
                    int nets, unsigned seed);

std::string bench_design_verilog(const Design& design);
std::string bench_design_spef(const Design& design);

// set_input_transition per input port, in ns
std::string bench_design_sdc(const Design& design);

// Writes design.v, design.spef and design.sdc into options.output and prints
// the count of nets
void write_design(const DesignOptions& options, std::ostream& out);

}  // namespace arrivalcalc::bench
