#include "cache.h"
#include "cells.h"
#include "deck.h"
#include "pool.h"
#include "runner.h"
#include "tables.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <atomic>
#include <fstream>
#include <thread>
#include <vector>
#include <unistd.h>

using namespace arrivalcalc;
using namespace arrivalcalc::bench;
using arrivalcalc::testing::error_of;
using arrivalcalc::testing::ramp_crossing;
using arrivalcalc::testing::source_path;
using arrivalcalc::testing::TemporaryFolder;

namespace fs = std::filesystem;

namespace {

void write(const std::string& path, const std::string& text)
{
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream(path) << text;
}

std::size_t entries(const std::string& folder)
{
    if (!fs::exists(folder))
        return 0;
    return std::distance(fs::directory_iterator(folder), fs::directory_iterator());
}

// An RC deck whose capacitor sits in a nested include under folder
Deck rc_deck(const std::string& folder, const std::string& measure = "find v(out) at=1.5n")
{
    Deck deck;
    deck.name = "rc_probe";
    deck.text = "* rc probe\n"
                ".include " + folder + "/load.spice\n"
                "vin in 0 pwl(0 0 0.1n 1)\n"
                "rin in out 1k\n"
                "xload out holder\n"
                ".control\n"
                "tran 10p 2n\n"
                "meas tran level " + measure + "\n"
                "print level\n"
                ".endc\n"
                ".end\n";
    deck.expected = {"level"};
    return deck;
}

void write_load(const std::string& folder, const std::string& capacitance)
{
    write(folder + "/load.spice", ".include nested/capacitor.spice\n");
    write(folder + "/nested/capacitor.spice", ".subckt holder out\ncload out 0 " + capacitance + "\n.ends\n");
}

}  // namespace

TEST(BenchCache, SameDeckFromTwoFoldersHitsOneEntry)
{
    TemporaryFolder folder("cache-two-folders");
    write_load(folder / "first", "1p");
    write_load(folder / "second", "1p");
    Cache cache(folder / "cache");

    RunResult first = run_session(rc_deck(folder / "first"), cache, folder / "run-1");
    RunResult second = run_session(rc_deck(folder / "second"), cache, folder / "run-2");

    EXPECT_FALSE(first.cached);
    EXPECT_TRUE(second.cached);
    EXPECT_EQ(entries(folder / "cache"), 1u);
    EXPECT_EQ(first.values.at("level"), second.values.at("level"));
}

TEST(BenchCache, ChangedNestedIncludeMisses)
{
    TemporaryFolder folder("cache-changed");
    write_load(folder / "first", "1p");
    write_load(folder / "second", "2p");
    Cache cache(folder / "cache");

    RunResult first = run_session(rc_deck(folder / "first"), cache, folder / "run-1");
    RunResult second = run_session(rc_deck(folder / "second"), cache, folder / "run-2");

    EXPECT_FALSE(second.cached);
    EXPECT_EQ(entries(folder / "cache"), 2u);

    // 1 - exp(-t/RC) at 1.45 ns after the ramp's middle, for 1 ns and 2 ns
    EXPECT_NEAR(first.values.at("level"), 0.765, 0.01);
    EXPECT_NEAR(second.values.at("level"), 0.516, 0.01);
}

TEST(BenchCache, LibrarySectionIsPartOfTheKey)
{
    TemporaryFolder folder("cache-section");
    write(folder / "models.lib", ".lib typical\n.endl typical\n.lib slow\n.endl slow\n");
    Cache cache(folder / "cache");

    std::string typical = cache.key(".lib " + (folder / "models.lib") + " typical\n", folder / "run");
    std::string slow = cache.key(".lib " + (folder / "models.lib") + " slow\n", folder / "run");
    EXPECT_NE(typical, slow);
}

TEST(BenchCache, MissingIncludeIsAnError)
{
    TemporaryFolder folder("cache-missing");
    write(folder / "load.spice", ".include nested/absent.spice\n");
    Cache cache(folder / "cache");

    std::string message = error_of([&] { cache.key(rc_deck(folder.path()).text, folder / "run"); });
    EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
}

