// Tree response against ngspice on the same circuits
#include "nets.h"

#include "dcalc/dmp.h"
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/pins.h"
#include "rc/response.h"
#include "rc/tree.h"
#include "spef/spef.h"
#include "timing/calculate.h"
#include "timing/constraints.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

using namespace arrivalcalc;

namespace fs = std::filesystem;

namespace {

// Rising-edge driver model the calculator found for the lesson
constexpr double ramp_start = 8.034e-12;
constexpr double ramp_duration = 405.04e-12;
constexpr double driver_resistance = 3414.3;

// The deck's ramp starts here, to keep its corner off time zero
constexpr double deck_lead = 100e-12;
constexpr double settle_time = 10e-9;
constexpr double maximum_step = 0.1e-12;

const char* const measure_names[] = {"root_lower", "root_middle", "root_upper",
                                     "far_lower",  "far_middle",  "far_upper"};

class TemporaryFolder {
public:
    explicit TemporaryFolder(const std::string& name)
        : path_(fs::temp_directory_path() / (name + "-" + std::to_string(getpid())))
    {
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~TemporaryFolder() { fs::remove_all(path_); }

    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

std::string number(double value)
{
    std::ostringstream text;
    text << std::setprecision(12) << value;
    return text.str();
}

std::string picoseconds(double seconds)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << seconds * 1e12 << " ps";
    return text.str();
}

void build_lesson_tree(rc::Tree& tree)
{
    std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(liberty_path.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(fs::is_regular_file(liberty_path)) << liberty_path << " is missing";

    liberty::Library library = liberty::read_liberty(liberty_path);
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v"));
    spef::Spef parasitics =
        spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    const spef::Net* net = parasitics.find_net("w");
    ASSERT_NE(net, nullptr);

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, *net, netlist::flatten(design), library);
    tree = rc::build_tree(parasitics, *net, rc::pin_capacitance(pins, true));
}

// Times in the deck are shifted by deck_lead - source.start
std::string write_deck(const rc::Tree& tree, const rc::RampSource& source, const rc::Levels& levels,
                       int far)
{
    bool held_root = source.resistance <= 0.0;
    auto node_name = [&](int index) {
        return held_root && index == 0 ? std::string("src") : "n" + std::to_string(index);
    };

    std::ostringstream deck;
    deck << "* lesson ladder against tree_response\n";

    // ladder
    for (std::size_t i = 0; i < tree.nodes.size(); ++i) {
        const rc::Node& node = tree.nodes[i];
        deck << "c" << i << " " << node_name(i) << " 0 " << number(node.capacitance()) << "\n";
        if (node.parent >= 0)
            deck << "r" << i << " " << node_name(i) << " " << node_name(node.parent) << " "
                 << number(node.resistance) << "\n";
    }

    // driver
    double ramp_end = deck_lead + source.duration;
    double stop = ramp_end + settle_time;
    deck << "vsrc src 0 pwl(0 0 " << number(deck_lead) << " 0 " << number(ramp_end) << " 1 "
         << number(stop) << " 1)\n";
    if (!held_root)
        deck << "rsrc src " << node_name(0) << " " << number(source.resistance) << "\n";

    // analysis
    deck << ".option reltol=1e-6\n";
    deck << ".tran " << number(maximum_step) << " " << number(stop) << " 0 " << number(maximum_step) << "\n";

    // crossings
    const double fractions[] = {levels.lower, levels.middle, levels.upper};
    const int probes[] = {0, far};
    for (int probe = 0; probe < 2; ++probe) {
        for (int level = 0; level < 3; ++level) {
            deck << ".measure tran " << measure_names[probe * 3 + level] << " when v("
                 << node_name(probes[probe]) << ")=" << number(fractions[level]) << " rise=1\n";
        }
    }
    deck << ".end\n";
    return deck.str();
}

struct Simulation {
    std::string output;
    int status = -1;
};

Simulation run_ngspice(const fs::path& folder, const std::string& deck)
{
    std::ofstream(folder / "deck.sp") << deck;
    std::ofstream(folder / ".spiceinit") << "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

    Simulation simulation;
    std::string command = "cd '" + folder.string() + "' && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return simulation;
    char buffer[4096];
    std::size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        simulation.output.append(buffer, count);
    int status = pclose(pipe);
    simulation.status = status >= 0 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return simulation;
}

// Every "name = value" line with a finite value, names in lower case
std::map<std::string, double> parse_measures(const std::string& output)
{
    static const std::regex result_line(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+).*$)");
    std::map<std::string, double> values;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, result_line))
            continue;
        std::string name = match[1].str();
        std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
        std::string text = match[2].str();
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() + text.size() && std::isfinite(value))
            values[name] = value;
    }
    return values;
}

