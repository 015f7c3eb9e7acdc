#include "constraint_search.h"

#include "pool.h"
#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <limits>
#include <map>
#include <set>
#include <tuple>

namespace arrivalcalc::bench {

namespace {

constexpr double not_found = std::numeric_limits<double>::quiet_NaN();

// start of the first edge of every trial
constexpr double first_edge = 10e-12;

// Reset release, the first clock edge and D's preparation are all this fast
constexpr double fast_slew = 10e-12;

// An input that must be settled is held this long clear of the edge it feeds
constexpr double settled_lead = 1e-9;

// far below any step, far above rounding of nanosecond sums
constexpr double time_grain = 1e-18;

// Q within this share of the swing of a rail is at that rail
constexpr double rail_share = 0.1;

// A trial that Q must survive unmoved (removal, the clear pulse) is watched
// this long past its edges, because near the boundary the latch resolves
// late: with RESET_B released 355 ps after a 0.6 ns CLK edge, Q rose 2.0 ns
// after the release.
constexpr double resolve_wait = 4e-9;


std::string in_nanoseconds(double seconds)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.4g ns", seconds * 1e9);
    return buffer;
}

std::string in_volts(double volts)
{
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, "%.3g V", volts);
    return buffer;
}


// Parts of a straight ramp before and after its 50% point
double before_threshold(double ramp, bool rising, const liberty::Thresholds& thresholds)
{
    return ramp * (rising ? thresholds.input_rise : 1.0 - thresholds.input_fall);
}

double after_threshold(double ramp, bool rising, const liberty::Thresholds& thresholds)
{
    return ramp - before_threshold(ramp, rising, thresholds);
}

double longer_part(double ramp, bool rising, const liberty::Thresholds& thresholds)
{
    return std::max(before_threshold(ramp, rising, thresholds), after_threshold(ramp, rising, thresholds));
}

// Piecewise linear source, built forward in time
class Waveform {
public:
    explicit Waveform(double level) { points_.push_back({0.0, level}); }

    double level() const { return points_.back().second; }
    double last_time() const { return points_.back().first; }

    void ramp(double start, double duration, double level)
    {
        place(start, this->level());
        place(start + duration, level);
    }

    // Times within a rounding grain of the last point are that point
    void place(double time, double level)
    {
        bool same_time = std::abs(time - last_time()) <= time_grain;
        if ((time < last_time() && !same_time) || (same_time && level != this->level()))
            throw Error("constraint trial: a waveform steps back in time at " + in_nanoseconds(time));
        if (!same_time)
            points_.push_back({time, level});
    }

    const std::vector<std::pair<double, double>>& points() const { return points_; }

private:
    std::vector<std::pair<double, double>> points_;
};

// A pulse away from the present level and back, its 50% points width apart.
// When the two ramps overlap the pulse is cut to a triangle, so a width of 0
// peaks at the 50% level.
double pulse(Waveform& wave, double first, double width, double first_ramp, double second_ramp, double peak,
             const liberty::Thresholds& thresholds)
{
    double base = wave.level();
    bool rising = peak > base;
    double first_start = first - before_threshold(first_ramp, rising, thresholds);
    double second_start = first + width - before_threshold(second_ramp, !rising, thresholds);
    double end = second_start + second_ramp;
    if (second_start >= first_start + first_ramp) {
        wave.ramp(first_start, first_ramp, peak);
        wave.ramp(second_start, second_ramp, base);
        return end;
    }

    double top = (1.0 + first_start / first_ramp + second_start / second_ramp) / (1.0 / first_ramp + 1.0 / second_ramp);
    double share = (top - first_start) / first_ramp;
    if (!(share > 0.0))
        throw Error("constraint trial: a pulse of " + in_nanoseconds(width) + " never leaves its level");
    wave.place(first_start, base);
    wave.place(top, base + (peak - base) * share);
    wave.place(end, base);
    return end;
}


const FlipFlop& flip_flop(const CellDescription& cell)
{
    if (!cell.flip_flop)
        throw Error("cell " + cell.name + " has no ff group, so no constraints");
    return *cell.flip_flop;
}

bool two_dimensional(SearchKind kind)
{
    return kind == SearchKind::setup || kind == SearchKind::hold || kind == SearchKind::recovery ||
           kind == SearchKind::removal;
}

// the clock slew whose reference delay judges the search, if any
std::optional<std::size_t> reference_slew(const PointSearch& search)
{
    switch (search.kind) {
    case SearchKind::setup:
    case SearchKind::hold:
    case SearchKind::recovery:
        return search.row;
    case SearchKind::clock_high:
    case SearchKind::clock_low:
        return search.column;
    default:
        return std::nullopt;
    }
}




}  // namespace

// bisection

Bisection::Bisection(double fail_end, double pass_end, double resolution, int count_limit)
    : fail_end_(fail_end), pass_end_(pass_end), resolution_(resolution), count_limit_(count_limit)
{
    if (!(resolution > 0.0) || count_limit < 1)
        throw Error("a search needs a positive resolution and count limit");
    if (!std::isfinite(fail_end) || !std::isfinite(pass_end) || fail_end == pass_end)
        throw Error("a search bracket needs two distinct finite ends, not " + in_nanoseconds(fail_end) + " and " +
                    in_nanoseconds(pass_end));
}

