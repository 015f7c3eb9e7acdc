#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

struct CharacteriseOptions {
    std::string corner = "tt";
    std::vector<std::string> cells;              // full or short names; empty for every cell
    std::string netlists = "build/extract";
    int jobs = 2;
    std::string decks = "decks";
    std::string cache = "build/cache";
    std::string runs = "build/runs";
    std::string output = "build/lib";
    std::string pending = "signoff/pending";
};

// Writes OUTPUT/CORNER/arrivalcalc_CORNER.lib and characterise.txt beside it.
// Every cell is simulated; a cell listed as arrivalcalc:liberty:CELL/CORNER/present
// on the pending list is left out of the Liberty.
void characterise(const CharacteriseOptions& options, std::ostream& progress);

}  // namespace arrivalcalc::bench
