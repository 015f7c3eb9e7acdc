#pragma once

#include "cells.h"
#include "deck.h"
#include "liberty/liberty.h"

#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace arrivalcalc::bench {

// The written value at the pair, bilinear between the table's points. The
// table must be indexed by related_pin_transition and constrained_pin_transition
// (either order) and hold the pair inside its grid.
double written_constraint(const liberty::Table& table, const SlewPair& slews, const std::string& where);

// |written - simulated| over the larger of 5% of |simulated| and 2 ps
double check_ratio(double written, double simulated);

// The value of largest magnitude, sign kept; the first of equals
double worst_signed(const std::vector<double>& values);

// Six trials a step take a 3.7 ns bracket to 0.5 ps in five steps
struct SweepSettings {
    int count = 6;                               // trials per step
    int step_limit = 8;
    double resolution = 0.5e-12;                 // seconds
};

// Sweep and refine over one offset. The first step spreads count trials
// evenly from low to high, both ends included; the first pass after a fail
// then bounds the answer, and every later step spreads count trials inside
// that interval. The search ends when the interval is under the resolution,
// with its passing end as the value, and fails when a step shows no fail
// followed by a pass or when step_limit steps have not narrowed it enough.
class SweepSearch {
public:
    SweepSearch(double low, double high, const SweepSettings& settings);

    bool open() const { return !value_ && failure_.empty(); }
    std::vector<double> offsets() const;         // the next step's trials, ascending
    void record(const std::vector<bool>& passed);

    const std::optional<double>& value() const { return value_; }
    const std::string& failure() const { return failure_; }
    int steps() const { return steps_; }
    int trials() const { return trials_; }
    double low() const { return low_; }
    double high() const { return high_; }

private:
    SweepSettings settings_;
    double low_ = 0.0;
    double high_ = 0.0;
    bool bounded_ = false;                       // low fails and high passes
    int steps_ = 0;
    int trials_ = 0;
    std::optional<double> value_;
    std::string failure_;
};

// What a deck prints for one trial: Q at the start of the clock edge under
// test, at the end of the trial and at its highest from the trial's first
// edge on, and Q's last crossing of its output threshold after the clock's
// input threshold, when there is one
struct TrialOutcome {
    double start = 0.0;                          // volts
    double end = 0.0;                            // volts
    double peak = 0.0;                           // volts
    bool crossed = false;
    double delay = 0.0;                          // seconds
};

std::string trial_name(const std::string& quantity, std::size_t trial);

// A missing or non-finite value, or a crossed flag other than 0 or 1, throws
TrialOutcome read_trial(const std::map<std::string, double>& values, std::size_t trial, const std::string& deck);

// Q must start within 10% of the supply of the rail it leaves, else the
// trial's known state was not reached and this throws
void check_start(const TrialOutcome& outcome, bool rising_output, double vdd, const std::string& where);

// Q crossed, at most (1 + degrade) times the reference after the clock, and
// ends within 10% of the supply of its new rail
bool trial_passes(const TrialOutcome& outcome, bool rising_output, double reference, double degrade, double vdd);

// Removal: Q never leaves 10% of the supply of ground
bool trial_ignored(const TrialOutcome& outcome, double vdd);

enum class CheckKind { setup, hold, recovery, removal, reference };

// setup, hold, recovery, removal or reference
std::string kind_name(CheckKind kind);

// One transient. offset is the constraint being tried, between the input
// thresholds: setup = t(CLK) - t(D), hold = t(D) - t(CLK), recovery = t(CLK)
// - t(RESET_B), removal = t(RESET_B) - t(CLK). data_rising is D's edge under
// test; recovery and removal raise RESET_B with D high from time 0 and no
// clock edge before the trial's own. A reference captures data_rising's new
// level with D settled long before and after.
struct Trial {
    CheckKind kind = CheckKind::setup;
    bool data_rising = true;
    std::size_t pair = 0;
    double offset = 0.0;
    double low = 0.0;                            // the search's first bracket, which sets the timeline
    double high = 0.0;

    // Q's new level: D's new level for setup, its old one for hold, 1 for
    // recovery; removal passes when Q stays at 0
    bool rising_output() const
    {
        if (kind == CheckKind::hold)
            return !data_rising;
        if (kind == CheckKind::recovery || kind == CheckKind::removal)
            return true;
        return data_rising;
    }
};

// The trial's sources and judging times, seconds from 0; clear is empty for
// a cell without one
struct TrialWaves {
    std::vector<std::pair<double, double>> clock;
    std::vector<std::pair<double, double>> data;
    std::vector<std::pair<double, double>> clear;
    double watch = 0.0;                          // the trial's first edge starts
    double edge_start = 0.0;                     // the clock edge under test starts
    double clock_middle = 0.0;                   // and crosses its input threshold
    double end = 0.0;
    double step = 0.0;
};

// What every trial of one cell shares
struct CheckSetup {
    const CellDescription* cell = nullptr;
    std::string clock_pin;
    std::string data_pin;
    std::string clear_pin;                       // active low, or empty
    std::string output_pin;
    std::vector<SlewPair> slews;
    double vdd = 0.0;
    liberty::Thresholds thresholds;
    double load = 0.0;                           // farads
    double settle = 0.0;                         // seconds after each edge
    std::string header;                          // model and condition lines
    std::vector<std::string> netlists;           // absolute paths
};

// A search's first bracket: half the clock and constrained pin's ramps, and
// 0.5 ns below and 1 ns above that
std::pair<double, double> first_bracket(const SlewPair& slews, const liberty::Thresholds& thresholds);

TrialWaves trial_waves(const Trial& trial, const CheckSetup& setup);

// One session: every trial in order, each printing q_start_K, q_end_K,
// q_peak_K, crossed_K and delay_K
Deck check_deck(const std::string& template_text, const CheckSetup& setup, const std::vector<Trial>& trials,
                int step);

struct ConstraintOptions {
    std::string corner = "tt";
    std::string cell;                            // full or short name
    std::string header;                          // SPICE header with models and conditions
    std::vector<std::string> netlists;           // files defining the cell; else netlist_folder
    std::string netlist_folder = "build/extract";
    std::string liberty;                         // default build/lib/CORNER/arrivalcalc_CORNER.lib
    std::string decks = "decks";
    std::string cache = "build/cache";
    std::string runs = "build/runs/constraints";
    std::string output;                          // default build/constraints/CORNER/CELL.txt
    int jobs = 2;
};

// One searched value beside the written one
struct CheckRow {
    std::string group;                           // setup, hold, recovery or removal
    std::string edge;                            // rise or fall, of the constrained pin
    SlewPair slews;
    double written = 0.0;                        // seconds
    double simulated = 0.0;
};

// "name = number" lines: the worst signed error of each group and edge in %
// and ps, setup_hold_ratio over the setup and hold rows and, with a clear,
// recovery_removal_ratio over the recovery and removal rows. A group and edge
// without rows throws.
std::string check_figures(const std::vector<CheckRow>& rows, bool clear);

// Searches the cell's setup_rising and hold_rising values of D against the
// clock, both D edges, and recovery_rising and removal_rising of the clear
// pin, at the cell's check points, writes the report and prints the figures
// on out. A missing group, failed search or failed run throws.
void check_constraints(const ConstraintOptions& options, std::ostream& out, std::ostream& progress);

}  // namespace arrivalcalc::bench
