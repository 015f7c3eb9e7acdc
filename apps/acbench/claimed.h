#pragma once

#include "pending.h"

#include <string>
#include <vector>

namespace arrivalcalc::bench {

// One driver arc and output edge at one corner that the bench gates
struct ArcEdge {
    std::string corner;
    std::string driver;                          // short name, as inv_6
    std::string related_pin;
    std::string timing_sense;
    std::string edge;                            // rise or fall, at the driver output
    int line = 0;

    // The same arc edge on the pending list: bench:arc:CORNER/DRIVER/PIN/SENSE/EDGE
    std::string pending_key() const;
    std::string label() const;
};

bool same_arc_edge(const ArcEdge& first, const ArcEdge& second);

// "corner driver related_pin timing_sense edge" per line, # starts a comment
std::vector<ArcEdge> read_claimed(const std::string& path);
std::vector<ArcEdge> parse_claimed(const std::string& text, const std::string& label);

// Every arc edge must be claimed or pending, never both, and every claimed
// arc edge must be one of them; each fault is an Error naming the list
void check_claims(const std::vector<ArcEdge>& every, const std::vector<ArcEdge>& claimed,
                  const std::vector<PendingRow>& pending, const std::string& corner, const std::string& label);

}  // namespace arrivalcalc::bench
