# The reference bench

The bench holds the calculator to ngspice on long nets. Each combinational
driver (clkbuf_4, inv_6, nand3_2 and mux2_4) drives straight met1 and met3
lines loaded with buf_1 receivers, and ngspice runs the very same network
that the calculator and OpenSTA read. `acbench nets` writes each network once,
from one description, as SPEF for the calculator and OpenSTA and as a SPICE
subcircuit for ngspice, and compares four figures per arc and edge: driver
delay, driver-pin slew, wire delay to every receiver and far-end slew at
every receiver. signoff runs it as the `[[bench]]` named `nets`, and the
`[[spec]]` rows hold the worst error of each figure and set to its allowance.

## Nets

A net is one straight line on met1 or met3, cut into 25 µm segments with half
of each segment's capacitance at either end. R and C per micron are read at
run time from `$FLOW_HOME/platforms/sky130hd/setRC.tcl`.

| Layer | R | C |
|---|---|---|
| met1 | 0.8929 Ω/µm | 0.172375 fF/µm |
| met3 | 0.1567 Ω/µm | 0.214962 fF/µm |

A net of fanout N has its last receiver at the far end and the other N − 1
on 10 µm stubs of the same layer, spread evenly over the far half of the line
starting at its middle. The line is also cut at each stub's tap, so a tap
never moves to the nearest segment boundary. Every SPEF is written in the
lesson's units (`*T_UNIT 1 NS`, `*C_UNIT 1 PF`, `*R_UNIT 1 KOHM`).

Each point is a length, a fanout and the input slew of the driver, and
every point is run on both layers. The input slews span the far-end slews
that the bench's own long nets give the next stage (0.3 to 0.5 ns), because
a bench held at 0.1 ns hid a 6 to 9% driver-delay miss and a 10 to 14%
far-end slew miss on inv_6 into 2 mm of met1 (W1 in doc/design_review.rst).

| Set | (length, fanout, input slew) |
|---|---|
| tuning | (250 µm, 8, 0.05 ns), (500 µm, 2, 1.0 ns), (1000 µm, 4, 0.55 ns), (2000 µm, 1, 0.3 ns) |
| unseen | (375 µm, 3, 0.95 ns), (750 µm, 5, 0.25 ns), (1500 µm, 6, 0.06 ns), (1750 µm, 7, 0.4 ns) |

The two sets share no length, fanout or slew. The tuning points are what we
look at while designing. The unseen points were written once with the input
slews, and no design choice is made on them. The eight pins of the (250 µm,
8) net are a quarter of its load, so it carries the fast 0.05 ns edge, where
the planted `pins_dropped_eight` fault moves the driver delay most.

The points are in `decks/bench.json`. `acbench nets --points FILE` runs other
points from a file of `length fanout layer [slew_ns]` lines as a score, with
names of its own (`*_points_ratio`) and no gate. A line without a slew takes
`input_slew_ns` of `decks/bench.json` (0.1 ns), and a garbled, zero or
negative slew fails with the file and line. `tests/cases/bench/points.txt`
is an example.

## Decks and designs