void expect_close(const std::string& label, double ours, double reference)
{
    // 0.5% or 0.5 ps, for trapezoidal steps on both sides and linearly interpolated crossings
    double tolerance = std::max(0.005 * std::abs(reference), 0.5e-12);
    std::cout << "  " << std::left << std::setw(16) << label << " ours " << picoseconds(ours) << ", ngspice "
              << picoseconds(reference) << "\n";
    EXPECT_LE(std::abs(ours - reference), tolerance)
        << label << ": ours " << picoseconds(ours) << ", ngspice " << picoseconds(reference)
        << ", tolerance " << picoseconds(tolerance);
}

void compare_with_ngspice(double resistance)
{
    // lesson tree
    rc::Tree tree;
    build_lesson_tree(tree);
    if (::testing::Test::HasFatalFailure())
        return;
    ASSERT_EQ(tree.nodes.size(), 11u);
    ASSERT_EQ(tree.nodes.front().name, "drv:X");
    int far = tree.find("rcv:A");
    ASSERT_GE(far, 0);
    ASSERT_EQ(tree.loads, std::vector<int>{far});

    // calculator response
    rc::RampSource source{ramp_start, ramp_duration, resistance};
    rc::Levels levels{0.2, 0.5, 0.8};
    rc::Response response = rc::tree_response(tree, source, levels);
    const rc::Crossings& root = response.nodes.at(0);
    const rc::Crossings& load = response.nodes.at(far);

    // ngspice run
    const ::testing::TestInfo* test = ::testing::UnitTest::GetInstance()->current_test_info();
    TemporaryFolder folder(std::string(test->test_suite_name()) + "-" + test->name());
    std::string deck = write_deck(tree, source, levels, far);
    Simulation simulation = run_ngspice(folder.path(), deck);
    ASSERT_EQ(simulation.status, 0) << "ngspice did not run cleanly\n--- deck\n"
                                    << deck << "--- output\n" << simulation.output;

    std::map<std::string, double> measures = parse_measures(simulation.output);
    for (const char* name : measure_names) {
        ASSERT_TRUE(measures.count(name)) << name << " is missing or not finite\n--- deck\n"
                                          << deck << "--- output\n" << simulation.output;
    }
    auto measured = [&](const char* name) { return measures.at(name) - deck_lead + source.start; };

    // figures against ngspice
    std::cout << "  series resistance " << resistance << " ohm, crossings at the driver pin "
              << picoseconds(root.lower) << " / " << picoseconds(root.middle) << " / "
              << picoseconds(root.upper) << ", ngspice " << picoseconds(measured("root_lower")) << " / "
              << picoseconds(measured("root_middle")) << " / " << picoseconds(measured("root_upper"))
              << "\n";
    expect_close("wire delay", load.middle - root.middle, measured("far_middle") - measured("root_middle"));
    expect_close("driver-pin slew", root.upper - root.lower, measured("root_upper") - measured("root_lower"));
    expect_close("far-end slew", load.upper - load.lower, measured("far_upper") - measured("far_lower"));
}

}  // namespace

TEST(SecondSimulation, LessonRisingEdgeMatchesNgspice)
{
    compare_with_ngspice(driver_resistance);
}

// Without a series resistance the root follows the ramp and drops out of the nodal equations
TEST(SecondSimulation, HeldRootMatchesNgspice)
{
    compare_with_ngspice(0.0);
}

