#include "rc/response.h"

#include "util/error.h"

#include <Eigen/Sparse>
#include <Eigen/SparseCholesky>

#include <algorithm>
#include <cmath>
#include <string>

namespace arrivalcalc::rc {

namespace {

constexpr double opening_share = 0.1;

using SparseMatrix = Eigen::SparseMatrix<double>;
using Vector = Eigen::VectorXd;

// Nodal equations C dv/dt + G v = g e(t) over the unknown nodes. A held
// root follows the ramp and drops out; otherwise every node is unknown and
// the root meets the ramp through driver_conductance, zero when the driver
// is a current into the root.
struct Network {
    SparseMatrix conductance;
    Vector capacitance;
    Vector source;                              // current per unit of e(t)
    std::vector<int> unknown;                   // tree node -> unknown, -1 for a held root
};

Network build_network(const Tree& tree, bool held_root, double driver_conductance)
{
    Network network;
    std::size_t count = tree.nodes.size();

    network.unknown.assign(count, -1);
    int next = 0;
    for (std::size_t i = 0; i < count; ++i) {
        if (!(held_root && i == 0))
            network.unknown[i] = next++;
    }

    network.capacitance = Vector::Zero(next);
    network.source = Vector::Zero(next);
    std::vector<Eigen::Triplet<double>> entries;

    for (std::size_t i = 0; i < count; ++i) {
        int row = network.unknown[i];
        if (row >= 0)
            network.capacitance[row] = tree.nodes[i].capacitance();
    }

    if (!held_root && driver_conductance > 0.0) {
        entries.emplace_back(0, 0, driver_conductance);
        network.source[0] += driver_conductance;
    }

    for (std::size_t i = 1; i < count; ++i) {
        const Node& node = tree.nodes[i];
        if (!(node.resistance > 0.0))
            throw Error("net " + tree.net + ": resistor to node " + node.name + " is not positive");
        double conductance = 1.0 / node.resistance;
        int child = network.unknown[i];
        int parent = network.unknown[node.parent];

        entries.emplace_back(child, child, conductance);
        if (parent >= 0) {
            entries.emplace_back(parent, parent, conductance);
            entries.emplace_back(child, parent, -conductance);
            entries.emplace_back(parent, child, -conductance);
        } else {
            network.source[child] += conductance;
        }
    }

    network.conductance.resize(next, next);
    network.conductance.setFromTriplets(entries.begin(), entries.end());
    return network;
}

// The whole net as one capacitor when it has no resistor
Tree collapse(const Tree& tree)
{
    Tree single;
    single.net = tree.net;
    Node node;
    node.name = tree.nodes.at(0).name;
    node.ground_capacitance = tree.total_capacitance();
    single.nodes.push_back(node);
    return single;
}

struct Tracker {
    std::vector<Crossings> times;
    std::vector<int> passed;                    // levels passed so far, 0 to 3

    explicit Tracker(std::size_t count) : times(count), passed(count, 0) {}

    void step(std::size_t node, double previous_time, double previous_value, double time,
              double value, const Levels& levels)
    {
        double* targets[] = {&times[node].lower, &times[node].middle, &times[node].upper};
        double thresholds[] = {levels.lower, levels.middle, levels.upper};
        while (passed[node] < 3 && value >= thresholds[passed[node]]) {
            double threshold = thresholds[passed[node]];
            double share = value > previous_value ? (threshold - previous_value) / (value - previous_value)
                                                  : 1.0;
            *targets[passed[node]] = previous_time + std::clamp(share, 0.0, 1.0) * (time - previous_time);
            ++passed[node];
        }
    }

