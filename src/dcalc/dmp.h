#pragma once

#include "liberty/liberty.h"
#include "rc/moments.h"
#include "rc/response.h"

#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::dcalc {

// Delay and slew tables of one arc for one output edge
struct DriverTables {
    const liberty::Table* delay = nullptr;      // cell_rise or cell_fall
    const liberty::Table* slew = nullptr;       // rise_transition or fall_transition
};

// Levels along the edge and the slew derate from the Liberty header
struct EdgeLevels {
    rc::Levels levels;
    double derate = 1.0;
};

EdgeLevels edge_levels(const liberty::Thresholds& thresholds, bool rising);

// One capacitor behind the driver model, in time from the ramp's start
double capacitor_response(const rc::RampSource& source, double capacitance, double time);
double capacitor_crossing(const rc::RampSource& source, double capacitance, double level);

// The ramp that puts two of the table's crossings on one capacitor behind
// a given resistance: lower and middle for the Ceff search, which matches
// charge up to the middle level, and lower and upper for the tree response,
// whose slews span both. Between lower and middle the table's edge is taken
// as straight. The resistance is lowered when its RC alone would be slower
// than the table between the two levels, and the ramp is then a step.
enum class FitSpan { lower_middle, lower_upper };

struct DriverFit {
    rc::RampSource source;                      // start measured from the input's middle crossing
    double middle = 0.0;                        // output middle crossing from the ramp's start
    bool resistance_limited = false;
};

DriverFit fit_driver(double delay, double slew, double resistance, double capacitance,
                     const EdgeLevels& edge, FitSpan span);

// Driver resistance from the slope of the slew table in load, where the
// edge's tail is the RC of the driver and its load
double slope_resistance(const DriverTables& tables, double input_slew, double capacitance,
                        const EdgeLevels& edge);

// The pi model behind the driver model, in time from the ramp's start
struct PiState {
    double near = 0.0;                          // driver-pin voltage, fraction of the swing
    double charge = 0.0;                        // C (fraction of the swing)
};

PiState pi_state(const rc::PiModel& pi, const rc::RampSource& source, double time);
double pi_crossing(const rc::PiModel& pi, const rc::RampSource& source, double level);

struct CeffOptions {
    int iteration_limit = 30;
    double tolerance = 1e-3;                    // relative move that ends the search
    std::optional<double> start;                // default C1 + C2
};

struct CeffResult {
    double ceff = 0.0;                          // F, the last value when not converged
    int iterations = 0;
    bool converged = false;
    bool outside = false;                       // a table lookup needed extrapolation
    double delay = 0.0;                         // s, table delay at ceff
    double table_slew = 0.0;                    // s, table slew at ceff
    double resistance = 0.0;                    // ohm, from the slew table's slope at ceff
    DriverFit driver;                           // lower to upper, for the tree response
    std::vector<double> history;                // ceff after each iteration
};

// Dartu, Menezes and Pileggi: look up the driver at Ceff, fit the ramp,
// drive the pi model with it, and set Ceff to the charge that the pi has
// taken when its driver pin crosses the middle level, over that level. A
// net that the pi guard left unreduced takes Ceff = y1 with no iteration.
CeffResult effective_capacitance(const DriverTables& tables, double input_slew, const rc::PiModel& pi,
                                 const EdgeLevels& edge, const CeffOptions& options = {});

}  // namespace arrivalcalc::dcalc
