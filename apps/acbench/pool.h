#pragma once

#include "cache.h"
#include "deck.h"

#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// Runs the decks on jobs workers, worker N in runs_folder/worker-N, with a
// progress line on progress after each session. Every deck is tried; any
// failures are then thrown together as one Error.
std::vector<RunResult> run_pool(const std::vector<Deck>& decks, Cache& cache, int jobs,
                                const std::string& runs_folder, std::ostream& progress);

}  // namespace arrivalcalc::bench