Bisection Bisection::around(double predicted, double half_width, double outer_fail, double outer_pass,
                            double resolution, int count_limit)
{
    if (!(outer_fail < outer_pass))
        throw Error("a bracket around a prediction needs its outer fail end below its outer pass end");
    if (!(half_width > 0.0) || !std::isfinite(predicted))
        throw Error("a bracket around a prediction needs a finite prediction and a positive half width");
    double low = std::clamp(predicted - half_width, outer_fail, outer_pass);
    double high = std::clamp(predicted + half_width, outer_fail, outer_pass);
    if (high - low < resolution) {
        low = std::max(outer_fail, high - 2.0 * half_width);
        high = std::min(outer_pass, low + 2.0 * half_width);
    }
    Bisection search(low, high, resolution, count_limit);
    search.moving_ = true;
    search.outer_fail_ = outer_fail;
    search.outer_pass_ = outer_pass;
    search.width_ = high - low;
    return search;
}

bool Bisection::done() const
{
    return steps_ > 0 && !probe_ && std::abs(pass_end_ - fail_end_) <= resolution_;
}

std::vector<double> Bisection::offsets() const
{
    if (steps_ == 0)
        return {fail_end_, pass_end_};
    if (probe_)
        return {*probe_};
    if (done())
        return {};
    return {0.5 * (fail_end_ + pass_end_)};
}

void Bisection::record(const std::vector<bool>& passed)
{
    std::vector<double> tried = offsets();
    if (tried.empty() || passed.size() != tried.size())
        throw Error("a search step was given " + std::to_string(passed.size()) + " verdicts for " +
                    std::to_string(tried.size()) + " trials");

    auto fail_end_passes = [](double end) { return Error("the fail end " + in_nanoseconds(end) + " passes"); };
    auto pass_end_fails = [](double end) { return Error("the pass end " + in_nanoseconds(end) + " fails"); };
    auto seek_below = [&] {
        width_ *= 2.0;
        probe_ = std::max(outer_fail_, pass_end_ - width_);
    };
    auto seek_above = [&] {
        width_ *= 2.0;
        probe_ = std::min(outer_pass_, fail_end_ + width_);
    };

    if (steps_ == 0) {
        bool low = passed[0];
        bool high = passed[1];
        if (moving_ && low && high) {
            if (fail_end_ <= outer_fail_)
                throw fail_end_passes(fail_end_);
            pass_end_ = fail_end_;
            seek_below();
        } else if (moving_ && !low && !high) {
            if (pass_end_ >= outer_pass_)
                throw pass_end_fails(pass_end_);
            fail_end_ = pass_end_;
            seek_above();
        } else if (low) {
            throw fail_end_passes(fail_end_);
        } else if (!high) {
            throw pass_end_fails(pass_end_);
        }
    } else if (probe_) {
        double probe = *probe_;
        probe_.reset();
        if (probe < pass_end_) {
            // a fail sought below the pass end
            if (!passed[0]) {
                fail_end_ = probe;
            } else if (probe <= outer_fail_) {
                throw fail_end_passes(probe);
            } else {
                pass_end_ = probe;
                seek_below();
            }
        } else if (passed[0]) {
            pass_end_ = probe;
        } else if (probe >= outer_pass_) {
            throw pass_end_fails(probe);
        } else {
            fail_end_ = probe;
            seek_above();
        }
    } else if (passed[0]) {
        pass_end_ = tried[0];
    } else {
        fail_end_ = tried[0];
    }
    ++steps_;

    if (!done() && steps_ >= count_limit_)
        throw Error("still open after " + std::to_string(steps_) + " steps, between " + in_nanoseconds(fail_end_) +
                    " and " + in_nanoseconds(pass_end_));
}

double Bisection::value() const
{
    if (!done())
        throw Error("a search has no value before its bracket closes");
    return pass_end_;
}

// trials

std::vector<std::string> result_names(const SearchTrial& trial)
{
    std::vector<std::string> names = {trial.name + "_before", trial.name + "_end"};
    if (trial.check == TrialCheck::captured)
        names.push_back(trial.name + "_cross");
    if (trial.check == TrialCheck::ignored)
        names.push_back(trial.name + "_peak");
    return names;
}

std::string trial_text(const SearchTrial& trial, const std::string& output_pin, double vdd)
{
    std::string q = "v(" + lowercase(output_pin) + ")";
    std::string n = trial.name;
    std::string text = "* " + n + ": " + trial.title + "\n";
    for (const auto& [pin, points] : trial.sources)
        text += "alter @" + source_name(pin) + "[pwl] = " + pwl_values(points) + "\n";
    text += "tran " + spice_number(trial.step) + " " + spice_number(trial.stop + trial.step) + "\n";
    text += "meas tran " + n + "_before find " + q + " at=" + spice_number(trial.edge) + "\n";
    text += "meas tran " + n + "_end find " + q + " at=" + spice_number(trial.stop) + "\n";

    // The last crossing exists only when Q starts and ends on opposite sides,
    // and a failed meas is an error, so it is asked for only then.
    if (trial.check == TrialCheck::captured) {
        std::string middle = spice_number(0.5 * vdd);
        std::string wrong = trial.value ? " lt " : " gt ";
        std::string right = trial.value ? " gt " : " lt ";
        text += "let " + n + "_cross = " + spice_number(trial.stop) + "\n";
        text += "if " + n + "_before" + wrong + middle + "\n";
        text += "  if " + n + "_end" + right + middle + "\n";
        text += "    meas tran " + n + "_cross when " + q + "=" + middle + " cross=last from=" + spice_number(trial.edge) +
                " to=" + spice_number(trial.stop) + "\n";
        text += "  end\nend\n";
    }
    if (trial.check == TrialCheck::ignored)
        text += "meas tran " + n + "_peak max " + q + " from=" + spice_number(trial.window) + " to=" + spice_number(trial.stop) +
                "\n";

    for (const std::string& name : result_names(trial))
        text += "print " + name + "\n";
    return text + "destroy all\n";
}

