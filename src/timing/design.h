#pragma once

#include "liberty/liberty.h"
#include "netlist/verilog.h"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arrivalcalc::timing {

// A cell pin, or a top-level port when instance is empty
struct PinRef {
    std::string instance;
    std::string pin;
    std::string cell;
    const liberty::Cell* library_cell = nullptr;

    bool port() const { return instance.empty(); }
    std::string name() const { return port() ? pin : instance + "/" + pin; }
};

struct DesignNet {
    std::string name;
    std::optional<PinRef> driver;
    std::vector<PinRef> loads;
    bool open = false;                          // an output connected to nothing, named inst/pin
};

struct Design {
    netlist::Module module;                     // flat
    std::string file;
    std::vector<DesignNet> nets;
    std::map<std::string, int> index;           // net name -> nets

    const DesignNet* find(const std::string& net) const;

    // Net of a cell pin, or nullptr when the pin is left open
    const DesignNet* net_of(const std::string& instance, const std::string& pin) const;
};

// The netlist flattened with the divider. Every instance's cell must be in
// the library and every named pin on its cell; a net with loads and no
// driver, or with two drivers, is an error.
Design build_design(const netlist::Netlist& netlist, const liberty::Library& library, char divider = '/');

// Nets in an order where every input that a driver's delay arcs start from
// is on a net placed before it. A loop through delay arcs is an error.
std::vector<const DesignNet*> level_order(const Design& design);

}  // namespace arrivalcalc::timing
