#include "bench_nets.h"
#include "characterise.h"
#include "characteristics.h"
#include "constraint_check.h"
#include "design_writer.h"
#include "table_check.h"
#include "write/ladder.h"

#include <CLI/CLI.hpp>

#include <exception>
#include <iostream>

using namespace arrivalcalc::bench;

namespace {

// Models, netlists and Liberty of a command that simulates cells
template <typename Options>
void add_cell_inputs(CLI::App* command, Options& options)
{
    command->add_option("--header", options.header, "SPICE header with the models and conditions");
    command->add_option("--netlist", options.netlists, "netlist file defining some of the cells");
    command->add_option("--netlists", options.netlist_folder, "folder of CELL.spice netlists for the others")
        ->capture_default_str();
    command->add_option("--liberty", options.liberty, "Liberty (default: build/lib/CORNER/arrivalcalc_CORNER.lib)");
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"acbench: characterises cells into Liberty from ngspice runs"};
    app.require_subcommand(1);

    CharacteriseOptions options;
    CLI::App* characterise_command =
        app.add_subcommand("characterise", "characterise the cells at one corner into build/lib/CORNER");
    characterise_command->add_option("--corner", options.corner, "corner in decks/kit.json")->required();
    characterise_command->add_option("--cells", options.cells, "cells, full or short names (default: every cell)")
        ->delimiter(',');
    characterise_command->add_option("--netlists", options.netlists, "folder of CELL.spice netlists")
        ->capture_default_str();
    characterise_command->add_option("--pending", options.pending, "list of open items")
        ->capture_default_str();
    characterise_command->add_option("--output", options.output, "folder of the CORNER/ Liberty folders")
        ->capture_default_str();
    characterise_command->add_option("--runs", options.runs, "folder of the workers' run folders")
        ->capture_default_str();
    characterise_command->add_option("--jobs", options.jobs, "ngspice workers")
        ->capture_default_str()
        ->check(CLI::PositiveNumber);

    arrivalcalc::write::Ladder ladder;
    std::vector<std::string> loads;
    std::string ladder_output;
    CLI::App* ladder_command = app.add_subcommand("ladder", "write a uniform RC ladder as SPEF in 1 NS, 1 PF, 1 KOHM");
    ladder_command->add_option("--design", ladder.design, "design name")->required();
    ladder_command->add_option("--net", ladder.net, "net name")->required();
    ladder_command->add_option("--driver", ladder.driver, "driver pin, inst:pin")->required();
    ladder_command->add_option("--load", loads, "load pin at the far end, inst:pin")->required();
    ladder_command->add_option("--resistance", ladder.resistance, "whole line, ohms")->required();
    ladder_command->add_option("--capacitance", ladder.capacitance, "whole line, farads")->required();
    ladder_command->add_option("--segments", ladder.segments, "segment count")->required();
    ladder_command->add_option("--output,-o", ladder_output, "SPEF file")->required();

    NetsOptions nets;
    CLI::App* nets_command =
        app.add_subcommand("nets", "time the bench nets with ngspice, the calculator and OpenSTA at one corner");
    nets_command->add_option("--corner", nets.corner, "corner in decks/kit.json")->required();
    nets_command->add_option("--sets", nets.sets, "sets of decks/bench.json (default: every set)")->delimiter(',');
    nets_command->add_option("--points", nets.points, "file of 'length_um fanout layer [slew_ns] [layout]' lines, run as a score");
    nets_command->add_option("--drivers", nets.drivers, "driver cells (default: those of decks/bench.json)")
        ->delimiter(',');
    add_cell_inputs(nets_command, nets);
    nets_command->add_option("--claimed", nets.claimed, "claimed arcs")->capture_default_str();
    nets_command->add_option("--pending", nets.pending, "list of open items")->capture_default_str();
    nets_command->add_option("--output", nets.output, "folder of the CORNER/ result folders")->capture_default_str();
    nets_command->add_option("--runs", nets.runs, "folder of the workers' run folders")->capture_default_str();
    nets_command->add_option("--jobs", nets.jobs, "ngspice workers")->capture_default_str()->check(CLI::PositiveNumber);