namespace {

// Crossings from ngspice, reported in time from the ramp's start
struct Measured {
    std::map<std::string, double> values;

    double at(const std::string& name) const { return values.at(name) - deck_lead; }
};

Measured simulate(const std::string& deck, const std::vector<std::string>& names)
{
    const ::testing::TestInfo* test = ::testing::UnitTest::GetInstance()->current_test_info();
    TemporaryFolder folder(std::string(test->test_suite_name()) + "-" + test->name());
    Simulation simulation = run_ngspice(folder.path(), deck);

    Measured measured;
    EXPECT_EQ(simulation.status, 0) << "ngspice did not run cleanly\n--- deck\n"
                                    << deck << "--- output\n" << simulation.output;
    measured.values = parse_measures(simulation.output);
    for (const std::string& name : names) {
        EXPECT_TRUE(measured.values.count(name)) << name << " is missing or not finite\n--- deck\n"
                                                 << deck << "--- output\n" << simulation.output;
    }
    return measured;
}

double tolerance_of(double reference, double relative, double absolute)
{
    return std::max(relative * std::abs(reference), absolute);
}

// Largest difference over its tolerance, for the summary line
struct Agreement {
    double difference = 0.0;
    double worst_share = 0.0;

    void expect(const std::string& label, double ours, double reference, double relative, double absolute)
    {
        double tolerance = tolerance_of(reference, relative, absolute);
        double gap = std::abs(ours - reference);
        difference = std::max(difference, gap);
        worst_share = std::max(worst_share, gap / tolerance);
        std::cout << "  " << std::left << std::setw(22) << label << " ours " << picoseconds(ours) << ", ngspice "
                  << picoseconds(reference) << "\n";
        EXPECT_LE(gap, tolerance) << label << ": ours " << picoseconds(ours) << ", ngspice "
                                  << picoseconds(reference) << ", tolerance " << picoseconds(tolerance);
    }

