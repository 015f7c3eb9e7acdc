# ArrivalCalc

ArrivalCalc is a wire-delay calculator for sky130_fd_sc_hd designs. It reads a
gate-level Verilog netlist, a Liberty file per corner and a SPEF file, and for
every driver arc and edge it reports the driver delay, the wire delay to each
load pin and the slew each receiver sees. Each figure is printed with the
quantities behind it, so a timing engineer can follow every picosecond by hand.

We check the calculator against our own ngspice runs. The cells are extracted
from the kit's layout with Magic, characterised by `acbench` into our own
Liberty, and that Liberty is judged by the `signoff` command against fresh
ngspice runs and against the kit's tables.

## Quick start

Both commands install what they need from Debian's packages (they use `sudo`
when not run as root), configure and build into `build/cmake`, and need the
sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `tools/run-example` | builds and runs `arrivalcalc` on its embedded default, the lesson's `lwire` design (1 mm of met1 from buf_2 into buf_1, with its SPEF and constraints) and the kit's tt Liberty, then prints our figures for net `w` beside OpenSTA's `dmp_ceff_elmore` on the same SPEF |
| `tools/run-tests` | builds and runs the unit tests with `ctest` |

`tools/run-example --netlist F.v --spef F.spef --constraints F.sdc --liberty F.lib`
runs the calculator on a design of your own, and `--csv FILE` also writes one
row per net, arc, edge and load pin. It reads what the flow writes: a
hierarchical netlist with buses, the OpenRCX SPEF and the SDC of
`write_sdc`. `--constraints` can be repeated, and the files are read in
order. The flow's SDC sets no transitions, and we take no default, so give
them in a file of your own after it (`tests/cases/gcd/transitions.sdc`). The
method, and how each SDC command is used, are in `doc/calculation.md`.

`tools/compare-design OUT` times the flow's routed gcd (`tests/fixtures/gcd`)
in the calculator and in OpenSTA's `dmp_ceff_elmore`, and prints the
differences arc by arc and pin by pin with histograms in `OUT`; they are
compared, not gated. `tools/benchmark-sta` times the calculator beside
OpenSTA on gcd and on 10,000 bench nets written by `acbench design`; the
figures are in `doc/bench.md`.

The comparison with OpenSTA is `tools/compare-lesson`. Its figures are
compared, not gated: on the lesson's rising edge we find Ceff 154.9 fF and a
driver delay of 590.6 ps where OpenSTA gives 157.9 fF and 600.4 ps (the
table in `doc/calculation.md`).

## The reference bench

`acbench nets --corner tt` times clkbuf_4, inv_6, nand3_2, mux2_4, dfrtp_2
(CLK to Q) and ebufn_2 (A to Z) on met1 and met3 nets with buf_1 receivers,
in ngspice, in the calculator and in OpenSTA, from one description of each
net. Every point carries its own
input slew, from 0.05 to 1.5 ns. It writes `build/bench/tt/nets.csv` and
`nets.txt`, and prints the worst error of each figure and set as a ratio to
its allowance, the larger of 5% and 2 ps. `--points FILE` runs other points
(`length_um fanout layer [slew_ns] [layout]`) as a score, and
`/usr/bin/python3 plots/bench_histograms.py --csv build/bench/tt/nets.csv --output DIR`
draws the error histograms and the errors against input slew, and lists the
misses by arc. `signoff/claimed` is the list of driver arcs the bench gates,
and every other arc stands on `signoff/pending` with its measured error. The
bound is claimed with buf_1 receivers. A receiver that draws more charge up
to its threshold than its Liberty capacitance, such as a lightly loaded
inv_6, gets a rising wire delay that is short beyond the bound. The method,
the claimed arcs and the figures of the last run are in `doc/bench.md`.

`acbench characteristics LIB...` prints the output characteristic that the
calculator fits for every arc and edge of a Liberty file, and counts the arcs
that fall back to a linear driver resistance.

## What is built

| Part | State |
|---|---|
| SPEF, Liberty and structural Verilog readers | built, with unit tests |
| RC tree and Elmore delay per node, coupling capacitors grounded and counted | built |
| Moments y1 to y3, pi model, DMP Ceff per arc and edge with the driver's held output characteristic, tree response, receiver delays, arc report in text and CSV | built, checked by hand computations and a second ngspice simulation (`doc/calculation.md`) |
| Hierarchical and bus netlists flattened, SPEF matched bit by bit, the flow's SDC | built; the flow's gcd beside OpenSTA in the ctest `gcd_sta_compare` |
| Magic extraction with capacitance only (`magic/extract.tcl`) | inv_6, clkbuf_4, buf_1, nand2_1, nand3_2, mux2_4, dfrtp_2, dfxtp_1, ebufn_2 |
| Characterisation (`acbench characterise`) at tt | the same nine cells with the flip-flops' setup, hold, recovery, removal and pulse widths and ebufn_2's enable arc, written to `build/lib/tt/` and committed under `lib/tt/` (see `doc/characterisation.md`) |
| Our own check of the delay and slew tables (`acbench tables`) | every table of the nine cells at the `table_check` slews and loads between grid points in `decks/cells.json`, one `[[spec]]` row per cell |
| Our own check of the constraints (`acbench constraints`) | setup and hold of dfrtp_2 and dfxtp_1 and recovery and removal of dfrtp_2, at the pairs of slews off the grid in `decks/cells.json`, three `[[spec]]` rows |
| Reference bench on nets (`acbench nets`) over length, fanout and input slew, OpenSTA beside it (`sta/bench.tcl`), histograms (`plots/`) | six drivers at tt (dfrtp_2 from CLK to Q, ebufn_2 from A to Z); nine arc edges miss and stand on `signoff/pending` (`doc/bench.md`) |
| ebufn_2's `three_state_disable` arc | left out of the Liberty, with its reason on `signoff/pending` |
| Path report, bench paths, SDF, other corners | not built yet, each a row of `signoff/pending` |

