#include "rc/moments.h"

#include "util/error.h"

#include <cmath>
#include <vector>

namespace arrivalcalc::rc {

Moments admittance_moments(const Tree& tree)
{
    std::size_t count = tree.nodes.size();
    Moments result;
    for (const Node& node : tree.nodes)
        result.y1 += node.capacitance();
    if (tree.lumped || count < 2)
        return result;

    // Voltage moments with the root held at a unit step: m0 = 1 everywhere,
    // and m_j at a node is its parent's less R times the moment-weighted
    // capacitance at and beyond it.
    std::vector<double> previous(count, 1.0);
    std::vector<double> current(count, 0.0);
    std::vector<double> downstream(count);
    double* targets[] = {&result.y2, &result.y3};

    for (double* target : targets) {
        for (std::size_t i = 0; i < count; ++i)
            downstream[i] = tree.nodes[i].capacitance() * previous[i];
        for (std::size_t i = count; i-- > 1;)
            downstream[tree.nodes[i].parent] += downstream[i];

        current[0] = 0.0;
        for (std::size_t i = 1; i < count; ++i) {
            const Node& node = tree.nodes[i];
            current[i] = current[node.parent] - node.resistance * downstream[i];
        }

        *target = 0.0;
        for (std::size_t i = 0; i < count; ++i)
            *target += tree.nodes[i].capacitance() * current[i];
        previous.swap(current);
    }
    return result;
}

PiModel reduce_to_pi(const Moments& moments)
{
    PiModel pi;
    if (!(moments.y1 >= 0.0) || !std::isfinite(moments.y1))
        throw Error("pi model: the net's capacitance y1 = " + std::to_string(moments.y1) + " F is not valid");

    // a net of zero capacitance, such as an open output port, is a zero load
    pi.time_constant = moments.y1 > 0.0 ? -moments.y2 / moments.y1 : 0.0;
    if (pi.time_constant < pi_guard_time) {
        pi.c2 = moments.y1;
        return pi;
    }
    if (!(moments.y3 > 0.0))
        throw Error("pi model: y3 is not positive on a net with resistance, so it is not an RC tree");

    pi.c1 = moments.y2 * moments.y2 / moments.y3;
    pi.c2 = moments.y1 - pi.c1;
    pi.resistance = -moments.y3 * moments.y3 / (moments.y2 * moments.y2 * moments.y2);
    pi.reduced = true;
    return pi;
}

}  // namespace arrivalcalc::rc
