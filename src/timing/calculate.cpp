#include "timing/calculate.h"

#include "liberty/nldm.h"
#include "rc/pins.h"
#include "rc/response.h"
#include "rc/tree.h"
#include "timing/arcs.h"
#include "util/error.h"

#include <algorithm>
#include <array>
#include <map>
#include <set>

namespace arrivalcalc::timing {

namespace {

// Worst slew seen at a pin per edge, [0] falling and [1] rising
using Slews = std::map<std::string, std::array<std::optional<double>, 2>>;

struct NetTree {
    rc::Tree tree;
    std::vector<int> load_nodes;                // per DesignNet load
    rc::Moments moments;
    rc::PiModel pi;
};

class Calculator {
public:
    Calculator(const netlist::Netlist& netlist, const liberty::Library& library, const spef::Spef* spef,
               const Constraints& constraints, const Options& options)
        : library_(library), spef_(spef), constraints_(constraints), options_(options),
          design_(build_design(netlist, library))
    {
        if (spef_) {
            for (const spef::Net& net : spef_->nets)
                parasitics_[spef::unescape(net.name)] = &net;
        }
    }

    Analysis run()
    {
        Analysis analysis;
        for (const DesignNet* net : level_order(design_)) {
            std::optional<NetResult> result = net->driver->port() ? port_net(*net) : cell_net(*net);
            if (!result)
                continue;
            for (const ArcResult& arc : result->arcs) {
                for (const EdgeResult& edge : arc.edges)
                    analysis.failed_edges += edge.failed ? 1 : 0;
            }
            analysis.nets.push_back(std::move(*result));
        }
        return analysis;
    }

private:
    const spef::Net* parasitics(const std::string& net) const
    {
        auto found = parasitics_.find(net);
        return found == parasitics_.end() ? nullptr : found->second;
    }

    double load_pin_capacitance(const PinRef& pin, bool rising) const
    {
        if (pin.port())
            return 0.0;
        return rc::load_capacitance(*pin.library_cell->find_pin(pin.pin), pin.cell, library_.file, rising);
    }

    NetTree make_tree(const DesignNet& net, bool rising) const
    {
        NetTree result;
        const spef::Net* extracted = parasitics(net.name);

        // without a *D_NET the net is its pins, lumped
        if (!extracted) {
            rc::Tree& tree = result.tree;
            tree.net = net.name;
            tree.lumped = true;
            rc::Node root;
            root.name = net.driver->name();
            tree.nodes.push_back(root);
            for (const PinRef& load : net.loads) {
                rc::Node node;
                node.name = load.name();
                node.pin_capacitance = load_pin_capacitance(load, rising);
                node.load = true;
                result.load_nodes.push_back(static_cast<int>(tree.nodes.size()));
                tree.loads.push_back(static_cast<int>(tree.nodes.size()));
                tree.nodes.push_back(node);
            }
            return result;
        }

        std::vector<rc::NetPin> pins = rc::net_pins(*spef_, *extracted, *design_.module, library_);
        result.tree = rc::build_tree(*spef_, *extracted, rc::pin_capacitance(pins, rising));

        auto node_of = [&](const PinRef& pin, bool driver) -> int {
            for (const rc::NetPin& candidate : pins) {
                if (candidate.driver == driver && candidate.instance == pin.instance && candidate.pin == pin.pin)
                    return result.tree.find(candidate.node);
            }
            return -1;
        };
        if (node_of(*net.driver, true) != 0)
            fail_at(spef_->file, extracted->line,
                    "net " + net.name + ": the netlist's driver " + net.driver->name() + " is not its *CONN driver");
        for (const PinRef& load : net.loads) {
            int node = node_of(load, false);
            if (node < 0)
                fail_at(spef_->file, extracted->line,
                        "net " + net.name + ": load " + load.name() + " of the netlist is not in *CONN");
            result.load_nodes.push_back(node);
        }
        return result;
    }

    // A failed edge leaves its load pins without a slew, so the arcs they
    // start fail in turn instead of ending the run
    void unreach_loads(const DesignNet& net, bool rising)
    {
        for (const PinRef& load : net.loads)
            unreached_.insert({load.name(), rising});
    }

