#pragma once

#include <cstdlib>
#include <functional>
#include <string>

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

}  // namespace arrivalcalc::testing
