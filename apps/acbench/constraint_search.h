#pragma once

#include "cache.h"
#include "pool.h"
#include "cells.h"
#include "deck.h"
#include "tables.h"

#include <optional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace arrivalcalc::bench {

// One Liberty constraint group of one cell
struct ConstraintTable {
    std::string pin;                             // constrained pin: D, RESET_B, or CLK / RESET_B for pulse widths
    std::string related_pin;                     // CLK, or the pin itself for min_pulse_width
    std::string timing_type;                     // setup_rising, hold_rising, recovery_rising, removal_rising,
                                                 // or min_pulse_width
    std::string related_output_pin;              // Q for min_pulse_width, else empty

    // seconds; [related slew][constrained slew] over cell.constraint_slew_index, or for
    // min_pulse_width one row over the related pin's slew. Absent when Liberty has no such table
    // (recovery/removal: rise_constraint only; RESET_B pulse: fall_constraint only).
    std::optional<Table> rise_constraint;        // constrained pin rising (pulse width: high pulse)
    std::optional<Table> fall_constraint;        // constrained pin falling (pulse width: low pulse)
};

// Bracket of one search on its offset. Step one judges both ends, every later
// step the midpoint; the search ends when the bracket is no wider than the
// resolution, and its value is the pass end.
//
// A bracket around a prediction (around()) starts half_width either side of
// it, inside the outer bracket. When both ends pass, the passing low end
// becomes the pass end and a fail end is sought below it, and when both
// fail above it, each try twice the last width away and never past the outer
// end; an outer end that gives the wrong verdict fails the search, as it
// would in an outer bracket.
class Bisection {
public:
    Bisection(double fail_end, double pass_end, double resolution, int count_limit);
    static Bisection around(double predicted, double half_width, double outer_fail, double outer_pass,
                            double resolution, int count_limit);

    // offsets to simulate in the next step, none once done
    std::vector<double> offsets() const;

    // Verdicts on offsets(), in order. Throws when the ends do not differ or
    // when the count limit is reached with the bracket still open.
    void record(const std::vector<bool>& passed);

    bool done() const;
    double value() const;                        // the pass end, once done
    int steps() const { return steps_; }
    double fail_end() const { return fail_end_; }
    double pass_end() const { return pass_end_; }

private:
    double fail_end_;
    double pass_end_;
    double resolution_;
    int count_limit_;
    int steps_ = 0;

    // moving bracket: the outer ends, the next end to try and the last width
    bool moving_ = false;
    double outer_fail_ = 0.0;
    double outer_pass_ = 0.0;
    std::optional<double> probe_;
    double width_ = 0.0;
};

// How a trial is judged
enum class TrialCheck {
    captured,                                    // Q goes to value in time and stays there
    ignored,                                     // Q stays low throughout (removal)
    cleared,                                     // Q ends low (clear pulse)
};

// One transient: piecewise linear sources by pin and where to look at Q
struct SearchTrial {
    std::string name;                            // prefix of its result names, as t12
    std::string title;
    std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>> sources;  // pin, (time, volts)
    double window = 0.0;                         // start of the trial's own edges
    double edge = 0.0;                           // 50% point of the judged edge
    double stop = 0.0;
    double step = 0.0;
    TrialCheck check = TrialCheck::captured;
    int value = 0;                               // Q's final level
};

std::vector<std::string> result_names(const SearchTrial& trial);

// Transient, measures and prints of one trial inside the .control block
std::string trial_text(const SearchTrial& trial, const std::string& output_pin, double vdd);

struct TrialVerdict {
    bool passed = false;
    std::string detail;                          // what Q did, for messages
};

// Pass or fail of one trial from its deck's results, against the reference
// clock-to-output delay of the same Q edge and clock slew. Missing or
// non-finite results, or a Q that was not in its known state at the judged
// edge, are an Error.
TrialVerdict judge_trial(const SearchTrial& trial, const Results& results, double reference, double vdd,
                         double degrade);

// The reference delay from a reference trial; an Error when Q did not switch
double reference_delay(const SearchTrial& trial, const Results& results, double vdd);