    void report() const
    {
        std::cout << "  largest difference " << picoseconds(difference) << ", " << std::setprecision(3)
                  << 100.0 * worst_share << "% of its tolerance\n";
    }
};

// 2 mm of met1 in 40 segments, half a segment's capacitance at either end
constexpr int ladder_segments = 40;
constexpr double ladder_resistance = 1786.0;
constexpr double ladder_capacitance = 345e-15;

rc::Tree met1_ladder()
{
    rc::Tree tree;
    tree.net = "met1_2mm";
    for (int i = 0; i <= ladder_segments; ++i) {
        rc::Node node;
        node.name = "n" + std::to_string(i);
        double share = i == 0 || i == ladder_segments ? 0.5 : 1.0;
        node.ground_capacitance = share * ladder_capacitance / ladder_segments;
        if (i > 0) {
            node.parent = i - 1;
            node.resistance = ladder_resistance / ladder_segments;
        }
        tree.nodes.push_back(node);
    }
    tree.loads.push_back(ladder_segments);
    return tree;
}

// Current of the drive as a B-source expression, in amperes: the drive
// 1 - (1 - s)^shape of the ramp's share s times I_saturation =
// swing knee / (4 R) times y (2 - |y|) (1 + (1 - |y|)^2), which is
// 1 - (1 - |y|)^4 with the sign of y. Here y is the remaining voltage over
// the knee, clamped to [-1, 1] so that the current is odd and flat past the
// knee, and remaining is an expression in shares of the swing.
std::string drive_expression(const rc::RampSource& source, double swing, const std::string& ramp,
                             const std::string& remaining)
{
    std::string clamped = "max(-1, min(1, (" + remaining + ") / " + number(source.knee) + "))";
    std::string below = "(1 - abs(" + clamped + "))";
    std::string drive = "v(" + ramp + ")";
    if (source.shape != 1.0)
        drive = "(1 - pow(max(0, 1 - v(" + ramp + ")), " + number(source.shape) + "))";
    return number(swing * source.knee / (4.0 * source.resistance)) + " * " + drive + " * " + clamped + " * (2 - abs(" +
           clamped + ")) * (1 + " + below + " * " + below + ")";
}

// The deck's edge falls from 1 V to 0, so each level is read at 1 - share
// and the remaining voltage is v(n0) itself. The ramp is a node of its own
// from 0 to 1 V, and the ladder starts charged to 1 V.
std::string saturating_deck(const rc::Tree& tree, const rc::RampSource& source, const rc::Levels& levels)
{
    std::ostringstream deck;
    deck << "* saturating driver on a 2 mm met1 ladder against tree_response\n";

    // ladder
    for (std::size_t i = 0; i < tree.nodes.size(); ++i) {
        const rc::Node& node = tree.nodes[i];
        deck << "c" << i << " n" << i << " 0 " << number(node.capacitance()) << "\n";
        if (node.parent >= 0)
            deck << "r" << i << " n" << i << " n" << node.parent << " " << number(node.resistance) << "\n";
    }

    // driver
    double ramp_end = deck_lead + source.duration;
    double stop = ramp_end + 5e-9;
    deck << "vramp ramp 0 pwl(0 0 " << number(deck_lead) << " 0 " << number(ramp_end) << " 1 " << number(stop)
         << " 1)\n";
    deck << "bdrv n0 0 i = " << drive_expression(source, 1.0, "ramp", "v(n0)") << "\n";

    // charged ladder
    deck << ".ic";
    for (std::size_t i = 0; i < tree.nodes.size(); ++i)
        deck << " v(n" << i << ")=1";
    deck << "\n";

    // analysis
    deck << ".option reltol=1e-6\n";
    deck << ".tran " << number(maximum_step) << " " << number(stop) << " 0 " << number(maximum_step) << " uic\n";

    // crossings
    const double fractions[] = {levels.lower, levels.middle, levels.upper};
    const int probes[] = {0, ladder_segments};
    for (int probe = 0; probe < 2; ++probe) {
        for (int level = 0; level < 3; ++level) {
            deck << ".measure tran " << measure_names[probe * 3 + level] << " when v(n" << probes[probe]
                 << ")=" << number(1.0 - fractions[level]) << " fall=1\n";
        }
    }
    deck << ".end\n";
    return deck.str();
}

// Receiver pins of one bench net, named as the bench names its loads
std::vector<std::string> receiver_pins(const std::string& prefix, int fanout)
{
    std::vector<std::string> pins;
    for (int j = 0; j < fanout; ++j)
        pins.push_back(prefix + "_load" + std::to_string(j) + ":A");
    return pins;
}

struct BenchNet {
    bench::RcNetwork network;
    std::string subcircuit;
    std::string prefix;                          // deck nodes and measures
};

constexpr double bench_swing = 1.8;
constexpr double bench_ramp = 166.7e-12;
constexpr double bench_pin = 2.3e-15;

std::string bench_deck(const std::vector<BenchNet>& nets, const rc::Levels& levels)
{
    std::ostringstream deck;
    deck << "* bench nets under an ideal ramp against tree_response\n";
    for (const BenchNet& net : nets)
        deck << net.subcircuit;

    // nets and their receiver pins
    for (const BenchNet& net : nets) {
        deck << "x" << net.prefix << " src";
        for (std::size_t j = 0; j < net.network.receivers.size(); ++j)
            deck << " " << net.prefix << j;
        deck << " " << net.prefix << "_net\n";
        for (std::size_t j = 0; j < net.network.receivers.size(); ++j)
            deck << "c" << net.prefix << j << " " << net.prefix << j << " 0 " << number(bench_pin) << "\n";
    }

    // driver
    double ramp_end = deck_lead + bench_ramp;
    double stop = ramp_end + 2e-9;
    deck << "vsrc src 0 pwl(0 0 " << number(deck_lead) << " 0 " << number(ramp_end) << " "
         << number(bench_swing) << " " << number(stop) << " " << number(bench_swing) << ")\n";

    // analysis
    deck << ".option reltol=1e-6\n";
    deck << ".tran " << number(maximum_step) << " " << number(stop) << " 0 " << number(maximum_step) << "\n";

    // wire delay and slew at every receiver
    std::string middle = number(levels.middle * bench_swing);
    std::string lower = number(levels.lower * bench_swing);
    std::string upper = number(levels.upper * bench_swing);
    for (const BenchNet& net : nets) {
        for (std::size_t j = 0; j < net.network.receivers.size(); ++j) {
            std::string pin = net.prefix + std::to_string(j);
            deck << ".measure tran " << pin << "_delay trig v(src) val=" << middle << " rise=1 targ v(" << pin
                 << ") val=" << middle << " rise=1\n";
            deck << ".measure tran " << pin << "_slew trig v(" << pin << ") val=" << lower << " rise=1 targ v("
                 << pin << ") val=" << upper << " rise=1\n";
        }
    }
    deck << ".end\n";
    return deck.str();
}

}  // namespace

