#pragma once

#include "liberty/liberty.h"

#include <cstdlib>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace arrivalcalc::testing {

// Message of the exception that action throws, or "" when it throws none
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

inline std::string source_path(const std::string& relative)
{
    return std::string(ARRIVALCALC_SOURCE_DIR) + "/" + relative;
}

// Empty when PDK_ROOT is unset, which the callers treat as a failure
inline std::string kit_liberty_path()
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        return "";
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// A 2-D table in input slew and load, values in SI seconds
inline liberty::Table slew_load_table(std::vector<double> slews, std::vector<double> loads,
                                      std::vector<std::vector<double>> values)
{
    liberty::Table result;
    result.variables = {"input_net_transition", "total_output_net_capacitance"};
    result.index_1 = std::move(slews);
    result.index_2 = std::move(loads);
    result.values = std::move(values);
    return result;
}

}  // namespace arrivalcalc::testing
