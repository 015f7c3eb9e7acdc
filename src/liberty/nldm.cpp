#include "liberty/nldm.h"

#include "util/error.h"

#include <algorithm>

namespace arrivalcalc::liberty {

namespace {

struct Interval {
    std::size_t lower = 0;
    double fraction = 0.0;                      // below 0 or above 1 when extrapolating
    bool outside = false;
};

Interval locate(const std::vector<double>& index, double value)
{
    Interval result;
    if (index.size() == 1) {
        result.outside = value != index[0];
        return result;
    }

    std::size_t last = index.size() - 1;
    result.outside = value < index[0] || value > index[last];
    while (result.lower + 1 < last && value > index[result.lower + 1])
        ++result.lower;
    double low = index[result.lower];
    double high = index[result.lower + 1];
    result.fraction = (value - low) / (high - low);
    return result;
}

}  // namespace

Lookup lookup(const Table& table, double index_1_value, double index_2_value)
{
    Lookup result;
    const auto& values = table.values;
    std::size_t rows = std::max<std::size_t>(1, table.index_1.size());
    std::size_t columns = std::max<std::size_t>(1, table.index_2.size());
    bool shaped = values.size() == rows;
    for (const auto& row : values)
        shaped = shaped && row.size() == columns;
    if (!shaped)
        throw Error("table at line " + std::to_string(table.line) + " does not match its index");

    if (table.index_1.empty()) {
        result.value = values[0][0];
        return result;
    }

    Interval first = locate(table.index_1, index_1_value);
    std::size_t row = first.lower;
    std::size_t next_row = table.index_1.size() > 1 ? row + 1 : row;

    if (table.index_2.empty()) {
        double low = values[row][0];
        double high = values[next_row][0];
        result.value = low + first.fraction * (high - low);
        result.outside = first.outside;
        return result;
    }

    Interval second = locate(table.index_2, index_2_value);
    std::size_t column = second.lower;
    std::size_t next_column = table.index_2.size() > 1 ? column + 1 : column;

    double t = first.fraction;
    double u = second.fraction;
    result.value = (1 - t) * (1 - u) * values[row][column] + t * (1 - u) * values[next_row][column] +
                   (1 - t) * u * values[row][next_column] + t * u * values[next_row][next_column];
    result.outside = first.outside || second.outside;
    return result;
}

Lookup lookup_slew_load(const Table& table, double input_slew, double load)
{
    auto is_load = [](const std::string& variable) {
        return variable == "total_output_net_capacitance";
    };
    auto is_slew = [](const std::string& variable) {
        return variable == "input_net_transition" || variable == "related_pin_transition";
    };

    const auto& variables = table.variables;
    if (variables.empty())
        return lookup(table, 0.0, 0.0);
    if (variables.size() == 1) {
        if (is_slew(variables[0]))
            return lookup(table, input_slew);
        if (is_load(variables[0]))
            return lookup(table, load);
    } else if (is_slew(variables[0]) && is_load(variables[1])) {
        return lookup(table, input_slew, load);
    } else if (is_load(variables[0]) && is_slew(variables[1])) {
        return lookup(table, load, input_slew);
    }
    throw Error("table at line " + std::to_string(table.line) +
                " is not indexed by input slew and load");
}

}  // namespace arrivalcalc::liberty
