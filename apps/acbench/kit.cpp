#include "kit.h"

#include "util/error.h"
#include "util/text.h"

#include <nlohmann/json.hpp>

#include <cstdlib>
#include <sstream>

namespace arrivalcalc::bench {

using nlohmann::json;

Kit kit_for_corner(const std::string& description_path, const std::string& corner)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set; it must name the folder that holds sky130A");

    json description;
    try {
        description = json::parse(read_file_text(description_path));
    } catch (const json::exception& error) {
        throw Error(description_path + ": " + error.what());
    }

    auto path = [&](const json& node, const std::string& key) {
        if (!node.is_object() || !node.contains(key) || !node[key].is_string())
            throw Error(description_path + ": missing " + key);
        return std::string(root) + "/" + node[key].get<std::string>();
    };

    const json& corners = description.value("corners", json::object());
    if (!corners.contains(corner))
        throw Error(description_path + ": no corner " + corner);
    const json& entry = corners[corner];
    if (!entry.contains("models_section") || !entry["models_section"].is_string())
        throw Error(description_path + ": corner " + corner + " has no models_section");

    Kit kit;
    kit.models = path(description, "models");
    kit.models_section = entry["models_section"].get<std::string>();
    kit.liberty = path(entry, "liberty");
    kit.lef = path(description, "lef");
    return kit;
}

std::map<std::string, double> read_lef_areas(const std::string& path)
{
    std::istringstream text(read_file_text(path));
    std::map<std::string, double> areas;
    std::string line;
    std::string macro;
    int line_number = 0;
    while (std::getline(text, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "MACRO") {
            words >> macro;
        } else if (keyword == "END") {
            std::string name;
            if (words >> name && name == macro)
                macro.clear();
        } else if (keyword == "SIZE" && !macro.empty()) {
            std::string width, by, height;
            words >> width >> by >> height;
            auto w = parse_number(width);
            auto h = parse_number(height);
            if (by != "BY" || !w || !h)
                fail_at(path, line_number, "SIZE must read W BY H");
            areas[macro] = *w * *h;
        }
    }
    return areas;
}

}  // namespace arrivalcalc::bench
