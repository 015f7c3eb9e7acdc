#include "bench_nets.h"
#include "cells.h"
#include "design_writer.h"
#include "nets.h"
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <map>
#include <string>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::source_path;

namespace {

struct Inputs {
    BenchDescription bench;
    CellSet cells;
    std::map<std::string, WireRc> layer_rc;
};

Inputs bench_inputs()
{
    Inputs inputs;
    inputs.bench = read_bench(source_path("decks/bench.json"));
    inputs.cells = read_cells(source_path("decks/cells.json"));
    const char* home = std::getenv("FLOW_HOME");
    std::string set_rc = std::string(home && *home ? home : "/opt/orfs/flow") + "/" + inputs.bench.set_rc;
    for (const std::string& layer : inputs.bench.layers)
        inputs.layer_rc[layer] = read_layer_rc(set_rc, layer);
    return inputs;
}

}  // namespace

TEST(DesignWriter, SameSeedWritesTheSameDesign)
{
    Inputs inputs = bench_inputs();
    Design first = bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 3, 7);
    Design second = bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 3, 7);
    Design other = bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 3, 8);

    ASSERT_EQ(first.nets.size(), 3u);
    EXPECT_EQ(bench_design_verilog(first), bench_design_verilog(second));
    EXPECT_EQ(bench_design_spef(first), bench_design_spef(second));
    EXPECT_EQ(bench_design_sdc(first), bench_design_sdc(second));
    EXPECT_NE(bench_design_verilog(first) + bench_design_spef(first) + bench_design_sdc(first),
              bench_design_verilog(other) + bench_design_spef(other) + bench_design_sdc(other));
}

TEST(DesignWriter, ThreeNetsReadAndTimeWithTheKitLiberty)
{
    std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(liberty_path.empty()) << "PDK_ROOT is not set";
    Inputs inputs = bench_inputs();
    Design design = bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 3, 1);

    // one wire per driver, one port per driver input and per receiver
    std::size_t inputs_seen = 0, receivers = 0;
    for (const DesignNet& net : design.nets) {
        inputs_seen += net.inputs.size();
        receivers += static_cast<std::size_t>(net.point.fanout);
        EXPECT_EQ(net.inputs.size(), net.input_slews.size());
    }
    EXPECT_EQ(design.net_count(), 3 + inputs_seen + receivers);

    netlist::Netlist netlist = netlist::read_verilog_text(bench_design_verilog(design), "design.v");
    spef::Spef spef = spef::read_spef_text(bench_design_spef(design), "design.spef");
    liberty::Library library = liberty::read_liberty(liberty_path);
    timing::Constraints constraints =
        timing::read_constraints_text(bench_design_sdc(design), "design.sdc", library.time_unit);
    timing::Analysis analysis = timing::analyse(netlist, library, &spef, constraints);

    EXPECT_EQ(analysis.failed_edges, 0);
    for (std::size_t k = 0; k < design.nets.size(); ++k) {
        const timing::NetResult* net = timing::find_net(analysis, "n" + std::to_string(k));
        ASSERT_NE(net, nullptr) << "n" << k;
        EXPECT_TRUE(net->parasitics) << "n" << k;
        EXPECT_FALSE(net->arcs.empty()) << "n" << k;
    }
}

TEST(DesignWriter, NeedsAtLeastOneNet)
{
    Inputs inputs = bench_inputs();
    EXPECT_EQ(bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 1, 1).nets.size(), 1u);
    EXPECT_NE(error_of([&] { bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 0, 1); })
                  .find("at least one net"),
              std::string::npos);
}

TEST(DesignWriter, EveryLayerNeedsItsWireRc)
{
    Inputs inputs = bench_inputs();
    inputs.layer_rc.erase("met3");
    EXPECT_NE(error_of([&] { bench_design(inputs.bench, inputs.cells, inputs.layer_rc, 3, 1); })
                  .find("no wire RC for layer met3"),
              std::string::npos);
}
