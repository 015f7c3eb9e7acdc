#include "characterise.h"

#include <CLI/CLI.hpp>

#include <exception>
#include <iostream>

using namespace arrivalcalc::bench;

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
    characterise_command->add_option("--jobs", options.jobs, "ngspice workers")
        ->capture_default_str()
        ->check(CLI::PositiveNumber);

    CLI11_PARSE(app, argc, argv);

    try {
        if (characterise_command->parsed())
            characterise(options, std::cerr);
    } catch (const std::exception& error) {
        std::cerr << "acbench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
