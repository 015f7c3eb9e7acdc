#include "characterise.h"

#include "arc_sequences.h"
#include "cache.h"
#include "cells.h"
#include "constraint_search.h"
#include "deck.h"
#include "kit.h"
#include "liberty/liberty.h"
#include "liberty_writer.h"
#include "pending.h"
#include "pool.h"
#include "runner.h"
#include "tables.h"
#include "util/error.h"
#include "util/text.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <future>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

// One ngspice session and the cell that its results belong to
enum class SessionKind { delay, capacitance, capacitance_driver_off };

struct Session {
    std::size_t cell = 0;
    SessionKind kind = SessionKind::delay;
};

std::vector<const CellDescription*> selected_cells(const CellSet& set, const std::vector<std::string>& names)
{
    std::vector<const CellDescription*> cells;
    if (names.empty()) {
        for (const CellDescription& cell : set.cells)
            cells.push_back(&cell);
        return cells;
    }

    for (const std::string& name : names)
        cells.push_back(&described_cell(set, name));
    return cells;
}

// The Liberty's header names this, so it holds no absolute path
std::string command_line(const CharacteriseOptions& options)
{
    std::string command = "acbench characterise --corner " + options.corner;
    if (!options.cells.empty()) {
        command += " --cells ";
        for (std::size_t i = 0; i < options.cells.size(); ++i)
            command += (i ? "," : "") + options.cells[i];
    }
    if (options.netlists != CharacteriseOptions().netlists) {
        fs::path netlists(options.netlists);
        if (netlists.is_absolute())
            netlists = netlists.lexically_relative(fs::current_path());
        command += " --netlists " + netlists.string();
    }
    return command;
}

std::string seconds(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.1f", value);
    return buffer;
}

std::string report_text(const std::string& command, const std::vector<const CellDescription*>& cells,
                        const std::vector<Session>& sessions, const std::vector<RunResult>& results,
                        const SearchRun& constraint_run, double wall, int jobs,
                        const std::map<std::string, std::string>& left_out)
{
    std::string text = command + "\n\n";
    text += session_lines(results);
    text += "constraint searches: " + std::to_string(constraint_run.searches.size()) + " in " +
            std::to_string(constraint_run.steps) + " steps, " + std::to_string(constraint_run.sessions) +
            " sessions (" + std::to_string(constraint_run.cached_sessions) + " of them from the cache), " +
            std::to_string(constraint_run.transients) + " transients, " + seconds(constraint_run.cpu_seconds) +
            " ngspice CPU seconds with each cached session at the cost of the run that made it\n";
    text += "wall seconds: " + seconds(wall) + " on " + std::to_string(jobs) + " workers, the searches included\n\n";

    char line[160];
    std::snprintf(line, sizeof line, "%-28s %8s %10s %12s\n", "cell", "sessions", "from cache", "CPU seconds");
    text += line;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        std::size_t count = 0;
        std::size_t cached = 0;
        double cpu = 0.0;
        for (std::size_t number = 0; number < sessions.size(); ++number) {
            if (sessions[number].cell != index)
                continue;
            ++count;
            cached += results[number].cached ? 1 : 0;
            cpu += results[number].cpu_seconds;
        }
        std::snprintf(line, sizeof line, "%-28s %8zu %10zu %12s\n", cells[index]->name.c_str(), count, cached,
                      seconds(cpu).c_str());
        text += line;
    }

    for (const auto& [cell, reason] : left_out)
        text += "\nleft out of the Liberty: " + cell + ": " + reason + "\n";
    return text;
}

}  // namespace