// An inv_6-like falling edge: knee 0.5 and 280 ohm, turned on over a 100 ps ramp
TEST(SecondSimulation, SaturatingDriverMatchesNgspice)
{
    rc::Tree tree = met1_ladder();
    rc::RampSource source;
    source.start = 0.0;
    source.duration = 100e-12;
    source.resistance = 280.0;
    source.knee = 0.5;
    rc::Levels levels{0.2, 0.5, 0.8};

    // calculator response
    rc::Response response = rc::tree_response(tree, source, levels);
    const rc::Crossings& root = response.nodes.at(0);
    const rc::Crossings& far = response.nodes.at(ladder_segments);

    // ngspice run
    std::string deck = saturating_deck(tree, source, levels);
    Measured measured = simulate(deck, {std::begin(measure_names), std::end(measure_names)});
    if (::testing::Test::HasFailure())
        return;
    rc::Crossings spice_root{measured.at("root_lower"), measured.at("root_middle"), measured.at("root_upper")};
    rc::Crossings spice_far{measured.at("far_lower"), measured.at("far_middle"), measured.at("far_upper")};

    // 0.2% or 0.3 ps: trapezoidal steps on both sides. Under the drive the
    // pin crosses its middle 138 ps after the ramp's end, which falls in the
    // tail's opening tenth (2.2 ps steps).
    const double relative = 0.002;
    const double absolute = 0.3e-12;
    Agreement agreement;
    agreement.expect("driver pin lower", root.lower, spice_root.lower, relative, absolute);
    agreement.expect("driver pin middle", root.middle, spice_root.middle, relative, absolute);
    agreement.expect("driver pin upper", root.upper, spice_root.upper, relative, absolute);
    agreement.expect("far end lower", far.lower, spice_far.lower, relative, absolute);
    agreement.expect("far end middle", far.middle, spice_far.middle, relative, absolute);
    agreement.expect("far end upper", far.upper, spice_far.upper, relative, absolute);
    agreement.report();

    // four times the tail steps
    rc::Response fine = rc::tree_response(tree, source, levels, rc::ramp_steps, 4 * rc::tail_steps);
    EXPECT_LE(std::abs(fine.nodes.at(0).middle - spice_root.middle), 0.05e-12)
        << "driver pin middle in " << 4 * rc::tail_steps << " tail steps " << picoseconds(fine.nodes.at(0).middle);

    // twice the resistance lands far outside the tolerance
    rc::RampSource doubled = source;
    doubled.resistance *= 2.0;
    rc::Response slow = rc::tree_response(tree, doubled, levels);
    EXPECT_GT(std::abs(slow.nodes.at(0).middle - spice_root.middle),
              10.0 * tolerance_of(spice_root.middle, relative, absolute));
    EXPECT_GT(std::abs(slow.nodes.at(ladder_segments).middle - spice_far.middle),
              10.0 * tolerance_of(spice_far.middle, relative, absolute));

    // so does a falling edge read as rising, which swaps lower and upper
    EXPECT_GT(std::abs(root.lower - spice_root.upper), 10.0 * tolerance_of(spice_root.upper, relative, absolute));
    EXPECT_GT(std::abs(far.lower - spice_far.upper), 10.0 * tolerance_of(spice_far.upper, relative, absolute));
}

