#include "timing/design.h"

#include "timing/arcs.h"
#include "util/error.h"

#include <algorithm>
#include <set>

namespace arrivalcalc::timing {

const DesignNet* Design::find(const std::string& net) const
{
    auto found = index.find(module.net_name(net));
    return found == index.end() ? nullptr : &nets[found->second];
}

const DesignNet* Design::net_of(const std::string& instance, const std::string& pin) const
{
    const netlist::Instance* cell = module.find_instance(instance);
    if (!cell)
        return nullptr;
    const netlist::Connection* connection = cell->find_connection(pin);
    if (connection && !connection->net.empty())
        return find(connection->net);

    // an output left open has a net of its own pin
    const DesignNet* open = find(instance + "/" + pin);
    return open && open->open ? open : nullptr;
}

Design build_design(const netlist::Netlist& netlist, const liberty::Library& library, char divider)
{
    Design design;
    design.module = netlist::flatten(netlist, divider);
    design.file = netlist.file;
    const netlist::Module& module = design.module;

    auto net_for = [&](const std::string& name) -> DesignNet& {
        auto found = design.index.find(name);
        if (found != design.index.end())
            return design.nets[found->second];
        design.index[name] = static_cast<int>(design.nets.size());
        design.nets.push_back(DesignNet{name, std::nullopt, {}, false});
        return design.nets.back();
    };

    auto set_driver = [&](DesignNet& net, const PinRef& pin, int line) {
        if (net.driver)
            fail_at(netlist.file, line,
                    "net " + net.name + " has two drivers, " + net.driver->name() + " and " + pin.name());
        net.driver = pin;
    };

    // ports
    for (const netlist::Signal& signal : module.signals) {
        if (signal.kind == "wire")
            continue;
        if (signal.kind == "inout")
            fail_at(netlist.file, signal.line, "inout port " + signal.name + " cannot be timed");
        for (const std::string& bit : signal.bits()) {
            PinRef port{"", bit, "", nullptr};
            DesignNet& net = net_for(module.net_name(bit));
            if (signal.kind == "input")
                set_driver(net, port, signal.line);
            else
                net.loads.push_back(port);
        }
    }

    // cell pins
    for (const netlist::Instance& instance : module.instances) {
        const liberty::Cell* cell = library.find_cell(instance.cell);
        if (!cell)
            fail_at(netlist.file, instance.line,
                    "cell " + instance.cell + " of " + instance.name + " is not in " + library.file);
        for (const netlist::Connection& connection : instance.connections) {
            const liberty::Pin* pin = cell->find_pin(connection.pin);
            if (!pin)
                fail_at(netlist.file, instance.line,
                        "cell " + instance.cell + " has no pin " + connection.pin + " in " + library.file);
            if (connection.net.empty())
                continue;
            PinRef reference{instance.name, connection.pin, instance.cell, cell};
            DesignNet& net = net_for(connection.net);
            if (pin->direction == "output")
                set_driver(net, reference, instance.line);
            else if (pin->direction == "input")
                net.loads.push_back(reference);
            else
                fail_at(netlist.file, instance.line,
                        instance.name + "." + connection.pin + " is " + pin->direction + ", which is not timed");
        }
    }

    // outputs left open, so their arcs are timed into the pin alone
    for (const netlist::Instance& instance : module.instances) {
        const liberty::Cell* cell = library.find_cell(instance.cell);
        for (const liberty::Pin& pin : cell->pins) {
            const netlist::Connection* connection = instance.find_connection(pin.name);
            bool timed = std::any_of(pin.timing.begin(), pin.timing.end(),
                                     [](const liberty::TimingArc& arc) { return is_delay_arc(arc); });
            if (pin.direction != "output" || !timed || (connection && !connection->net.empty()))
                continue;
            std::string name = instance.name + "/" + pin.name;
            if (design.find(name))
                fail_at(netlist.file, instance.line, "open output " + name + " has the name of a net");
            DesignNet& net = net_for(name);
            net.open = true;
            set_driver(net, PinRef{instance.name, pin.name, instance.cell, cell}, instance.line);
        }
    }

    for (const DesignNet& net : design.nets) {
        if (!net.driver && !net.loads.empty()) {
            const PinRef& load = net.loads.front();
            const netlist::Signal* port = load.port() ? module.find_port(load.pin) : nullptr;
            const netlist::Instance* instance = load.port() ? nullptr : module.find_instance(load.instance);
            fail_at(netlist.file, port ? port->line : instance ? instance->line : 0,
                    "net " + net.name + " has loads and no driver (" + load.name() + ")");
        }
    }
    return design;
}

std::vector<const DesignNet*> level_order(const Design& design)
{
    std::vector<const DesignNet*> order;
    std::set<std::string> placed;
    std::vector<const DesignNet*> waiting;

    for (const DesignNet& net : design.nets) {
        if (!net.driver)
            continue;
        if (net.driver->port()) {
            order.push_back(&net);
            placed.insert(net.name);
        } else {
            waiting.push_back(&net);
        }
    }

    // inputs that the driver's delay arcs start from
    auto sources = [&](const DesignNet& net) {
        std::vector<std::string> names;
        const liberty::Pin* output = net.driver->library_cell->find_pin(net.driver->pin);
        for (const liberty::TimingArc& arc : output->timing) {
            if (!is_delay_arc(arc))
                continue;
            const DesignNet* input = design.net_of(net.driver->instance, arc.related_pin);
            if (!input)
                fail_at(design.file, design.module.find_instance(net.driver->instance)->line,
                        net.driver->instance + "." + arc.related_pin + " starts a delay arc of " +
                            net.driver->cell + " but is not connected");
            names.push_back(input->name);
        }
        return names;
    };

    while (!waiting.empty()) {
        std::vector<const DesignNet*> still;
        for (const DesignNet* net : waiting) {
            bool ready = true;
            for (const std::string& name : sources(*net))
                ready = ready && placed.count(name) > 0;
            if (ready)
                order.push_back(net);
            else
                still.push_back(net);
        }
        if (still.size() == waiting.size()) {
            std::string names;
            for (const DesignNet* net : still)
                names += " " + net->name;
            fail_at(design.file, design.module.find_instance(still.front()->driver->instance)->line,
                    "a loop through delay arcs holds the nets" + names);
        }
        for (const DesignNet* net : order)
            placed.insert(net->name);
        waiting.swap(still);
    }
    return order;
}

}  // namespace arrivalcalc::timing