namespace {

double result(const SearchTrial& trial, const Results& results, const std::string& suffix)
{
    std::string name = trial.name + "_" + suffix;
    auto found = results.find(name);
    if (found == results.end())
        throw Error(trial.title + ": no result " + name);
    if (!std::isfinite(found->second))
        throw Error(trial.title + ": result " + name + " is not a finite number");
    return found->second;
}

// The deck prints the stop time in place of a crossing that never came,
// rounded to nine digits
bool crossed(const SearchTrial& trial, double cross)
{
    return cross < trial.stop - 0.5 * trial.step;
}

bool at_rail(double volts, int level, double vdd)
{
    return level ? volts >= (1.0 - rail_share) * vdd : volts <= rail_share * vdd;
}

// Q's level just before the judged edge
int start_level(const SearchTrial& trial)
{
    switch (trial.check) {
    case TrialCheck::captured:
        return 1 - trial.value;
    case TrialCheck::ignored:
        return 0;
    default:
        return 1;
    }
}

void check_start(const SearchTrial& trial, const Results& results, double vdd)
{
    double before = result(trial, results, "before");
    int level = start_level(trial);
    if (!at_rail(before, level, vdd))
        throw Error(trial.title + ": Q was at " + in_volts(before) + " at the judged edge, not at its known " +
                    std::to_string(level));
}

}  // namespace

TrialVerdict judge_trial(const SearchTrial& trial, const Results& results, double reference, double vdd,
                         double degrade)
{
    check_start(trial, results, vdd);
    double end = result(trial, results, "end");
    TrialVerdict verdict;

    if (trial.check == TrialCheck::captured) {
        if (!(reference > 0.0) || !std::isfinite(reference))
            throw Error(trial.title + ": no reference delay to judge against");
        double cross = result(trial, results, "cross");
        double delay = cross - trial.edge;

        // pass: Q crosses 50% toward its new level within (1 + degrade) times the
        // reference clock-to-Q delay of the judged edge and ends within 10% of that rail
        double limit = (1.0 + degrade) * reference;
        verdict.passed = delay <= limit && at_rail(end, trial.value, vdd);
        if (crossed(trial, cross))
            verdict.detail = "Q crossed " + in_nanoseconds(delay) + " after the edge (limit " + in_nanoseconds(limit) +
                             ") and ended at " + in_volts(end);
        else
            verdict.detail = "Q kept its old level and ended at " + in_volts(end);
        return verdict;
    }

    if (trial.check == TrialCheck::ignored) {
        // pass: Q never leaves 10% of ground
        double peak = result(trial, results, "peak");
        verdict.passed = at_rail(peak, 0, vdd) && at_rail(end, 0, vdd);
        verdict.detail = "Q peaked at " + in_volts(peak);
        return verdict;
    }

    // pass: Q ends within 10% of ground
    verdict.passed = at_rail(end, 0, vdd);
    verdict.detail = "Q ended at " + in_volts(end);
    return verdict;
}

double reference_delay(const SearchTrial& trial, const Results& results, double vdd)
{
    check_start(trial, results, vdd);
    double end = result(trial, results, "end");
    double cross = result(trial, results, "cross");
    if (!at_rail(end, trial.value, vdd) || !crossed(trial, cross))
        throw Error(trial.title + ": Q did not settle at " + std::to_string(trial.value) + " (ended at " +
                    in_volts(end) + ")");
    return cross - trial.edge;
}

// timing and plans

SearchTiming search_timing(const CellDescription& cell, const ConstraintSetup& setup, const Conditions& conditions)
{
    SearchTiming timing;
    timing.thresholds = conditions.thresholds;
    timing.vdd = conditions.vdd;
    timing.fast_ramp_up = ramp_time(fast_slew, conditions.thresholds, true);
    timing.fast_ramp_down = ramp_time(fast_slew, conditions.thresholds, false);

    // Every trial holds the fast first clock edge, so its step follows the
    // fast edge's, four times coarser than a delay deck's, because a trial
    // is only judged
    PointTiming point = point_timing(fast_slew, setup.load, cell, conditions.thresholds);
    timing.settle = point.settle;
    timing.step = 4.0 * point.max_step;
    return timing;
}

std::vector<ConstraintTable> constraint_groups(const CellDescription& cell)
{
    const FlipFlop& ff = flip_flop(cell);
    std::size_t count = cell.constraint_slew_index.size();
    Table square(count, std::vector<double>(count, not_found));
    Table row(1, std::vector<double>(count, not_found));
    std::string output = output_pin(cell);

    std::vector<ConstraintTable> groups;
    groups.push_back({ff.next_state, ff.clocked_on, "setup_rising", "", square, square});
    groups.push_back({ff.next_state, ff.clocked_on, "hold_rising", "", square, square});
    if (!ff.clear.empty()) {
        groups.push_back({ff.clear, ff.clocked_on, "recovery_rising", "", square, std::nullopt});
        groups.push_back({ff.clear, ff.clocked_on, "removal_rising", "", square, std::nullopt});
    }
    groups.push_back({ff.clocked_on, ff.clocked_on, "min_pulse_width", output, row, row});
    if (!ff.clear.empty())
        groups.push_back({ff.clear, ff.clear, "min_pulse_width", output, std::nullopt, row});
    return groups;
}