// 750 um of met1 with fanout 5 and 1500 um of met3 with fanout 6, held to
// a 166.7 ps ramp at the driver pin, with 2.3 fF on every receiver pin
TEST(SecondSimulation, BenchNetsUnderIdealRampMatchNgspice)
{
    const char* flow_home = std::getenv("FLOW_HOME");
    ASSERT_TRUE(flow_home && *flow_home) << "FLOW_HOME is not set";
    std::string layer_file = std::string(flow_home) + "/platforms/sky130hd/setRC.tcl";
    ASSERT_TRUE(fs::is_regular_file(layer_file)) << layer_file << " is missing";

    // bench nets
    std::vector<BenchNet> nets;
    const bench::NetPoint points[] = {{750.0, 5, "met1"}, {1500.0, 6, "met3"}};
    const char* const prefixes[] = {"a", "b"};
    for (int k = 0; k < 2; ++k) {
        bench::WireRc wire = bench::read_layer_rc(layer_file, points[k].layer);
        std::string prefix = prefixes[k];
        BenchNet net;
        net.prefix = prefix;
        net.network = bench::bench_network(points[k], wire, bench::NetGeometry{}, prefix + "_net", prefix + "_driver:X",
                                           receiver_pins(prefix, points[k].fanout));
        net.subcircuit = bench::network_subcircuit(net.network, prefix + "_net");
        nets.push_back(net);
    }
    ASSERT_EQ(nets[0].network.receivers.size(), 5u);
    ASSERT_EQ(nets[1].network.receivers.size(), 6u);

    // SPEF read back
    std::vector<bench::RcNetwork> networks = {nets[0].network, nets[1].network};
    spef::Spef parasitics = spef::read_spef_text(bench::networks_spef(networks, "bench", "unit_tests"), "bench.spef");

    // calculator response
    rc::Levels levels{0.2, 0.5, 0.8};
    rc::RampSource source;
    source.duration = bench_ramp;
    std::vector<rc::Response> responses;
    std::vector<rc::Tree> trees;
    for (const BenchNet& net : nets) {
        const spef::Net* found = parasitics.find_net(net.prefix + "_net");
        ASSERT_NE(found, nullptr) << net.prefix << "_net";
        rc::PinCapacitance pins;
        for (int receiver : net.network.receivers)
            pins[net.network.nodes.at(receiver).name] = bench_pin;
        trees.push_back(rc::build_tree(parasitics, *found, pins));
        responses.push_back(rc::tree_response(trees.back(), source, levels));
    }

    // ngspice run
    std::vector<std::string> names;
    for (const BenchNet& net : nets) {
        for (std::size_t j = 0; j < net.network.receivers.size(); ++j) {
            names.push_back(net.prefix + std::to_string(j) + "_delay");
            names.push_back(net.prefix + std::to_string(j) + "_slew");
        }
    }
    Measured measured = simulate(bench_deck(nets, levels), names);
    if (::testing::Test::HasFailure())
        return;

    // 0.5% or 0.1 ps: trapezoidal steps of under 1 ps against ngspice's 0.1 ps
    const double relative = 0.005;
    const double absolute = 0.1e-12;
    Agreement agreement;
    for (std::size_t k = 0; k < nets.size(); ++k) {
        const rc::Crossings& root = responses[k].nodes.at(0);
        EXPECT_NEAR(root.middle, levels.middle * bench_ramp, 1e-18);
        for (std::size_t j = 0; j < nets[k].network.receivers.size(); ++j) {
            const std::string& pin = nets[k].network.nodes.at(nets[k].network.receivers[j]).name;
            int node = trees[k].find(pin);
            ASSERT_GE(node, 0) << pin;
            const rc::Crossings& load = responses[k].nodes.at(node);
            std::string name = nets[k].prefix + std::to_string(j);
            agreement.expect(pin + " delay", load.middle - root.middle, measured.values.at(name + "_delay"), relative,
                             absolute);
            agreement.expect(pin + " slew", load.upper - load.lower, measured.values.at(name + "_slew"), relative,
                             absolute);
        }
    }
    agreement.report();
}

