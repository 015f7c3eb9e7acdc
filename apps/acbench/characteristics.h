#pragma once

#include "dcalc/dmp.h"
#include "liberty/liberty.h"

#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// One output edge of one delay arc, as the calculator fits it
struct ArcCharacteristic {
    std::string cell;
    std::string arc;                             // "A -> Y negative_unate", with timing_type and when where set
    bool rising = true;
    dcalc::OutputCharacteristic characteristic;

    // "cell arc rise"
    std::string name() const;
};

struct LibraryCharacteristics {
    std::string file;
    int cells = 0;                               // cells with a delay arc
    int arcs = 0;
    std::vector<ArcCharacteristic> edges;

    int count(dcalc::CharacteristicKind kind) const;
    int fallbacks() const;
    int unsettled() const;                       // saturating, but not settled
    int shaped() const;                          // saturating, behind an internal node

    // percent of every arc edge
    double share(int count) const;
};

// Every output edge of every delay arc on the output pins, in file order.
// A library without one, or an arc whose tables or thresholds the
// calculator refuses, is an Error naming the file.
LibraryCharacteristics library_characteristics(const liberty::Library& library);

void write_characteristics(const LibraryCharacteristics& result, bool summary_only, std::ostream& out);

struct CharacteristicsOptions {
    std::vector<std::string> files;              // Liberty
    bool summary = false;
};

// Reads and reports each file in turn; the first that fails stops the run
void characteristics(const CharacteristicsOptions& options, std::ostream& out);

}  // namespace arrivalcalc::bench
