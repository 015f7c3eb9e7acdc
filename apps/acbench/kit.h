#pragma once

#include <map>
#include <string>

namespace arrivalcalc::bench {

// Absolute paths into the kit for one corner
struct Kit {
    std::string models;                          // combined SPICE models
    std::string models_section;
    std::string liberty;                         // read for its header only
    std::string lef;
};

// Reads decks/kit.json; paths there are relative to $PDK_ROOT, which must be set
Kit kit_for_corner(const std::string& description_path, const std::string& corner);

// SIZE W BY H of every macro, in square microns
std::map<std::string, double> read_lef_areas(const std::string& path);

}  // namespace arrivalcalc::bench