namespace {

// The calculator's figures for one edge of net w
struct LessonDrive {
    rc::RampSource source;
    rc::PiModel pi;
    dcalc::EdgeLevels edge;
    double swing = 0.0;
    double ceff = 0.0;
    double delay = 0.0;
    double table_slew = 0.0;
    int iterations = 0;
    bool converged = false;
};

void lesson_drives(LessonDrive& rise, LessonDrive& fall)
{
    std::string liberty_path = arrivalcalc::testing::kit_liberty_path();
    ASSERT_FALSE(liberty_path.empty()) << "PDK_ROOT is not set";
    ASSERT_TRUE(fs::is_regular_file(liberty_path)) << liberty_path << " is missing";

    liberty::Library library = liberty::read_liberty(liberty_path);
    netlist::Netlist design =
        netlist::read_verilog(arrivalcalc::testing::source_path("tests/cases/lesson/lwire.v"));
    spef::Spef parasitics =
        spef::read_spef(arrivalcalc::testing::source_path("tests/cases/lesson/lwire-1000.spef"));
    timing::Constraints constraints = timing::read_constraints(
        arrivalcalc::testing::source_path("tests/cases/lesson/lwire.sdc"), library.time_unit);
    timing::Analysis analysis = timing::analyse(design, library, &parasitics, constraints, {});
    const timing::NetResult* net = timing::find_net(analysis, "w");
    ASSERT_NE(net, nullptr);

    for (bool rising : {true, false}) {
        const timing::EdgeResult* found = timing::find_edge(*net, "A", rising);
        ASSERT_NE(found, nullptr);
        LessonDrive& drive = rising ? rise : fall;
        drive.source = found->ceff.driver.source;
        drive.pi = found->pi;
        drive.edge = dcalc::edge_levels(library.thresholds, rising);
        drive.swing = library.nominal_voltage;
        drive.ceff = found->ceff.ceff;
        drive.delay = found->ceff.delay;
        drive.table_slew = found->ceff.table_slew;
        drive.iterations = found->ceff.iterations;
        drive.converged = found->ceff.converged;
    }
}

const char* const drive_measures[] = {"pi_middle", "pi_far", "one_lower", "one_middle", "one_upper"};

// The fitted drive into the pi, and separately into one capacitor of the
// final Ceff, on a swing of VDD. Nothing ties either node to a rail at
// time zero, so the run starts from zero volts with uic.
std::string lesson_drive_deck(const LessonDrive& drive)
{
    const rc::Levels& levels = drive.edge.levels;
    double swing = drive.swing;
    auto remaining = [&](const std::string& node) { return "1 - v(" + node + ") / " + number(swing); };

    std::ostringstream deck;
    deck << "* lesson driver's fitted drive into its pi and into one capacitor of its Ceff\n";

    // ramp
    double ramp_end = deck_lead + drive.source.duration;
    double stop = ramp_end + 3e-9;
    deck << "vramp ramp 0 pwl(0 0 " << number(deck_lead) << " 0 " << number(ramp_end) << " 1 " << number(stop)
         << " 1)\n";

    // pi
    deck << "bpi 0 near i = " << drive_expression(drive.source, swing, "ramp", remaining("near")) << "\n";
    deck << "cnear near 0 " << number(drive.pi.c2) << "\n";
    deck << "rwire near far " << number(drive.pi.resistance) << "\n";
    deck << "cfar far 0 " << number(drive.pi.c1) << "\n";

    // one capacitor
    deck << "bone 0 one i = " << drive_expression(drive.source, swing, "ramp", remaining("one")) << "\n";
    deck << "cone one 0 " << number(drive.ceff) << "\n";

    // analysis
    deck << ".option reltol=1e-6\n";
    deck << ".tran " << number(maximum_step) << " " << number(stop) << " 0 " << number(maximum_step) << " uic\n";

    // crossings
    std::string middle = number(levels.middle * swing);
    deck << ".measure tran pi_middle when v(near)=" << middle << " rise=1\n";
    deck << ".measure tran pi_far find v(far) when v(near)=" << middle << " rise=1\n";
    deck << ".measure tran one_lower when v(one)=" << number(levels.lower * swing) << " rise=1\n";
    deck << ".measure tran one_middle when v(one)=" << middle << " rise=1\n";
    deck << ".measure tran one_upper when v(one)=" << number(levels.upper * swing) << " rise=1\n";
    deck << ".end\n";
    return deck.str();
}

std::string femtofarads(double farads)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << farads * 1e15 << " fF";
    return text.str();
}

}  // namespace