    bool complete() const
    {
        return std::all_of(passed.begin(), passed.end(), [](int count) { return count == 3; });
    }
};

double ramp_value(const RampSource& source, double time)
{
    return ramp_level(source, time - source.start);
}

}  // namespace

Response tree_response(const Tree& input, const RampSource& source, const Levels& levels,
                       int ramp_step_count, int tail_step_count)
{
    if (ramp_step_count < 1 || tail_step_count < 1)
        throw Error("tree response: step counts must be positive");
    if (!(levels.lower > 0.0 && levels.lower < levels.middle && levels.middle < levels.upper &&
          levels.upper < 1.0))
        throw Error("tree response: crossing levels must rise strictly between 0 and 1");
    if (!(source.duration >= 0.0) || !(source.resistance >= 0.0) || !std::isfinite(source.start))
        throw Error("tree response: ramp duration and resistance must be finite and not negative");
    if (!(source.shape >= 1.0) || !std::isfinite(source.shape))
        throw Error("tree response: the drive's power must be finite and at least 1");
    if (!(source.knee >= 0.0) || !std::isfinite(source.knee) || (source.knee > 0.0 && !(source.resistance > 0.0)))
        throw Error("tree response: a saturating driver needs a positive knee and resistance");

    const Tree tree = input.lumped ? collapse(input) : input;
    std::size_t count = tree.nodes.size();
    bool saturating = source.knee > 0.0;

    // A saturating driver is a current into the root, so the root's
    // conductance to the ramp stays out of the matrix
    bool held_root = source.resistance <= 0.0;
    Network network = build_network(tree, held_root, saturating || held_root ? 0.0 : 1.0 / source.resistance);

    // slowest time constant is at most the Elmore delay from the source,
    // with a saturating driver taken at its large-signal resistance
    std::vector<double> elmore_delay = elmore(tree);
    double driver_resistance = saturating ? std::max(source.resistance,
                                                     characteristic_power * source.resistance / source.knee)
                                          : source.resistance;
    double time_constant = driver_resistance * tree.total_capacitance() +
                           *std::max_element(elmore_delay.begin(), elmore_delay.end());
    double window = 6.0 * time_constant;
    if (window <= 0.0)
        window = std::max(source.duration, 1e-15);

    Response response;
    Tracker tracker(count);
    Vector voltage = Vector::Zero(network.capacitance.size());
    double time = source.start;
    double root_value = 0.0;

    auto record = [&](double previous_time, const Vector& previous, double previous_root) {
        for (std::size_t i = 0; i < count; ++i) {
            int row = network.unknown[i];
            double before = row >= 0 ? previous[row] : previous_root;
            double after = row >= 0 ? voltage[row] : root_value;
            tracker.step(i, previous_time, before, time, after, levels);
        }
    };

    // One trapezoidal step with the driver current averaged over it: the
    // root solves v = w + u (i_before + i_after) / 2, which is monotonic in
    // v, so bisection on the root alone finds it.
    double current_before = 0.0;
    auto saturating_step = [&](const Eigen::SimplicialLDLT<SparseMatrix>& solver, const SparseMatrix& right,
                               const Vector& unit, double step) {
        double next_time = time + step;
        double next = ramp_value(source, next_time);
        Vector rhs = right * voltage;
        rhs[0] += 0.5 * current_before;
        Vector base = solver.solve(rhs);
        if (solver.info() != Eigen::Success)
            throw Error("net " + tree.net + ": nodal solve failed");

        auto residual = [&](double root) {
            ElementCurrent drive = driver_current_slope(source, next, root);
            return Residual{root - base[0] - 0.5 * unit[0] * drive.current, 1.0 - 0.5 * unit[0] * drive.slope};
        };
        double root = solve_rising(residual, std::min({0.0, base[0], next}) - 1.0,
                                   std::max({1.0, base[0], next}) + 1.0, base[0]);
        double current_after = driver_current(source, next, root);

        Vector previous = voltage;
        double previous_time = time;
        voltage = base + 0.5 * current_after * unit;
        current_before = current_after;
        time = next_time;
        record(previous_time, previous, 0.0);
    };

    // trapezoidal steps of one size from time to end
    auto advance = [&](double end, int steps) {
        double step = (end - time) / steps;
        SparseMatrix capacitance_step(network.capacitance.size(), network.capacitance.size());
        capacitance_step.reserve(Eigen::VectorXi::Constant(network.capacitance.size(), 1));
        for (int i = 0; i < network.capacitance.size(); ++i)
            capacitance_step.insert(i, i) = network.capacitance[i] / step;
        SparseMatrix left = capacitance_step + 0.5 * network.conductance;
        SparseMatrix right = capacitance_step - 0.5 * network.conductance;

        Eigen::SimplicialLDLT<SparseMatrix> solver(left);
        if (solver.info() != Eigen::Success)
            throw Error("net " + tree.net + ": nodal matrix cannot be factored");

        // the root's reply to a unit current, for the saturating driver
        Vector unit;
        if (saturating) {
            Vector root = Vector::Zero(network.capacitance.size());
            root[0] = 1.0;
            unit = solver.solve(root);
        }

        for (int k = 0; k < steps; ++k) {
            if (saturating) {
                saturating_step(solver, right, unit, step);
                continue;
            }
            double next_time = time + step;
            // right-hand limit at the start of a step: a step source is on
            double now = source.duration > 0.0 ? ramp_value(source, time) : 1.0;
            double next = ramp_value(source, next_time);
            Vector rhs = right * voltage + 0.5 * (now + next) * network.source;
            Vector previous = voltage;
            double previous_root = root_value;
            double previous_time = time;

            voltage = solver.solve(rhs);
            if (solver.info() != Eigen::Success)
                throw Error("net " + tree.net + ": nodal solve failed");
            time = next_time;
            root_value = held_root ? next : 0.0;
            record(previous_time, previous, previous_root);
        }
        response.steps += steps;
    };

    // A shaped drive starts shape times steeper than the straight ramp and
    // its ramp is longer, so it takes shape times the steps to keep the
    // same step over its steep part
    if (source.duration > 0.0) {
        int count = static_cast<int>(std::ceil(ramp_step_count * source.shape));
        advance(source.start + source.duration, count);
    } else if (held_root) {
        root_value = 1.0;
        tracker.step(0, time, 0.0, time, 1.0, levels);
    }

    // Under a drive the pin often crosses its middle just after the ramp,
    // so the tail opens with a tenth of the window at the same step count
    if (saturating && !tracker.complete()) {
        advance(time + opening_share * window, tail_step_count);
        response.window += opening_share * window;
    }
    for (int attempt = 0; attempt < 4 && !tracker.complete(); ++attempt) {
        double length = window * (1 << attempt);
        advance(time + length, tail_step_count);
        response.window += length;
    }

    if (!tracker.complete()) {
        for (std::size_t i = 0; i < count; ++i) {
            if (tracker.passed[i] < 3)
                throw Error("net " + tree.net + ": node " + tree.nodes[i].name +
                            " did not pass the upper level within " + std::to_string(response.steps) +
                            " steps");
        }
    }

    response.nodes = tracker.times;
    if (input.lumped)
        response.nodes.assign(input.nodes.size(), tracker.times[0]);
    return response;
}

}  // namespace arrivalcalc::rc