TEST(BenchCache, FailedRunIsNotStored)
{
    TemporaryFolder folder("cache-failed");
    write_load(folder / "first", "1p");
    Cache cache(folder / "cache");
    Deck deck = rc_deck(folder / "first", "when v(out)=5");

    std::string message = error_of([&] { run_session(deck, cache, folder / "run"); });
    EXPECT_NE(message.find("deck rc_probe"), std::string::npos) << message;
    EXPECT_NE(message.find("level"), std::string::npos) << message;
    EXPECT_EQ(entries(folder / "cache"), 0u);
}

namespace {

// A deck around one run folder's netlist file, included by absolute path
std::string netlist_deck(const std::string& netlists)
{
    return "* acbench bench nets probe\n"
           ".include \"" + netlists + "\"\n"
           "xbuffer in out buffer\n"
           "xload out holder\n"
           ".end\n";
}

// Signoff's netlist file only includes the cell netlists where they lie
void write_netlists(const std::string& path, const std::vector<std::string>& cells)
{
    std::string text;
    for (const std::string& cell : cells)
        text += ".include \"" + cell + "\"\n";
    write(path, text);
}

}  // namespace

TEST(BenchCache, NetlistFilesOfTwoFoldersShareOneKey)
{
    TemporaryFolder folder("cache-netlists");
    std::string buffer = folder / "cells/buffer.spice";
    std::string holder = folder / "cells/holder.spice";
    write(buffer, ".subckt buffer a y\nrpull a y 1k\n.ends\n");
    write(holder, ".subckt holder out\ncload out 0 1p\n.ends\n");
    write_netlists(folder / "first/netlists.spice", {buffer, holder});
    write_netlists(folder / "second/netlists.spice", {buffer, holder});
    Cache cache(folder / "cache");

    std::string first = cache.key(netlist_deck(folder / "first/netlists.spice"), folder / "first");
    std::string second = cache.key(netlist_deck(folder / "second/netlists.spice"), folder / "second");
    EXPECT_EQ(first, second);

    RunResult stored;
    stored.values = {{"level", 0.75}};
    stored.cpu_seconds = 1.5;
    cache.store(first, "probe", stored);

    std::optional<RunResult> loaded = Cache(folder / "cache").load(second);
    ASSERT_TRUE(loaded.has_value());
    EXPECT_TRUE(loaded->cached);
    EXPECT_EQ(loaded->values.at("level"), 0.75);
    EXPECT_EQ(entries(folder / "cache"), 1u);
}

TEST(BenchCache, ChangedCellNetlistChangesTheKey)
{
    TemporaryFolder folder("cache-cell-changed");
    std::string buffer = folder / "cells/buffer.spice";
    write(buffer, ".subckt buffer a y\nrpull a y 1k\n.ends\n");
    write_netlists(folder / "run/netlists.spice", {buffer});
    std::string deck = netlist_deck(folder / "run/netlists.spice");

    std::string before = Cache(folder / "cache").key(deck, folder / "run");
    EXPECT_EQ(Cache(folder / "cache").key(deck, folder / "run"), before);

    // a cache reads each file once, so the changed file needs a new run's cache
    write(buffer, ".subckt buffer a y\nrpull a y 2k\n.ends\n");
    std::string after = Cache(folder / "cache").key(deck, folder / "run");
    EXPECT_NE(after, before);
}

TEST(BenchRunner, FailedMeasureFailsNamingTheDeck)
{
    TemporaryFolder folder("runner-measure");
    write_load(folder / "first", "1p");

    // the run itself exits 0, so only the missing measure can fail it
    std::string message = error_of([&] { run_ngspice(rc_deck(folder / "first", "when v(out)=5"), folder / "run"); });
    EXPECT_NE(message.find("deck rc_probe"), std::string::npos) << message;
    EXPECT_NE(message.find("level"), std::string::npos) << message;
}

TEST(BenchRunner, MissingResultFails)
{
    Deck deck;
    deck.name = "probe";
    deck.expected = {"first", "second"};

    std::string message = error_of([&] { parse_results("first = 1.5e-10\n", deck); });
    EXPECT_NE(message.find("deck probe"), std::string::npos) << message;
    EXPECT_NE(message.find("second"), std::string::npos) << message;
}

