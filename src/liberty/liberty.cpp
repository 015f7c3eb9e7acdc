#include "liberty/liberty.h"

#include "liberty/parser.h"
#include "util/error.h"
#include "util/text.h"

#include <cctype>
#include <set>
#include <stdexcept>

namespace arrivalcalc::liberty {

double Pin::capacitance_for(bool rising) const
{
    const std::optional<double>& split = rising ? rise_capacitance : fall_capacitance;
    if (split)
        return *split;
    if (capacitance)
        return *capacitance;
    throw Error("pin " + name + " has no capacitance");
}

const Pin* Cell::find_pin(const std::string& pin_name) const
{
    for (const Pin& pin : pins) {
        if (pin.name == pin_name)
            return &pin;
    }
    return nullptr;
}

const Cell* Library::find_cell(const std::string& cell_name) const
{
    for (const Cell& cell : cells) {
        if (cell.name == cell_name)
            return &cell;
    }
    return nullptr;
}

namespace {

using Kind = Statement::Kind;
using Names = std::set<std::string>;

// Names the model does not use, per group. Anything else that the model does
// not read is an error, so a new construct cannot be dropped unnoticed.

const Names library_ignored = {
    "bus_naming_style", "clk_width", "comment", "current_unit", "date",
    "default_arc_mode", "default_cell_leakage_power", "default_constraint_arc_mode",
    "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_operating_conditions", "default_output_pin_cap",
    "default_wire_load", "default_wire_load_mode", "default_wire_load_selection", "define",
    "driver_model", "in_place_swap_mode", "leakage_power_unit", "library_features",
    "min_pulse_width_mode", "revision", "simulation", "switching_power_split_model",
    "technology", "voltage_map"};

const Names library_skipped_groups = {
    "input_voltage", "normalized_driver_waveform", "operating_conditions", "output_voltage",
    "power_lut_template", "type", "wire_load", "wire_load_selection"};

const Names cell_ignored = {
    "always_on", "cell_footprint", "cell_leakage_power", "clock_gating_integrated_cell",
    "dont_touch", "dont_use", "driver_waveform_fall", "driver_waveform_rise",
    "input_voltage_range", "is_isolation_cell", "is_level_shifter", "level_shifter_type",
    "output_voltage_range"};

const Names cell_skipped_groups = {
    "ff", "ff_bank", "latch", "latch_bank", "leakage_power", "pg_pin", "statetable", "test_cell"};

const Names pin_ignored = {
    "always_on", "clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin",
    "clock_gate_test_pin", "fanout_load", "input_signal_level", "input_voltage", "internal_node",
    "isolation_cell_data_pin", "isolation_cell_enable_pin", "level_shifter_data_pin",
    "max_capacitance", "max_fanout", "max_transition", "min_capacitance", "min_period",
    "min_pulse_width_high", "min_pulse_width_low", "min_transition", "nextstate_type",
    "output_voltage", "power_down_function", "related_ground_pin", "related_power_pin",
    "signal_type", "state_function"};

const Names pin_skipped_groups = {"internal_power"};

const Names timing_ignored = {
    "related_output_pin", "sdf_cond", "sim_opt", "violation_delay_degrade_pct"};

const Names time_variables = {
    "input_net_transition", "related_pin_transition", "constrained_pin_transition"};

const Names capacitance_variables = {"total_output_net_capacitance"};

class Builder {
public:
    explicit Builder(const std::string& file) : file_(file) { library_.file = file; }

    Library build(const Statement& top)
    {
        if (top.name != "library")
            fail(top, "top-level group is '" + top.name + "', not library");
        library_.name = top.values.empty() ? "" : top.values[0];

        // units first, because groups may come before them
        for (const Statement& statement : top.children) {
            if (statement.kind != Kind::group)
                library_attribute(statement);
        }

        for (const Statement& statement : top.children) {
            if (statement.kind != Kind::group)
                continue;
            if (statement.name == "lu_table_template")
                table_template(statement);
            else if (statement.name == "cell")
                cell(statement);
            else if (!library_skipped_groups.count(statement.name))
                fail(statement, "unknown group '" + statement.name + "' in library");
        }
        return std::move(library_);
    }

private:
    const std::string& file_;
    Library library_;