    // Fitted once per arc and edge, and held for every input slew
    const dcalc::OutputCharacteristic& characteristic(const dcalc::DriverTables& tables,
                                                      const dcalc::EdgeLevels& levels)
    {
        auto found = characteristics_.find(tables.delay);
        if (found != characteristics_.end())
            return found->second;
        return characteristics_[tables.delay] = dcalc::output_characteristic(tables, levels);
    }

    // Tree, moments and pi of a net for one edge, built once: a receiver's
    // output net is needed again when its own stage is timed
    const NetTree& net_tree(const DesignNet& net, bool rising)
    {
        auto key = std::make_pair(net.name, rising);
        auto found = trees_.find(key);
        if (found != trees_.end())
            return found->second;
        NetTree tree = make_tree(net, rising);
        tree.moments = rc::admittance_moments(tree.tree);
        tree.pi = rc::reduce_to_pi(tree.moments);
        return trees_[key] = std::move(tree);
    }

    void fill_net(NetResult& result, const DesignNet& net, const NetTree& tree) const
    {
        result.net = net.name;
        result.driver = *net.driver;
        result.lumped = tree.tree.lumped;
        result.node_count = static_cast<int>(tree.tree.nodes.size());
        result.coupling_count = tree.tree.coupling_count;
        result.coupling_total = tree.tree.coupling_total;
        if (const spef::Net* extracted = parasitics(net.name)) {
            result.parasitics = true;
            result.spef_total = extracted->total_capacitance;
            result.spef_capacitor_sum = extracted->capacitor_sum;
            result.spef_total_differs = spef::total_differs(*extracted);
            result.resistor_count = static_cast<int>(extracted->resistors.size());
        }
    }

    void fill_edge(EdgeResult& edge, const NetTree& tree) const
    {
        edge.wire_capacitance = tree.tree.wire_capacitance();
        edge.pin_capacitance = tree.tree.pin_capacitance();
        edge.total_capacitance = tree.tree.total_capacitance();
        edge.moments = tree.moments;
        edge.pi = tree.pi;
    }

    void respond(EdgeResult& edge, const DesignNet& net, const NetTree& tree, const rc::RampSource& source)
    {
        dcalc::EdgeLevels levels = dcalc::edge_levels(library_.thresholds, edge.rising);
        rc::Response response = rc::tree_response(tree.tree, source, levels.levels);
        std::vector<double> elmore = rc::elmore(tree.tree);
        const rc::Crossings& root = response.nodes.at(0);
        edge.driver_pin_slew = (root.upper - root.lower) / levels.derate;
        edge.response_delay = root.middle;
        edge.response_steps = response.steps;

        for (std::size_t i = 0; i < net.loads.size(); ++i) {
            int node = tree.load_nodes[i];
            const rc::Crossings& far = response.nodes.at(node);
            LoadResult load;
            load.node = tree.tree.nodes.at(node).name;
            load.pin = net.loads[i];
            load.pin_capacitance = tree.tree.nodes.at(node).pin_capacitance;
            load.elmore = elmore.at(node);
            load.wire_delay = far.middle - root.middle;
            load.far_end_slew = (far.upper - far.lower) / levels.derate;
            receiver(load, edge.rising);
            if (load.receiver_failed && !edge.failed) {
                edge.failed = true;
                edge.failure = "the Ceff search of receiver " + load.pin.instance + " failed";
            }
            edge.loads.push_back(load);

            auto& seen = slews_[load.pin.name()][edge.rising ? 1 : 0];
            seen = std::max(seen.value_or(0.0), load.far_end_slew);
        }
    }

