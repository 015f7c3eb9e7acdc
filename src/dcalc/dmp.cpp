#include "dcalc/dmp.h"

#include "liberty/nldm.h"
#include "util/error.h"

#include <Eigen/Dense>
#include <unsupported/Eigen/MatrixFunctions>

#include <cmath>

namespace arrivalcalc::dcalc {

namespace {

constexpr int bisection_steps = 200;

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
        double low = 0.0;
        double high = target / (second - levels.lower);
        for (int i = 0; i < 60 && spread(high) < target; ++i)
            high *= 2.0;
        for (int i = 0; i < bisection_steps; ++i) {
            double middle = 0.5 * (low + high);
            if (spread(middle) < target)
                low = middle;
            else
                high = middle;
        }
        fit.source.duration = 0.5 * (low + high);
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

CeffResult effective_capacitance(const DriverTables& tables, double input_slew, const rc::PiModel& pi,
                                 const EdgeLevels& edge, const CeffOptions& options)
{
    if (!tables.delay || !tables.slew)
        throw Error("effective capacitance: the arc has no delay or no slew table for this edge");
    if (!(input_slew >= 0.0) || !std::isfinite(input_slew))
        throw Error("effective capacitance: the input slew must be finite and not negative");
    if (options.iteration_limit < 1)
        throw Error("effective capacitance: the iteration limit must be at least 1");

    CeffResult result;
    auto settle = [&](double ceff, FitSpan span) {
        result.ceff = ceff;
        result.outside = false;
        result.delay = table_value(tables.delay, input_slew, ceff, &result.outside);
        result.table_slew = table_value(tables.slew, input_slew, ceff, &result.outside);
        result.resistance = slope_resistance(tables, input_slew, ceff, edge);
        result.driver = fit_driver(result.delay, result.table_slew, result.resistance, ceff, edge, span);
    };

    if (!pi.reduced) {
        settle(pi.c2, FitSpan::lower_upper);
        result.converged = true;
        return result;
    }

    double ceff = options.start.value_or(pi.total());
    if (!(ceff > 0.0))
        throw Error("effective capacitance: the starting value must be positive");

    for (int iteration = 1; iteration <= options.iteration_limit; ++iteration) {
        settle(ceff, FitSpan::lower_middle);
        double crossing = pi_crossing(pi, result.driver.source, edge.levels.middle);
        double next = pi_state(pi, result.driver.source, crossing).charge / edge.levels.middle;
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
    settle(ceff, FitSpan::lower_upper);
    return result;
}

}  // namespace arrivalcalc::dcalc
