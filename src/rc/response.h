#pragma once

#include "rc/tree.h"

#include <functional>
#include <vector>

namespace arrivalcalc::rc {

// A saturated ramp from 0 to 1 between start and start + duration, behind
// a series element, as the driver model of one arc and edge. Zero
// resistance holds the root to the ramp itself.
//
// With a knee the driver is a transistor's output characteristic, and the
// ramp is its drive: the current is ramp(t) times the characteristic at the
// pin's remaining voltage 1 - v, as of a gate that turns on over the ramp.
// The characteristic rises as 1 - (1 - x)^4 in x = remaining / knee and
// stays at its saturation value, knee / (4 resistance), for x >= 1;
// resistance is its slope at zero.
struct RampSource {
    double start = 0.0;                         // s
    double duration = 0.0;                      // s, zero for a step
    double resistance = 0.0;                    // ohm
    double knee = 0.0;                          // share of the swing, zero for a linear resistance
};

// Power of the characteristic below its knee
constexpr int characteristic_power = 4;

// Element current per unit of swing (A/V) and its slope, at a difference
// between the ramp and the driver pin in shares of the swing
struct ElementCurrent {
    double current = 0.0;
    double slope = 0.0;
};

ElementCurrent element_current(const RampSource& source, double difference);

// A residual and its slope at one argument
struct Residual {
    double value = 0.0;
    double slope = 0.0;
};

// The root of a residual that rises with its argument, between low and
// high, to 1e-13 of the swing: Newton steps from the guess where they stay
// inside the bracket, bisection otherwise
double solve_rising(const std::function<Residual(double)>& residual, double low, double high, double guess);

// The driver's current per unit of swing into the pin, at a ramp value and
// a pin voltage in shares of the swing: the linear resistance between the
// two, or the ramp times the characteristic at 1 - pin
double driver_current(const RampSource& source, double ramp, double pin);

// That current and its slope in the pin voltage
ElementCurrent driver_current_slope(const RampSource& source, double ramp, double pin);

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

constexpr int ramp_steps = 400;
constexpr int tail_steps = 300;

// Trapezoidal steps on the nodal equations with one sparse LDLT per step
// size: a fixed count over the ramp and another over the tail, so the
// ramp's corner falls on a step. Under a drive the tail opens with a tenth
// of its window at the tail's count. The tail is lengthened up to three
// times until every node passes the upper level, and it is an error after
// that.
Response tree_response(const Tree& tree, const RampSource& source, const Levels& levels,
                       int ramp_step_count = ramp_steps, int tail_step_count = tail_steps);

}  // namespace arrivalcalc::rc
