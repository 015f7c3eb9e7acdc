// Tree response on the lesson ladder against ngspice on the same circuit
#include "liberty/liberty.h"
#include "netlist/verilog.h"
#include "rc/pins.h"
#include "rc/response.h"
#include "rc/tree.h"
#include "spef/spef.h"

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

    std::vector<rc::NetPin> pins = rc::net_pins(parasitics, *net, design.top(), library);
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