TEST(BenchRunner, NonFiniteResultFails)
{
    Deck deck;
    deck.name = "probe";
    deck.expected = {"first"};

    for (const char* value : {"nan", "inf", "-inf", "NaN"}) {
        std::string message = error_of([&] { parse_results(std::string("first = ") + value + "\n", deck); });
        EXPECT_NE(message.find("not a finite number"), std::string::npos) << value << ": " << message;
    }
}

TEST(BenchRunner, ErrorLineFails)
{
    Deck deck;
    deck.name = "probe";
    deck.expected = {"first"};

    std::string message = error_of([&] { parse_results("first = 1\nError: no such vector second\n", deck); });
    EXPECT_NE(message.find("deck probe"), std::string::npos) << message;
}

TEST(BenchRunner, ReadsPrintLinesAndSkipsMeasureEchoes)
{
    Deck deck;
    deck.name = "probe";
    deck.expected = {"cell_rise_0_1"};

    std::string output = "cell_rise_0_1       =  2.854456e-11 targ=  1.835446e-10 trig=  1.550000e-10\n"
                         "cell_rise_0_1 = 2.854456e-11\n";
    EXPECT_DOUBLE_EQ(parse_results(output, deck).at("cell_rise_0_1"), 2.854456e-11);

    std::string message = error_of([&] { parse_results(output + "CELL_RISE_0_1 = 3e-11\n", deck); });
    EXPECT_NE(message.find("printed as both"), std::string::npos) << message;
}

TEST(BenchRunner, EchoAndPrintAgreeToTheirLastDigit)
{
    Deck deck;
    deck.name = "probe";
    deck.expected = {"settled_first_0_8"};

    // print drops a digit on a negative value; the first text is kept
    std::string echo = "settled_first_0_8 = -1.867914e-08\n";
    EXPECT_DOUBLE_EQ(parse_results(echo + "settled_first_0_8 = -1.86791e-08\n", deck).at("settled_first_0_8"),
                     -1.867914e-08);

    // 0.9e-5 and 1.1e-5 apart, relative to the larger
    EXPECT_EQ(error_of([&] { parse_results("settled_first_0_8 = 1.000009\nsettled_first_0_8 = 1.0\n", deck); }), "");
    std::string message =
        error_of([&] { parse_results("settled_first_0_8 = 1.0\nsettled_first_0_8 = 1.000011\n", deck); });
    EXPECT_NE(message.find("printed as both"), std::string::npos) << message;

    // a number and a word are never one value
    message = error_of([&] { parse_results("settled_first_0_8 = 1.0\nsettled_first_0_8 = failed\n", deck); });
    EXPECT_NE(message.find("printed as both"), std::string::npos) << message;
}

namespace {

DeckSetup stand_in_setup()
{
    DeckSetup setup;
    setup.models = source_path("tests/cases/bench/models.lib");
    setup.models_section = "typical";
    setup.netlist = source_path("tests/cases/bench/cells.spice");
    setup.conditions.vdd = 1.8;
    setup.conditions.temperature = 25.0;

    // unequal thresholds on every edge, so that a swapped edge moves a result
    liberty::Thresholds& thresholds = setup.conditions.thresholds;
    thresholds.input_rise = 0.4;
    thresholds.input_fall = 0.6;
    thresholds.output_rise = 0.5;
    thresholds.output_fall = 0.5;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.9;
    thresholds.slew_lower_fall = 0.3;
    thresholds.slew_upper_fall = 0.7;
    thresholds.slew_derate = 0.8;
    return setup;
}

}  // namespace

