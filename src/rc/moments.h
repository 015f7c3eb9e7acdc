#pragma once

#include "rc/tree.h"

namespace arrivalcalc::rc {

// Driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the root
struct Moments {
    double y1 = 0.0;                            // F
    double y2 = 0.0;                            // F s, negative on a net with resistance
    double y3 = 0.0;                            // F s^2
};

// By the tree recursion, leaves to root
Moments admittance_moments(const Tree& tree);

// Below this the net's own time constant -y2/y1 is too small to divide by
constexpr double pi_guard_time = 1e-16;

// O'Brien and Savarino: C2 at the driver, R, then C1 at the far end
struct PiModel {
    double c2 = 0.0;
    double resistance = 0.0;
    double c1 = 0.0;
    double time_constant = 0.0;                 // -y2 / y1
    bool reduced = false;                       // false: guarded, the whole y1 sits in c2

    double total() const { return c1 + c2; }
};

PiModel reduce_to_pi(const Moments& moments);

}  // namespace arrivalcalc::rc