    CharacteristicsOptions characteristics_options;
    CLI::App* characteristics_command = app.add_subcommand(
        "characteristics", "list the driver output characteristic of every delay arc and edge, and the fall-backs");
    characteristics_command->add_option("liberty", characteristics_options.files, "Liberty files")->required();
    characteristics_command->add_flag("--summary", characteristics_options.summary, "print only the summary per file");

    DesignOptions design;
    CLI::App* design_command =
        app.add_subcommand("design", "write design.v, design.spef and design.sdc of random bench nets");
    design_command->add_option("--nets", design.nets, "driver nets")->capture_default_str()->check(CLI::PositiveNumber);
    design_command->add_option("--seed", design.seed, "seed of the draws")->capture_default_str();
    design_command->add_option("--output", design.output, "folder of the design files")->required();

    ConstraintOptions constraints;
    CLI::App* constraints_command = app.add_subcommand(
        "constraints", "search the constraints of one flip-flop in ngspice off the grid and compare the Liberty's");
    constraints_command->add_option("--corner", constraints.corner, "corner in decks/kit.json")->required();
    constraints_command->add_option("--cell", constraints.cell, "cell, full or short name")->required();
    constraints_command->add_option("--header", constraints.header, "SPICE header with the models and conditions");
    constraints_command->add_option("--netlist", constraints.netlists, "netlist file defining the cell");
    constraints_command->add_option("--liberty", constraints.liberty,
                                    "Liberty (default: build/lib/CORNER/arrivalcalc_CORNER.lib)");
    constraints_command->add_option("--runs", constraints.runs, "folder of the workers' run folders")
        ->capture_default_str();
    constraints_command->add_option("--cache", constraints.cache, "folder of cached results")->capture_default_str();
    constraints_command->add_option("--output", constraints.output, "report (default: build/constraints/CORNER/CELL.txt)");
    constraints_command->add_option("--jobs", constraints.jobs, "ngspice workers")
        ->capture_default_str()
        ->check(CLI::PositiveNumber);

    TableCheckOptions tables;
    CLI::App* tables_command = app.add_subcommand(
        "tables", "simulate every delay and slew table between grid points in ngspice and compare the Liberty's");
    tables_command->add_option("--corner", tables.corner, "corner in decks/kit.json")->required();
    tables_command->add_option("--cells", tables.cells, "cells, full or short names (default: every cell)")
        ->delimiter(',');
    add_cell_inputs(tables_command, tables);
    tables_command->add_option("--slews", tables.slews, "input slews, ns, with --loads in place of the check points: a score")
        ->delimiter(',');
    tables_command->add_option("--loads", tables.loads, "loads, pF, with --slews")->delimiter(',');
    tables_command->add_option("--runs", tables.runs, "folder of the workers' run folders")->capture_default_str();
    tables_command->add_option("--cache", tables.cache, "folder of cached results")->capture_default_str();
    tables_command->add_option("--output", tables.output, "report (default: build/tables/CORNER/tables.txt)");
    tables_command->add_option("--jobs", tables.jobs, "ngspice workers")->capture_default_str()->check(CLI::PositiveNumber);

    CLI11_PARSE(app, argc, argv);

    try {
        if (characterise_command->parsed())
            characterise(options, std::cerr);

        if (nets_command->parsed())
            bench_nets(nets, std::cout, std::cerr);

        if (characteristics_command->parsed())
            characteristics(characteristics_options, std::cout);

        if (design_command->parsed())
            write_design(design, std::cout);

        if (constraints_command->parsed())
            check_constraints(constraints, std::cout, std::cerr);

        if (tables_command->parsed())
            check_tables(tables, std::cout, std::cerr);

        if (ladder_command->parsed()) {
            for (const std::string& load : loads)
                ladder.loads.push_back({load, 0});
            arrivalcalc::write::write_ladder(ladder, ladder_output);
        }
    } catch (const std::exception& error) {
        std::cerr << "acbench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