    // The worst receiver arc from a load pin at its far-end slew. Into a
    // net with resistance it is the receiver's own DMP delay, as the next
    // stage will find it; otherwise the table at the pins' capacitance.
    void receiver(LoadResult& load, bool rising)
    {
        if (load.pin.port())
            return;
        for (const liberty::Pin& output : load.pin.library_cell->pins) {
            for (const liberty::TimingArc& arc : output.timing) {
                if (arc.related_pin != load.pin.pin || !is_delay_arc(arc))
                    continue;
                for (bool rising_output : {true, false}) {
                    std::vector<bool> inputs = input_edges(arc, rising_output);
                    if (std::find(inputs.begin(), inputs.end(), rising) == inputs.end())
                        continue;
                    dcalc::DriverTables tables = driver_tables(arc, rising_output);
                    if (!tables.delay)
                        continue;

                    const DesignNet* net = design_.net_of(load.pin.instance, output.name);
                    double delay = 0.0;
                    double capacitance = 0.0;
                    bool outside = false;
                    bool effective = false;
                    const rc::PiModel* pi = net && net->driver ? &net_tree(*net, rising_output).pi : nullptr;
                    if (pi && pi->reduced) {
                        // the search of the next stage, without its response driver
                        dcalc::EdgeLevels levels = dcalc::edge_levels(library_.thresholds, rising_output);
                        dcalc::CeffOptions search = options_.ceff;
                        search.response_driver = false;
                        dcalc::CeffResult ceff;
                        try {
                            ceff = dcalc::effective_capacitance(tables, load.far_end_slew, *pi, levels, search,
                                                                &characteristic(tables, levels));
                        } catch (const Error&) {
                            load.receiver_failed = true;
                            continue;
                        }
                        if (!ceff.converged) {
                            load.receiver_failed = true;
                            continue;
                        }
                        delay = ceff.delay;
                        capacitance = ceff.ceff;
                        outside = ceff.outside;
                        effective = true;
                    } else {
                        capacitance = pi ? pi->c2 : 0.0;
                        liberty::Lookup lookup =
                            liberty::lookup_slew_load(*tables.delay, load.far_end_slew, capacitance);
                        delay = lookup.value;
                        outside = lookup.outside;
                    }

                    if (!load.receiver_delay || delay > *load.receiver_delay) {
                        load.receiver_delay = delay;
                        load.receiver_load = capacitance;
                        load.receiver_effective = effective;
                        load.receiver_outside = outside;
                        load.receiver_arc = arc.related_pin + " -> " + output.name + (rising_output ? " rise" : " fall");
                    }
                }
            }
        }
    }

    std::optional<double> port_slew(const std::string& port, bool rising) const
    {
        if (const Clock* clock = constraints_.clock_of_port(port)) {
            const auto& transition = rising ? clock->rise_transition : clock->fall_transition;
            if (transition)
                return transition;
        }
        return constraints_.input_transition(port, rising);
    }

    bool starts_delay_arc(const PinRef& load) const
    {
        if (load.port())
            return false;
        for (const liberty::Pin& output : load.library_cell->pins) {
            for (const liberty::TimingArc& arc : output.timing) {
                if (arc.related_pin == load.pin && is_delay_arc(arc))
                    return true;
            }
        }
        return false;
    }

    // An input port drives its net with an ideal ramp of its constraint slew
    std::optional<NetResult> port_net(const DesignNet& net)
    {
        const std::string& port = net.driver->pin;
        std::optional<double> rise = port_slew(port, true);
        std::optional<double> fall = port_slew(port, false);
        if (!rise || !fall) {
            for (const PinRef& load : net.loads) {
                if (starts_delay_arc(load))
                    throw Error(constraints_.file + ": input " + port + " drives " + load.name() +
                                " but has no set_input_transition or clock transition for both edges");
            }
            return std::nullopt;
        }

        NetResult result;
        ArcResult arc;
        arc.to_pin = port;
        arc.timing_type = "input port";
        fill_net(result, net, net_tree(net, true));
        for (bool rising : {true, false}) {
            const NetTree& tree = net_tree(net, rising);
            EdgeResult edge;
            edge.rising = rising;
            edge.input_rising = rising;
            edge.input_slew = rising ? *rise : *fall;
            fill_edge(edge, tree);

            dcalc::EdgeLevels levels = dcalc::edge_levels(library_.thresholds, rising);
            rc::RampSource source;
            source.duration = edge.input_slew * levels.derate / (levels.levels.upper - levels.levels.lower);
            source.start = -levels.levels.middle * source.duration;
            respond(edge, net, tree, source);
            arc.edges.push_back(edge);
        }
        result.arcs.push_back(arc);
        return result;
    }

