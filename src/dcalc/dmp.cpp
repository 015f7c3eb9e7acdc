#include "dcalc/dmp.h"

#include "liberty/nldm.h"
#include "util/error.h"

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>

#include <algorithm>
#include <array>
#include <map>
#include <cmath>

namespace arrivalcalc::dcalc {

namespace {

constexpr int bisection_steps = 200;

// Trapezoidal steps of the pi behind a drive, over its ramp and per
// settling time constant
constexpr double pi_steps = 2000.0;

// Below this the near capacitor of the pi is left out of its equations
constexpr double smallest_near_capacitance = 1e-20;

double tail_constant(const EdgeLevels& edge)
{
    return std::log((1.0 - edge.levels.lower) / (1.0 - edge.levels.upper));
}


double table_value(const liberty::Table* table, double input_slew, double load, bool* outside)
{
    liberty::Lookup result = liberty::lookup_slew_load(*table, input_slew, load);
    if (outside)
        *outside = *outside || result.outside;
    return result.value;
}

// The ramp duration whose crossing spread meets the target, by doubling a
// first guess until it brackets and then bisecting; the spread grows with
// the duration
template <typename Spread>
double ramp_for_spread(const Spread& spread, double target, double guess, int steps)
{
    double low = 0.0;
    double high = guess;
    for (int i = 0; i < 60 && spread(high) < target; ++i)
        high *= 2.0;
    for (int i = 0; i < steps && high - low > 1e-6 * high; ++i) {
        double middle = 0.5 * (low + high);
        if (spread(middle) < target)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// The same by the Illinois method, for a spread that costs a transient run:
// from a bracket (low below the target), doubled while high is still below,
// then false position with the kept end's value halved each time it is kept
// twice. It ends when the spread meets the target to 1e-9 or the bracket
// is within 1e-6.
template <typename Spread>
double ramp_for_spread_illinois(const Spread& spread, double target, double low, double low_spread, double high,
                                double high_spread)
{
    double low_value = low_spread - target;
    double high_value = high_spread - target;
    for (int i = 0; i < 60 && high_value < 0.0; ++i) {
        low = high;
        low_value = high_value;
        high *= 2.0;
        high_value = spread(high) - target;
    }

    int kept = 0;                               // +1 low kept, -1 high kept
    for (int i = 0; i < 100 && high - low > 1e-6 * high; ++i) {
        double middle = high_value > low_value ? low - low_value * (high - low) / (high_value - low_value)
                                               : 0.5 * (low + high);
        if (!(middle > low && middle < high))
            middle = 0.5 * (low + high);
        double value = spread(middle) - target;
        if (std::abs(value) <= 1e-9 * target)
            return middle;
        if (value < 0.0) {
            low = middle;
            low_value = value;
            if (kept == -1)
                high_value *= 0.5;
            kept = -1;
        } else {
            high = middle;
            high_value = value;
            if (kept == 1)
                low_value *= 0.5;
            kept = 1;
        }
    }
    return 0.5 * (low + high);
}

}  // namespace

EdgeLevels edge_levels(const liberty::Thresholds& thresholds, bool rising)
{
    EdgeLevels edge;
    edge.derate = thresholds.slew_derate;
    if (rising) {
        edge.levels.lower = thresholds.slew_lower_rise;
        edge.levels.middle = thresholds.output_rise;
        edge.levels.upper = thresholds.slew_upper_rise;
    } else {
        edge.levels.lower = 1.0 - thresholds.slew_upper_fall;
        edge.levels.middle = 1.0 - thresholds.output_fall;
        edge.levels.upper = 1.0 - thresholds.slew_lower_fall;
    }
    if (!(edge.levels.lower > 0.0 && edge.levels.lower < edge.levels.middle &&
          edge.levels.middle < edge.levels.upper && edge.levels.upper < 1.0))
        throw Error(std::string("slew and output thresholds for the ") + (rising ? "rising" : "falling") +
                    " edge are not in order between 0 and 100%");
    if (!(edge.derate > 0.0))
        throw Error("slew_derate_from_library must be positive");
    return edge;
}

double capacitor_response(const rc::RampSource& source, double capacitance, double time)
{
    if (time <= 0.0)
        return 0.0;
    double tau = source.resistance * capacitance;
    double ramp = source.duration;

    if (ramp <= 0.0)
        return tau > 0.0 ? -std::expm1(-time / tau) : 1.0;
    if (tau <= 0.0)
        return std::min(time / ramp, 1.0);
    if (time <= ramp)
        return (time + tau * std::expm1(-time / tau)) / ramp;
    return 1.0 + (tau / ramp) * std::expm1(-ramp / tau) * std::exp(-(time - ramp) / tau);
}

double capacitor_crossing(const rc::RampSource& source, double capacitance, double level)
{
    double tau = source.resistance * capacitance;
    double low = 0.0;
    double high = source.duration + tau * (std::log(1.0 / (1.0 - level)) + 50.0);
    for (int i = 0; i < bisection_steps; ++i) {
        double middle = 0.5 * (low + high);
        if (capacitor_response(source, capacitance, middle) < level)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

DriverFit fit_driver(double delay, double slew, double resistance, double capacitance,
                     const EdgeLevels& edge, FitSpan span)
{
    if (!(slew > 0.0) || !std::isfinite(slew) || !std::isfinite(delay))
        throw Error("driver fit: the table slew must be positive and the delay finite");
    if (!(capacitance >= 0.0))
        throw Error("driver fit: the load must not be negative");

    const rc::Levels& levels = edge.levels;
    DriverFit fit;
    double second = span == FitSpan::lower_middle ? levels.middle : levels.upper;
    double target = slew * edge.derate * (second - levels.lower) / (levels.upper - levels.lower);
    double constant = std::log((1.0 - levels.lower) / (1.0 - second));
    fit.source.resistance = std::max(resistance, 0.0);

    auto spread = [&](double ramp) {
        rc::RampSource trial = fit.source;
        trial.duration = ramp;
        return capacitor_crossing(trial, capacitance, second) -
               capacitor_crossing(trial, capacitance, levels.lower);
    };

    if (fit.source.resistance * capacitance * constant >= target) {
        fit.source.resistance = target / (capacitance * constant);
        fit.source.duration = 0.0;
        fit.resistance_limited = true;
    } else {
        fit.source.duration = ramp_for_spread(spread, target, target / (second - levels.lower), bisection_steps);
    }

    fit.middle = capacitor_crossing(fit.source, capacitance, levels.middle);
    fit.source.start = delay - fit.middle;
    return fit;
}

double slope_resistance(const DriverTables& tables, double input_slew, double capacitance,
                        const EdgeLevels& edge)
{
    double step = std::max(0.01 * capacitance, 1e-18);
    double above = table_value(tables.slew, input_slew, capacitance + step, nullptr);
    double below = table_value(tables.slew, input_slew, capacitance - step, nullptr);
    double slope = (above - below) / (2.0 * step);
    return std::max(0.0, slope * edge.derate / tail_constant(edge));
}

PiState pi_state(const rc::PiModel& pi, const rc::RampSource& source, double time)
{
    PiState state;
    if (time <= 0.0)
        return state;
    if (!pi.reduced) {
        state.near = capacitor_response(source, pi.c2, time);
        state.charge = pi.c2 * state.near;
        return state;
    }

    // States: node voltages, then the source e and a constant 1 that ramps e
    bool near_node = source.resistance > 0.0 && pi.c2 > smallest_near_capacitance;
    int nodes = near_node ? 2 : 1;
    int size = nodes + 2;
    int e = nodes;
    int one = nodes + 1;
    Eigen::MatrixXd tail = Eigen::MatrixXd::Zero(size, size);
    double series = source.resistance + pi.resistance;

    if (near_node) {
        double driver = 1.0 / (source.resistance * pi.c2);
        double wire_near = 1.0 / (pi.resistance * pi.c2);
        double wire_far = 1.0 / (pi.resistance * pi.c1);
        tail(0, 0) = -(driver + wire_near);
        tail(0, 1) = wire_near;
        tail(0, e) = driver;
        tail(1, 0) = wire_far;
        tail(1, 1) = -wire_far;
    } else {
        // near capacitor held by the ramp, or too small to carry: one RC to C1
        double rate = 1.0 / (series * pi.c1);
        tail(0, 0) = -rate;
        tail(0, e) = rate;
    }

    Eigen::VectorXd z = Eigen::VectorXd::Zero(size);
    z[one] = 1.0;
    if (source.duration > 0.0) {
        Eigen::MatrixXd ramp = tail;
        ramp(e, one) = 1.0 / source.duration;
        z = (ramp * std::min(time, source.duration)).exp() * z;
    } else {
        z[e] = 1.0;
    }
    if (time > source.duration)
        z = (tail * (time - source.duration)).exp() * z;

    if (near_node) {
        state.near = z[0];
        state.charge = pi.c2 * z[0] + pi.c1 * z[1];
    } else if (source.resistance > 0.0) {
        state.near = z[0] + (z[e] - z[0]) * pi.resistance / series;
        state.charge = (pi.c1 + pi.c2) * z[0];
    } else {
        state.near = z[e];
        state.charge = pi.c2 * z[e] + pi.c1 * z[0];
    }
    return state;
}

double pi_crossing(const rc::PiModel& pi, const rc::RampSource& source, double level)
{
    double spread = source.resistance * pi.total() + pi.resistance * pi.c1;
    double low = 0.0;
    double high = source.duration + spread * (std::log(1.0 / (1.0 - level)) + 50.0);
    if (!(high > 0.0))
        return 0.0;
    for (int i = 0; i < bisection_steps / 2; ++i) {
        double middle = 0.5 * (low + high);
        if (pi_state(pi, source, middle).near < level)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

double span_time(double knee, double lower, double upper)
{
    if (!(knee > 0.0) || !(lower > 0.0) || !(upper > lower))
        throw Error("span time: needs a positive knee and 0 < lower < upper");

    // saturated above the knee, 1 - (1 - x)^4 below it, whose inverse has
    // the primitive -(atanh(1 - x) + atan(1 - x)) / 2
    double time = std::max(upper - std::max(lower, knee), 0.0);
    if (lower < knee) {
        auto primitive = [](double x) { return -0.5 * (std::atanh(1.0 - x) + std::atan(1.0 - x)); };
        double top = std::min(upper, knee) / knee;
        double bottom = lower / knee;
        time += knee * (primitive(top) - primitive(bottom));
    }
    return time;
}

bool OutputCharacteristic::fallback() const
{
    return kind != CharacteristicKind::saturating && kind != CharacteristicKind::resistor;
}

std::string characteristic_name(CharacteristicKind kind)
{
    switch (kind) {
    case CharacteristicKind::saturating:
        return "saturating";
    case CharacteristicKind::resistor:
        return "resistor";
    case CharacteristicKind::fallback_current_source:
        return "fallback_current_source";
    case CharacteristicKind::fallback_few_loads:
        return "fallback_few_loads";
    case CharacteristicKind::fallback_slopes:
        return "fallback_slopes";
    }
    return "unknown";
}

double current_source_ratio(const EdgeLevels& edge)
{
    return (edge.levels.upper - edge.levels.lower) / edge.levels.middle;
}

double resistor_ratio(const EdgeLevels& edge)
{
    return std::log((1.0 - edge.levels.lower) / (1.0 - edge.levels.upper)) /
           std::log(1.0 / (1.0 - edge.levels.middle));
}

OutputCharacteristic output_characteristic(const DriverTables& tables, const EdgeLevels& edge)
{
    if (!tables.delay || !tables.slew)
        throw Error("output characteristic: the arc has no delay or no slew table for this edge");

    // load and slew axes of the delay table, by its variables
    const liberty::Table& delay = *tables.delay;
    const liberty::Table& slew = *tables.slew;
    int load_axis = -1;
    for (std::size_t axis = 0; axis < delay.variables.size() && axis < 2; ++axis) {
        if (delay.variables[axis] == "total_output_net_capacitance")
            load_axis = static_cast<int>(axis);
    }
    const std::vector<double> none;
    const std::vector<double>& loads = load_axis == 0 ? delay.index_1 : load_axis == 1 ? delay.index_2 : none;
    const std::vector<double>& slews = load_axis == 0 ? delay.index_2 : delay.index_1;

    OutputCharacteristic result;
    if (loads.size() < 2)
        return result;

    // grid positions: the smallest slew, and the two largest loads, in whatever order written
    std::size_t row = slews.empty() ? 0 : std::min_element(slews.begin(), slews.end()) - slews.begin();
    std::vector<std::size_t> order(loads.size());
    for (std::size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return loads[a] < loads[b]; });
    std::size_t small = order[order.size() - 2];
    std::size_t large = order.back();
    result.fit_slew = slews.empty() ? 0.0 : slews[row];
    result.small_load = loads[small];
    result.large_load = loads[large];

    // a slew table on the same grid is read at the same entries, another by lookup
    auto entry = [&](const liberty::Table& table, std::size_t load) {
        bool same_grid = table.variables == delay.variables && table.index_1 == delay.index_1 &&
                         table.index_2 == delay.index_2;
        if (!same_grid)
            return table_value(&table, result.fit_slew, loads[load], nullptr);
        std::size_t first = load_axis == 0 ? load : row;
        std::size_t second = load_axis == 0 ? row : load;
        if (first >= table.values.size() || second >= table.values[first].size())
            throw Error("table at line " + std::to_string(table.line) + " does not match its index");
        return table.values[first][second];
    };

    // delay and slew at zero load, from the two smallest loads
    auto at_zero_load = [&](const liberty::Table& table) {
        std::size_t first = order[0];
        std::size_t second = order[1];
        double low = entry(table, first);
        double high = entry(table, second);
        return low - (high - low) / (loads[second] - loads[first]) * loads[first];
    };
    // not formed where either extrapolates to zero or below
    double zero_load_delay = at_zero_load(delay);
    double zero_load_slew = edge.derate * at_zero_load(slew);
    if (zero_load_delay > 0.0 && zero_load_slew > 0.0)
        result.internal_ratio = zero_load_delay / zero_load_slew;

    auto ratio_between = [&](std::size_t lower, std::size_t upper) {
        double span = loads[upper] - loads[lower];
        double delay_slope = (entry(delay, upper) - entry(delay, lower)) / span;
        double slew_slope = edge.derate * (entry(slew, upper) - entry(slew, lower)) / span;
        return std::make_pair(delay_slope, slew_slope);
    };
    auto [delay_slope, slew_slope] = ratio_between(small, large);
    if (!(delay_slope > 0.0) || !(slew_slope > 0.0)) {
        result.kind = CharacteristicKind::fallback_slopes;
        return result;
    }
    result.slope_ratio = slew_slope / delay_slope;

    // settled when the interval below gives nearly the same ratio
    if (order.size() >= 3) {
        auto [below_delay, below_slew] = ratio_between(order[order.size() - 3], small);
        if (below_delay > 0.0 && below_slew > 0.0) {
            result.previous_ratio = below_slew / below_delay;
            result.settled = std::abs(result.slope_ratio - result.previous_ratio) <= settling_share * result.slope_ratio;
        }
    }

    // a resistor's and a current source's own tables land on their ratios only to rounding
    if (result.slope_ratio >= resistor_ratio(edge) * (1.0 - 1e-9)) {
        result.kind = CharacteristicKind::resistor;
        return result;
    }
    if (result.slope_ratio <= current_source_ratio(edge) * (1.0 + 1e-9)) {
        result.kind = CharacteristicKind::fallback_current_source;
        return result;
    }

    // the ratio rises from a current source's at a knee of 1 - upper
    const rc::Levels& levels = edge.levels;
    auto ratio = [&](double knee) {
        return span_time(knee, 1.0 - levels.upper, 1.0 - levels.lower) /
               span_time(knee, 1.0 - levels.middle, 1.0);
    };
    double low = 1.0 - levels.upper;
    double high = 1e4;
    for (int i = 0; i < bisection_steps; ++i) {
        double middle = std::sqrt(low * high);
        if (ratio(middle) < result.slope_ratio)
            low = middle;
        else
            high = middle;
    }
    result.kind = CharacteristicKind::saturating;
    result.knee = low;

    // delay slope = (VDD / I_saturation) span time, and I_saturation = VDD knee / (4 resistance)
    double swing_per_current = delay_slope / span_time(result.knee, 1.0 - levels.middle, 1.0);
    result.resistance = result.knee * swing_per_current / rc::characteristic_power;
    result.drive_shape = result.internal_ratio > internal_stage_ratio ? internal_drive_shape : 1.0;
    return result;
}

namespace {

constexpr int response_steps = 2000;

// lower, middle and upper crossings of one capacitor behind the saturating
// driver, by RK4 over the ramp and then over a tail of 40 large-signal time
// constants
rc::Crossings saturating_crossings(const rc::RampSource& source, double capacitance, const rc::Levels& levels)
{
    if (!(capacitance > 0.0))
        throw Error("saturating driver: the load must be positive");
    double large_signal =
        std::max(source.resistance, rc::characteristic_power * source.resistance / source.knee) * capacitance;
    auto ramp = [&](double time) { return rc::ramp_level(source, time); };
    auto rate = [&](double time, double value) {
        return rc::driver_current(source, ramp(time), value) / capacitance;
    };

    rc::Crossings crossings;
    double targets[] = {levels.lower, levels.middle, levels.upper};
    double* results[] = {&crossings.lower, &crossings.middle, &crossings.upper};
    int passed = 0;
    double time = 0.0;
    double value = 0.0;
    auto run = [&](double end, int steps) {
        double step = (end - time) / steps;
        for (int k = 0; k < steps && passed < 3; ++k) {
            double k1 = rate(time, value);
            double k2 = rate(time + 0.5 * step, value + 0.5 * step * k1);
            double k3 = rate(time + 0.5 * step, value + 0.5 * step * k2);
            double k4 = rate(time + step, value + step * k3);
            double next = value + step * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
            while (passed < 3 && next >= targets[passed]) {
                double share = next > value ? (targets[passed] - value) / (next - value) : 1.0;
                *results[passed] = time + std::clamp(share, 0.0, 1.0) * step;
                ++passed;
            }
            value = next;
            time += step;
        }
    };
    if (source.duration > 0.0)
        run(source.duration, response_steps);
    run(time + 40.0 * large_signal, response_steps);
    if (passed < 3)
        throw Error("saturating driver: one capacitor did not pass the upper level");
    return crossings;
}

// Spreads of one capacitor behind the characteristic at unit resistance and
// capacitance, for ramp durations on a geometric grid. Every time of the run
// scales with R C, its steps included, so a fit finds its bracket here
// before it runs a transient of its own.
struct SpreadTable {
    double step_spread = 0.0;                   // in units of R C
    std::vector<double> durations;
    std::vector<double> spreads;
};

const SpreadTable& spread_table(double knee, double shape, const rc::Levels& levels)
{
    constexpr double first = 1e-2;
    constexpr double ratio = 1.15;
    constexpr int count = 100;

    thread_local std::map<std::array<double, 5>, SpreadTable> tables;
    std::array<double, 5> key = {knee, shape, levels.lower, levels.middle, levels.upper};
    auto found = tables.find(key);
    if (found != tables.end())
        return found->second;

    SpreadTable table;
    rc::RampSource unit;
    unit.resistance = 1.0;
    unit.knee = knee;
    unit.shape = shape;
    rc::Crossings step = saturating_crossings(unit, 1.0, levels);
    table.step_spread = step.upper - step.lower;
    double duration = first;
    for (int k = 0; k < count; ++k, duration *= ratio) {
        unit.duration = duration;
        rc::Crossings crossings = saturating_crossings(unit, 1.0, levels);
        table.durations.push_back(duration);
        table.spreads.push_back(crossings.upper - crossings.lower);
    }
    return tables[key] = std::move(table);
}

}  // namespace

DriverFit fit_saturating(double delay, double slew, const OutputCharacteristic& characteristic,
                         double capacitance, const EdgeLevels& edge)
{
    if (!(characteristic.knee > 0.0) || !(characteristic.resistance > 0.0))
        throw Error("driver fit: the output characteristic has no knee");
    if (!(slew > 0.0) || !std::isfinite(slew) || !std::isfinite(delay))
        throw Error("driver fit: the table slew must be positive and the delay finite");

    const rc::Levels& levels = edge.levels;
    double target = slew * edge.derate;
    DriverFit fit;
    fit.source.resistance = characteristic.resistance;
    fit.source.knee = characteristic.knee;
    fit.source.shape = characteristic.drive_shape;

    // the last run is kept, so the one that meets the target gives its middle
    double last_duration = -1.0;
    rc::Crossings last;
    auto spread = [&](double ramp) {
        rc::RampSource trial = fit.source;
        trial.duration = ramp;
        last = saturating_crossings(trial, capacitance, levels);
        last_duration = ramp;
        return last.upper - last.lower;
    };

    // its time scales with the resistance, so a step that is too slow is scaled
    const SpreadTable& table = spread_table(fit.source.knee, fit.source.shape, levels);
    double scale = fit.source.resistance * capacitance;
    double step_spread = table.step_spread * scale;
    if (step_spread >= target) {
        fit.source.resistance *= target / step_spread;
        fit.source.duration = 0.0;
        fit.resistance_limited = true;
    } else {
        // the bracket from the table, past its end by doubling
        std::size_t above = 0;
        while (above < table.spreads.size() && table.spreads[above] * scale < target)
            ++above;
        double low = above == 0 ? 0.0 : table.durations[above - 1] * scale;
        double low_spread = above == 0 ? step_spread : table.spreads[above - 1] * scale;
        double high = above < table.spreads.size() ? table.durations[above] * scale : 2.0 * low;
        double high_spread = above < table.spreads.size() ? table.spreads[above] * scale : spread(high);
        fit.source.duration = ramp_for_spread_illinois(spread, target, low, low_spread, high, high_spread);
    }

    if (last_duration != fit.source.duration)
        last = saturating_crossings(fit.source, capacitance, levels);
    fit.middle = last.middle;
    fit.source.start = delay - fit.middle;
    return fit;
}

PiState saturating_pi_middle(const rc::PiModel& pi, const rc::RampSource& source, double level)
{
    // a near capacitor within rounding of zero (C2 = y1 - C1) is none
    double near_capacitance = pi.c2 < 0.0 && pi.c2 >= -1e-9 * pi.c1 ? 0.0 : pi.c2;
    if (!(near_capacitance >= 0.0) || !(pi.c1 > 0.0) || !(pi.resistance > 0.0))
        throw Error("saturating pi: needs a far capacitor and the resistor, and no negative near one");
    if (!(source.knee > 0.0) || !(source.resistance > 0.0))
        throw Error("saturating pi: the driver has no characteristic");

    // Trapezoidal steps, the near node solved by bisection as in the tree
    // response, so a near capacitor far below C1 (or none) stays stable
    double large_signal = rc::characteristic_power * source.resistance / source.knee;
    double settle = large_signal * (near_capacitance + pi.c1) + pi.resistance * pi.c1;
    double step = settle / pi_steps;
    if (source.duration > 0.0)
        step = std::min(step, source.duration / pi_steps);
    double limit = source.duration + 100.0 * settle;
    auto ramp = [&](double time) { return rc::ramp_level(source, time); };

    double half_conductance = 0.5 / pi.resistance;
    double far_capacitance = pi.c1 / step;
    double share_to_far = half_conductance / (far_capacitance + half_conductance);
    double time = 0.0, near = 0.0, far = 0.0, previous_near = 0.0;
    double current = rc::driver_current(source, ramp(time), near);
    int steps_taken = 0;
    while (time < limit) {
        double next_time = time + step;
        double next_ramp = ramp(next_time);
        double far_base = (far * (far_capacitance - half_conductance) + half_conductance * near) /
                          (far_capacitance + half_conductance);
        auto residual = [&](double next_near) {
            double next_far = far_base + share_to_far * next_near;
            rc::ElementCurrent drive = rc::driver_current_slope(source, next_ramp, next_near);
            return rc::Residual{near_capacitance / step * (next_near - near) - 0.5 * current - 0.5 * drive.current +
                                    half_conductance * (near - far) + half_conductance * (next_near - next_far),
                                near_capacitance / step - 0.5 * drive.slope +
                                    half_conductance * (1.0 - share_to_far)};
        };
        double next_near = rc::solve_rising(residual, near - 1.0, 2.0, near + (near - previous_near));
        double next_far = far_base + share_to_far * next_near;

        if (next_near >= level) {
            double share = (level - near) / (next_near - near);
            PiState state;
            state.near = level;
            state.charge = near_capacitance * level + pi.c1 * (far + share * (next_far - far));
            state.steps = steps_taken + 1;
            return state;
        }
        previous_near = near;
        near = next_near;
        far = next_far;
        current = rc::driver_current(source, next_ramp, next_near);
        time = next_time;
        ++steps_taken;
    }
    throw Error("saturating pi: the driver pin did not reach the middle level");
}

CeffResult effective_capacitance(const DriverTables& tables, double input_slew, const rc::PiModel& pi,
                                 const EdgeLevels& edge, const CeffOptions& options,
                                 const OutputCharacteristic* characteristic)
{
    if (!tables.delay || !tables.slew)
        throw Error("effective capacitance: the arc has no delay or no slew table for this edge");
    if (!(input_slew >= 0.0) || !std::isfinite(input_slew))
        throw Error("effective capacitance: the input slew must be finite and not negative");
    if (options.iteration_limit < 1)
        throw Error("effective capacitance: the iteration limit must be at least 1");

    CeffResult result;
    auto look_up = [&](double ceff) {
        result.ceff = ceff;
        result.outside = false;
        result.delay = table_value(tables.delay, input_slew, ceff, &result.outside);
        result.table_slew = table_value(tables.slew, input_slew, ceff, &result.outside);
        result.resistance = slope_resistance(tables, input_slew, ceff, edge);
    };
    auto fit_linear = [&](FitSpan span) {
        result.driver = fit_driver(result.delay, result.table_slew, result.resistance, result.ceff, edge, span);
    };

    // the tree response's driver at the last Ceff: the drive where the
    // characteristic saturates, the linear ramp otherwise
    bool saturating_search = characteristic && characteristic->saturating();
    auto respond = [&]() {
        if (characteristic)
            result.characteristic = *characteristic;
        if (saturating_search && options.response_driver && result.ceff > 0.0)
            result.driver = fit_saturating(result.delay, result.table_slew, *characteristic, result.ceff, edge);
        else
            fit_linear(FitSpan::lower_upper);
    };

    if (!pi.reduced) {
        look_up(pi.c2);
        respond();
        result.converged = true;
        return result;
    }

    double ceff = options.start.value_or(pi.total());
    if (!(ceff > 0.0))
        throw Error("effective capacitance: the starting value must be positive");

    for (int iteration = 1; iteration <= options.iteration_limit; ++iteration) {
        double next = 0.0;
        look_up(ceff);
        if (saturating_search) {
            DriverFit fit = fit_saturating(result.delay, result.table_slew, *characteristic, ceff, edge);
            next = saturating_pi_middle(pi, fit.source, edge.levels.middle).charge / edge.levels.middle;
        } else {
            fit_linear(FitSpan::lower_middle);
            double crossing = pi_crossing(pi, result.driver.source, edge.levels.middle);
            next = pi_state(pi, result.driver.source, crossing).charge / edge.levels.middle;
        }
        if (!(next > 0.0) || !std::isfinite(next))
            throw Error("effective capacitance: the charge match gave " + std::to_string(next) + " F");

        result.iterations = iteration;
        result.history.push_back(next);
        bool small_move = std::abs(next - ceff) <= options.tolerance * ceff;
        ceff = next;
        if (small_move) {
            result.converged = true;
            break;
        }
    }

    // driver delay and response model at the last Ceff, converged or not
    look_up(ceff);
    respond();
    return result;
}

}  // namespace arrivalcalc::dcalc