std::vector<PointSearch> plan_searches(const CellDescription& cell, std::size_t cell_number,
                                       const ConstraintSetup& setup, const SearchTiming& timing)
{
    const liberty::Thresholds& thresholds = timing.thresholds;
    const std::vector<double>& slews = cell.constraint_slew_index;
    std::vector<ConstraintTable> groups = constraint_groups(cell);

    // The 2-D ends are the settled lead plus the longer part of each ramp
    // either way, so the constrained edge sits wholly clear of the clock
    // edge: on its safe side at the pass end, on the other at the fail end.
    // Pulse widths run from 0, a triangle that just touches 50%, to a
    // full-swing pulse a settled lead wider. The widest bracket (1.5 ns on
    // both pins) is 7 ns, which 14 halvings bring to 0.5 ps, so a search
    // takes at most 15 steps against the count limit of 16.
    std::vector<PointSearch> searches;
    const std::vector<double>& first = cell.constraint_first_index;
    auto in_first = [&](double slew) {
        return first.empty() || std::find(first.begin(), first.end(), slew) != first.end();
    };
    auto add = [&](PointSearch search, double fail_end, double pass_end, const std::string& label) {
        search.cell = cell_number;
        search.label = cell.name + " " + label;
        search.bisection = Bisection(fail_end, pass_end, setup.resolution, setup.count_limit);
        search.first = in_first(search.related_slew) && in_first(search.constrained_slew);
        search.outer_fail = fail_end;
        search.outer_pass = pass_end;
        searches.push_back(std::move(search));
    };

    for (std::size_t group = 0; group < groups.size(); ++group) {
        const ConstraintTable& table = groups[group];
        SearchKind kind;
        if (table.timing_type == "setup_rising")
            kind = SearchKind::setup;
        else if (table.timing_type == "hold_rising")
            kind = SearchKind::hold;
        else if (table.timing_type == "recovery_rising")
            kind = SearchKind::recovery;
        else if (table.timing_type == "removal_rising")
            kind = SearchKind::removal;
        else
            kind = table.pin == table.related_pin && table.pin == flip_flop(cell).clocked_on ? SearchKind::clock_high
                                                                                             : SearchKind::clear_low;

        for (bool rise : {true, false}) {
            if (!(rise ? table.rise_constraint : table.fall_constraint))
                continue;
            std::string edge = rise ? "rise_constraint" : "fall_constraint";

            if (two_dimensional(kind)) {
                for (std::size_t row = 0; row < slews.size(); ++row) {
                    for (std::size_t column = 0; column < slews.size(); ++column) {
                        PointSearch search;
                        search.group = group;
                        search.rise = rise;
                        search.row = row;
                        search.column = column;
                        search.kind = kind;
                        search.related_slew = slews[row];
                        search.constrained_slew = slews[column];
                        search.value = kind == SearchKind::setup ? (rise ? 1 : 0)
                                       : kind == SearchKind::hold ? (rise ? 0 : 1)
                                       : kind == SearchKind::recovery ? 1
                                                                      : 0;
                        double clock_ramp = ramp_time(slews[row], thresholds, true);
                        double pin_ramp = ramp_time(slews[column], thresholds, rise);
                        double half = settled_lead + longer_part(clock_ramp, true, thresholds) +
                                      longer_part(pin_ramp, rise, thresholds);
                        add(search, -half, half,
                            table.timing_type + " " + table.pin + " " + edge + ", " + table.related_pin + " slew " +
                                in_nanoseconds(slews[row]) + ", " + table.pin + " slew " +
                                in_nanoseconds(slews[column]));
                    }
                }
                continue;
            }

            SearchKind pulse_kind = kind == SearchKind::clear_low ? kind
                                    : rise                        ? SearchKind::clock_high
                                                                  : SearchKind::clock_low;
            std::vector<int> values = {1, 0};
            if (pulse_kind == SearchKind::clear_low)
                values = {0};
            for (std::size_t column = 0; column < slews.size(); ++column) {
                for (int value : values) {
                    PointSearch search;
                    search.group = group;
                    search.rise = rise;
                    search.column = column;
                    search.kind = pulse_kind;
                    search.value = value;
                    search.related_slew = slews[column];
                    search.constrained_slew = slews[column];
                    double up = ramp_time(slews[column], thresholds, true);
                    double down = ramp_time(slews[column], thresholds, false);
                    double full = rise ? after_threshold(up, true, thresholds) +
                                             before_threshold(down, false, thresholds)
                                       : after_threshold(down, false, thresholds) +
                                             before_threshold(up, true, thresholds);
                    std::string what = rise ? "high pulse" : "low pulse";
                    if (pulse_kind != SearchKind::clear_low)
                        what += ", Q to " + std::to_string(value);
                    add(search, 0.0, full + settled_lead,
                        "min_pulse_width " + table.pin + " " + edge + " (" + what + "), " + table.pin + " slew " +
                            in_nanoseconds(slews[column]));
                }
            }
        }
    }
    return searches;
}

