#include "constraint_check.h"

#include "cache.h"
#include "liberty/nldm.h"
#include "pool.h"
#include "runner.h"
#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

namespace arrivalcalc::bench {

namespace fs = std::filesystem;

namespace {

// allowance of a written value
constexpr double allowance_share = 0.05;
constexpr double allowance_floor = 2e-12;

// Q counts as at a rail within this share of the supply
constexpr double rail_tolerance = 0.1;

// RESET_B is held low from 0 and released with a fast edge, and the first
// clock edge follows after a gap well past any recovery time
constexpr double reset_release = 0.2e-9;
constexpr double reset_ramp = 20e-12;
constexpr double recovery_gap = 1e-9;

// A removal trial is watched this long past its edges, as in the
// characterisation, because near the boundary the latch resolves late
constexpr double resolve_wait = 4e-9;

// about 25 steps over the faster input ramp, as in the characterisation's
// constraint search, because a trial is only judged
constexpr double steps_per_edge = 25.0;


std::string fixed(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}



bool is_slew_variable(const std::string& variable, bool related)
{
    return variable == (related ? "related_pin_transition" : "constrained_pin_transition");
}

// share of a straight ramp at which it crosses the input threshold
double crossing_share(const liberty::Thresholds& thresholds, bool rising)
{
    return rising ? thresholds.input_rise : 1.0 - thresholds.input_fall;
}

// The one group of pin against the clock with this timing_type
const liberty::TimingArc& constraint_group(const liberty::Cell& cell, const std::string& pin_name,
                                           const std::string& clock, const std::string& timing_type,
                                           bool with_fall, const std::string& file)
{
    const liberty::Pin* pin = cell.find_pin(pin_name);
    if (!pin)
        fail_at(file, cell.line, "cell " + cell.name + " has no pin " + pin_name);
    const liberty::TimingArc* found = nullptr;
    for (const liberty::TimingArc& arc : pin->timing) {
        if (arc.related_pin != clock || arc.timing_type != timing_type)
            continue;
        if (found)
            fail_at(file, arc.line, "cell " + cell.name + " has a second " + timing_type + " group of " +
                                        pin_name + " against " + clock);
        found = &arc;
    }
    if (!found)
        fail_at(file, pin->line, "cell " + cell.name + " has no " + timing_type + " group of " + pin_name +
                                     " against " + clock);
    for (const auto& [table, name] : {std::pair{&found->rise_constraint, "rise_constraint"},
                                      std::pair{&found->fall_constraint, "fall_constraint"}}) {
        if (!*table && (with_fall || table == &found->rise_constraint))
            fail_at(file, found->line, "the " + timing_type + " group of " + cell.name + "/" + pin_name +
                                           " has no " + name);
    }
    return *found;
}


std::string spiceinit_summary()
{
    std::string text = spiceinit_text();
    while (!text.empty() && text.back() == '\n')
        text.pop_back();
    for (std::size_t at = text.find('\n'); at != std::string::npos; at = text.find('\n', at))
        text.replace(at, 1, "; ");
    return text;
}

std::string slew_text(const SlewPair& slews)
{
    return "CLK " + fixed(slews.clock * 1e9, 2) + " ns, pin " + fixed(slews.constrained * 1e9, 2) + " ns";
}

}  // namespace

double written_constraint(const liberty::Table& table, const SlewPair& slews, const std::string& where)
{
    if (table.variables.size() != 2 || table.index_2.empty())
        throw Error(where + ": the table is not two-dimensional");

    bool related_first = is_slew_variable(table.variables[0], true) && is_slew_variable(table.variables[1], false);
    bool related_second = is_slew_variable(table.variables[1], true) && is_slew_variable(table.variables[0], false);
    if (!related_first && !related_second)
        throw Error(where + ": the table is indexed by " + table.variables[0] + " and " + table.variables[1] +
                    ", not related_pin_transition and constrained_pin_transition");

    double first = related_first ? slews.clock : slews.constrained;
    double second = related_first ? slews.constrained : slews.clock;
    liberty::Lookup lookup = liberty::lookup(table, first, second);
    if (lookup.outside)
        throw Error(where + ": " + slew_text(slews) + " lies outside the table's grid");
    return lookup.value;
}

double check_ratio(double written, double simulated)
{
    return std::abs(written - simulated) / std::max(allowance_share * std::abs(simulated), allowance_floor);
}

double worst_signed(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("no values to take the worst of");
    double worst = values[0];
    for (double value : values) {
        if (std::abs(value) > std::abs(worst))
            worst = value;
    }
    return worst;
}

// Sweep search

SweepSearch::SweepSearch(double low, double high, const SweepSettings& settings)
    : settings_(settings), low_(low), high_(high)
{
    if (!(high > low))
        throw Error("a sweep needs its high end above its low end");
    if (settings.count < 2 || settings.step_limit < 1 || !(settings.resolution > 0.0))
        throw Error("a sweep needs at least 2 trials a step, 1 step and a positive resolution");
}

std::vector<double> SweepSearch::offsets() const
{
    std::vector<double> result;
    if (!open())
        return result;
    int count = settings_.count;
    for (int i = 0; i < count; ++i) {
        if (bounded_)
            result.push_back(low_ + (high_ - low_) * (i + 1) / (count + 1));
        else
            result.push_back(low_ + (high_ - low_) * i / (count - 1));
    }
    return result;
}

void SweepSearch::record(const std::vector<bool>& passed)
{
    std::vector<double> tried = offsets();
    if (tried.empty())
        throw Error("a closed sweep was given results");
    if (passed.size() != tried.size())
        throw Error("a sweep step of " + std::to_string(tried.size()) + " trials was given " +
                    std::to_string(passed.size()) + " results");
    ++steps_;
    trials_ += static_cast<int>(tried.size());

    // a refining step knows that its low end fails and its high end passes
    std::vector<double> points = tried;
    std::vector<bool> outcomes = passed;
    if (bounded_) {
        points.insert(points.begin(), low_);
        outcomes.insert(outcomes.begin(), false);
        points.push_back(high_);
        outcomes.push_back(true);
    }

    auto first_fail = std::find(outcomes.begin(), outcomes.end(), false);
    auto first_pass = first_fail == outcomes.end() ? outcomes.end() : std::find(first_fail, outcomes.end(), true);
    if (first_pass == outcomes.end()) {
        failure_ = "the sweep from " + fixed(points.front() * 1e12, 3) + " to " + fixed(points.back() * 1e12, 3) +
                   " ps shows no fail followed by a pass";
        return;
    }
    std::size_t index = first_pass - outcomes.begin();
    low_ = points[index - 1];
    high_ = points[index];
    bounded_ = true;

    if (high_ - low_ < settings_.resolution) {
        value_ = high_;
        return;
    }
    if (steps_ >= settings_.step_limit)
        failure_ = "the interval is still " + fixed((high_ - low_) * 1e12, 3) + " ps after " +
                   std::to_string(steps_) + " steps";
}

// Trials

std::string trial_name(const std::string& quantity, std::size_t trial)
{
    return quantity + "_" + std::to_string(trial);
}

TrialOutcome read_trial(const std::map<std::string, double>& values, std::size_t trial, const std::string& deck)
{
    auto value = [&](const std::string& quantity) {
        std::string name = trial_name(quantity, trial);
        auto found = values.find(name);
        if (found == values.end())
            throw Error("deck " + deck + ": no result " + name);
        if (!std::isfinite(found->second))
            throw Error("deck " + deck + ": " + name + " is not a finite number");
        return found->second;
    };

    TrialOutcome outcome;
    outcome.start = value("q_start");
    outcome.end = value("q_end");
    outcome.peak = value("q_peak");
    double crossed = value("crossed");
    if (crossed != 0.0 && crossed != 1.0)
        throw Error("deck " + deck + ": " + trial_name("crossed", trial) + " is " + spice_number(crossed) +
                    ", not 0 or 1");
    outcome.crossed = crossed == 1.0;
    outcome.delay = value("delay");
    return outcome;
}

void check_start(const TrialOutcome& outcome, bool rising_output, double vdd, const std::string& where)
{
    double rail = rising_output ? 0.0 : vdd;
    if (std::abs(outcome.start - rail) > rail_tolerance * vdd)
        throw Error(where + ": Q is at " + spice_number(outcome.start) + " V when the clock edge under test starts, not at " +
                    spice_number(rail) + " V, so the trial did not reach its known state");
}

bool trial_passes(const TrialOutcome& outcome, bool rising_output, double reference, double degrade, double vdd)
{
    double rail = rising_output ? vdd : 0.0;
    return outcome.crossed && outcome.delay <= (1.0 + degrade) * reference &&
           std::abs(outcome.end - rail) <= rail_tolerance * vdd;
}

bool trial_ignored(const TrialOutcome& outcome, double vdd)
{
    return outcome.peak <= rail_tolerance * vdd && outcome.end <= rail_tolerance * vdd;
}

std::string kind_name(CheckKind kind)
{
    switch (kind) {
    case CheckKind::setup:
        return "setup";
    case CheckKind::hold:
        return "hold";
    case CheckKind::recovery:
        return "recovery";
    case CheckKind::removal:
        return "removal";
    case CheckKind::reference:
        return "reference";
    }
    throw Error("unknown check kind");
}

std::pair<double, double> first_bracket(const SlewPair& slews, const liberty::Thresholds& thresholds)
{
    double clock = ramp_time(slews.clock, thresholds, true);
    double data = std::max(ramp_time(slews.constrained, thresholds, true),
                           ramp_time(slews.constrained, thresholds, false));
    double half = 0.5 * (clock + data);
    return {-half - 0.5e-9, half + 1e-9};
}

namespace {

// Recovery and removal: Q held at 0 by the clear from time 0 with D high,
// then the clock edge under test and the clear's release, placed so that the
// bracket's widest lead of the release fits after reset_release
TrialWaves clear_waves(const Trial& trial, const CheckSetup& setup)
{
    const liberty::Thresholds& thresholds = setup.thresholds;
    const SlewPair& slews = setup.slews.at(trial.pair);
    double vdd = setup.vdd;
    double clock_up = ramp_time(slews.clock, thresholds, true);
    double clear_up = ramp_time(slews.constrained, thresholds, true);
    double clock_before = clock_up * thresholds.input_rise;
    double clear_before = clear_up * thresholds.input_rise;

    bool recovery = trial.kind == CheckKind::recovery;
    double widest_lead = recovery ? trial.high : -trial.low;
    double middle = reset_release + std::max(clock_before, clear_before + widest_lead);
    double release = recovery ? middle - trial.offset : middle + trial.offset;
    double release_start = release - clear_before;
    if (release_start < reset_release * (1.0 - 1e-9))
        throw Error(kind_name(trial.kind) + " offset " + spice_number(trial.offset) + " s lies beyond its bracket");

    TrialWaves waves;
    waves.clock_middle = middle;
    waves.edge_start = middle - clock_before;
    waves.watch = std::min(waves.edge_start, release_start);
    waves.end = std::max(middle + clock_up - clock_before, release_start + clear_up) + setup.settle;
    if (!recovery)
        waves.end += resolve_wait;
    waves.step = (std::min(clock_up, clear_up) + edge_floor) / steps_per_edge;
    waves.clock = {{0.0, 0.0}, {waves.edge_start, 0.0}, {waves.edge_start + clock_up, vdd}};
    waves.data = {{0.0, vdd}, {waves.end, vdd}};
    waves.clear = {{0.0, 0.0}, {release_start, 0.0}, {release_start + clear_up, vdd}};
    return waves;
}

}  // namespace

// The first clock edge captures the opposite of the level under test, the
// clock falls and the edge under test comes once both D's changes and the
// bracket fit before it, each with the cell's settling time to spare
TrialWaves trial_waves(const Trial& trial, const CheckSetup& setup)
{
    if (trial.kind == CheckKind::recovery || trial.kind == CheckKind::removal) {
        if (setup.clear_pin.empty())
            throw Error(kind_name(trial.kind) + " trial of a cell without a clear pin");
        return clear_waves(trial, setup);
    }

    const liberty::Thresholds& thresholds = setup.thresholds;
    const SlewPair& slews = setup.slews.at(trial.pair);
    double vdd = setup.vdd;
    double settle = setup.settle;

    double clock_up = ramp_time(slews.clock, thresholds, true);
    double clock_down = ramp_time(slews.clock, thresholds, false);
    double data_up = ramp_time(slews.constrained, thresholds, true);
    double data_down = ramp_time(slews.constrained, thresholds, false);
    double data_longest = std::max(data_up, data_down);
    auto data_ramp = [&](bool rising) { return rising ? data_up : data_down; };

    // clock edges
    double first_edge = reset_release + reset_ramp + recovery_gap;
    double clock_fall = first_edge + clock_up + settle;
    double earliest = clock_fall;
    double middle = clock_fall + clock_down + settle + clock_up * thresholds.input_rise;
    if (trial.kind == CheckKind::setup)
        middle = std::max(middle, earliest + data_longest + trial.high);
    else if (trial.kind == CheckKind::hold)
        middle = std::max(middle, earliest + data_longest + settle + data_longest - trial.low);
    else
        middle = std::max(middle, earliest + data_longest + 2.0 * settle);

    TrialWaves waves;
    waves.clock_middle = middle;
    waves.edge_start = middle - clock_up * thresholds.input_rise;
    waves.end = middle + clock_up * (1.0 - thresholds.input_rise) + settle;
    waves.step = (std::min({clock_up, data_up, data_down}) + edge_floor) / steps_per_edge;
    waves.clock = {{0.0, 0.0},
                   {first_edge, 0.0},
                   {first_edge + clock_up, vdd},
                   {clock_fall, vdd},
                   {clock_fall + clock_down, 0.0},
                   {waves.edge_start, 0.0},
                   {waves.edge_start + clock_up, vdd}};
    if (!setup.clear_pin.empty())
        waves.clear = {{0.0, 0.0}, {reset_release, 0.0}, {reset_release + reset_ramp, vdd}};

    // data
    bool rising = trial.data_rising;
    double level = rising ? vdd : 0.0;
    double other = rising ? 0.0 : vdd;
    double under_test = data_ramp(rising);
    double share = crossing_share(thresholds, rising);
    if (trial.kind == CheckKind::setup) {
        double start = middle - trial.offset - under_test * share;
        if (start < earliest)
            throw Error("setup offset " + spice_number(trial.offset) + " s lies beyond its bracket");
        waves.data = {{0.0, other}, {start, other}, {start + under_test, level}};
        waves.watch = std::min(start, waves.edge_start);
    } else if (trial.kind == CheckKind::hold) {
        double captured_end = earliest + data_ramp(!rising);
        double start = middle + trial.offset - under_test * share;
        if (start < captured_end + settle)
            throw Error("hold offset " + spice_number(trial.offset) + " s lies beyond its bracket");
        waves.data = {{0.0, level}, {earliest, level}, {captured_end, other}, {start, other}, {start + under_test, level}};
        waves.watch = std::min(start, waves.edge_start);
    } else {
        waves.data = {{0.0, other}, {earliest, other}, {earliest + under_test, level}};
        waves.watch = waves.edge_start;
    }
    return waves;
}

Deck check_deck(const std::string& template_text, const CheckSetup& setup, const std::vector<Trial>& trials,
                int step)
{
    const CellDescription& cell = *setup.cell;
    const liberty::Thresholds& thresholds = setup.thresholds;
    double vdd = setup.vdd;
    std::string output = "v(" + setup.output_pin + ")";

    Deck deck;
    deck.name = "constraints." + short_name(cell.name) + ".step" + std::to_string(step);

    // supplies and inputs
    std::vector<std::string> sources = {source_name(setup.clock_pin) + " " + setup.clock_pin + " 0 pwl(0 0 1e-9 0)",
                                        source_name(setup.data_pin) + " " + setup.data_pin + " 0 pwl(0 0 1e-9 0)"};
    if (!setup.clear_pin.empty())
        sources.push_back(source_name(setup.clear_pin) + " " + setup.clear_pin + " 0 pwl(0 0 " +
                          spice_number(reset_release) + " 0 " + spice_number(reset_release + reset_ramp) + " " + spice_number(vdd) + ")");
    for (const CellPin& pin : cell.pins) {
        bool driven = pin.name == setup.clock_pin || pin.name == setup.data_pin || pin.name == setup.clear_pin;
        if (pin.direction == "input" && !driven)
            throw Error(cell.name + ": the constraint check gives input " + pin.name + " no level");
    }

    std::string blocks;
    for (std::size_t k = 0; k < trials.size(); ++k) {
        const Trial& trial = trials[k];
        TrialWaves waves = trial_waves(trial, setup);
        bool rising_output = trial.rising_output();
        double level = (rising_output ? thresholds.output_rise : thresholds.output_fall) * vdd;
        std::string middle = spice_number(waves.clock_middle);
        std::string end = spice_number(waves.end);
        auto name = [&](const std::string& quantity) { return trial_name(quantity, k); };

        bool clear_trial = trial.kind == CheckKind::recovery || trial.kind == CheckKind::removal;
        std::string title = kind_name(trial.kind);
        title += clear_trial ? ", " + setup.clear_pin + " rising"
                             : std::string(", D ") + (trial.data_rising ? "rising" : "falling");
        title += ", " + slew_text(setup.slews.at(trial.pair));
        if (trial.kind != CheckKind::reference)
            title += ", offset " + fixed(trial.offset * 1e12, 4) + " ps";

        blocks += "\n* trial " + std::to_string(k) + ": " + title + "\n";
        blocks += "alter @" + source_name(setup.clock_pin) + "[pwl] = " + pwl_values(waves.clock) + "\n";
        blocks += "alter @" + source_name(setup.data_pin) + "[pwl] = " + pwl_values(waves.data) + "\n";
        if (!waves.clear.empty())
            blocks += "alter @" + source_name(setup.clear_pin) + "[pwl] = " + pwl_values(waves.clear) + "\n";
        blocks += "tran " + spice_number(waves.step) + " " + spice_number(waves.end + waves.step) + " 0 " + spice_number(waves.step) + "\n";
        blocks += "meas tran " + name("q_start") + " find " + output + " at=" + spice_number(waves.edge_start) + "\n";
        blocks += "meas tran " + name("q_end") + " find " + output + " at=" + end + "\n";
        blocks += "meas tran " + name("q_peak") + " max " + output + " from=" + spice_number(waves.watch) + " to=" + end + "\n";
        blocks += "meas tran " + name("q_top") + " max " + output + " from=" + middle + " to=" + end + "\n";
        blocks += "meas tran " + name("q_bottom") + " min " + output + " from=" + middle + " to=" + end + "\n";
        blocks += "let " + name("crossed") + " = 0\n";
        blocks += "let " + name("delay") + " = 0\n";
        blocks += "if " + name("q_top") + " > " + spice_number(level) + "\n";
        blocks += "  if " + name("q_bottom") + " < " + spice_number(level) + "\n";
        blocks += "    meas tran " + name("q_cross") + " when " + output + "=" + spice_number(level) + " cross=last from=" +
                  middle + " to=" + end + "\n";
        blocks += "    let " + name("crossed") + " = 1\n";
        blocks += "    let " + name("delay") + " = " + name("q_cross") + " - " + middle + "\n";
        blocks += "  end\nend\n";
        for (const char* quantity : {"q_start", "q_end", "q_peak", "crossed", "delay"}) {
            blocks += "print " + name(quantity) + "\n";
            deck.expected.push_back(name(quantity));
        }
        blocks += "destroy all\n";
    }

    std::vector<std::string> netlist_lines;
    for (const std::string& netlist : setup.netlists)
        netlist_lines.push_back(".include \"" + netlist + "\"");

    std::map<std::string, std::string> values = {
        {"CELL", cell.name},
        {"STEP", std::to_string(step)},
        {"TRIAL_COUNT", std::to_string(trials.size())},
        {"SPICEINIT", "run with a .spiceinit of: " + spiceinit_summary()},
        {"HEADER", setup.header},
        {"NETLISTS", join_words(netlist_lines, "\n")},
        {"SUPPLIES", supply_sources(cell, vdd)},
        {"SOURCES", join_words(sources, "\n")},
        {"PORTS", join_words(cell.ports, " ")},
        {"OUTPUT_PIN", setup.output_pin},
        {"LOAD", spice_number(setup.load)},
        {"SAVED", "v(" + setup.clock_pin + ") v(" + setup.data_pin + ") " +
                      (setup.clear_pin.empty() ? "" : "v(" + setup.clear_pin + ") ") + output},
        {"TRIALS", blocks},
    };
    deck.text = fill_template(template_text, values, "decks/constraint_check.spice");
    return deck;
}

// Figures

std::string check_figures(const std::vector<CheckRow>& rows, bool clear)
{
    if (rows.empty())
        throw Error("no constraint rows to report");

    std::vector<std::pair<std::string, std::string>> parts = {
        {"setup", "rise"}, {"setup", "fall"}, {"hold", "rise"}, {"hold", "fall"}};
    if (clear) {
        parts.push_back({"recovery", "rise"});
        parts.push_back({"removal", "rise"});
    }
    std::string text;
    for (const auto& [group, edge] : parts) {
        std::vector<double> percents, picoseconds;
        for (const CheckRow& row : rows) {
            if (row.group != group || row.edge != edge)
                continue;
            double error = row.written - row.simulated;
            percents.push_back(100.0 * error / std::max(std::abs(row.simulated), 1e-15));
            picoseconds.push_back(error * 1e12);
        }
        if (percents.empty())
            throw Error("no " + group + " " + edge + " rows to report");
        std::string prefix = group + "_" + edge + "_error";
        text += prefix + "_pct = " + fixed(worst_signed(percents), 3) + "\n";
        text += prefix + "_ps = " + fixed(worst_signed(picoseconds), 3) + "\n";
    }
    double setup_hold = 0.0;
    double recovery_removal = 0.0;
    for (const CheckRow& row : rows) {
        bool pair_of_setup = row.group == "setup" || row.group == "hold";
        bool pair_of_clear = row.group == "recovery" || row.group == "removal";
        if (!pair_of_setup && !(clear && pair_of_clear))
            throw Error("a " + row.group + " row has no figure to go into");
        double& ratio = pair_of_setup ? setup_hold : recovery_removal;
        ratio = std::max(ratio, check_ratio(row.written, row.simulated));
    }
    text += "setup_hold_ratio = " + fixed(setup_hold, 4) + "\n";
    if (clear)
        text += "recovery_removal_ratio = " + fixed(recovery_removal, 4) + "\n";
    return text;
}

// The command

namespace {

struct Search {
    CheckKind kind = CheckKind::setup;
    bool data_rising = true;                     // of the constrained pin
    std::size_t pair = 0;
    double written = 0.0;
    double low = 0.0;
    double high = 0.0;
    SweepSearch sweep;
};

std::string report_text(const ConstraintOptions& options, const std::string& liberty_path, const CheckSetup& setup,
                        const std::vector<Search>& searches, const std::vector<RunResult>& sessions,
                        const std::vector<std::vector<double>>& references, const SweepSettings& settings)
{
    std::string text = "acbench constraints --corner " + options.corner + " --cell " + setup.cell->name + "\n\n";
    text += "Liberty: " + liberty_path + "\n";
    std::string models = setup.header;
    std::replace(models.begin(), models.end(), '\n', ' ');
    text += "models: " + models + "\n";
    for (const std::string& netlist : setup.netlists)
        text += "netlist: " + netlist + "\n";
    text += session_lines(sessions);
    text += "sweep: " + std::to_string(settings.count) + " trials a step, at most " +
            std::to_string(settings.step_limit) + " steps, done under " + fixed(settings.resolution * 1e12, 2) +
            " ps\n\n";

    char line[256];
    std::snprintf(line, sizeof line, "%-8s %-5s %7s %7s %11s %13s %10s %9s %7s %6s %7s\n", "group", "edge", "CLK_ns",
                  "pin_ns", "written_ps", "simulated_ps", "error_ps", "error_%", "ratio", "steps", "trials");
    text += line;
    std::string failures;
    for (const Search& search : searches) {
        const SlewPair& slews = setup.slews[search.pair];
        std::string group = kind_name(search.kind);
        std::string edge = search.data_rising ? "rise" : "fall";
        if (const std::optional<double>& value = search.sweep.value()) {
            double error = search.written - *value;
            std::snprintf(line, sizeof line, "%-8s %-5s %7.2f %7.2f %11.3f %13.3f %10.3f %9.3f %7.4f %6d %7d\n",
                          group.c_str(), edge.c_str(), slews.clock * 1e9, slews.constrained * 1e9,
                          search.written * 1e12, *value * 1e12, error * 1e12,
                          100.0 * error / std::max(std::abs(*value), 1e-15), check_ratio(search.written, *value),
                          search.sweep.steps(), search.sweep.trials());
        } else {
            std::snprintf(line, sizeof line, "%-8s %-5s %7.2f %7.2f %11.3f %13s %10s %9s %7s %6d %7d\n",
                          group.c_str(), edge.c_str(), slews.clock * 1e9, slews.constrained * 1e9,
                          search.written * 1e12, "failed", "-", "-", "-", search.sweep.steps(),
                          search.sweep.trials());
            failures += group + " " + edge + " at " + slew_text(slews) + ": " +
                        (search.sweep.failure().empty() ? "not finished" : search.sweep.failure()) + "\n";
        }
        text += line;
    }

    text += "\nreference CLK to Q delay of the first step (ps):\n";
    for (std::size_t pair = 0; pair < references.size(); ++pair)
        text += "  " + slew_text(setup.slews[pair]) + ": Q rising " + fixed(references[pair][1] * 1e12, 3) +
                ", Q falling " + fixed(references[pair][0] * 1e12, 3) + "\n";
    if (!failures.empty())
        text += "\nfailed searches:\n" + failures;
    return text;
}

}  // namespace

void check_constraints(const ConstraintOptions& options, std::ostream& out, std::ostream& progress)
{
    fs::path decks_folder(options.decks);

    // descriptions
    CellSet cells = read_cells((decks_folder / "cells.json").string());
    const CellDescription& cell = described_cell(cells, options.cell);
    if (!cell.flip_flop)
        throw Error(cell.name + " has no ff group in the cell description, so it has no setup or hold to check");
    const FlipFlop& flip_flop = *cell.flip_flop;

    std::string liberty_path = options.liberty.empty()
                                   ? "build/lib/" + options.corner + "/arrivalcalc_" + options.corner + ".lib"
                                   : options.liberty;
    liberty::Library library = liberty::read_liberty(liberty_path);
    const liberty::Cell* written_cell = library.find_cell(cell.name);
    if (!written_cell)
        throw Error(liberty_path + ": no cell " + cell.name);
    if (!(library.nominal_voltage > 0.0))
        throw Error(liberty_path + ": nom_voltage is not positive");
    std::string template_text = read_file_text((decks_folder / "constraint_check.spice").string());

    // setup shared by the trials
    CheckSetup setup;
    setup.cell = &cell;
    setup.clock_pin = flip_flop.clocked_on;
    setup.data_pin = flip_flop.next_state;
    setup.clear_pin = flip_flop.clear;
    setup.output_pin = output_pin(cell);
    setup.slews = cell.constraint_checks.setup_hold;
    std::size_t clear_first = setup.slews.size();
    setup.slews.insert(setup.slews.end(), cell.constraint_checks.recovery_removal.begin(),
                       cell.constraint_checks.recovery_removal.end());
    setup.vdd = library.nominal_voltage;
    setup.thresholds = library.thresholds;
    setup.load = cells.constraints.load;
    setup.settle = cell.settle_margin + settle_time_constants * cell.output_resistance * setup.load;
    setup.header = models_header(options.header, (decks_folder / "kit.json").string(), options.corner,
                                 library.nominal_temperature);
    std::set<std::string> defined;
    for (const std::string& netlist : options.netlists) {
        defined_subcircuits(netlist, defined);
        setup.netlists.push_back(fs::absolute(netlist).lexically_normal().string());
    }
    if (!defined.count(cell.name))
        setup.netlists.push_back(folder_netlist(options.netlist_folder, cell.name));

    // searches from the written tables: setup and hold of both D edges at
    // the setup_hold pairs, recovery and removal at the recovery_removal pairs
    SweepSettings settings;
    settings.resolution = cells.constraints.resolution;
    std::vector<Search> searches;
    auto add_searches = [&](CheckKind kind, const std::string& pin, std::size_t first, std::size_t last) {
        bool clear = kind == CheckKind::recovery || kind == CheckKind::removal;
        std::string timing_type = kind_name(kind) + "_rising";
        const liberty::TimingArc& arc =
            constraint_group(*written_cell, pin, setup.clock_pin, timing_type, !clear, liberty_path);
        for (bool rising : {true, false}) {
            if (clear && !rising)
                continue;
            const liberty::Table& table = rising ? *arc.rise_constraint : *arc.fall_constraint;
            std::string where = liberty_path + ":" + std::to_string(table.line);
            for (std::size_t pair = first; pair < last; ++pair) {
                auto [low, high] = first_bracket(setup.slews[pair], setup.thresholds);
                searches.push_back({kind, rising, pair, written_constraint(table, setup.slews[pair], where), low,
                                    high, SweepSearch(low, high, settings)});
            }
        }
    };
    add_searches(CheckKind::setup, setup.data_pin, 0, clear_first);
    add_searches(CheckKind::hold, setup.data_pin, 0, clear_first);
    if (!setup.clear_pin.empty()) {
        add_searches(CheckKind::recovery, setup.clear_pin, clear_first, setup.slews.size());
        add_searches(CheckKind::removal, setup.clear_pin, clear_first, setup.slews.size());
    }

    // steps in lockstep, the trials of each step split over the workers;
    // the references, both Q edges at every pair, run in the first step only
    Cache cache(options.cache);
    std::vector<RunResult> sessions;
    std::vector<std::vector<double>> references(setup.slews.size(), std::vector<double>(2, 0.0));
    for (int step = 1;; ++step) {
        std::vector<Trial> trials;
        if (step == 1) {
            for (std::size_t pair = 0; pair < setup.slews.size(); ++pair) {
                for (bool rising : {false, true})
                    trials.push_back({CheckKind::reference, rising, pair, 0.0, 0.0, 0.0});
            }
        }
        std::size_t reference_count = trials.size();
        std::vector<std::pair<std::size_t, std::size_t>> spans(searches.size(), {0, 0});
        for (std::size_t index = 0; index < searches.size(); ++index) {
            const Search& search = searches[index];
            std::size_t first = trials.size();
            for (double offset : search.sweep.offsets())
                trials.push_back({search.kind, search.data_rising, search.pair, offset, search.low, search.high});
            spans[index] = {first, trials.size()};
        }
        if (trials.size() == reference_count)
            break;

        std::size_t parts = std::min<std::size_t>(std::max(options.jobs, 1), trials.size());
        std::size_t size = (trials.size() + parts - 1) / parts;
        std::vector<Deck> decks;
        for (std::size_t first = 0; first < trials.size(); first += size) {
            std::vector<Trial> part(trials.begin() + first, trials.begin() + std::min(trials.size(), first + size));
            decks.push_back(check_deck(template_text, setup, part, step));
            if (parts > 1)
                decks.back().name += ".part" + std::to_string(decks.size());
        }
        progress << "acbench: " << cell.name << " step " << step << ": " << trials.size() - reference_count
                 << " trials and " << reference_count << " references in " << decks.size() << " sessions"
                 << std::endl;
        std::vector<RunResult> results = run_pool(decks, cache, options.jobs, options.runs, progress);

        std::vector<TrialOutcome> outcomes;
        for (std::size_t number = 0; number < decks.size(); ++number) {
            sessions.push_back(results.at(number));
            std::size_t first = number * size;
            std::size_t count = std::min(trials.size(), first + size) - first;
            for (std::size_t k = 0; k < count; ++k) {
                outcomes.push_back(read_trial(results[number].values, k, decks[number].name));
                check_start(outcomes.back(), trials[first + k].rising_output(), setup.vdd,
                            "deck " + decks[number].name + ", trial " + std::to_string(k));
            }
        }
        for (std::size_t k = 0; k < reference_count; ++k) {
            const Trial& trial = trials[k];
            const TrialOutcome& outcome = outcomes[k];
            double rail = trial.rising_output() ? setup.vdd : 0.0;
            if (!outcome.crossed || !(outcome.delay > 0.0) || std::abs(outcome.end - rail) > rail_tolerance * setup.vdd)
                throw Error("step 1: reference trial " + std::to_string(k) + " did not switch Q to its new rail");
            references[trial.pair][trial.rising_output() ? 1 : 0] = outcome.delay;
        }
        for (std::size_t index = 0; index < searches.size(); ++index) {
            auto [first, last] = spans[index];
            if (first == last)
                continue;
            std::vector<bool> passed;
            for (std::size_t k = first; k < last; ++k) {
                if (trials[k].kind == CheckKind::removal) {
                    passed.push_back(trial_ignored(outcomes[k], setup.vdd));
                    continue;
                }
                bool rising_output = trials[k].rising_output();
                double reference = references[trials[k].pair][rising_output ? 1 : 0];
                passed.push_back(trial_passes(outcomes[k], rising_output, reference, cells.constraints.degrade,
                                              setup.vdd));
            }
            searches[index].sweep.record(passed);
        }
    }

    // report and figures
    std::string report_path = options.output.empty()
                                  ? "build/constraints/" + options.corner + "/" + cell.name + ".txt"
                                  : options.output;
    if (fs::path(report_path).has_parent_path())
        fs::create_directories(fs::path(report_path).parent_path());
    write_file(report_path, report_text(options, fs::absolute(liberty_path).lexically_normal().string(), setup,
                                        searches, sessions, references, settings));
    progress << "acbench: wrote " << report_path << std::endl;

    std::vector<CheckRow> rows;
    std::string failures;
    for (const Search& search : searches) {
        std::string label = kind_name(search.kind) + " " + (search.data_rising ? "rise" : "fall") + " at " +
                            slew_text(setup.slews[search.pair]);
        if (!search.sweep.value())
            failures += (failures.empty() ? "" : "\n") + cell.name + ": the " + label + " search failed: " +
                        search.sweep.failure();
        else
            rows.push_back({kind_name(search.kind), search.data_rising ? "rise" : "fall", setup.slews[search.pair],
                            search.written, *search.sweep.value()});
    }
    if (!failures.empty())
        throw Error(failures);
    out << check_figures(rows, !setup.clear_pin.empty());
}

}  // namespace arrivalcalc::bench
