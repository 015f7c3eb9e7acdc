#include "write/ladder.h"

#include "util/error.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>

namespace arrivalcalc::write {

namespace {

std::string fixed(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.8f", value);
    return buffer;
}

// 0.17240000 written as 0.1724
std::string trimmed(double value)
{
    std::string text = fixed(value);
    while (text.back() == '0')
        text.pop_back();
    if (text.back() == '.')
        text.pop_back();
    return text;
}

bool is_port(const std::string& name)
{
    return name.find(':') == std::string::npos;
}

void check(const Ladder& ladder)
{
    auto fail = [&](const std::string& message) {
        throw Error("ladder " + ladder.net + ": " + message);
    };

    if (ladder.design.empty() || ladder.net.empty() || ladder.driver.empty())
        fail("design, net and driver must be named");
    if (ladder.segments < 1)
        fail("needs at least one segment");
    if (!(ladder.resistance > 0.0) || !std::isfinite(ladder.resistance))
        fail("resistance must be positive");
    if (!(ladder.capacitance >= 0.0) || !std::isfinite(ladder.capacitance))
        fail("capacitance must not be negative");
    if (ladder.loads.empty())
        fail("needs at least one load");

    std::set<int> nodes;
    std::set<std::string> pins = {ladder.driver};
    for (const LadderLoad& load : ladder.loads) {
        int node = load.node == 0 ? ladder.segments : load.node;
        if (node < 1 || node > ladder.segments)
            fail("load " + load.pin + " sits on node " + std::to_string(load.node) +
                 ", outside 1 to " + std::to_string(ladder.segments));
        if (!nodes.insert(node).second)
            fail("two loads on node " + std::to_string(node));
        if (!pins.insert(load.pin).second)
            fail("pin " + load.pin + " is named twice");
    }
}

}  // namespace

std::string spef_header(const std::string& design, const std::string& program)
{
    std::string text;
    text += "*SPEF \"IEEE 1481-1998\"\n";
    text += "*DESIGN \"" + design + "\"\n";
    text += "*DATE \"\"\n";
    text += "*VENDOR \"ArrivalCalc\"\n";
    text += "*PROGRAM \"" + program + "\"\n";
    text += "*VERSION \"1\"\n";
    text += "*DESIGN_FLOW \"PIN_CAP NONE\"\n";
    text += "*DIVIDER /\n";
    text += "*DELIMITER :\n";
    text += "*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 NS\n";
    text += "*C_UNIT 1 PF\n";
    text += "*R_UNIT 1 KOHM\n";
    text += "*L_UNIT 1 HENRY\n";
    return text;
}

std::string ladder_spef(const Ladder& ladder)
{
    check(ladder);

    int segments = ladder.segments;
    std::vector<std::string> names(segments + 1);
    names[0] = ladder.driver;
    for (int node = 1; node <= segments; ++node)
        names[node] = ladder.net + ":" + std::to_string(node);
    for (const LadderLoad& load : ladder.loads)
        names[load.node == 0 ? segments : load.node] = load.pin;

    // SI to PF and KOHM
    double segment_capacitance = ladder.capacitance / segments * 1e12;
    double segment_resistance = ladder.resistance / segments * 1e-3;

    std::string text = "// Written by acbench ladder\n" + spef_header(ladder.design, "acbench ladder") + "\n";

    text += "*D_NET " + ladder.net + " " + trimmed(ladder.capacitance * 1e12) + "\n";

    text += "*CONN\n";
    text += (is_port(ladder.driver) ? "*P " : "*I ") + ladder.driver +
            (is_port(ladder.driver) ? " I\n" : " O\n");
    for (const LadderLoad& load : ladder.loads)
        text += (is_port(load.pin) ? "*P " : "*I ") + load.pin + (is_port(load.pin) ? " O\n" : " I\n");

    text += "*CAP\n";
    for (int node = 0; node <= segments; ++node) {
        bool end = node == 0 || node == segments;
        double value = end ? segment_capacitance / 2.0 : segment_capacitance;
        text += std::to_string(node + 1) + " " + names[node] + " " + fixed(value) + "\n";
    }

    text += "*RES\n";
    for (int segment = 1; segment <= segments; ++segment)
        text += std::to_string(segment) + " " + names[segment - 1] + " " + names[segment] + " " +
                fixed(segment_resistance) + "\n";

    text += "*END\n";
    return text;
}

void write_ladder(const Ladder& ladder, const std::string& path)
{
    std::string text = ladder_spef(ladder);
    std::ofstream stream(path, std::ios::binary);
    if (!stream)
        throw Error(path + ": cannot write");
    stream << text;
    if (!stream)
        throw Error(path + ": write error");
}

}  // namespace arrivalcalc::write
