#pragma once

#include "rc/tree.h"

#include <algorithm>
#include <cmath>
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
    double shape = 1.0;                         // drive power: 1 - (1 - s)^shape of the ramp's share s
};

// The ramp's level at a time from its start
inline double ramp_level(const RampSource& source, double time)
{
    if (source.duration <= 0.0)
        return time >= 0.0 ? 1.0 : 0.0;
    double share = std::clamp(time / source.duration, 0.0, 1.0);
    return source.shape == 1.0 ? share : 1.0 - std::pow(1.0 - share, source.shape);
}

// Power of the characteristic below its knee
constexpr int characteristic_power = 4;

// Element current per unit of swing (A/V) and its slope, at a difference
// between the ramp and the driver pin in shares of the swing
struct ElementCurrent {
    double current = 0.0;
    double slope = 0.0;
};

// Defined here, with the solver below, so that the implicit steps inline them
inline ElementCurrent element_current(const RampSource& source, double difference)
{
    if (source.knee <= 0.0)
        return {difference / source.resistance, 1.0 / source.resistance};

    // odd in the difference, so a pin that overshoots is pulled back
    double x = std::abs(difference) / source.knee;
    double saturation = source.knee / (characteristic_power * source.resistance);
    ElementCurrent result;
    if (x >= 1.0) {
        result.current = saturation;
    } else {
        double below = 1.0 - x;
        double cube = below * below * below;
        result.current = saturation * (1.0 - cube * below);
        result.slope = saturation * characteristic_power * cube / source.knee;
    }
    if (difference < 0.0)
        result.current = -result.current;
    return result;
}

// A residual and its slope at one argument
struct Residual {
    double value = 0.0;
    double slope = 0.0;
};

// The root of a residual that rises with its argument, between low and
// high, to 1e-13 of the swing: Newton steps from the guess where they stay
// inside the bracket, bisection otherwise
template <typename Function>
double solve_rising(const Function& residual, double low, double high, double guess)
{
    if (!(guess > low && guess < high))
        guess = 0.5 * (low + high);
    for (int i = 0; i < 200 && high - low > 1e-13; ++i) {
        Residual at = residual(guess);
        if (at.value == 0.0)
            return guess;
        if (at.value < 0.0)
            low = guess;
        else
            high = guess;

        double step = at.slope > 0.0 ? at.value / at.slope : 0.0;
        double next = guess - step;
        if (!(at.slope > 0.0) || !(next > low && next < high))
            next = 0.5 * (low + high);
        else if (std::abs(step) <= 1e-15)
            return next;
        guess = next;
    }
    return guess;
}

// The driver's current per unit of swing into the pin and its slope in the
// pin voltage, at a ramp value and a pin voltage in shares of the swing:
// the linear resistance between the two, or the ramp times the
// characteristic at 1 - pin
inline ElementCurrent driver_current_slope(const RampSource& source, double ramp, double pin)
{
    if (source.knee > 0.0) {
        ElementCurrent element = element_current(source, 1.0 - pin);
        return {ramp * element.current, -ramp * element.slope};
    }
    ElementCurrent element = element_current(source, ramp - pin);
    return {element.current, -element.slope};
}

inline double driver_current(const RampSource& source, double ramp, double pin)
{
    return driver_current_slope(source, ramp, pin).current;
}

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
