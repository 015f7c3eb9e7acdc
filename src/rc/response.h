#pragma once

#include "rc/tree.h"

#include <vector>

namespace arrivalcalc::rc {

// A saturated ramp from 0 to 1 between start and start + duration, behind
// a series element, as the driver model of one arc and edge. Zero
// resistance holds the root to the ramp itself.
//
// With a knee the element is a transistor's output characteristic in the
// alpha-power law: the current rises as 2x - x^2 in x = difference / knee
// and stays at its saturation value, knee / (2 resistance), for x >= 1.
// resistance is then the slope at zero difference.
struct RampSource {
    double start = 0.0;                         // s
    double duration = 0.0;                      // s, zero for a step
    double resistance = 0.0;                    // ohm
    double knee = 0.0;                          // share of the swing, zero for a linear resistance
};

// Element current per unit of swing (A/V) and its slope, at a difference
// between the ramp and the driver pin in shares of the swing
struct ElementCurrent {
    double current = 0.0;
    double slope = 0.0;
};

ElementCurrent element_current(const RampSource& source, double difference);

// Crossing levels as fractions of the swing along the edge (a falling edge
// is read as 1 - v/VDD, so its upper slew threshold becomes the lower level)
struct Levels {
    double lower = 0.2;
    double middle = 0.5;
    double upper = 0.8;
};

struct Crossings {
    double lower = 0.0;
    double middle = 0.0;
    double upper = 0.0;
};

struct Response {
    std::vector<Crossings> nodes;               // in tree order
    int steps = 0;
    double window = 0.0;                        // s, after the end of the ramp
};

constexpr int ramp_steps = 200;
constexpr int tail_steps = 300;

// Trapezoidal steps on the nodal equations with one sparse LDLT per step
// size: a fixed count over the ramp and another over the tail, so the
// ramp's corner falls on a step. The tail is lengthened up to three times
// until every node passes the upper level, and it is an error after that.
Response tree_response(const Tree& tree, const RampSource& source, const Levels& levels,
                       int ramp_step_count = ramp_steps, int tail_step_count = tail_steps);

}  // namespace arrivalcalc::rc
