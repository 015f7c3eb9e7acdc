#include "rc/pins.h"

#include "util/error.h"

namespace arrivalcalc::rc {

std::vector<NetPin> net_pins(const spef::Spef& spef, const spef::Net& net,
                             const netlist::Module& module, const liberty::Library& library)
{
    std::vector<NetPin> result;
    std::string net_name = module.net_name(spef::netlist_name(net.name, spef.bus_delimiter));

    for (const spef::Connection& connection : net.connections) {
        NetPin pin;
        pin.node = connection.name;
        pin.driver = connection.port ? connection.direction == 'I' : connection.direction == 'O';
        auto fail = [&](const std::string& message) {
            fail_at(spef.file, connection.line, "net " + net.name + ": " + message);
        };

        if (connection.port) {
            pin.pin = spef::netlist_name(connection.name, spef.bus_delimiter);
            if (!module.find_port(pin.pin))
                fail("port " + pin.pin + " is not a port of module " + module.name);
            if (module.net_name(pin.pin) != net_name)
                fail("the netlist does not connect port " + pin.pin + " to " + net_name);
            if (!pin.driver) {
                pin.rise_capacitance = connection.load.value_or(0.0);
                pin.fall_capacitance = pin.rise_capacitance;
            }
            result.push_back(pin);
            continue;
        }

        spef::PinName name = spef::split_pin(connection.name, spef.delimiter);
        pin.instance = name.instance;
        pin.pin = name.pin;

        const netlist::Instance* instance = module.find_instance(pin.instance);
        if (!instance)
            fail("instance " + pin.instance + " is not in module " + module.name);
        pin.cell = instance->cell;
        const netlist::Connection* wired = instance->find_connection(pin.pin);
        if (!wired || wired->net != net_name)
            fail("the netlist does not connect " + pin.instance + "." + pin.pin + " to " + net_name);

        const liberty::Cell* cell = library.find_cell(pin.cell);
        if (!cell)
            fail("cell " + pin.cell + " of " + pin.instance + " is not in " + library.file);
        const liberty::Pin* cell_pin = cell->find_pin(pin.pin);
        if (!cell_pin)
            fail("cell " + pin.cell + " has no pin " + pin.pin + " in " + library.file);

        const std::string expected = pin.driver ? "output" : "input";
        if (cell_pin->direction != expected)
            fail(connection.name + " is " + std::string(1, connection.direction) + " in the SPEF but " +
                 cell_pin->direction + " in " + library.file);

        if (!pin.driver) {
            pin.rise_capacitance = load_capacitance(*cell_pin, pin.cell, library.file, true);
            pin.fall_capacitance = load_capacitance(*cell_pin, pin.cell, library.file, false);
        }
        result.push_back(pin);
    }
    return result;
}

double load_capacitance(const liberty::Pin& pin, const std::string& cell, const std::string& library_file,
                        bool rising)
{
    if (!pin.capacitance && !(pin.rise_capacitance && pin.fall_capacitance))
        fail_at(library_file, pin.line, "pin " + pin.name + " of " + cell + " has no capacitance for both edges");
    return pin.capacitance_for(rising);
}

PinCapacitance pin_capacitance(const std::vector<NetPin>& pins, bool rising)
{
    PinCapacitance result;
    for (const NetPin& pin : pins) {
        if (!pin.driver)
            result[pin.node] = rising ? pin.rise_capacitance : pin.fall_capacitance;
    }
    return result;
}

}  // namespace arrivalcalc::rc