double predicted_value(const PointSearch& search, const std::vector<PointSearch>& searches,
                       const std::vector<double>& slews)
{
    // the first searches of the same table and Q level, by row and column
    std::map<std::pair<std::size_t, std::size_t>, double> known;
    std::set<std::size_t> rows, columns;
    for (const PointSearch& other : searches) {
        if (!other.first || other.cell != search.cell || other.group != search.group || other.rise != search.rise ||
            other.value != search.value || other.kind != search.kind)
            continue;
        if (!other.bisection.done())
            throw Error(search.label + ": the first search " + other.label + " has not finished");
        known[{other.row, other.column}] = other.bisection.value();
        rows.insert(other.row);
        columns.insert(other.column);
    }
    if (known.empty())
        throw Error(search.label + ": no first search to predict from");

    // the nearest known rows and columns either side, and the share between
    auto around = [&](const std::set<std::size_t>& known_lines, std::size_t line) {
        auto above = known_lines.lower_bound(line);
        if (above == known_lines.end())
            throw Error(search.label + ": no first search at or past its point");
        if (*above == line)
            return std::tuple{line, line, 0.0};
        if (above == known_lines.begin())
            throw Error(search.label + ": no first search before its point");
        std::size_t below = *std::prev(above);
        double share = (slews.at(line) - slews.at(below)) / (slews.at(*above) - slews.at(below));
        return std::tuple{below, *above, share};
    };
    auto [row_low, row_high, u] = around(rows, search.row);
    auto [column_low, column_high, v] = around(columns, search.column);
    auto at = [&](std::size_t row, std::size_t column) {
        auto found = known.find({row, column});
        if (found == known.end())
            throw Error(search.label + ": the first searches leave a hole in the grid");
        return found->second;
    };
    return (1 - u) * (1 - v) * at(row_low, column_low) + u * (1 - v) * at(row_high, column_low) +
           (1 - u) * v * at(row_low, column_high) + u * v * at(row_high, column_high);
}

namespace {

// The inputs of one trial after the first clock edge, which clocks the
// opposite of the value the trial is after
struct Start {
    Waveform clock{0.0};
    Waveform data{0.0};
    Waveform clear{0.0};
    double clock_up = 0.0;                       // start of the first clock edge
    double window = 0.0;                         // trial edges may start here
};

Start start(int data_level, bool release_clear, bool clock_falls, const SearchTiming& timing)
{
    Start start;
    start.data = Waveform(data_level ? timing.vdd : 0.0);
    if (release_clear)
        start.clear.ramp(first_edge, timing.fast_ramp_up, timing.vdd);
    start.clock_up = first_edge + timing.fast_ramp_up + settled_lead;
    start.clock.ramp(start.clock_up, timing.fast_ramp_up, timing.vdd);
    start.window = start.clock_up + timing.fast_ramp_up;
    // The clock then stays low a settled lead, so that no trial edge comes
    // while the master latch is still opening
    if (clock_falls) {
        start.clock.ramp(start.window + timing.settle, timing.fast_ramp_down, 0.0);
        start.window += timing.settle + timing.fast_ramp_down + settled_lead;
    }
    return start;
}

// D to its trial level with a fast edge at the window; the new window follows it
double prepare_data(Start& start, int level, const SearchTiming& timing)
{
    double ramp = level ? timing.fast_ramp_up : timing.fast_ramp_down;
    start.data.ramp(start.window, ramp, level ? timing.vdd : 0.0);
    return start.window + ramp;
}

SearchTrial finish(const CellDescription& cell, const Start& start, SearchTrial trial)
{
    const FlipFlop& ff = flip_flop(cell);
    for (const std::string& pin : input_pins(cell)) {
        if (pin == ff.clocked_on)
            trial.sources.push_back({pin, start.clock.points()});
        else if (pin == ff.next_state)
            trial.sources.push_back({pin, start.data.points()});
        else if (pin == ff.clear)
            trial.sources.push_back({pin, start.clear.points()});
        else
            throw Error("cell " + cell.name + ": input " + pin + " is not named by the ff group");
    }
    return trial;
}

}  // namespace