    std::optional<NetResult> cell_net(const DesignNet& net)
    {
        const PinRef& driver = *net.driver;
        const liberty::Pin* output = driver.library_cell->find_pin(driver.pin);
        NetResult result;
        fill_net(result, net, net_tree(net, true));

        for (const liberty::TimingArc& timing : output->timing) {
            if (!is_delay_arc(timing))
                continue;
            ArcResult arc;
            arc.from_pin = timing.related_pin;
            arc.to_pin = driver.pin;
            arc.timing_type = timing.timing_type.empty() ? "combinational" : timing.timing_type;
            arc.timing_sense = timing.timing_sense;
            std::string input_name = driver.instance + "/" + timing.related_pin;

            for (bool rising : {true, false}) {
                dcalc::DriverTables tables = driver_tables(timing, rising);
                if (!tables.delay)
                    continue;
                const NetTree& tree = net_tree(net, rising);
                EdgeResult edge;
                edge.rising = rising;
                edge.input_pin = timing.related_pin;
                fill_edge(edge, tree);

                // worst slew among the input edges that launch this one
                bool found = false;
                for (bool input_rising : input_edges(timing, rising)) {
                    const auto& slew = slews_[input_name][input_rising ? 1 : 0];
                    if (slew && (!found || *slew > edge.input_slew)) {
                        edge.input_slew = *slew;
                        edge.input_rising = input_rising;
                        found = true;
                    }
                }
                if (!found) {
                    bool upstream_failed = false;
                    for (bool input_rising : input_edges(timing, rising))
                        upstream_failed = upstream_failed || unreached_.count({input_name, input_rising});
                    if (!upstream_failed)
                        throw Error(design_.file + ": no slew reaches " + input_name + " for the arc to " +
                                    driver.name());
                    edge.failed = true;
                    edge.failure = "no slew reaches " + input_name + ", because the arc driving it failed";
                    unreach_loads(net, rising);
                    arc.edges.push_back(edge);
                    continue;
                }

                // a search or fit that cannot finish fails this arc, not the run
                dcalc::EdgeLevels levels = dcalc::edge_levels(library_.thresholds, rising);
                try {
                    edge.ceff = dcalc::effective_capacitance(tables, edge.input_slew, edge.pi, levels,
                                                             options_.ceff, &characteristic(tables, levels));
                    if (!edge.ceff.converged) {
                        edge.failed = true;
                        edge.failure = "Ceff did not converge in " + std::to_string(edge.ceff.iterations) +
                                       " iterations";
                    }
                    respond(edge, net, tree, edge.ceff.driver.source);
                } catch (const Error& error) {
                    edge.failed = true;
                    edge.failure = error.what();
                    unreach_loads(net, rising);
                }
                arc.edges.push_back(edge);
            }
            if (!arc.edges.empty())
                result.arcs.push_back(arc);
        }
        return result;
    }

    const liberty::Library& library_;
    const spef::Spef* spef_;
    const Constraints& constraints_;
    Options options_;
    Design design_;
    std::map<std::string, const spef::Net*> parasitics_;
    Slews slews_;
    std::map<std::pair<std::string, bool>, NetTree> trees_;
    std::map<const liberty::Table*, dcalc::OutputCharacteristic> characteristics_;
    std::set<std::pair<std::string, bool>> unreached_;      // pin, rising
};

}  // namespace

Analysis analyse(const netlist::Netlist& netlist, const liberty::Library& library, const spef::Spef* spef,
                 const Constraints& constraints, const Options& options)
{
    Calculator calculator(netlist, library, spef, constraints, options);
    return calculator.run();
}

const NetResult* find_net(const Analysis& analysis, const std::string& net)
{
    for (const NetResult& result : analysis.nets) {
        if (result.net == net)
            return &result;
    }
    return nullptr;
}

const EdgeResult* find_edge(const NetResult& net, const std::string& from_pin, bool rising)
{
    for (const ArcResult& arc : net.arcs) {
        if (arc.from_pin != from_pin)
            continue;
        for (const EdgeResult& edge : arc.edges) {
            if (edge.rising == rising)
                return &edge;
        }
    }
    return nullptr;
}

}  // namespace arrivalcalc::timing