`signoff/pending` is the one list of what is not met yet, with a reason on each
row.

## Characterising the cells

```
EXTRACT_CELLS="inv_6 clkbuf_4 buf_1 nand2_1 nand3_2 mux2_4 dfrtp_2 dfxtp_1 ebufn_2" magic -dnull -noconsole \
  -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/extract.tcl
build/cmake/acbench characterise --corner tt
```

Extraction keeps the layout's capacitance and leaves out Magic's resistors,
because the device models already hold the source and drain access
resistance. It writes `build/extract/CELL.spice` in the kit netlist's port
order and a report `build/extract/extract.txt` with the capacitance on each
signal port. A cell that fails to extract, or whose netlist has no capacitor on
a signal port, stops the script with the cell's name. `EXTRACT_MODE=rc` keeps
Magic's resistors for comparison runs, and `tools/compare-extraction` runs the
whole comparison of plain, capacitance-only and RC netlists against the kit.

`acbench` runs one ngspice session per cell, arc and side state, one per
cell for pin capacitance, and the flip-flops' constraint searches in
lockstep, on two workers unless `--jobs` says otherwise (`.ci/run` gives it
one fewer than the machine's cores). It caches each result under
`build/cache/` and writes `build/lib/tt/arrivalcalc_tt.lib` with a short
report beside it. From a cold cache that is 28 sessions and 1114.6 ngspice
CPU seconds, and 142 search sessions and 5253.7 CPU seconds, 1300.3 s on
seven workers (`.ci/run` on a clean clone of commit 2fe320d, eight cores).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
`signoff run signoff/arrivalcalc.toml` reads our Liberty in OpenSTA and Yosys,
simulates its arcs again in ngspice on the very netlists we characterised,
compares it with the kit's tables, checks that the committed Liberty equals the
one just built, runs the reference bench and our own checks of the tables and
the constraints against their `[[spec]]` rows, and plants our faults, each of
which must fail its bench row. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on
`signoff/pending`.

CI runs `.ci/run`: it installs what it uses, passes the unit tests (once more
under AddressSanitizer and UndefinedBehaviorSanitizer, in `build/sanitize`,
beside the extraction and the characterisation), extracts and characterises
the cells, runs `signoff run` whole, draws the
bench's histograms into `build/bench/tt/plots/` and prints the pending list.

## Tools

| Tool | Used for |
|---|---|
| ngspice | characterisation and every reference figure |
| Magic | extraction from the kit's `.mag` views |
| OpenSTA, Yosys | reading our Liberty, inside `signoff`; OpenSTA also times the lesson, the bench nets and the flow's gcd beside us (`sta/lesson.tcl`, `sta/bench.tcl`, `sta/design.tcl`) |
| Python 3 with matplotlib (Debian's `python3-matplotlib`, for `/usr/bin/python3`) | the bench's histograms and the gcd comparison |
| `signoff` | sign-off of the Liberty, the faults and the committed views |
| tclsh with tcltest | tests of the extraction's netlist checks, `tools/kit_medians.tcl`, `tools/compare_lesson.tcl` and `sta/bench.tcl` |
| the flow's `platforms/sky130hd/setRC.tcl` under `$FLOW_HOME` | R and C per micron of the bench nets |
| CMake, g++, Eigen, GoogleTest, nlohmann-json, CLI11, OpenSSL | building and testing |

## Layout

| Folder | Contents |
|---|---|
| `src/` | the calculator library: `spef/`, `liberty/`, `netlist/`, `rc/`, `dcalc/`, `timing/`, `write/` |
| `apps/` | `arrivalcalc` and `acbench` |
| `decks/` | SPICE deck templates and the cell descriptions |
| `magic/` | extraction Tcl |
| `sta/` | OpenSTA Tcl for the comparisons |
| `plots/` | matplotlib scripts for the bench's histograms |
| `signoff/` | `arrivalcalc.toml`, `pending`, `claimed` (the bench's claimed arcs), and `compare.toml` for the extraction comparison |
| `lib/` | committed Liberty, generated by `acbench` |
| `tests/` | `unit/` (GoogleTest), `extract/`, `compare/` and `sta/` (tcltest), `plots/` (Python unittest), `cases/` (inputs we write), `fixtures/` (files from elsewhere), `faults/` (planted-fault patches) |
| `doc/` | design notes (`calculation.md`, `characterisation.md`, `bench.md`) and `design_review.rst` |