SearchTrial plan_trial(const CellDescription& cell, const PointSearch& search, double offset,
                       const SearchTiming& timing)
{
    const liberty::Thresholds& thresholds = timing.thresholds;
    bool has_clear = !flip_flop(cell).clear.empty();
    double vdd = timing.vdd;
    auto before = [&](double ramp, bool rising) { return before_threshold(ramp, rising, thresholds); };
    auto after = [&](double ramp, bool rising) { return after_threshold(ramp, rising, thresholds); };

    SearchTrial trial;
    trial.title = search.label + ", offset " + in_nanoseconds(offset);
    trial.step = timing.step;
    trial.value = search.value;
    int value = search.value;
    double related_up = ramp_time(search.related_slew, thresholds, true);
    double related_down = ramp_time(search.related_slew, thresholds, false);

    switch (search.kind) {
    case SearchKind::setup: {
        Start state = start(1 - value, has_clear, true, timing);
        bool rising = value == 1;
        double data_ramp = ramp_time(search.constrained_slew, thresholds, rising);
        double edge = state.window + std::max(before(related_up, true), offset + before(data_ramp, rising));
        state.data.ramp(edge - offset - before(data_ramp, rising), data_ramp, rising ? vdd : 0.0);
        state.clock.ramp(edge - before(related_up, true), related_up, vdd);
        trial.window = state.window;
        trial.edge = edge;
        trial.stop = std::max(edge + after(related_up, true), edge - offset + after(data_ramp, rising)) + timing.settle;
        return finish(cell, state, trial);
    }

    case SearchKind::hold: {
        Start state = start(1 - value, has_clear, true, timing);
        bool rising = value == 0;
        double data_ramp = ramp_time(search.constrained_slew, thresholds, rising);
        double window = prepare_data(state, value, timing);
        double edge =
            window + std::max(settled_lead + before(related_up, true), before(data_ramp, rising) - offset);
        state.clock.ramp(edge - before(related_up, true), related_up, vdd);
        state.data.ramp(edge + offset - before(data_ramp, rising), data_ramp, rising ? vdd : 0.0);
        trial.window = window;
        trial.edge = edge;
        trial.stop = std::max(edge + after(related_up, true), edge + offset + after(data_ramp, rising)) + timing.settle;
        return finish(cell, state, trial);
    }

    case SearchKind::recovery:
    case SearchKind::removal: {
        // RESET_B holds Q low and D high from time 0, and no clock edge
        // comes before the trial's own. Removal depends on this history: at
        // a 0.6 ns CLK and a fast RESET_B it came out between 355 and 373 ps
        // after a first clock edge under reset, 375 ps with D raised 1 ns
        // before the edge, and between 415 and 450 ps with D high throughout
        trial.check = search.kind == SearchKind::recovery ? TrialCheck::captured : TrialCheck::ignored;
        Start state;
        state.data = Waveform(vdd);
        double window = first_edge + settled_lead;
        double clear_ramp = ramp_time(search.constrained_slew, thresholds, true);
        double lead = search.kind == SearchKind::recovery ? offset : -offset;
        double edge = window + std::max(settled_lead + before(related_up, true), lead + before(clear_ramp, true));
        double release = edge - lead;
        state.clock.ramp(edge - before(related_up, true), related_up, vdd);
        state.clear.ramp(release - before(clear_ramp, true), clear_ramp, vdd);
        trial.window = window;
        trial.edge = edge;
        trial.stop = std::max(edge + after(related_up, true), release + after(clear_ramp, true)) + timing.settle;
        if (search.kind == SearchKind::removal)
            trial.stop += resolve_wait;
        return finish(cell, state, trial);
    }

    case SearchKind::clock_high: {
        Start state = start(1 - value, has_clear, true, timing);
        double window = prepare_data(state, value, timing);
        double edge = window + settled_lead + before(related_up, true);
        double end = pulse(state.clock, edge, offset, related_up, related_down, vdd, thresholds);
        trial.window = window;
        trial.edge = edge;
        trial.stop = std::max(edge + after(related_up, true), end) + timing.settle;
        return finish(cell, state, trial);
    }

    case SearchKind::clock_low: {
        // the first clock edge stays high, and D moves while it does
        Start state = start(1 - value, has_clear, false, timing);
        state.window += timing.settle;
        double window = prepare_data(state, value, timing);
        double fall = window + settled_lead + before(related_down, false);
        double end = pulse(state.clock, fall, offset, related_down, related_up, 0.0, thresholds);
        trial.window = window;
        trial.edge = fall + offset;
        trial.stop = std::max(fall + after(related_down, false), end) + timing.settle;
        return finish(cell, state, trial);
    }

    case SearchKind::clear_low: {
        // CLK stays high, so the slave latch is open to the master's 1 when
        // RESET_B returns: the harder of the two clock levels
        trial.check = TrialCheck::cleared;
        if (!has_clear)
            throw Error("cell " + cell.name + " has no clear pin to pulse");
        Start state = start(1, true, false, timing);
        state.window += timing.settle;
        double clear_down = ramp_time(search.related_slew, thresholds, false);
        double edge = state.window + before(clear_down, false);
        double end = pulse(state.clear, edge, offset, clear_down, related_up, 0.0, thresholds);
        trial.window = state.window;
        trial.edge = edge;
        trial.stop = std::max(edge + after(clear_down, false), end) + timing.settle + resolve_wait;
        return finish(cell, state, trial);
    }
    }
    throw Error("constraint trial: unknown search kind");
}

SearchTrial reference_trial(const CellDescription& cell, double clock_slew, int value, const SearchTiming& timing)
{
    const liberty::Thresholds& thresholds = timing.thresholds;
    double clock_up = ramp_time(clock_slew, thresholds, true);
    Start state = start(1 - value, !flip_flop(cell).clear.empty(), true, timing);
    double window = prepare_data(state, value, timing);
    double edge = window + settled_lead + before_threshold(clock_up, true, thresholds);
    state.clock.ramp(edge - before_threshold(clock_up, true, thresholds), clock_up, timing.vdd);

    SearchTrial trial;
    trial.title = cell.name + " reference CLK to Q " + (value ? "rising" : "falling") + ", clock slew " +
                  in_nanoseconds(clock_slew);
    trial.step = timing.step;
    trial.value = value;
    trial.window = window;
    trial.edge = edge;
    trial.stop = edge + after_threshold(clock_up, true, thresholds) + timing.settle;
    return finish(cell, state, trial);
}

std::vector<SearchTrial> step_trials(const CellDescription& cell, const std::vector<PointSearch>& searches,
                                     const SearchTiming& timing)
{
    std::vector<SearchTrial> trials;
    for (const PointSearch& search : searches) {
        if (!search.failure.empty())
            continue;
        for (double offset : search.bisection.offsets())
            trials.push_back(plan_trial(cell, search, offset, timing));
    }
    return trials;
}

