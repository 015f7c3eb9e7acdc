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

// The driver's output characteristic in the alpha-power law, from the
// tables' slopes between their two largest loads at the smallest input
// slew, where the input is closest to a step. There the input edge is over
// long before the output, so each slope is the integral of 1/I over the
// remaining voltage: from 100% to the middle level for the delay, and
// across the slew levels for the slew. Their ratio sets the knee, from that
// of a current source to that of a resistor, and the delay slope then sets
// the current. The characteristic belongs to the arc and edge, and is held
// for every input slew.
enum class CharacteristicKind {
    saturating,                                 // knee and current fitted
    resistor,                                   // ratio at or past a resistor's: linear Rd
    fallback_current_source,                    // ratio at or below a current source's: linear Rd
    fallback_few_loads,                         // fewer than two loads: linear Rd
    fallback_slopes,                            // a slope not positive: linear Rd
};

struct OutputCharacteristic {
    CharacteristicKind kind = CharacteristicKind::fallback_few_loads;
    double resistance = 0.0;                    // ohm, slope at zero difference; 0 without a knee
    double knee = 0.0;                          // share of the swing, 0 for a linear resistance
    double slope_ratio = 0.0;                   // slew slope over delay slope, 0 when not formed
    double fit_slew = 0.0;                      // s, input slew of the row fitted
    double small_load = 0.0;                    // F, the two loads fitted
    double large_load = 0.0;
    double previous_ratio = 0.0;                // over the load interval below, 0 without one
    bool settled = false;                       // the two ratios agree to settling_share
    double internal_ratio = 0.0;                // delay over slew at zero load and the fitted slew, 0 when
                                                // either is not positive
    double drive_shape = 1.0;                   // power of the drive's ramp

    bool saturating() const { return kind == CharacteristicKind::saturating; }
    bool fallback() const;
};

// "saturating", "resistor", "fallback_current_source" and so on
std::string characteristic_name(CharacteristicKind kind);

// The slope ratio of a stage driven by an internal node still rises with
// load: mux2_4 falling in ngspice gave 1.155, 1.278, 1.311 and 1.316 over
// 0.2-0.5, 0.5-1, 1-2 and 2-4 pF, each change about a quarter of the last.
// A ratio within 3% of the one over the interval below is then within about
// 1% of its own stage's, and we call it settled.
constexpr double settling_share = 0.03;

// A stage whose delay at zero load and the smallest slew exceeds this many
// times its own slew there switches behind an internal node, whose edge
// approaches its rail as an RC edge does. Its drive then rises as
// 1 - (1 - s)^internal_drive_shape over the ramp's share s, and a stage
// driven by the input pin itself keeps the straight ramp. The power was
// chosen on mux2_4 falling's own current on two long tuning nets and on the
// bench's tuning rows (doc/calculation.md, Drive shape).
constexpr double internal_stage_ratio = 3.0;
constexpr double internal_drive_shape = 3.0;

// Slope ratios of the two ends of the characteristic at these levels
double current_source_ratio(const EdgeLevels& edge);
double resistor_ratio(const EdgeLevels& edge);

OutputCharacteristic output_characteristic(const DriverTables& tables, const EdgeLevels& edge);

// Time over a span of the remaining voltage, from upper down to lower (in
// shares of the swing), in units of C VDD / I_saturation
double span_time(double knee, double lower, double upper);

// The ramp whose lower-to-upper spread on one capacitor behind the
// characteristic is the table's slew, started so that the middle crossing
// falls at the table delay. When the characteristic alone is slower than
// the table, its resistance is scaled down and the ramp is a step.
DriverFit fit_saturating(double delay, double slew, const OutputCharacteristic& characteristic,
                         double capacitance, const EdgeLevels& edge);

// The pi model behind the driver model, in time from the ramp's start
struct PiState {
    double near = 0.0;                          // driver-pin voltage, fraction of the swing
    double charge = 0.0;                        // C (fraction of the swing)
    int steps = 0;                              // time steps taken, behind a drive
};

PiState pi_state(const rc::PiModel& pi, const rc::RampSource& source, double time);

// The pi behind a saturating driver at the moment its driver pin reaches level
PiState saturating_pi_middle(const rc::PiModel& pi, const rc::RampSource& source, double level);
double pi_crossing(const rc::PiModel& pi, const rc::RampSource& source, double level);

struct CeffOptions {
    int iteration_limit = 30;
    double tolerance = 1e-3;                    // relative move that ends the search
    std::optional<double> start;                // default C1 + C2
    bool response_driver = true;                // fit the tree response's driver at the last Ceff
};

struct CeffResult {
    double ceff = 0.0;                          // F, the last value when not converged
    int iterations = 0;
    bool converged = false;
    bool outside = false;                       // a table lookup needed extrapolation
    double delay = 0.0;                         // s, table delay at ceff
    double table_slew = 0.0;                    // s, table slew at ceff
    double resistance = 0.0;                    // ohm, from the slew table's slope at ceff
    OutputCharacteristic characteristic;        // the arc's own, when one was given
    DriverFit driver;                           // lower to upper, for the tree response
    std::vector<double> history;                // ceff after each iteration
};

// Dartu, Menezes and Pileggi: look up the driver at Ceff, fit its model to
// the table, drive the pi model with it, and set Ceff to the charge that the
// pi has taken when its driver pin crosses the middle level, over that
// level. Given a saturating characteristic, the model is the drive behind
// it; otherwise, and without one, the ramp behind the linear resistance. A
// net that the pi guard left unreduced takes Ceff = y1 with no iteration.
// The driver for the tree response is then fitted at the last Ceff, unless
// options.response_driver is false.
CeffResult effective_capacitance(const DriverTables& tables, double input_slew, const rc::PiModel& pi,
                                 const EdgeLevels& edge, const CeffOptions& options = {},
                                 const OutputCharacteristic* characteristic = nullptr);

}  // namespace arrivalcalc::dcalc