One deck holds the four nets of one driver, layer and set, so a corner takes
16 decks. Each deck's folder under `build/bench/CORNER/` also gets the
design's structural Verilog (`design.v`, one input port per driver input of
each net), its SPEF, its SDC and OpenSTA's cases. Every input of the driver
is switched in turn under each of its side states (nand3_2's A, B and C;
mux2_4's A0 and A1 with both levels of the other data input, and S with both
data orders). Each net has its own input sources, ramped from a straight
edge whose time between the slew thresholds is its point's slew, and the SDC
gives each net's ports the same slew (`set_input_transition 0.55 [get_ports
d2_A]`), so ngspice, the calculator and OpenSTA see one edge. The measures
are listed in `decks/README.md`. The cells come from `build/extract` and the
models from signoff's header, so the bench simulates the same netlists as
signoff and the characterisation.

### Time step and windows

The step and windows come from the driver's own Liberty tables at each
net's input slew and whole load, as the characterisation takes them from
the cell's. A net's time constant is the wire's resistance plus the table
slew's equivalent resistance (slew over ln 4 and the load), into the whole
load. Its edge is its input ramp plus two time constants plus 50 ps, and it
settles for eight time constants after the cell's margin and its table
delay. The deck's largest step is a hundredth of the fastest net's edge, and
its halves last as long as the slowest net's settling. A far end not within
1% of its rail at the end of a half still fails the deck.

Once per driver, the first case of the tuning deck on met1 (which holds the
2 mm net) runs again at a quarter of its step, and every result that case
measures must agree with the deck's own to 0.1%; the bench fails otherwise.
One case keeps the check's cost near that of one more deck, where the whole
of mux2_4's six cases at a quarter step cost 300 CPU seconds. `nets.txt`
prints the largest change of each driver.

## Comparison

For each point, arc and output edge the calculator's figures are set beside
ngspice's. Where an arc has several side states, the slowest in ngspice's
driver delay is taken, as the Liberty takes it. The error is calculated minus
ngspice, and its ratio is |error| over the allowance, the larger of 5% of the
ngspice figure and 2 ps. `build/bench/CORNER/nets.csv` holds every row with
OpenSTA's figure and error beside ours, and `nets.txt` the worst per driver,
edge, figure and set, the worst per arc edge, and the session count.

A point fails the run instead of giving a figure when the driver's table
would be read past its grid at Ceff, when a far-end slew lies outside
buf_1's slew index, when the calculator's Ceff does not converge, or when a
deck's far end has not settled. The receivers' outputs are open in ngspice
and in the calculator, so the calculator reads their own delay below the load
grid. That delay is not a bench figure and is not compared.

The bench prints, per figure and set, the worst ratio over the claimed arcs
(`driver_delay_tuning_ratio` and so on) with the largest error in % and in ps
for reading, and OpenSTA's worst ratio as `sta_..._ratio`. The eight ratios
are the `[[spec]]` rows, each at most 1.

## Claimed arcs

`signoff/claimed` lists every driver arc and output edge that the bench
gates. Every arc edge of the four drivers is either claimed or stands on
`signoff/pending` as `bench:arc:CORNER/DRIVER/PIN/SENSE/EDGE` with its
measured error, never both. The bench checks this against `decks/cells.json`
on every full run and fails when a claimed arc has no result. A run never
drops an arc: the spec rows take every claimed row.

A claimed arc must also be timed by the drive behind a settled
characteristic, or by a resistor-like one. The bench fails when a claimed
arc's characteristic falls back to the linear resistance, which a review
run found up to 4.8 times its allowance off (mux2_4 falling forced to the
fall-back), or has not settled at its largest loads (doc/calculation.md,
Output characteristic).

## Planted faults

Each fault is a patch under `tests/faults/`, applied by signoff to a copy of
the project. Its build removes `build/cmake` and configures from scratch,
because a copied build tree compiles the original sources, and builds only
`acbench`. Every ngspice result of its bench run comes from the cache. The
ratios are from the same `.ci/run` (249 s for all four on two cores).

| Fault | Row that must fail | Row's ratio, clean / planted |
|---|---|---|
| `pins_dropped_eight`: zero pin capacitance on nets of eight or more loads | `driver_delay_tuning` | 0.95 / 3.25 |
| `pi_c1_c2_swapped`: C1 and C2 swapped in the pi reduction | `driver_delay_unseen` | 0.70 / 9.71 |
| `dmp_rise_fall_swapped`: each output edge takes the other edge's tables | `driver_delay_unseen` | 0.70 / 13.70 |
| `r_unit_read_as_ohms`: `*R_UNIT 1 KOHM` read as ohms | `wire_delay_unseen` | 0.63 / 19.98 |

## OpenSTA beside it

`sta/bench.tcl` reads the same Verilog, SPEF and our Liberty with
`dmp_ceff_elmore`, and reports the same four figures per case. A warning or
error on any read fails the run, so every SPEF that the bench writes is read
cleanly by OpenSTA. Case analysis alone leaves the other arcs into the output
pin in OpenSTA's delay calculation, so the script disables them with
`set_disable_timing` for each case and checks the chosen arc's delay and slew
against `report_dcalc`. OpenSTA's errors go into the CSV and the plots and
are not gated.

`plots/bench_histograms.py` draws the error histograms per driver and edge,
ours beside OpenSTA's, and the worst ratio per driver and figure, into
`build/bench/CORNER/plots/`, and lists the misses by arc in `misses.txt`.

## Results at tt

From `.ci/run` on a clean clone of commit 1cafa07, pinned to two cores,
with every ngspice session run cold (16 bench sessions). Worst error of each
driver, edge, figure and set in %, ours / OpenSTA 3.1.0's, both against
ngspice. A figure is the row with the largest ratio to its allowance.

| Driver, edge | driver delay tuning | driver delay unseen | wire delay tuning | wire delay unseen | driver-pin slew tuning | driver-pin slew unseen | far-end slew tuning | far-end slew unseen |
|---|---|---|---|---|---|---|---|---|
| clkbuf_4 rise | −3.5 / +1.7 | −3.0 / +1.0 | +1.4 / −11.2 | −3.0 / −11.7 | −3.7 / −8.6 | −1.6 / −9.1 | −3.7 / −6.3 | −1.5 / −7.3 |
| clkbuf_4 fall | −3.6 / +2.0 | −3.3 / +1.2 | +3.8 / −6.9 | +1.9 / −6.6 | +2.9 / +2.8 | +3.1 / +2.8 | +2.4 / +11.3 | +1.2 / +8.0 |
| inv_6 rise | −3.5 / +3.9 | −3.5 / +2.7 | +1.5 / −12.7 | +1.9 / −12.6 | −2.8 / −8.4 | −2.0 / −9.3 | −3.6 / −6.9 | +1.5 / −8.4 |
| inv_6 fall | −2.4 / +7.7 | −1.6 / +7.1 | −1.7 / −6.0 | −3.1 / −5.7 | +11.9 / +15.7 | +12.0 / +16.9 | +4.2 / +24.2 | +3.9 / +20.6 |
| nand3_2 rise | −2.3 / +2.0 | −1.6 / +1.0 | −3.0 / −6.3 | −6.6 / −9.0 | −3.2 / −5.8 | −1.3 / −5.7 | −3.2 / −5.8 | −1.2 / −4.6 |
| nand3_2 fall | +4.7 / +5.2 | +1.6 / +2.1 | +1.3 / −4.5 | +1.9 / −3.3 | −2.2 / −2.7 | −1.6 / −3.1 | −2.3 / −3.1 | −1.7 / −2.4 |
| mux2_4 rise | −3.1 / +1.5 | −2.7 / +1.1 | +1.3 / −11.2 | −3.1 / −11.7 | −3.7 / −8.4 | −1.6 / −8.9 | −3.7 / −6.4 | −1.5 / −7.2 |
| mux2_4 fall | −2.8 / +0.8 | −2.7 / +0.6 | −5.9 / −4.0 | −7.5 / −4.1 | −21.6 / +6.5 | −20.1 / +6.1 | −12.5 / +18.2 | −13.4 / +13.8 |

Ten of the eighteen arc edges are claimed, and their worst ratios are 0.95
(driver delay, tuning, nand3_2 falling on the 250 µm met1 net with eight
receivers) and 0.70 (driver delay, unseen). The other eight miss and stand on
`signoff/pending` with these errors:

| Arc edge | Worst error | Where |
|---|---|---|
| inv_6 A falling | driver-pin slew +12.0% (+20.0 ps) | 1750 µm met1, fanout 7, unseen |
| nand3_2 A, B, C rising | wire delay −6.6% (−4.1 ps) | to the last stub receiver of 1750 µm met3, fanout 7, unseen |
| mux2_4 A0, A1, S (both senses) falling | driver-pin slew −20.5 to −21.6% (−74 to −78 ps) | 2000 µm met1, fanout 1, tuning |

The saturating driver of the tree response (doc/calculation.md) was chosen
on the tuning points. With the linear driver resistance the same tuning run
gave driver-pin slews up to +39% (inv_6 falling) and only nand3_2's driver
delay and mux2_4's falling wire delay within their allowance. mux2_4's
falling output is driven by a slow internal node, so its tables' slopes at
their largest loads are not yet those of a step, and the fitted knee is too
low (0.32): its tail comes out too strong. inv_6's falling edge has the
opposite error, because the real device's current near zero volts is
stronger than the square law's at the same knee. The unseen points were run
once, after that choice, and nand3_2's rising wire delay to the far half of
the 1750 µm met3 net missed there.

## Checks of the bench's own code

| Part | Tests |
|---|---|
| allowance, worst and spread | `BenchCompare`: just inside and just past 5% and 2 ps on both signs, the crossover at 40 ps, the worst of unequal rows in both orders |
| setRC reader, points file, bench description | `BenchLayerRc`, `BenchPoints`, `BenchDescription`: the platform's values, and each garbled or missing input failing with its file and line |
| net description | `BenchNetwork`, `BenchNetFiles`: taps, totals, cuts, and the SPEF read back with the same values |
| decks | `BenchNetsDeck`, `BenchSettled`: trigger edges by sense, slew levels, side levels, every result measured and printed, and a missing or non-finite measure failing the deck |
| points on the grids | `BenchEdgeCheck`: a driver lookup flagged as extrapolated, a failed Ceff, and a far-end slew just outside buf_1's slew index each fail the point |
| claimed list | `BenchClaimed`: garbled lines, an arc claimed and pending, an arc neither, and the committed lists against every arc |
| CSV and figures | `BenchReport`: signs and ratios by hand, only claimed rows counted |
| cache | `BenchCache.NetlistFilesOfTwoFoldersShareOneKey`: signoff's netlist file of absolute includes from two folders gives one entry |
| tree response | `SecondSimulation.BenchNetsUnderIdealRampMatchNgspice`: two bench nets under an ideal ramp, ngspice against the calculator, within 0.004 ps; `SecondSimulation.SaturatingDriverMatchesNgspice`: the saturating driver on the 2 mm met1 ladder, within 0.13 ps |
| OpenSTA script and plots | `sta_bench_checks` and `plots_bench_histograms` in ctest |

## Budget

The step and windows from the tables cut the bench's CPU time by 45% at tt.
Both figures below come from cold runs of `acbench nets --corner tt`, one of
commit 783623e (fixed 2 ps step, every point at 0.1 ns) and one of commit
a958a16, side by side on this 8-core machine, each pinned to two cores of
its own with two workers.

| Run | ngspice sessions | CPU seconds | wall seconds |
|---|---|---|---|
| 783623e, 2 ps step | 16 | 1688.2 | 884 |
| a958a16, step from the tables | 16 + 4 step checks | 921.4 + 200.0 = 1121.4 | 594 |

Per driver at tt, from the same run of a958a16 (CPU seconds, the step check
included):

| Driver | Cases per deck | Four decks | Step check | In all |
|---|---|---|---|---|
| clkbuf_4 | 1 | 80.3 | 43.8 | 124.1 |
| inv_6 | 1 | 79.3 | 46.9 | 126.2 |
| nand3_2 | 3 | 194.8 | 45.0 | 239.8 |
| mux2_4 | 6 | 567.0 | 64.3 | 631.3 |

For six drivers the corner issue can budget about 1,370 CPU seconds per
corner, taking dfrtp_2 and ebufn_2 at one case per deck like inv_6. That is
an estimate, since neither is on the bench yet, and the ss and ff figures
are not measured. mux2_4's six side-state cases take 62% of the bench's decks.

| Item | Figure |
|---|---|
| ngspice sessions per corner | 20 (four drivers, two layers, two sets, and one step check per driver) |
| planted faults | four CMake configurations and builds of `acbench`, every ngspice result from the cache |
