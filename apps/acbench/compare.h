#pragma once

#include <string>

namespace arrivalcalc::bench {

// The bench's bound on one figure: the larger of a share of the ngspice value
// and a fixed time
struct Allowance {
    double relative = 0.05;
    double absolute = 2e-12;                     // s

    double of(double reference) const;           // s

    // |calculated - reference| over the allowance; 1 is the bound
    double ratio(double calculated, double reference) const;
};

// The row with the largest ratio; the first of equal ratios stays
struct Worst {
    bool found = false;
    double ratio = 0.0;
    double error = 0.0;                          // s, calculated - reference
    double percent = 0.0;                        // of the reference
    std::string where;

    void consider(double calculated, double reference, const Allowance& allowance, const std::string& label);
};

// Largest |error| in s and in % over the rows, each on its own
struct Spread {
    bool found = false;
    double picoseconds = 0.0;
    double percent = 0.0;

    void consider(double calculated, double reference);
};

}  // namespace arrivalcalc::bench
