#include "table_check.h"

#include "arc_sequences.h"
#include "compare.h"
#include "deck.h"
#include "liberty/nldm.h"
#include "pool.h"
#include "runner.h"
#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

const char* const table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Same order as table_names
const std::optional<liberty::Table> liberty::TimingArc::* const written_tables[] = {
    &liberty::TimingArc::cell_rise, &liberty::TimingArc::cell_fall, &liberty::TimingArc::rise_transition,
    &liberty::TimingArc::fall_transition};
const Table ArcTables::* const simulated_tables[] = {&ArcTables::cell_rise, &ArcTables::cell_fall,
                                                     &ArcTables::rise_transition, &ArcTables::fall_transition};

std::string arc_label(const Arc& arc)
{
    std::string label = arc.related_pin + " to " + arc.output_pin + " " + arc.timing_sense;
    if (!arc.combinational())
        label += " " + arc.timing_type;
    return label;
}

std::string format(const char* pattern, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, pattern, value);
    return buffer;
}

// A score's index: none, or two values at least (one is a scalar to
// ngspice), each positive and strictly increasing
std::vector<double> score_index(const std::vector<double>& values, double scale, const std::string& option)
{
    if (values.size() == 1)
        throw Error(option + " needs two values at least");
    std::vector<double> index;
    for (double value : values) {
        if (!(value > 0.0) || !std::isfinite(value))
            throw Error(option + ": " + format("%g", value) + " is not a positive number");
        if (!index.empty() && !(value * scale > index.back()))
            throw Error(option + " must increase strictly");
        index.push_back(value * scale);
    }
    return index;
}

std::string report_text(const std::string& command, const std::string& liberty_path,
                        const std::vector<std::string>& headers, const std::vector<RunResult>& results,
                        const std::vector<TableRow>& rows)
{
    std::string text = command + "\n\n";
    text += "Liberty: " + liberty_path + "\n";
    for (const std::string& header : headers)
        text += header + "\n";
    text += session_lines(results);
    text += "bound: the larger of 5% of ngspice and 2 ps\n\n";

    char line[320];
    std::snprintf(line, sizeof line, "%-26s %-36s %-16s %8s %8s %11s %11s %9s %8s %7s\n", "cell", "arc", "table",
                  "slew_ns", "load_fF", "written_ps", "ngspice_ps", "error_ps", "error_%", "ratio");
    text += line;
    Allowance allowance;
    for (const TableRow& row : rows) {
        double error = row.written - row.simulated;
        std::snprintf(line, sizeof line, "%-26s %-36s %-16s %8.4g %8.4g %11.3f %11.3f %9.3f %8.3f %7.4f\n",
                      row.cell.c_str(), row.arc.c_str(), row.table.c_str(), row.slew * 1e9, row.load * 1e15,
                      row.written * 1e12, row.simulated * 1e12, error * 1e12, 100.0 * error / row.simulated,
                      allowance.ratio(row.written, row.simulated));
        text += line;
    }
    return text;
}

}  // namespace

const liberty::TimingArc& timing_group(const liberty::Cell& cell, const Arc& arc, const std::string& where)
{
    const liberty::Pin* pin = cell.find_pin(arc.output_pin);
    if (!pin)
        throw Error(where + ": cell " + cell.name + " has no pin " + arc.output_pin);
    const liberty::TimingArc* found = nullptr;
    for (const liberty::TimingArc& group : pin->timing) {
        if (group.related_pin != arc.related_pin || group.timing_type != arc.timing_type ||
            group.timing_sense != arc.timing_sense)
            continue;
        if (found)
            throw Error(where + ":" + std::to_string(group.line) + ": cell " + cell.name + " has a second " +
                        arc_label(arc) + " group");
        found = &group;
    }
    if (!found)
        throw Error(where + ": cell " + cell.name + " has no " + arc_label(arc) + " group");
    return *found;
}

std::vector<TableRow> compare_arc(const liberty::TimingArc& group, const ArcTables& simulated, const std::string& cell,
                                  const std::string& arc, const std::vector<double>& slews,
                                  const std::vector<double>& loads, const std::string& where)
{
    std::vector<TableRow> rows;
    for (int kind = 0; kind < 4; ++kind) {
        const std::optional<liberty::Table>& written = group.*written_tables[kind];
        const Table& values = simulated.*simulated_tables[kind];
        if (!written && values.empty())
            continue;
        std::string label = cell + " " + arc + " " + table_names[kind];
        if (!written)
            throw Error(where + ":" + std::to_string(group.line) + ": " + label + " was simulated but not written");
        if (values.empty())
            throw Error(where + ":" + std::to_string(written->line) + ": " + label + " was written but not simulated");
        if (values.size() != slews.size())
            throw Error(label + ": " + std::to_string(values.size()) + " simulated slews for " +
                        std::to_string(slews.size()) + " check slews");
        for (std::size_t i = 0; i < slews.size(); ++i) {
            if (values[i].size() != loads.size())
                throw Error(label + ": " + std::to_string(values[i].size()) + " simulated loads for " +
                            std::to_string(loads.size()) + " check loads");
            for (std::size_t j = 0; j < loads.size(); ++j) {
                liberty::Lookup lookup = liberty::lookup_slew_load(*written, slews[i], loads[j]);
                if (lookup.outside)
                    throw Error(where + ":" + std::to_string(written->line) + ": " + label + ": " +
                                format("%g ns", slews[i] * 1e9) + " and " + format("%g fF", loads[j] * 1e15) +
                                " lie outside the table's grid");
                rows.push_back({cell, arc, table_names[kind], slews[i], loads[j], lookup.value, values[i][j]});
            }
        }
    }
    return rows;
}

