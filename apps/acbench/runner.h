#pragma once

#include "cache.h"
#include "deck.h"

#include <map>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

void write_file(const std::string& path, const std::string& text);

// Every "name = value" line of ngspice's output, names in lower case. A line
// naming an error, or an expected name that is missing or not finite, is an
// Error naming the deck, because ngspice exits 0 after a failed .measure.
std::map<std::string, double> parse_results(const std::string& output, const Deck& deck);

// Runs ngspice -b on the deck in folder, with one thread, and parses its output
RunResult run_ngspice(const Deck& deck, const std::string& folder);

// From the cache, else run and store; a failed run throws and stores nothing
RunResult run_session(const Deck& deck, Cache& cache, const std::string& folder);

// The report lines of the sessions' count, cache hits and ngspice CPU
// seconds, this run's and with each cached session at its first cost
std::string session_lines(const std::vector<RunResult>& results);

}  // namespace arrivalcalc::bench
