#pragma once

#include "cells.h"
#include "deck.h"
#include "liberty/liberty.h"
#include "timing/calculate.h"
#include "compare.h"
#include "nets.h"

#include <filesystem>
#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// decks/bench.json
struct BenchDescription {
    std::vector<std::string> drivers;            // full cell names
    std::string receiver;
    double input_slew = 0.0;                     // s, for a points line that gives none
    NetGeometry geometry;
    std::vector<std::string> layers;
    std::string set_rc;                          // under $FLOW_HOME
    std::map<std::string, std::vector<NetPoint>> sets;   // without a layer
    Allowance allowance;
    double steps_per_edge = 0.0;                 // largest step is the fastest edge over this

    // one deck per driver run again at a share of its step
    std::string step_check_set;
    std::string step_check_layer;
    double step_check_divisor = 0.0;
    double step_check_relative = 0.0;            // largest relative change of any result
};

BenchDescription read_bench(const std::string& path);
BenchDescription parse_bench(const std::string& text, const std::string& label);

// One ngspice transient: one input switched with the side inputs held
struct Case {
    std::size_t arc = 0;
    SideState side;
};

// One ngspice session: the four nets of one driver, layer and set
struct DeckPlan {
    std::string name;
    std::string top;
    const CellDescription* driver = nullptr;
    std::string output;
    std::string layer;
    std::string set;
    std::vector<NetPoint> points;
    std::vector<RcNetwork> networks;
    std::vector<Case> cases;
    std::filesystem::path folder;              // design files
    double max_step = 0.0;                     // s, from the fastest net's edge
    double settle = 0.0;                       // s, after each ramp, from the slowest net
};

// What every deck of a run shares
struct DeckConditions {
    double vdd = 0.0;
    liberty::Thresholds thresholds;
    std::string header;
    std::vector<std::string> netlists;
    std::vector<PowerPin> power_pins;
    double receiver_capacitance = 0.0;           // F, the larger edge
};

// Each net's edge and tail from the driver's own tables at the net's input
// slew and whole load: the time constant is the wire's resistance plus the
// table slew's equivalent resistance, into the whole load. The deck's largest
// step is a share of the fastest net's edge, as in the characterisation, and
// every net settles for eight time constants after the cell's own margin and
// its table delay. Only the arcs from related_pins count, or every arc into
// the output when it is empty.
struct NetTiming {
    double edge = 0.0;                           // s
    double settle = 0.0;                         // s
};

NetTiming net_timing(const liberty::Cell& driver, const std::string& output, const NetPoint& point,
                     const RcNetwork& network, double receiver_capacitance, double settle_margin,
                     const liberty::Thresholds& thresholds, const std::vector<std::string>& related_pins = {});

void set_deck_timing(DeckPlan& plan, const std::vector<NetTiming>& nets, double steps_per_edge);

// The largest relative change of any measured result (the settled checks
// left out) between a deck and its run at a finer step; a missing, zero or
// non-finite result, or a change above relative, fails
double check_step(const std::map<std::string, double>& values, const std::map<std::string, double>& finer,
                  const std::vector<std::string>& names, double relative, const std::string& deck);

// Verilog with one input port per driver input, the SDC, and OpenSTA's cases
std::string design_verilog(const DeckPlan& plan, const std::string& receiver);
std::string design_constraints(const DeckPlan& plan, double time_unit);
std::string sta_cases(const DeckPlan& plan);

// Result names as the deck prints them, as c0_n3_rise_wire2
std::string result_name(std::size_t case_index, std::size_t net, const std::string& edge, const std::string& what);

// Every case switches its input up and then down, so each output edge is
// measured once: driver delay (delay), driver-pin slew (dslew), and wire
// delay (wireJ) and far-end slew (farJ) at each receiver J, all at the
// Liberty's thresholds, slews not yet divided by the derate
Deck bench_deck(const std::string& template_text, const DeckPlan& plan, const CellDescription& receiver,
                const DeckConditions& conditions);

// Each net's far end sits at the rail that each edge drives it to, within
// 1% of the supply
void check_settled(const DeckPlan& plan, const std::map<std::string, double>& values, double vdd);

// A compared edge must have a converged Ceff, a driver table read inside its
// grid and every far-end slew inside the receiver's slew index (seconds)
void check_edge(const timing::EdgeResult& edge, const std::vector<double>& receiver_slews, const std::string& where);

// A claimed arc must be timed by a settled saturating or resistor-like
// characteristic: a fall-back or an unsettled fit fails the run
void check_claimable(const dcalc::OutputCharacteristic& characteristic, const std::string& where);

struct NetsOptions {
    std::string corner = "tt";
    std::vector<std::string> sets;               // empty for every set of the description
    std::string points;                          // a points file, run instead of the sets
    std::vector<std::string> drivers;            // empty for the description's
    std::string header;                          // SPICE header with models and conditions
    std::vector<std::string> netlists;           // files defining some cells; others from netlist_folder
    std::string netlist_folder = "build/extract";
    std::string liberty;                         // default build/lib/CORNER/arrivalcalc_CORNER.lib
    std::string claimed = "signoff/claimed";
    std::string pending = "signoff/pending";
    std::string decks = "decks";
    std::string cache = "build/cache";
    std::string runs = "build/runs/bench";
    std::string output = "build/bench";
    std::string sta_script = "sta/bench.tcl";
    int jobs = 2;
};

// One compared figure of one receiver or driver
struct BenchRow {
    std::string corner;
    std::string set;
    std::string layer;
    double length = 0.0;                         // um
    int fanout = 0;
    ReceiverLayout layout = ReceiverLayout::far_half;
    double input_slew = 0.0;                     // s
    std::string driver;                          // short name
    std::string instance;
    std::string related_pin;
    std::string timing_sense;
    std::string side_state;                      // B=1 C=1, or -
    std::string edge;                            // driver output edge
    std::string figure;                          // driver_delay, driver_slew, wire_delay, far_end_slew
    std::string load_pin;                        // inst/pin, or -
    double ngspice = 0.0;                        // s
    double ours = 0.0;                           // s
    std::optional<double> sta;                   // s
    bool claimed = false;
};

extern const std::vector<std::string> bench_figures;

std::string bench_csv(const std::vector<BenchRow>& rows, const Allowance& allowance);

// "name = number" lines: the worst ratio, % and ps per figure and set over
// claimed rows, and OpenSTA's worst ratio beside them
std::string bench_figures_text(const std::vector<BenchRow>& rows, const Allowance& allowance);

// Runs the bench, writes OUTPUT/CORNER/nets.csv and nets.txt, and prints the
// figures on out. Any failed deck, missing figure, extrapolated lookup or
// disagreement with the claimed list throws.
void bench_nets(const NetsOptions& options, std::ostream& out, std::ostream& progress);

}  // namespace arrivalcalc::bench
