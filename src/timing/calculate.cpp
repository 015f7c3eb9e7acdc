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
          design_(build_design(netlist, library, spef ? spef->divider : '/'))
    {
        check_ports();
        find_ideal_networks();
        if (!spef_)
            return;

        // each *D_NET by the netlist's own name of its net
        for (const spef::Net& net : spef_->nets) {
            std::string name = design_.module.net_name(spef::netlist_name(net.name, spef_->bus_delimiter));
            if (!design_.find(name))
                fail_at(spef_->file, net.line, "*D_NET " + net.name + " is not a net of " + design_.file);
            auto [entry, fresh] = parasitics_.emplace(name, &net);
            if (!fresh)
                fail_at(spef_->file, net.line,
                        "*D_NET " + net.name + " is net " + name + " again, after line " +
                            std::to_string(entry->second->line));
        }
    }

    Analysis run()
    {
        Analysis analysis;
        analysis.not_used = not_used();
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
        receivers(analysis);
        return analysis;
    }

private:
    // every port an SDC names is a port, a port bit or a whole bus port
    void check_ports() const
    {
        const netlist::Module& module = design_.module;
        for (const PortName& port : constraints_.port_names()) {
            bool whole = module.find_signal(port.name, "input") || module.find_signal(port.name, "output") ||
                         module.find_signal(port.name, "inout");
            if (!whole && !module.find_port(port.name))
                fail_at(port.file, port.line,
                        port.command + ": " + port.name + " is not a port of module " + module.name);
        }
    }

    // Commands that the design's ports or clocks leave without effect
    std::vector<NotUsed> not_used() const
    {
        std::vector<NotUsed> result;
        const netlist::Module& module = design_.module;
        std::vector<std::string> inputs, outputs;
        for (const netlist::Signal& signal : module.signals) {
            std::vector<std::string>& side = signal.kind == "input" ? inputs : outputs;
            if (signal.kind != "wire") {
                std::vector<std::string> bits = signal.bits();
                side.insert(side.end(), bits.begin(), bits.end());
            }
        }
        auto outputs_named = [&](const std::vector<std::string>& names) {
            std::vector<std::string> found;
            for (const std::string& bit : outputs) {
                if (std::any_of(names.begin(), names.end(),
                                [&](const std::string& name) { return names_port(name, bit); }))
                    found.push_back(bit);
            }
            return found;
        };

        for (const Clock& clock : constraints_.clocks) {
            if (clock.propagated && (clock.rise_transition || clock.fall_transition))
                result.push_back({"set_clock_transition", clock.transition_file, clock.transition_line,
                                  "clock " + clock.name + " is propagated"});
            if (!clock.ports.empty() && clock.pins.empty() && outputs_named(clock.ports).size() == clock.ports.size())
                result.push_back({"create_clock", clock.file, clock.line,
                                  "its source is an output port, so no clock network starts there"});
        }
        for (const InputTransition& entry : constraints_.input_transitions) {
            std::vector<std::string> named = outputs_named(entry.ports);
            if (!named.empty())
                result.push_back({"set_input_transition", entry.file, entry.line, "names output " + named.front()});

            // a driving cell wins over an input transition
            int driven = 0;
            for (const std::string& bit : inputs) {
                bool applies = entry.all_inputs || std::any_of(entry.ports.begin(), entry.ports.end(),
                                                               [&](const std::string& name) {
                                                                   return names_port(name, bit);
                                                               });
                driven += applies && constraints_.driving_cell(bit) ? 1 : 0;
            }
            if (driven > 0)
                result.push_back({"set_input_transition", entry.file, entry.line,
                                  "set_driving_cell drives " + std::to_string(driven) + " of its ports"});
        }
        for (const DrivingCell& drive : constraints_.driving_cells) {
            std::vector<std::string> named = outputs_named(drive.ports);
            if (!named.empty())
                result.push_back({"set_driving_cell", drive.file, drive.line, "names output " + named.front()});
        }
        return result;
    }

    static bool combinational(const liberty::TimingArc& arc)
    {
        return arc.timing_type.empty() || arc.timing_type == "combinational";
    }

    static bool clocked(const liberty::TimingArc& arc)
    {
        return arc.timing_type == "rising_edge" || arc.timing_type == "falling_edge";
    }

    // Pins of each ideal clock's network: from its source through
    // combinational arcs, up to the registers' clock pins
    void find_ideal_networks()
    {
        const netlist::Module& module = design_.module;
        for (const Clock& clock : constraints_.clocks) {
            if (clock.propagated)
                continue;

            std::vector<const DesignNet*> waiting;
            for (const netlist::Signal& signal : module.signals) {
                if (signal.kind != "input")
                    continue;
                for (const std::string& bit : signal.bits()) {
                    bool source = std::any_of(clock.ports.begin(), clock.ports.end(),
                                              [&](const std::string& port) { return names_port(port, bit); });
                    if (source && design_.find(bit))
                        waiting.push_back(design_.find(bit));
                }
            }
            // a clock defined on a load pin starts there, on a driver pin at its net
            std::vector<PinRef> pins;
            for (const std::string& pin : clock.pins) {
                std::size_t split = pin.rfind('/');
                std::string instance = split == std::string::npos ? "" : pin.substr(0, split);
                std::string name = split == std::string::npos ? pin : pin.substr(split + 1);
                const netlist::Instance* cell = module.find_instance(instance);
                const liberty::Cell* library_cell = cell ? library_.find_cell(cell->cell) : nullptr;
                const liberty::Pin* library_pin = library_cell ? library_cell->find_pin(name) : nullptr;
                if (!library_pin)
                    fail_at(clock.file, clock.line, "clock " + clock.name + ": " + pin + " is not a pin of the design");
                const DesignNet* net = design_.net_of(instance, name);
                if (!net)
                    fail_at(clock.file, clock.line, "clock " + clock.name + ": " + pin + " is on no net");
                if (library_pin->direction == "output")
                    waiting.push_back(net);
                else
                    pins.push_back(PinRef{instance, name, cell->cell, library_cell});
            }

            std::set<std::string> seen;
            auto reach = [&](const PinRef& load) {
                ideal_pins_[load.name()].insert(&clock);
                if (load.port())
                    return;
                for (const liberty::Pin& output : load.library_cell->pins) {
                    for (const liberty::TimingArc& arc : output.timing) {
                        if (arc.related_pin != load.pin || !combinational(arc) || !is_delay_arc(arc))
                            continue;
                        if (const DesignNet* next = design_.net_of(load.instance, output.name))
                            waiting.push_back(next);
                    }
                }
            };
            for (const PinRef& pin : pins)
                reach(pin);
            while (!waiting.empty()) {
                const DesignNet* net = waiting.back();
                waiting.pop_back();
                if (!seen.insert(net->name).second)
                    continue;
                for (const PinRef& load : net->loads)
                    reach(load);
            }
        }
    }

    // set_load wins over the SPEF's *L
    double port_load(const std::string& port, double spef_load) const
    {
        return constraints_.port_load(port).value_or(spef_load);
    }

    // The last set_load naming an input port; [all_outputs] does not
    double input_port_load(const std::string& port) const
    {
        for (auto entry = constraints_.loads.rbegin(); entry != constraints_.loads.rend(); ++entry) {
            if (std::any_of(entry->ports.begin(), entry->ports.end(),
                            [&](const std::string& name) { return names_port(name, port); }))
                return entry->capacitance;
        }
        return 0.0;
    }

    std::string port_load_source(const DesignNet& net, const std::string& port) const
    {
        if (constraints_.port_load(port))
            return "set_load";
        if (const spef::Net* extracted = parasitics(net.name)) {
            for (const spef::Connection& connection : extracted->connections) {
                if (connection.port && connection.load &&
                    spef::netlist_name(connection.name, spef_->bus_delimiter) == port)
                    return "*L";
            }
        }
        return "none";
    }

    const spef::Net* parasitics(const std::string& net) const
    {
        auto found = parasitics_.find(net);
        return found == parasitics_.end() ? nullptr : found->second;
    }

    double load_pin_capacitance(const PinRef& pin, bool rising) const
    {
        if (pin.port())
            return port_load(pin.pin, 0.0);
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

        std::vector<rc::NetPin> pins = rc::net_pins(*spef_, *extracted, design_.module, library_);
        for (rc::NetPin& pin : pins) {
            if (pin.instance.empty() && !pin.driver) {
                pin.rise_capacitance = port_load(pin.pin, pin.rise_capacitance);
                pin.fall_capacitance = port_load(pin.pin, pin.fall_capacitance);
            }
        }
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

        // set_load on an input port sits at the driver pin
        if (net.driver && net.driver->port())
            tree.tree.nodes.at(0).pin_capacitance += input_port_load(net.driver->pin);
        tree.moments = rc::admittance_moments(tree.tree);
        tree.pi = rc::reduce_to_pi(tree.moments);
        return trees_[key] = std::move(tree);
    }

    void fill_net(NetResult& result, const DesignNet& net, const NetTree& tree) const
    {
        result.net = net.name;
        result.driver = *net.driver;
        result.open = net.open;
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
            if (load.pin.port())
                load.port_load = port_load_source(net, load.pin.pin);
            edge.loads.push_back(load);

            auto& seen = slews_[load.pin.name()][edge.rising ? 1 : 0];
            seen = std::max(seen.value_or(0.0), load.far_end_slew);
        }
    }

    // The worst receiver arc from a load pin, taken from the receiver's own
    // stage once every net is timed, so no search is run twice. That stage
    // times the pin at its worst slew over the arcs that reach it.
    void receivers(Analysis& analysis) const
    {
        std::map<std::string, const NetResult*> timed;
        for (const NetResult& net : analysis.nets)
            timed[net.net] = &net;

        for (NetResult& net : analysis.nets) {
            for (ArcResult& arc : net.arcs) {
                for (EdgeResult& edge : arc.edges) {
                    for (LoadResult& load : edge.loads)
                        receiver(load, edge.rising, timed);
                }
            }
        }
    }

    void receiver(LoadResult& load, bool rising, const std::map<std::string, const NetResult*>& timed) const
    {
        if (load.pin.port())
            return;
        for (const liberty::Pin& output : load.pin.library_cell->pins) {
            const DesignNet* net = design_.net_of(load.pin.instance, output.name);
            auto found = net ? timed.find(net->name) : timed.end();
            if (found == timed.end() || found->second->driver.instance != load.pin.instance ||
                found->second->driver.pin != output.name)
                continue;
            for (const ArcResult& arc : found->second->arcs) {
                if (arc.from_pin != load.pin.pin || !arc.timing)
                    continue;
                for (const EdgeResult& stage : arc.edges) {
                    if (!stage.constant.empty())
                        continue;
                    std::vector<bool> inputs = input_edges(*arc.timing, stage.rising);
                    if (std::find(inputs.begin(), inputs.end(), rising) == inputs.end())
                        continue;
                    if (stage.failed) {
                        load.receiver_failed = true;
                        continue;
                    }
                    if (!load.receiver_delay || stage.ceff.delay > *load.receiver_delay) {
                        load.receiver_delay = stage.ceff.delay;
                        load.receiver_load = stage.ceff.ceff;
                        load.receiver_effective = stage.pi.reduced;
                        load.receiver_outside = stage.ceff.outside;
                        load.receiver_slew = stage.input_slew;
                        load.receiver_arc = arc.from_pin + " -> " + output.name + (stage.rising ? " rise" : " fall");
                    }
                }
            }
        }
    }

    // The port's input transition, else an ideal clock's transition at its source
    std::optional<double> port_slew(const std::string& port, bool rising, std::string& ideal_clock) const
    {
        ideal_clock.clear();
        if (std::optional<double> transition = constraints_.input_transition(port, rising))
            return transition;

        // the worst of the ideal clocks on the port
        std::optional<double> worst;
        for (const Clock* clock : constraints_.clocks_of_port(port)) {
            if (clock->propagated)
                continue;
            double transition = ideal_transition(*clock, rising);
            if (!worst || transition > *worst) {
                worst = transition;
                ideal_clock = clock->name;
            }
        }
        return worst;
    }

    double ideal_transition(const Clock& clock, bool rising) const
    {
        const std::optional<double>& transition = rising ? clock.rise_transition : clock.fall_transition;
        if (!transition)
            fail_at(clock.file, clock.line,
                    "clock " + clock.name + " is ideal and has no set_clock_transition for its " +
                        (rising ? "rise" : "fall"));
        return *transition;
    }

    // The worst transition of the ideal clocks whose network holds the pin
    std::optional<std::pair<double, std::string>> ideal_slew(const std::string& pin, bool rising) const
    {
        auto found = ideal_pins_.find(pin);
        if (found == ideal_pins_.end())
            return std::nullopt;
        std::optional<std::pair<double, std::string>> worst;
        for (const Clock* clock : found->second) {
            double transition = ideal_transition(*clock, rising);
            if (!worst || transition > worst->first)
                worst = std::make_pair(transition, clock->name);
        }
        return worst;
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

    // An input port drives its net through its driving cell, else with an
    // ideal ramp of its constraint slew
    std::optional<NetResult> port_net(const DesignNet& net)
    {
        const std::string& port = net.driver->pin;
        if (const DrivingCell* drive = constraints_.driving_cell(port))
            return driven_port_net(net, *drive);

        const Clock* clock = constraints_.clock_of_port(port);
        bool needed = std::any_of(net.loads.begin(), net.loads.end(),
                                  [&](const PinRef& load) { return starts_delay_arc(load); });
        std::string rise_clock, fall_clock;
        std::optional<double> rise = port_slew(port, true, rise_clock);
        std::optional<double> fall = port_slew(port, false, fall_clock);
        if (!rise || !fall) {
            if (needed)
                throw Error(constraints_.file + ": input " + port + " drives delay arcs but has no " +
                            (clock ? "set_input_transition or set_driving_cell, and its clock " + clock->name +
                                         " is propagated,"
                                   : std::string("set_input_transition or set_driving_cell")) +
                            " for both edges");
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
            edge.ideal_clock = rising ? rise_clock : fall_clock;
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

    // set_driving_cell: the cell's arc into the port's net, from the
    // command's input transitions
    NetResult driven_port_net(const DesignNet& net, const DrivingCell& drive)
    {
        const liberty::Cell* cell = library_.find_cell(drive.cell);
        if (!cell)
            fail_at(drive.file, drive.line, "driving cell " + drive.cell + " is not in " + library_.file);

        // output pin, and the arc from the input pin
        const liberty::Pin* output = nullptr;
        for (const liberty::Pin& pin : cell->pins) {
            bool named = drive.pin.empty() ? pin.direction == "output" : pin.name == drive.pin;
            if (!named)
                continue;
            if (output)
                fail_at(drive.file, drive.line, drive.cell + " has more than one output; give -pin");
            output = &pin;
        }
        if (!output || output->direction != "output")
            fail_at(drive.file, drive.line, drive.cell + " has no output pin " + drive.pin);
        std::vector<const liberty::TimingArc*> groups;
        for (const liberty::TimingArc& candidate : output->timing) {
            if (!is_delay_arc(candidate) || (!drive.from_pin.empty() && candidate.related_pin != drive.from_pin))
                continue;
            if (!groups.empty() && groups.front()->related_pin != candidate.related_pin)
                fail_at(drive.file, drive.line,
                        drive.cell + "/" + output->name + " has arcs from more than one pin; give -from_pin");
            groups.push_back(&candidate);
        }
        if (groups.empty())
            fail_at(drive.file, drive.line,
                    drive.cell + " has no delay arc to " + output->name +
                        (drive.from_pin.empty() ? "" : " from " + drive.from_pin));

        // each timing group, as for a cell placed in the design; the loads
        // keep the worst slew over them
        NetResult result;
        fill_net(result, net, net_tree(net, true));
        for (const liberty::TimingArc* timing : groups) {
            ArcResult arc;
            arc.to_pin = net.driver->pin;
            arc.timing_type = "input port";
            arc.timing_sense = timing->timing_sense;
            arc.driving_cell = drive.cell + " " + timing->related_pin + " -> " + output->name;
            for (bool rising : {true, false}) {
                dcalc::DriverTables tables = driver_tables(*timing, rising);
                if (!tables.delay)
                    continue;
                EdgeResult edge;
                edge.rising = rising;
                edge.input_pin = timing->related_pin;
                bool found = false;
                for (bool input_rising : input_edges(*timing, rising)) {
                    double slew = input_rising ? drive.rise_transition : drive.fall_transition;
                    if (!found || slew > edge.input_slew) {
                        edge.input_slew = slew;
                        edge.input_rising = input_rising;
                        found = true;
                    }
                }
                drive_edge(edge, net, tables);
                arc.edges.push_back(edge);
            }
            result.arcs.push_back(arc);
        }
        return result;
    }

    // Ceff search and tree response of one driver edge; a search or fit
    // that cannot finish fails this edge, not the run
    void drive_edge(EdgeResult& edge, const DesignNet& net, const dcalc::DriverTables& tables)
    {
        const NetTree& tree = net_tree(net, edge.rising);
        fill_edge(edge, tree);
        dcalc::EdgeLevels levels = dcalc::edge_levels(library_.thresholds, edge.rising);
        try {
            edge.ceff = dcalc::effective_capacitance(tables, edge.input_slew, edge.pi, levels, options_.ceff,
                                                     &characteristic(tables, levels));
            if (!edge.ceff.converged) {
                edge.failed = true;
                edge.failure = "Ceff did not converge in " + std::to_string(edge.ceff.iterations) + " iterations";
            }
            respond(edge, net, tree, edge.ceff.driver.source);
        } catch (const Error& error) {
            edge.failed = true;
            edge.failure = error.what();
            unreach_loads(net, edge.rising);
        }
    }

    // The tie holding a net, or empty when it switches
    std::string tie_of(const std::string& net) const
    {
        auto found = constants_.find(net);
        return found == constants_.end() ? "" : found->second;
    }

    std::optional<NetResult> cell_net(const DesignNet& net)
    {
        const PinRef& driver = *net.driver;
        const liberty::Pin* output = driver.library_cell->find_pin(driver.pin);
        NetResult result;
        fill_net(result, net, net_tree(net, true));

        std::string function = output->function;
        function.erase(std::remove(function.begin(), function.end(), ' '), function.end());
        if (function == "0" || function == "1") {
            result.constant = driver.name() + " (" + driver.cell + ", function " + function + ")";
            constants_[net.name] = result.constant;
            return result;
        }

        bool switching = false;
        for (const liberty::TimingArc& timing : output->timing) {
            if (!is_delay_arc(timing))
                continue;
            ArcResult arc;
            arc.timing = &timing;
            arc.from_pin = timing.related_pin;
            arc.to_pin = driver.pin;
            arc.timing_type = timing.timing_type.empty() ? "combinational" : timing.timing_type;
            arc.timing_sense = timing.timing_sense;
            std::string input_name = driver.instance + "/" + timing.related_pin;
            std::string tie = tie_of(design_.net_of(driver.instance, timing.related_pin)->name);

            for (bool rising : {true, false}) {
                dcalc::DriverTables tables = driver_tables(timing, rising);
                if (!tables.delay)
                    continue;
                EdgeResult edge;
                edge.rising = rising;
                edge.input_pin = timing.related_pin;
                if (!tie.empty()) {
                    edge.constant = tie;
                    arc.edges.push_back(edge);
                    continue;
                }
                switching = true;

                // at a register's clock pin an ideal clock's transition,
                // else the worst slew among the input edges that launch
                // this one
                bool found = false;
                for (bool input_rising : input_edges(timing, rising)) {
                    std::optional<double> slew = slews_[input_name][input_rising ? 1 : 0];
                    std::string clock;
                    auto ideal = clocked(timing) ? ideal_slew(input_name, input_rising) : std::nullopt;
                    if (ideal) {
                        slew = ideal->first;
                        clock = ideal->second;
                    }
                    if (slew && (!found || *slew > edge.input_slew)) {
                        edge.input_slew = *slew;
                        edge.input_rising = input_rising;
                        edge.ideal_clock = clock;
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
                    fill_edge(edge, net_tree(net, rising));
                    edge.failed = true;
                    edge.failure = "no slew reaches " + input_name + ", because the arc driving it failed";
                    unreach_loads(net, rising);
                    arc.edges.push_back(edge);
                    continue;
                }

                drive_edge(edge, net, tables);
                arc.edges.push_back(edge);
            }
            if (!arc.edges.empty())
                result.arcs.push_back(arc);
        }

        // held through every arc
        if (!switching && !result.arcs.empty()) {
            result.constant = tie_of(design_.net_of(driver.instance, result.arcs.front().from_pin)->name);
            constants_[net.name] = result.constant;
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
    std::map<std::string, std::string> constants_;          // net, the tie holding it
    std::map<std::string, std::set<const Clock*>> ideal_pins_;  // pin, the ideal clocks reaching it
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