enum class SearchKind { setup, hold, recovery, removal, clock_high, clock_low, clear_low };

// One table point of one constraint group
struct PointSearch {
    std::size_t cell = 0;                        // position in the cells given
    std::size_t group = 0;                       // position in the cell's groups
    bool rise = true;                            // rise_constraint, else fall_constraint
    std::size_t row = 0;                         // related slew, 0 for pulse widths
    std::size_t column = 0;                      // constrained slew, or the pulse's own slew
    SearchKind kind = SearchKind::setup;
    int value = 0;                               // Q's level after the judged edge
    double related_slew = 0.0;
    double constrained_slew = 0.0;
    std::string label;                           // cell, group, edge and slews
    Bisection bisection{0.0, 1.0, 1.0, 1};
    std::string failure;                         // set once the search has failed

    // searched in the first pass, with the outer bracket; else around the
    // value predicted from the first pass
    bool first = true;
    double outer_fail = 0.0;
    double outer_pass = 0.0;
};

// Timing every trial of one cell shares
struct SearchTiming {
    liberty::Thresholds thresholds;
    double vdd = 0.0;
    double fast_ramp_up = 0.0;                   // the state-setting edges
    double fast_ramp_down = 0.0;
    double settle = 0.0;                         // after an edge that moves Q
    double step = 0.0;
};

SearchTiming search_timing(const CellDescription& cell, const ConstraintSetup& setup, const Conditions& conditions);

// The cell's groups with empty tables of the right shape, and one search per
// table point (two for each clock pulse width point, one per Q level). A
// point whose slews all lie in the cell's first index is searched first.
std::vector<ConstraintTable> constraint_groups(const CellDescription& cell);
std::vector<PointSearch> plan_searches(const CellDescription& cell, std::size_t cell_number,
                                       const ConstraintSetup& setup, const SearchTiming& timing);

// A later search's value, bilinear (linear for a pulse width) in the slews
// between the finished first searches of its cell, group, edge and Q level
// around it. Throws when one of them has not finished.
double predicted_value(const PointSearch& search, const std::vector<PointSearch>& searches,
                       const std::vector<double>& slews);

SearchTrial plan_trial(const CellDescription& cell, const PointSearch& search, double offset,
                       const SearchTiming& timing);

// Q rising (value 1) or falling after a clock edge of the given slew, with D
// settled long before and after
SearchTrial reference_trial(const CellDescription& cell, double clock_slew, int value, const SearchTiming& timing);

// The trials of one step: every open search's offsets, in search order
std::vector<SearchTrial> step_trials(const CellDescription& cell, const std::vector<PointSearch>& searches,
                                     const SearchTiming& timing);

Deck constraint_deck(const std::string& template_text, const CellDescription& cell,
                     const std::vector<SearchTrial>& trials, const DeckSetup& setup, double load,
                     const std::string& name);

// Two widths for one pulse point, one per Q level: the greater holds for both
double wider(double first, double second);

// The searches, run to their ends or failures, with the cost of the run
struct SearchRun {
    std::vector<PointSearch> searches;
    std::vector<std::vector<double>> rise_references;  // [cell][clock slew], seconds
    std::vector<std::vector<double>> fall_references;
    int steps = 0;
    int sessions = 0;
    int cached_sessions = 0;
    double cpu_seconds = 0.0;                    // every session, cached ones at the cost of their run
    std::size_t transients = 0;
};

// Runs every search of every given sequential cell in lockstep: step k of
// every cell before step k+1 of any, the first searches before the others
SearchRun run_searches(const std::vector<const CellDescription*>& cells, const ConstraintSetup& setup,
                       const std::vector<DeckSetup>& deck_setups, const std::string& template_text, Cache& cache,
                       int jobs, const std::string& runs_folder, std::ostream& progress, Slots* slots = nullptr);

// Each cell's groups from finished searches; an Error listing every failed search
std::vector<std::vector<ConstraintTable>> constraint_tables(const std::vector<const CellDescription*>& cells,
                                                            const std::vector<PointSearch>& searches);

}  // namespace arrivalcalc::bench
