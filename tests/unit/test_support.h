#pragma once

#include "liberty/liberty.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include <unistd.h>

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

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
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

// A folder of its own under the temporary directory, removed with its contents
class TemporaryFolder {
public:
    explicit TemporaryFolder(const std::string& name)
        : path_(std::filesystem::temp_directory_path() / ("acbench-" + name + "-" + std::to_string(getpid())))
    {
        std::filesystem::remove_all(path_);
        std::filesystem::create_directories(path_);
    }
    ~TemporaryFolder() { std::filesystem::remove_all(path_); }

    std::string operator/(const std::string& name) const { return (path_ / name).string(); }
    std::string path() const { return path_.string(); }

private:
    std::filesystem::path path_;
};

// Unit ramp lasting ramp into an RC of time constant tau, from the ramp's start
inline double ramp_response(double time, double ramp, double tau)
{
    if (time <= ramp)
        return (time - tau * (1.0 - std::exp(-time / tau))) / ramp;
    return 1.0 - tau / ramp * (std::exp(ramp / tau) - 1.0) * std::exp(-time / tau);
}

// Time from the ramp's start at which the response reaches level
inline double ramp_crossing(double level, double ramp, double tau)
{
    double low = 0.0;
    double high = ramp + 60.0 * tau;
    for (int step = 0; step < 200; ++step) {
        double middle = (low + high) / 2.0;
        (ramp_response(middle, ramp, tau) < level ? low : high) = middle;
    }
    return (low + high) / 2.0;
}

}  // namespace arrivalcalc::testing