Deck constraint_deck(const std::string& template_text, const CellDescription& cell,
                     const std::vector<SearchTrial>& trials, const DeckSetup& setup, double load,
                     const std::string& name)
{
    std::string output = output_pin(cell);
    double vdd = setup.conditions.vdd;

    std::vector<std::string> sources, saved;
    for (const std::string& pin : input_pins(cell)) {
        sources.push_back(source_name(pin) + " " + pin + " 0 pwl(0 0 1n 0)");
        saved.push_back("v(" + pin + ")");
    }
    saved.push_back("v(" + output + ")");

    Deck deck;
    deck.name = name;
    std::vector<std::string> blocks;
    for (const SearchTrial& trial : trials) {
        blocks.push_back(trial_text(trial, output, vdd));
        for (const std::string& result_name : result_names(trial))
            deck.expected.push_back(result_name);
    }

    std::string spiceinit = spiceinit_text();
    spiceinit.pop_back();
    std::size_t newline;
    while ((newline = spiceinit.find('\n')) != std::string::npos)
        spiceinit.replace(newline, 1, "; ");

    std::map<std::string, std::string> values = {
        {"CELL", cell.name},
        {"PART", name + ", " + std::to_string(trials.size()) + " trials"},
        {"SPICEINIT", "run with a .spiceinit of: " + spiceinit},
        {"MODELS", setup.models},
        {"MODELS_SECTION", setup.models_section},
        {"NETLIST", setup.netlist},
        {"TEMPERATURE", spice_number(setup.conditions.temperature)},
        {"SUPPLIES", supply_sources(cell, vdd)},
        {"INPUT_SOURCES", join_words(sources, "\n")},
        {"PORTS", join_words(cell.ports, " ")},
        {"OUTPUT_PIN", output},
        {"LOAD", spice_number(load)},
        {"SAVED", join_words(saved, " ")},
        {"TRIALS", join_words(blocks, "\n")},
    };
    deck.text = fill_template(template_text, values, name);
    return deck;
}

double wider(double first, double second)
{
    return std::max(first, second);
}

// the lockstep run