void characterise(const CharacteriseOptions& options, std::ostream& progress)
{
    auto start = std::chrono::steady_clock::now();
    fs::path decks_folder(options.decks);

    // inputs
    CellSet set = read_cells((decks_folder / "cells.json").string());
    std::vector<const CellDescription*> cells = selected_cells(set, options.cells);

    std::vector<PendingRow> pending = read_pending(options.pending);

    Kit kit = kit_for_corner((decks_folder / "kit.json").string(), options.corner);
    liberty::Library header = liberty::read_liberty(kit.liberty);
    std::map<std::string, double> areas = read_lef_areas(kit.lef);
    std::string delay_template = read_file_text((decks_folder / "delay_arc.spice").string());
    std::string capacitance_template = read_file_text((decks_folder / "pin_capacitance.spice").string());
    std::string sequence_template = read_file_text((decks_folder / "arc_sequence.spice").string());
    std::string constraint_template = read_file_text((decks_folder / "constraint_search.spice").string());

    Conditions conditions;
    conditions.vdd = header.nominal_voltage;
    conditions.temperature = header.nominal_temperature;
    conditions.thresholds = header.thresholds;
    if (!(conditions.vdd > 0.0))
        throw Error(kit.liberty + ": nom_voltage is not positive");

    // the delay sessions of each cell, and one for the pin capacitances
    std::vector<Deck> decks;
    std::vector<Session> sessions;
    std::vector<std::vector<DelaySession>> delay_decks(cells.size());
    std::vector<std::size_t> delay_first(cells.size(), 0);
    std::vector<const CellDescription*> sequential;
    std::vector<DeckSetup> sequential_setups;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const CellDescription& cell = *cells[index];
        fs::path netlist = fs::path(options.netlists) / (cell.name + ".spice");
        if (!fs::exists(netlist))
            throw Error("no netlist " + netlist.string() + " for cell " + cell.name);

        DeckSetup setup;
        setup.models = kit.models;
        setup.models_section = kit.models_section;
        setup.netlist = fs::absolute(netlist).lexically_normal().string();
        setup.conditions = conditions;

        delay_first[index] = decks.size();
        delay_decks[index] = delay_sessions(cell, setup, delay_template, sequence_template);
        for (const DelaySession& session : delay_decks[index]) {
            decks.push_back(session.deck);
            sessions.push_back({index, SessionKind::delay});
        }
        if (cell.sequential()) {
            sequential.push_back(&cell);
            sequential_setups.push_back(setup);
        }
        decks.push_back(capacitance_deck(capacitance_template, cell, set.pin_capacitance, setup));
        sessions.push_back({index, SessionKind::capacitance});
        if (cell.three_state()) {
            decks.push_back(capacitance_deck(capacitance_template, cell, set.pin_capacitance, setup, true));
            sessions.push_back({index, SessionKind::capacitance_driver_off});
        }
    }

    // The delay sessions run beside the constraint searches on at most
    // three workers, and the searches' steps on the rest until they end:
    // on a shared queue the searches' short steps waited behind the long
    // delay sessions
    Cache cache(options.cache);
    Slots slots(options.jobs);
    int delay_workers = sequential.empty() ? options.jobs : std::max(1, std::min(3, options.jobs / 2));
    slots.reserve(delay_workers);
    std::future<std::vector<RunResult>> delay_run = std::async(std::launch::async, [&] {
        try {
            std::vector<RunResult> done = run_pool(decks, cache, delay_workers,
                                                   (fs::path(options.runs) / "delays").string(), progress, &slots);
            slots.reserve(0);
            return done;
        } catch (...) {
            slots.reserve(0);
            throw;
        }
    });
    SearchRun constraint_run;
    std::string search_failure;
    if (!sequential.empty()) {
        try {
            constraint_run = run_searches(sequential, set.constraints, sequential_setups, constraint_template, cache,
                                          options.jobs, (fs::path(options.runs) / "constraints").string(), progress,
                                          &slots);
        } catch (const std::exception& error) {
            search_failure = error.what();
        }
    }
    std::vector<RunResult> results = delay_run.get();
    if (!search_failure.empty())
        throw Error(search_failure);

    // tables, the slowest side state of each arc
    std::vector<CellResult> characterised(cells.size());
    for (std::size_t index = 0; index < cells.size(); ++index) {
        auto area = areas.find(cells[index]->name);
        if (area == areas.end())
            throw Error(kit.lef + ": no macro " + cells[index]->name);
        characterised[index].cell = cells[index];
        characterised[index].area = area->second;

        std::vector<const Results*> values;
        for (std::size_t k = 0; k < delay_decks[index].size(); ++k)
            values.push_back(&results.at(delay_first[index] + k).values);
        characterised[index].arcs = cell_tables(delay_decks[index], values, *cells[index], conditions);
    }

    for (std::size_t number = 0; number < sessions.size(); ++number) {
        const Session& session = sessions[number];
        if (session.kind == SessionKind::delay)
            continue;
        for (const auto& [pin, value] :
             pin_capacitances(decks[number], *cells[session.cell], conditions, results[number].values,
                              session.kind == SessionKind::capacitance_driver_off))
            characterised[session.cell].capacitance[pin] = value;
    }

    // constraints of the flip-flops
    std::vector<std::vector<ConstraintTable>> constraints;
    if (!sequential.empty())
        constraints = constraint_tables(sequential, constraint_run.searches);
    for (std::size_t number = 0; number < sequential.size(); ++number) {
        for (CellResult& result : characterised) {
            if (result.cell == sequential[number])
                result.constraints = constraints.at(number);
        }
    }

    // Liberty and report
    LibraryHeader library;
    library.operating_conditions = short_name(header.name);
    library.name = "arrivalcalc_" + library.operating_conditions;
    library.command = command_line(options);
    library.kit = &header;

    std::map<std::string, std::string> listed = cells_left_out(pending, options.corner);
    std::map<std::string, std::string> left_out;
    std::vector<CellResult> written;
    for (const CellResult& result : characterised) {
        auto row = listed.find(result.cell->name);
        if (row == listed.end())
            written.push_back(result);
        else
            left_out[row->first] = row->second;
    }

    fs::path folder = fs::path(options.output) / options.corner;
    fs::create_directories(folder);
    fs::path liberty_path = folder / ("arrivalcalc_" + options.corner + ".lib");
    write_file(liberty_path.string(), liberty_text(library, written));

    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    fs::path report_path = folder / "characterise.txt";
    write_file(report_path.string(), report_text(library.command, cells, sessions, results, constraint_run, wall, options.jobs,
                                                           left_out));
    progress << "acbench: wrote " << liberty_path.string() << " and " << report_path.string() << std::endl;
}

}  // namespace arrivalcalc::bench
