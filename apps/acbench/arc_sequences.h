#pragma once

#include "cells.h"
#include "deck.h"
#include "tables.h"

#include <string>
#include <vector>

namespace arrivalcalc::bench {

// A piecewise-linear source: a level held until each ramp's start
class Waveform {
public:
    explicit Waveform(double level);

    void ramp(double start, double duration, double level);
    double end() const { return points_.back().first; }
    std::string pwl() const;                     // [ t v t v ... ] for alter @v[pwl]

private:
    std::vector<std::pair<double, double>> points_;
};

// Flip-flop delay arcs, one deck per cell. Every point starts with the clear
// pin low (where there is one), releases it a nanosecond before the first
// clock edge, clocks a 0 in, then clocks a 1 (Q rises) and a 0 (Q falls) with
// the point's clock slew; with a clear pin it clocks a 1 again and lowers the
// clear pin with the point's slew (Q falls).
Deck register_deck(const std::string& template_text, const CellDescription& cell, const DeckSetup& setup);

// Tables of the cell's arcs in the order of cell.arcs: the rising_edge arc's
// four, the clear arc's cell_fall and fall_transition (its rise tables stay
// empty). Q not at its rail before or after a measured edge is an Error.
std::vector<ArcTables> register_tables(const Deck& deck, const CellDescription& cell, const Conditions& conditions,
                                       const Results& results);

// A three-state output's enable arc. Every point holds the data input at the
// opposite of the value to come with the driver on, turns the driver off,
// changes the data input, and turns the driver on with the point's slew, so
// the output leaves the other rail, where a switch holds it until the enable
// input crosses its threshold; first towards 1, then towards 0.
Deck enable_deck(const std::string& template_text, const CellDescription& cell, const Arc& arc,
                 const DeckSetup& setup);

// The enable arc's four tables. An output more than 10% of the supply from
// the other rail when the enable input crosses its threshold, or not settled
// at its new rail, is an Error.
ArcTables enable_tables(const Deck& deck, const CellDescription& cell, const Conditions& conditions,
                        const Results& results);

// The delay sessions of one cell: one per combinational arc and side
// state, one per enable arc, and one for a flip-flop's arcs
enum class DelayKind { combinational, enable, registered };

struct DelaySession {
    DelayKind kind = DelayKind::combinational;
    std::size_t arc = 0;                         // in cell.arcs; 0 for registered
    Deck deck;
};

std::vector<DelaySession> delay_sessions(const CellDescription& cell, const DeckSetup& setup,
                                         const std::string& delay_template, const std::string& sequence_template);

// Each arc's tables in the order of cell.arcs, the slowest side state of a
// combinational arc; results in the order of the sessions
std::vector<ArcTables> cell_tables(const std::vector<DelaySession>& sessions, const std::vector<const Results*>& results,
                                   const CellDescription& cell, const Conditions& conditions);

}  // namespace arrivalcalc::bench