SearchRun run_searches(const std::vector<const CellDescription*>& cells, const ConstraintSetup& setup,
                       const std::vector<DeckSetup>& deck_setups, const std::string& template_text, Cache& cache,
                       int jobs, const std::string& runs_folder, std::ostream& progress, Slots* slots)
{
    if (deck_setups.size() != cells.size())
        throw Error("constraint search: " + std::to_string(cells.size()) + " cells but " +
                    std::to_string(deck_setups.size()) + " deck setups");

    SearchRun run;
    std::vector<SearchTiming> timings;
    std::vector<std::vector<std::size_t>> owned(cells.size());       // searches by cell
    std::vector<std::vector<SearchTrial>> references(cells.size());  // rising, falling per clock slew
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const CellDescription& cell = *cells[index];
        timings.push_back(search_timing(cell, setup, deck_setups[index].conditions));
        for (PointSearch& search : plan_searches(cell, index, setup, timings.back())) {
            owned[index].push_back(run.searches.size());
            run.searches.push_back(std::move(search));
        }
        for (double slew : cell.constraint_slew_index) {
            references[index].push_back(reference_trial(cell, slew, 1, timings.back()));
            references[index].push_back(reference_trial(cell, slew, 0, timings.back()));
        }
        run.rise_references.emplace_back(cell.constraint_slew_index.size(), not_found);
        run.fall_references.emplace_back(cell.constraint_slew_index.size(), not_found);
    }

    // the first searches, then the others around their predictions
    bool later = false;
    auto open = [&](const PointSearch& search) {
        return search.first != later && search.failure.empty() && !search.bisection.done();
    };
    int step = 0;
    for (;;) {
        ++step;
        // every open search's trials, references ahead of them in step one
        std::vector<std::vector<SearchTrial>> trials(cells.size());
        std::vector<Deck> decks;
        std::vector<std::size_t> deck_cell;
        std::size_t open_count = 0;
        std::size_t total = 0;
        for (std::size_t index = 0; index < cells.size(); ++index) {
            const CellDescription& cell = *cells[index];
            if (step == 1)
                trials[index] = references[index];
            for (std::size_t number : owned[index]) {
                const PointSearch& search = run.searches[number];
                if (!open(search))
                    continue;
                ++open_count;
                for (double offset : search.bisection.offsets())
                    trials[index].push_back(plan_trial(cell, search, offset, timings[index]));
            }
            for (std::size_t k = 0; k < trials[index].size(); ++k)
                trials[index][k].name = "t" + std::to_string(k);
            total += trials[index].size();
        }

        // sessions of about equal size, one per worker left to the searches,
        // none shared by two cells
        int workers = std::max(1, jobs - (slots ? slots->reserved() : 0));
        std::size_t size = (total + workers - 1) / workers;
        for (std::size_t index = 0; index < cells.size(); ++index) {
            if (trials[index].empty())
                continue;
            const CellDescription& cell = *cells[index];
            std::size_t parts = (trials[index].size() + size - 1) / size;
            std::size_t share = (trials[index].size() + parts - 1) / parts;
            for (std::size_t part = 0; part < parts; ++part) {
                auto first = trials[index].begin() + part * share;
                auto last = trials[index].begin() + std::min(trials[index].size(), (part + 1) * share);
                if (first >= last)
                    break;
                std::string name = cell.name + ".constraints.step" + std::to_string(step) +
                                   (parts > 1 ? ".part" + std::to_string(part + 1) : "");
                decks.push_back(constraint_deck(template_text, cell, std::vector<SearchTrial>(first, last),
                                                deck_setups[index], setup.load, name));
                deck_cell.push_back(index);
            }
        }
        if (decks.empty()) {
            if (later)
                break;
            later = true;
            for (PointSearch& search : run.searches) {
                if (search.first)
                    continue;
                try {
                    double predicted =
                        predicted_value(search, run.searches, cells[search.cell]->constraint_slew_index);
                    search.bisection = Bisection::around(predicted, setup.predicted_half_width, search.outer_fail,
                                                         search.outer_pass, setup.resolution, setup.count_limit);
                } catch (const Error& error) {
                    search.failure = search.label + ": " + error.what();
                }
            }
            --step;
            continue;
        }

        {
            std::unique_lock<std::mutex> lock;
            if (slots)
                lock = std::unique_lock<std::mutex>(slots->output());
            progress << "acbench: constraint step " << step << ", " << open_count << " searches open, "
                     << decks.size() << " sessions" << std::endl;
        }
        std::vector<RunResult> results = run_pool(decks, cache, jobs, runs_folder, progress, slots);
        run.steps = step;
        std::vector<Results> values(cells.size());
        for (std::size_t number = 0; number < decks.size(); ++number) {
            ++run.sessions;
            run.cached_sessions += results[number].cached ? 1 : 0;
            run.cpu_seconds += results[number].cpu_seconds;
            values[deck_cell[number]].insert(results[number].values.begin(), results[number].values.end());
        }

        for (std::size_t index = 0; index < cells.size(); ++index) {
            run.transients += trials[index].size();
            if (trials[index].empty())
                continue;
            double vdd = deck_setups[index].conditions.vdd;
            std::size_t next = 0;

            // a reference that fails takes every search of its cell with it
            std::string cell_failure;
            if (step == 1) {
                try {
                    for (std::size_t slew = 0; slew < cells[index]->constraint_slew_index.size(); ++slew) {
                        run.rise_references[index][slew] = reference_delay(trials[index][2 * slew], values[index], vdd);
                        run.fall_references[index][slew] =
                            reference_delay(trials[index][2 * slew + 1], values[index], vdd);
                    }
                } catch (const Error& error) {
                    cell_failure = error.what();
                }
                next = references[index].size();
            }

            for (std::size_t number : owned[index]) {
                PointSearch& search = run.searches[number];
                if (!open(search))
                    continue;
                std::size_t count = search.bisection.offsets().size();
                std::vector<SearchTrial> own(trials[index].begin() + next, trials[index].begin() + next + count);
                next += count;
                if (!cell_failure.empty()) {
                    search.failure = search.label + ": " + cell_failure;
                    continue;
                }
                try {
                    double reference = 0.0;
                    if (std::optional<std::size_t> slew = reference_slew(search))
                        reference = own.front().value ? run.rise_references[index][*slew]
                                                      : run.fall_references[index][*slew];
                    std::vector<double> tried = search.bisection.offsets();
                    std::vector<bool> passed;
                    std::vector<std::string> details;
                    for (const SearchTrial& trial : own) {
                        TrialVerdict verdict = judge_trial(trial, values[index], reference, vdd, setup.degrade);
                        passed.push_back(verdict.passed);
                        details.push_back(verdict.detail);
                    }
                    try {
                        search.bisection.record(passed);
                    } catch (const Error& error) {
                        std::string message = error.what();
                        for (std::size_t k = 0; k < tried.size(); ++k)
                            message += "; at " + in_nanoseconds(tried[k]) + " " + details[k];
                        throw Error(message);
                    }
                } catch (const Error& error) {
                    search.failure = search.label + ": " + error.what();
                }
            }
        }
    }
    return run;
}

std::vector<std::vector<ConstraintTable>> constraint_tables(const std::vector<const CellDescription*>& cells,
                                                            const std::vector<PointSearch>& searches)
{
    std::vector<std::vector<ConstraintTable>> tables;
    for (const CellDescription* cell : cells)
        tables.push_back(constraint_groups(*cell));

    std::vector<std::string> failures;
    for (const PointSearch& search : searches) {
        if (!search.failure.empty()) {
            failures.push_back(search.failure);
            continue;
        }
        if (!search.bisection.done()) {
            failures.push_back(search.label + ": never finished");
            continue;
        }
        ConstraintTable& group = tables.at(search.cell).at(search.group);
        std::optional<Table>& table = search.rise ? group.rise_constraint : group.fall_constraint;
        double& entry = table->at(search.row).at(search.column);
        double value = search.bisection.value();
        entry = std::isnan(entry) ? value : wider(entry, value);
    }
    if (!failures.empty())
        throw Error(std::to_string(failures.size()) + " constraint searches failed:\n" + join_words(failures, "\n"));

    for (std::size_t index = 0; index < cells.size(); ++index) {
        for (const ConstraintTable& group : tables[index]) {
            for (const std::optional<Table>& table : {group.rise_constraint, group.fall_constraint}) {
                if (!table)
                    continue;
                for (const std::vector<double>& row : *table) {
                    for (double entry : row) {
                        if (std::isnan(entry))
                            throw Error("cell " + cells[index]->name + ": " + group.timing_type + " of " + group.pin +
                                        " has a point no search filled");
                    }
                }
            }
        }
    }
    return tables;
}

}  // namespace arrivalcalc::bench