    [[noreturn]] void fail(const Statement& statement, const std::string& message) const
    {
        fail_at(file_, statement.line, message);
    }

    // Attributes

    const std::string& single(const Statement& statement) const
    {
        if (statement.kind == Kind::group || statement.values.size() != 1)
            fail(statement, statement.name + " needs exactly one value");
        return statement.values[0];
    }

    double number(const Statement& statement) const
    {
        const std::string& text = single(statement);
        std::optional<double> value = parse_number(text);
        if (!value)
            fail(statement, statement.name + " '" + text + "' is not a number");
        return *value;
    }

    double percent(const Statement& statement) const
    {
        double value = number(statement);
        if (value < 0.0 || value > 100.0)
            fail(statement, statement.name + " is outside 0 to 100");
        return value / 100.0;
    }

    // "1ns", "10ps", "1kohm": positive multiplier and a unit from the list
    double unit(const Statement& statement, const std::string& text,
                const std::vector<std::pair<std::string, double>>& units) const
    {
        std::size_t split = 0;
        while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) ||
                                       text[split] == '.'))
            ++split;
        std::optional<double> multiplier = parse_number(text.substr(0, split));
        std::string name = lowercase(text.substr(split));
        if (multiplier && *multiplier > 0.0) {
            for (const auto& [unit_name, scale] : units) {
                if (name == unit_name)
                    return *multiplier * scale;
            }
        }
        fail(statement, statement.name + " '" + text + "' is not a known unit");
    }

    void library_attribute(const Statement& statement)
    {
        const std::string& name = statement.name;
        Thresholds& thresholds = library_.thresholds;

        if (name == "time_unit")
            library_.time_unit = unit(statement, single(statement),
                                      {{"ps", 1e-12}, {"ns", 1e-9}, {"us", 1e-6}});
        else if (name == "voltage_unit")
            library_.voltage_unit = unit(statement, single(statement), {{"mv", 1e-3}, {"v", 1.0}});
        else if (name == "pulling_resistance_unit")
            library_.resistance_unit =
                unit(statement, single(statement), {{"ohm", 1.0}, {"kohm", 1e3}});
        else if (name == "capacitive_load_unit")
            capacitive_load_unit(statement);
        else if (name == "delay_model") {
            if (single(statement) != "table_lookup")
                fail(statement, "delay_model '" + single(statement) + "' is not table_lookup");
        } else if (name == "nom_voltage")
            library_.nominal_voltage = number(statement);
        else if (name == "nom_temperature")
            library_.nominal_temperature = number(statement);
        else if (name == "nom_process")
            library_.nominal_process = number(statement);
        else if (name == "input_threshold_pct_rise")
            thresholds.input_rise = percent(statement);
        else if (name == "input_threshold_pct_fall")
            thresholds.input_fall = percent(statement);
        else if (name == "output_threshold_pct_rise")
            thresholds.output_rise = percent(statement);
        else if (name == "output_threshold_pct_fall")
            thresholds.output_fall = percent(statement);
        else if (name == "slew_lower_threshold_pct_rise")
            thresholds.slew_lower_rise = percent(statement);
        else if (name == "slew_lower_threshold_pct_fall")
            thresholds.slew_lower_fall = percent(statement);
        else if (name == "slew_upper_threshold_pct_rise")
            thresholds.slew_upper_rise = percent(statement);
        else if (name == "slew_upper_threshold_pct_fall")
            thresholds.slew_upper_fall = percent(statement);
        else if (name == "slew_derate_from_library") {
            thresholds.slew_derate = number(statement);
            if (!(thresholds.slew_derate > 0.0))
                fail(statement, "slew_derate_from_library is not positive");
        } else if (!library_ignored.count(name))
            fail(statement, "unknown attribute '" + name + "' in library");
    }

    void capacitive_load_unit(const Statement& statement)
    {
        if (statement.kind != Kind::complex || statement.values.size() != 2)
            fail(statement, "capacitive_load_unit needs a number and ff or pf");
        std::optional<double> multiplier = parse_number(statement.values[0]);
        std::string name = lowercase(statement.values[1]);
        if (!multiplier || !(*multiplier > 0.0) || (name != "ff" && name != "pf"))
            fail(statement, "capacitive_load_unit needs a positive number and ff or pf");
        library_.capacitance_unit = *multiplier * (name == "ff" ? 1e-15 : 1e-12);
    }

    // Numbers in "0.1, 0.2" strings

    std::vector<double> numbers(const Statement& statement) const
    {
        std::vector<double> result;
        for (const std::string& text : statement.values) {
            std::size_t position = 0;
            while (position < text.size()) {
                while (position < text.size() &&
                       (text[position] == ',' || std::isspace(static_cast<unsigned char>(text[position]))))
                    ++position;
                std::size_t end = position;
                while (end < text.size() && text[end] != ',' &&
                       !std::isspace(static_cast<unsigned char>(text[end])))
                    ++end;
                if (end == position)
                    break;
                std::optional<double> value = parse_number(std::string_view(text).substr(position, end - position));
                if (!value)
                    fail(statement, statement.name + " holds '" + text.substr(position, end - position) +
                                        "', which is not a number");
                result.push_back(*value);
                position = end;
            }
        }
        return result;
    }

    std::vector<double> index(const Statement& statement) const
    {
        if (statement.kind != Kind::complex || statement.values.size() != 1)
            fail(statement, statement.name + " needs one quoted list");
        std::vector<double> values = numbers(statement);
        if (values.empty())
            fail(statement, statement.name + " is empty");
        for (std::size_t i = 1; i < values.size(); ++i) {
            if (!(values[i] > values[i - 1]))
                fail(statement, statement.name + " is not strictly increasing");
        }
        return values;
    }

    // Templates and tables

    // Three-dimensional templates are kept, so that only a table using one fails
    void table_template(const Statement& group)
    {
        if (group.values.size() != 1)
            fail(group, "lu_table_template needs one name");
        TableTemplate result;
        result.name = group.values[0];
        std::vector<std::string> variables(3);
        std::vector<std::vector<double>> indices(3);

        for (const Statement& statement : group.children) {
            const std::string& name = statement.name;
            std::size_t axis = name.empty() ? 0 : static_cast<std::size_t>(name.back() - '1');
            if (name == "variable_1" || name == "variable_2" || name == "variable_3")
                variables[axis] = single(statement);
            else if (name == "index_1" || name == "index_2" || name == "index_3")
                indices[axis] = index(statement);
            else
                fail(statement, "unknown attribute '" + name + "' in lu_table_template");
        }

        for (std::size_t axis = 0; axis < 3; ++axis) {
            bool used = !variables[axis].empty();
            if (!used && !indices[axis].empty())
                fail(group, "template " + result.name + " has index_" + std::to_string(axis + 1) +
                                " but no variable_" + std::to_string(axis + 1));
            if (used && axis > result.variables.size())
                fail(group, "template " + result.name + " skips a variable before variable_" +
                                std::to_string(axis + 1));
            if (used) {
                result.variables.push_back(variables[axis]);
                result.indices.push_back(indices[axis]);
            }
        }
        if (result.variables.empty())
            fail(group, "template " + result.name + " has no variable_1");

        if (!library_.templates.emplace(result.name, result).second)
            fail(group, "template " + result.name + " is defined twice");
    }

    double variable_scale(const Statement& statement, const std::string& variable) const
    {
        if (time_variables.count(variable))
            return library_.time_unit;
        if (capacitance_variables.count(variable))
            return library_.capacitance_unit;
        fail(statement, "table variable '" + variable + "' is not supported");
    }

    Table table(const Statement& group) const
    {
        if (group.values.size() != 1)
            fail(group, group.name + " needs one template name");

        Table result;
        result.template_name = group.values[0];
        result.line = group.line;

        const TableTemplate* base = nullptr;
        if (result.template_name != "scalar") {
            auto found = library_.templates.find(result.template_name);
            if (found == library_.templates.end())
                fail(group, "template '" + result.template_name + "' is not defined");
            base = &found->second;
            result.variables = base->variables;
            if (result.variables.size() > 2)
                fail(group, group.name + " uses three-dimensional template " + result.template_name +
                                ", which is not supported");
        }

        std::vector<std::vector<double>> indices(2);
        std::optional<std::vector<double>> values;
        const Statement* values_statement = nullptr;
        for (const Statement& statement : group.children) {
            const std::string& name = statement.name;
            if (name == "index_1" || name == "index_2")
                indices[name == "index_1" ? 0 : 1] = index(statement);
            else if (name == "values") {
                if (statement.kind != Kind::complex)
                    fail(statement, "values needs quoted lists");
                values = numbers(statement);
                values_statement = &statement;
            } else if (name == "index_3")
                fail(statement, "three-dimensional table is not supported");
            else
                fail(statement, "unknown attribute '" + name + "' in " + group.name);
        }
        if (!values)
            fail(group, group.name + " has no values");

        std::size_t dimensions = result.variables.size();
        for (std::size_t axis = 0; axis < 2; ++axis) {
            if (axis >= dimensions) {
                if (!indices[axis].empty())
                    fail(group, group.name + " has index_" + std::to_string(axis + 1) +
                                    " beyond its template's variables");
                continue;
            }
            if (indices[axis].empty())
                indices[axis] = base->indices[axis];
            if (indices[axis].empty())
                fail(group, group.name + " has no index_" + std::to_string(axis + 1) +
                                " in the table or its template");
            double scale = variable_scale(group, result.variables[axis]);
            for (double& value : indices[axis])
                value *= scale;
        }
        result.index_1 = indices[0];
        result.index_2 = indices[1];

        std::size_t rows = dimensions == 0 ? 1 : result.index_1.size();
        std::size_t columns = dimensions == 2 ? result.index_2.size() : 1;
        if (values->size() != rows * columns)
            fail(*values_statement, group.name + " has " + std::to_string(values->size()) +
                                        " values where its index needs " +
                                        std::to_string(rows * columns));
        if (dimensions == 2 && values_statement->values.size() != rows)
            fail(*values_statement, group.name + " has " +
                                        std::to_string(values_statement->values.size()) +
                                        " rows where index_1 needs " + std::to_string(rows));

        result.values.assign(rows, std::vector<double>(columns));
        for (std::size_t row = 0; row < rows; ++row) {
            for (std::size_t column = 0; column < columns; ++column)
                result.values[row][column] = (*values)[row * columns + column] * library_.time_unit;
        }
        return result;
    }

    // Cells, pins, arcs

    void cell(const Statement& group)
    {
        if (group.values.size() != 1)
            fail(group, "cell needs one name");
        Cell result;
        result.name = group.values[0];
        result.line = group.line;

        for (const Statement& statement : group.children) {
            const std::string& name = statement.name;
            if (statement.kind == Kind::group) {
                if (name == "pin")
                    pins(statement, result);
                else if (!cell_skipped_groups.count(name))
                    fail(statement, "unknown group '" + name + "' in cell " + result.name);
            } else if (name == "area") {
                result.area = number(statement);
            } else if (!cell_ignored.count(name)) {
                fail(statement, "unknown attribute '" + name + "' in cell " + result.name);
            }
        }

        if (library_.find_cell(result.name))
            fail(group, "cell " + result.name + " is defined twice");
        library_.cells.push_back(std::move(result));
    }

    void pins(const Statement& group, Cell& cell) const
    {
        if (group.values.empty())
            fail(group, "pin group without a name in cell " + cell.name);

        Pin result;
        result.line = group.line;
        for (const Statement& statement : group.children) {
            const std::string& name = statement.name;
            if (statement.kind == Kind::group) {
                if (name == "timing")
                    result.timing.push_back(timing(statement));
                else if (!pin_skipped_groups.count(name))
                    fail(statement, "unknown group '" + name + "' in pin of cell " + cell.name);
            } else if (name == "direction") {
                result.direction = single(statement);
                static const Names directions = {"input", "output", "inout", "internal"};
                if (!directions.count(result.direction))
                    fail(statement, "direction '" + result.direction + "' is not known");
            } else if (name == "function") {
                result.function = single(statement);
            } else if (name == "three_state") {
                result.three_state = single(statement);
            } else if (name == "capacitance") {
                result.capacitance = capacitance(statement);
            } else if (name == "rise_capacitance") {
                result.rise_capacitance = capacitance(statement);
            } else if (name == "fall_capacitance") {
                result.fall_capacitance = capacitance(statement);
            } else if (!pin_ignored.count(name)) {
                fail(statement, "unknown attribute '" + name + "' in pin of cell " + cell.name);
            }
        }

        // pin (A, B) { ... } declares both
        for (const std::string& pin_name : group.values) {
            if (cell.find_pin(pin_name))
                fail(group, "pin " + pin_name + " is defined twice in cell " + cell.name);
            result.name = pin_name;
            cell.pins.push_back(result);
        }
    }

    double capacitance(const Statement& statement) const
    {
        double value = number(statement);
        if (value < 0.0)
            fail(statement, statement.name + " is negative");
        return value * library_.capacitance_unit;
    }

    TimingArc timing(const Statement& group) const
    {
        TimingArc result;
        result.line = group.line;

        for (const Statement& statement : group.children) {
            const std::string& name = statement.name;
            if (statement.kind == Kind::group) {
                std::optional<Table>* target = nullptr;
                if (name == "cell_rise")
                    target = &result.cell_rise;
                else if (name == "cell_fall")
                    target = &result.cell_fall;
                else if (name == "rise_transition")
                    target = &result.rise_transition;
                else if (name == "fall_transition")
                    target = &result.fall_transition;
                else if (name == "rise_constraint")
                    target = &result.rise_constraint;
                else if (name == "fall_constraint")
                    target = &result.fall_constraint;
                else
                    fail(statement, "unknown group '" + name + "' in timing");
                if (*target)
                    fail(statement, "second " + name + " in one timing group");
                *target = table(statement);
            } else if (name == "related_pin") {
                result.related_pin = single(statement);
            } else if (name == "timing_sense") {
                result.timing_sense = single(statement);
                static const Names senses = {"positive_unate", "negative_unate", "non_unate"};
                if (!senses.count(result.timing_sense))
                    fail(statement, "timing_sense '" + result.timing_sense + "' is not known");
            } else if (name == "timing_type") {
                result.timing_type = single(statement);
            } else if (name == "when") {
                result.when = single(statement);
            } else if (!timing_ignored.count(name)) {
                fail(statement, "unknown attribute '" + name + "' in timing");
            }
        }

        if (result.timing_type.empty())
            result.timing_type = "combinational";
        return result;
    }
};

}  // namespace

Library read_liberty_text(const std::string& text, const std::string& file_label)
{
    Statement top = parse_liberty(text, file_label);
    return Builder(file_label).build(top);
}

Library read_liberty(const std::string& path)
{
    return read_liberty_text(read_file_text(path), path);
}

}  // namespace arrivalcalc::liberty