TEST(BenchMeasure, DelayAndTransitionOfAnRcStandIn)
{
    TemporaryFolder folder("measure-delay");
    CellSet set = read_cells(source_path("tests/cases/bench/cells.json"));
    const CellDescription& cell = set.cells.at(0);
    DeckSetup setup = stand_in_setup();
    std::string templates = read_file_text(source_path("decks/delay_arc.spice"));

    Deck deck = delay_deck(templates, cell, cell.arcs[0], {}, setup);
    RunResult result = run_ngspice(deck, folder / "run");
    ArcTables tables = delay_tables(deck, cell, cell.arcs[0], setup.conditions, result.values);

    // the stand-in pulls up through 10 kohm and down through 20 kohm
    for (std::size_t i = 0; i < cell.slew_index.size(); ++i) {
        for (std::size_t j = 0; j < cell.load_index.size(); ++j) {
            double slew = cell.slew_index[i];
            double rise_tau = 10e3 * cell.load_index[j];
            double fall_tau = 20e3 * cell.load_index[j];
            double rise_ramp = slew * 0.8 / (0.9 - 0.1);
            double fall_ramp = slew * 0.8 / (0.7 - 0.3);

            double cell_rise = ramp_crossing(0.5, rise_ramp, rise_tau) - 0.4 * rise_ramp;
            double cell_fall = ramp_crossing(0.5, fall_ramp, fall_tau) - 0.4 * fall_ramp;
            double rise_transition = (ramp_crossing(0.9, rise_ramp, rise_tau) - ramp_crossing(0.1, rise_ramp, rise_tau)) / 0.8;
            double fall_transition = (ramp_crossing(0.7, fall_ramp, fall_tau) - ramp_crossing(0.3, fall_ramp, fall_tau)) / 0.8;

            SCOPED_TRACE("slew " + std::to_string(i) + ", load " + std::to_string(j));
            EXPECT_NEAR(tables.cell_rise[i][j], cell_rise, 0.005 * cell_rise);
            EXPECT_NEAR(tables.cell_fall[i][j], cell_fall, 0.005 * cell_fall);
            EXPECT_NEAR(tables.rise_transition[i][j], rise_transition, 0.005 * rise_transition);
            EXPECT_NEAR(tables.fall_transition[i][j], fall_transition, 0.005 * fall_transition);
        }
    }

    // a step into an RC crosses half way after ln 2 time constants
    EXPECT_NEAR(tables.cell_rise[0][1], std::log(2.0) * 10e3 * 0.1e-12, 2e-12);
    EXPECT_NEAR(tables.cell_fall[0][1], std::log(2.0) * 20e3 * 0.1e-12, 2e-12);
}

TEST(BenchMeasure, PinCapacitanceOfCapacitors)
{
    TemporaryFolder folder("measure-capacitance");
    CellSet set = read_cells(source_path("tests/cases/bench/cells.json"));
    const CellDescription& cell = set.cells.at(0);
    DeckSetup setup = stand_in_setup();
    std::string templates = read_file_text(source_path("decks/pin_capacitance.spice"));

    Deck deck = capacitance_deck(templates, cell, set.pin_capacitance, setup);
    RunResult result = run_ngspice(deck, folder / "run");
    std::map<std::string, PinCapacitance> capacitance =
        pin_capacitances(deck, cell, setup.conditions, result.values);

    // 8 fF to VGND and 4 fF to VPWR both swing by the full supply
    EXPECT_NEAR(capacitance.at("A").rise, 12e-15, 0.05e-15);
    EXPECT_NEAR(capacitance.at("A").fall, 12e-15, 0.05e-15);
}

// Eight threads sharing two slots never hold more than two at once
TEST(BenchPool, SlotsHoldTheirCount)
{
    Slots slots(2);
    std::atomic<int> held{0};
    std::atomic<int> most{0};
    std::vector<std::thread> threads;
    for (int thread = 0; thread < 8; ++thread) {
        threads.emplace_back([&] {
            for (int round = 0; round < 50; ++round) {
                slots.acquire();
                int now = ++held;
                int seen = most.load();
                while (now > seen && !most.compare_exchange_weak(seen, now)) {
                }
                std::this_thread::yield();
                --held;
                slots.release();
            }
        });
    }
    for (std::thread& thread : threads)
        thread.join();
    EXPECT_LE(most.load(), 2);
    EXPECT_GE(most.load(), 1);
    EXPECT_NE(error_of([] { Slots none(0); }), "");
}