// The lesson's Ceff for w rising comes from the drive search. Its fitted
// drive (start, duration, resistance and knee) goes into ngspice as a B
// source on the pi, and the charge there when the near node crosses the
// middle level gives Ceff again. The same drive on one capacitor of that
// Ceff must cross the middle at the table delay and span the table slew.
TEST(SecondSimulation, LessonDriveCeffMatchesNgspice)
{
    LessonDrive rise, fall;
    lesson_drives(rise, fall);
    if (::testing::Test::HasFatalFailure())
        return;
    ASSERT_TRUE(rise.converged);
    ASSERT_GT(rise.source.knee, 0.0);
    ASSERT_GT(rise.source.duration, 0.0);
    ASSERT_TRUE(rise.pi.reduced);

    // buf_2 switches behind an internal node, so this is the shaped drive
    EXPECT_EQ(rise.source.shape, dcalc::internal_drive_shape);
    std::cout << "  drive start " << picoseconds(rise.source.start) << ", ramp " << picoseconds(rise.source.duration)
              << ", power " << rise.source.shape << ", " << rise.source.resistance << " ohm, knee "
              << rise.source.knee << ", " << rise.iterations << " iterations\n";

    // ngspice run
    std::string deck = lesson_drive_deck(rise);
    Measured measured = simulate(deck, {std::begin(drive_measures), std::end(drive_measures)});
    if (::testing::Test::HasFailure())
        return;

    // Ceff from the pi's charge at the middle level
    double middle = rise.edge.levels.middle;
    double far_share = measured.values.at("pi_far") / rise.swing;
    double spice_ceff = (rise.pi.c2 * middle + rise.pi.c1 * far_share) / middle;

    // One capacitor, from the input's middle crossing
    double one_lower = rise.source.start + measured.at("one_lower");
    double one_middle = rise.source.start + measured.at("one_middle");
    double one_upper = rise.source.start + measured.at("one_upper");

    // 0.5% on Ceff, within which the search's own 1e-3 stopping move fits.
    // 0.5 ps on the times, each one of them more than 500 ps, for
    // ngspice's 0.1 ps steps against the fit's RK4.
    const double ceff_relative = 0.005;
    const double time_absolute = 0.5e-12;
    double ceff_tolerance = ceff_relative * spice_ceff;
    std::cout << "  Ceff ours " << femtofarads(rise.ceff) << ", ngspice " << femtofarads(spice_ceff)
              << " (far node at " << far_share << " of the swing)\n";
    EXPECT_LE(std::abs(rise.ceff - spice_ceff), ceff_tolerance)
        << "Ceff ours " << femtofarads(rise.ceff) << ", ngspice " << femtofarads(spice_ceff);

    Agreement agreement;
    agreement.expect("one capacitor delay", rise.delay, one_middle, 0.0, time_absolute);
    agreement.expect("one capacitor slew", rise.table_slew * rise.edge.derate, one_upper - one_lower, 0.0,
                     time_absolute);
    agreement.report();

    // a factor of two, the whole load or the falling edge's figures land far outside
    EXPECT_GT(std::abs(2.0 * rise.ceff - spice_ceff), 10.0 * ceff_tolerance);
    EXPECT_GT(std::abs(rise.pi.total() - spice_ceff), 10.0 * ceff_tolerance);
    ASSERT_TRUE(fall.converged);
    EXPECT_GT(std::abs(fall.ceff - spice_ceff), 10.0 * ceff_tolerance)
        << "falling Ceff " << femtofarads(fall.ceff);
    EXPECT_GT(std::abs(fall.delay - one_middle), 10.0 * time_absolute);
    EXPECT_GT(std::abs(fall.table_slew * fall.edge.derate - (one_upper - one_lower)), 10.0 * time_absolute);
}