std::string table_figures(const std::vector<TableRow>& rows, const std::vector<std::string>& cells)
{
    Allowance allowance;
    std::string text;
    for (const std::string& cell : cells) {
        Worst worst;
        for (const TableRow& row : rows) {
            if (row.cell == cell)
                worst.consider(row.written, row.simulated, allowance, row.arc + " " + row.table);
        }
        if (!worst.found)
            throw Error("no table rows of " + cell);
        std::string name = short_name(cell);
        text += name + "_ratio = " + format("%.4f", worst.ratio) + "\n";
        text += name + "_error_ps = " + format("%.3f", worst.error * 1e12) + "\n";
        text += name + "_error_pct = " + format("%.3f", worst.percent) + "\n";
    }
    return text;
}

std::vector<TableRow> check_tables(const TableCheckOptions& options, std::ostream& out, std::ostream& progress)
{
    fs::path decks_folder(options.decks);
    CellSet set = read_cells((decks_folder / "cells.json").string());
    std::vector<const CellDescription*> cells;
    if (options.cells.empty()) {
        for (const CellDescription& cell : set.cells)
            cells.push_back(&cell);
    } else {
        for (const std::string& name : options.cells)
            cells.push_back(&described_cell(set, name));
    }
    if (options.slews.empty() != options.loads.empty())
        throw Error("--slews and --loads go together");
    std::vector<double> score_slews = score_index(options.slews, 1e-9, "--slews");
    std::vector<double> score_loads = score_index(options.loads, 1e-12, "--loads");

    std::string liberty_path = options.liberty.empty()
                                   ? "build/lib/" + options.corner + "/arrivalcalc_" + options.corner + ".lib"
                                   : options.liberty;
    liberty::Library library = liberty::read_liberty(liberty_path);
    if (!(library.nominal_voltage > 0.0))
        throw Error(liberty_path + ": nom_voltage is not positive");
    Conditions conditions;
    conditions.vdd = library.nominal_voltage;
    conditions.temperature = library.nominal_temperature;
    conditions.thresholds = library.thresholds;

    std::string delay_template = read_file_text((decks_folder / "delay_arc.spice").string());
    std::string sequence_template = read_file_text((decks_folder / "arc_sequence.spice").string());
    std::string models = models_header(options.header, (decks_folder / "kit.json").string(), options.corner,
                                       conditions.temperature);
    std::vector<std::pair<std::string, std::set<std::string>>> given;
    for (const std::string& netlist : options.netlists) {
        std::set<std::string> defined;
        defined_subcircuits(netlist, defined);
        given.push_back({fs::absolute(netlist).lexically_normal().string(), defined});
    }

    // each cell on its check grid, or the score's
    std::vector<CellDescription> checked;
    std::vector<std::vector<DelaySession>> sessions;
    std::vector<Deck> decks;
    std::vector<std::string> headers;
    for (const CellDescription* cell : cells) {
        CellDescription copy = *cell;
        copy.slew_index = score_slews.empty() ? cell->check_slew_index : score_slews;
        copy.load_index = score_loads.empty() ? cell->check_load_index : score_loads;

        std::string netlist;
        for (const auto& [path, defined] : given) {
            if (netlist.empty() && defined.count(cell->name))
                netlist = path;
        }
        if (netlist.empty())
            netlist = folder_netlist(options.netlist_folder, cell->name);
        headers.push_back("netlist: " + netlist);

        DeckSetup setup;
        setup.conditions = conditions;
        setup.header = models + "\n.include \"" + netlist + "\"";
        sessions.push_back(delay_sessions(copy, setup, delay_template, sequence_template));
        for (const DelaySession& session : sessions.back())
            decks.push_back(session.deck);
        checked.push_back(std::move(copy));
    }
    std::string models_line = models;
    std::replace(models_line.begin(), models_line.end(), '\n', ' ');
    headers.insert(headers.begin(), "models: " + models_line);

    Cache cache(options.cache);
    std::vector<RunResult> results = run_pool(decks, cache, options.jobs, options.runs, progress);

    // rows per cell and arc
    std::vector<TableRow> rows;
    std::vector<std::string> names;
    std::size_t first = 0;
    for (std::size_t index = 0; index < checked.size(); ++index) {
        const CellDescription& cell = checked[index];
        const liberty::Cell* written = library.find_cell(cell.name);
        if (!written)
            throw Error(liberty_path + ": no cell " + cell.name);
        std::vector<const Results*> values;
        for (std::size_t k = 0; k < sessions[index].size(); ++k)
            values.push_back(&results.at(first + k).values);
        first += sessions[index].size();
        std::vector<ArcTables> tables = cell_tables(sessions[index], values, cell, conditions);
        for (std::size_t arc = 0; arc < cell.arcs.size(); ++arc) {
            const liberty::TimingArc& group = timing_group(*written, cell.arcs[arc], liberty_path);
            std::vector<TableRow> arc_rows = compare_arc(group, tables[arc], cell.name, arc_label(cell.arcs[arc]),
                                                         cell.slew_index, cell.load_index, liberty_path);
            rows.insert(rows.end(), arc_rows.begin(), arc_rows.end());
        }
        names.push_back(cell.name);
    }

    std::string command = "acbench tables --corner " + options.corner;
    if (!score_slews.empty())
        command += " (a score off the cells' check points)";
    std::string report_path =
        options.output.empty() ? "build/tables/" + options.corner + "/tables.txt" : options.output;
    if (fs::path(report_path).has_parent_path())
        fs::create_directories(fs::path(report_path).parent_path());
    write_file(report_path, report_text(command, fs::absolute(liberty_path).lexically_normal().string(), headers,
                                        results, rows));
    progress << "acbench: wrote " << report_path << std::endl;
    out << table_figures(rows, names);
    return rows;
}

}  // namespace arrivalcalc::bench
