# The reference bench

The bench holds the calculator to ngspice on long nets. Each driver
(clkbuf_4, inv_6, nand3_2, mux2_4, dfrtp_2 from CLK to Q and ebufn_2 from A to
Z with TE_B low) drives straight met1 and met3 lines loaded with buf_1
receivers, and ngspice runs the very same network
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
starting at its middle. A point can instead spread them over the whole line
(`whole_line`), one every L/N, so that the first receiver sits near the
driver. The line is also cut at each stub's tap, so a tap never moves to the
nearest segment boundary. Every SPEF is written in the
lesson's units (`*T_UNIT 1 NS`, `*C_UNIT 1 PF`, `*R_UNIT 1 KOHM`).

Each point is a length, a fanout and the input slew of the driver, and
every point is run on both layers. Each stage is held to the bound with a
straight ramp at the driver's input. Behind a real cell and a long net the
input's shape moves delay between the two stages, and a stage's figures can
then miss the bound while their sum holds the path bound of 10%. Whole paths
carry that bound; their bench is not built yet (`bench:paths:tt` on
`signoff/pending`). The input slews span the far-end slews that the bench's
own long nets give the next stage (0.3 to 0.5 ns), because a bench held at
0.1 ns hid a 6 to 9% driver-delay miss and a 10 to 14%
far-end slew miss on inv_6 into 2 mm of met1 (W1 in doc/design_review.rst).

| Set | (length, fanout, input slew) |
|---|---|
| tuning | (250 µm, 8, 0.05 ns), (500 µm, 2, 1.0 ns), (1000 µm, 4, 0.55 ns), (2000 µm, 1, 0.3 ns) |
| unseen | (375 µm, 3, 0.95 ns), (750 µm, 5, 0.25 ns), (1500 µm, 6, 0.06 ns), (1750 µm, 7, 0.4 ns) |
| review | (1545 µm, 2, 0.589 ns), (1580 µm, 2, 0.9 ns), (2000 µm, 7, 1.5 ns), (2000 µm, 8, 1.5 ns), and with their receivers over the whole line (1500 µm, 8, 0.5 ns), (2000 µm, 8, 0.2 ns), (1500 µm, 8, 0.6 ns) and (1900 µm, 8, 1.4 ns) |

The tuning and unseen sets share no length, fanout or slew. The tuning
points are what we look at while designing. The unseen points were written
once with the input slews, and no design choice is made on them. The review
set holds nets where reviews found misses past the other two sets. With
every receiver in the far half, no net of theirs has a receiver near the
driver, where mux2_4's falling and inv_6's rising wire delay came out short.
(2000 µm, 8) is the far corner of the required range, run over the whole
line at 0.2 ns and in the far half at 1.5 ns, where mux2_4's falling
driver-pin slew comes out slow. At 1.4 ns over the whole line (1900 µm, 8)
a drive that straightens at slow inputs makes the nearest receiver's wire
delay short. They gate like the others. The eight pins of the (250 µm,
8) net are a quarter of its load, so it carries the fast 0.05 ns edge, where
the planted `pins_dropped_eight` fault moves the driver delay most.

The points are in `decks/bench.json`. `acbench nets --points FILE` runs other
points from a file of `length fanout layer [slew_ns] [layout]` lines as a score, with
names of its own (`*_points_ratio`) and no gate. A line without a slew takes
`input_slew_ns` of `decks/bench.json` (0.1 ns), a line may end in
`whole_line` or `far_half`, and a garbled, zero or negative slew or an
unknown layout fails with the file and line. `tests/cases/bench/points.txt`
is an example.

## Decks and designs

One deck holds the nets of one driver, layer and set (four, and eight for
the review set), so a corner
takes 36 decks and six step checks. Each deck's folder under `build/bench/CORNER/` also gets the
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

dfrtp_2 cannot be switched up and down like a gate. Its deck holds RESET_B
low from time 0 and releases it with a 0.01 ns edge as D rises, then 1 ns
later raises CLK with the net's slew (Q rises) and lowers it, lowers D, and
1 ns later raises CLK again (Q falls). Every Q measure counts from the
release, the falling edge's from after the first clock fall, and Q is
checked at its rail at the end of each clock-high period. The SDC puts one
propagated clock on every CLK port with the net's slew and 0.01 ns on D and
RESET_B, and the run fails if the calculator times an arc at any slew other
than the net's. ebufn_2's TE_B is held at 0 in the deck and in OpenSTA (by
case analysis). Our calculator has no `set_case_analysis`, so in its design
TE_B stays a port, TE_B to Z is timed as well, and only A to Z is compared.
The clear arc of dfrtp_2 and the enable arc of ebufn_2 are no bench case.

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
for reading, and OpenSTA's worst ratio as `sta_..._ratio`. The twelve ratios
are the `[[spec]]` rows, each at most 1. The bound is claimed with buf_1
receivers. A receiver that draws more charge up to its threshold than its
Liberty capacitance, such as a lightly loaded inv_6, gets a rising wire
delay that is short beyond the bound.

## Claimed arcs

`signoff/claimed` lists every driver arc and output edge that the bench
gates. Every arc edge of the six drivers is either claimed or stands on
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
ratios are from the cold `.ci/run` of commit 31a824e on a clean clone (202 s
for all four).

| Fault | Row that must fail | Row's ratio, clean / planted |
|---|---|---|
| `pins_dropped_eight`: zero pin capacitance on nets of eight or more loads | `driver_delay_tuning` | 0.989 / 3.44 |
| `pi_c1_c2_swapped`: C1 and C2 swapped in the pi reduction | `driver_delay_unseen` | 0.678 / 7.97 |
| `dmp_rise_fall_swapped`: each output edge takes the other edge's tables | `driver_delay_unseen` | 0.678 / 35.66 |
| `r_unit_read_as_ohms`: `*R_UNIT 1 KOHM` read as ohms | `wire_delay_unseen` | 0.646 / 19.98 |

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

From the cold `.ci/run` of commit deb064b on a clean clone, on eight cores
(the bench runs six workers). Worst error of each driver, edge, figure and
set in %, ours / OpenSTA 3.1.0's, both against ngspice. A figure is the row
with the largest ratio to its allowance, over every arc of the driver and
edge, claimed or not.

| Driver, edge | driver delay tuning | driver delay unseen | wire delay tuning | wire delay unseen | driver-pin slew tuning | driver-pin slew unseen | far-end slew tuning | far-end slew unseen |
|---|---|---|---|---|---|---|---|---|
| clkbuf_4 rise | −2.6 / +1.9 | −2.2 / +0.8 | −1.2 / −11.2 | −3.2 / −11.7 | −3.7 / −8.5 | −2.2 / −8.9 | −3.8 / −6.3 | −1.3 / −7.3 |
| clkbuf_4 fall | +1.9 / +2.2 | −1.6 / +1.0 | +4.3 / −6.6 | +1.3 / −6.5 | +2.8 / +2.5 | +2.0 / +2.6 | +2.2 / +11.2 | +1.6 / +7.8 |
| inv_6 rise | −3.3 / +3.1 | −3.4 / +2.7 | −2.2 / −12.4 | −1.8 / −12.7 | −3.7 / −6.6 | −2.7 / −9.5 | −4.5 / −7.1 | −1.4 / −8.1 |
| inv_6 fall | +3.0 / +4.1 | −2.1 / +6.7 | +3.8 / −5.9 | +6.1 / +11.1 | +5.5 / +9.3 | +7.4 / +14.3 | +4.3 / +22.8 | +2.1 / +20.1 |
| nand3_2 rise | −1.8 / +2.2 | −1.2 / +0.9 | −3.2 / −6.3 | −6.6 / −9.0 | −3.4 / −5.9 | −2.0 / −5.7 | −3.3 / −5.8 | −1.2 / −4.6 |
| nand3_2 fall | +4.9 / +5.5 | +1.2 / +2.0 | +1.3 / −4.5 | +1.8 / −3.3 | −2.3 / −2.7 | −2.7 / −3.1 | −2.4 / −3.1 | −2.1 / −2.4 |
| mux2_4 rise | −2.4 / +1.6 | −2.0 / +0.9 | −1.4 / −11.2 | −3.2 / −11.7 | −3.6 / −8.3 | −2.0 / −8.9 | −3.6 / −6.4 | −1.4 / −7.2 |
| mux2_4 fall | −1.0 / +0.9 | −0.9 / +0.7 | +4.8 / −4.4 | +1.6 / −3.4 | +2.3 / +5.3 | +2.8 / +5.4 | +2.0 / +17.6 | +1.9 / +13.3 |
| dfrtp_2 rise | −1.3 / +1.1 | −0.9 / +0.7 | −3.2 / −6.3 | −6.6 / −9.0 | −3.2 / −5.7 | −1.3 / −5.8 | −3.1 / −5.2 | −1.2 / −4.7 |
| dfrtp_2 fall | −1.3 / +1.1 | −1.0 / +0.6 | +4.3 / −6.7 | +1.1 / −6.0 | +1.9 / +1.8 | +1.0 / +1.8 | +1.3 / +8.6 | −1.3 / +5.8 |
| ebufn_2 rise | +1.0 / +7.2 | −0.5 / +5.2 | −7.4 / −8.4 | −10.0 / −10.8 | −2.9 / +4.3 | −1.2 / +4.9 | −2.8 / +4.3 | −1.1 / +4.9 |
| ebufn_2 fall | +3.0 / +7.5 | +0.8 / +3.7 | +1.2 / −6.7 | +2.0 / −5.4 | −1.9 / +6.2 | −1.9 / +5.1 | −1.5 / +5.6 | −1.9 / +5.0 |

OpenSTA's ebufn_2 delays run high because it adds Z's own 5.00 fF (driver
off) to each net's load, while our load index is the external load, as
signoff's arcs check simulates it (the row `sta:liberty:ebufn_2/Z/capacitance`
of `signoff/pending`). The kit shifts its index by Z's capacitance instead;
written that way, our table failed six items of signoff's arcs check.

The review set, from the same run:

| Driver, edge | driver delay review | wire delay review | driver-pin slew review | far-end slew review |
|---|---|---|---|---|
| clkbuf_4 rise | −2.5 / +0.9 | −3.5 / −12.5 | −2.0 / −9.2 | −1.6 / −12.1 |
| clkbuf_4 fall | −1.7 / +1.2 | −3.7 / −7.2 | +3.2 / +4.5 | −1.4 / +10.1 |
| inv_6 rise | −3.6 / +3.7 | −8.2 / −13.7 | +2.2 / −7.7 | −1.4 / −15.6 |
| inv_6 fall | −2.2 / +2.3 | +6.7 / +80.3 | +9.8 / +14.4 | +9.3 / +22.2 |
| nand3_2 rise | −1.6 / +0.8 | −7.1 / −9.9 | −2.1 / −6.0 | −1.5 / −6.3 |
| nand3_2 fall | +0.9 / +2.1 | +2.0 / −4.2 | −2.9 / −3.3 | −2.4 / −3.7 |
| mux2_4 rise | −2.2 / +1.1 | −3.5 / −12.5 | −2.1 / −9.2 | −1.7 / −11.9 |
| mux2_4 fall | −1.0 / +1.0 | +2.9 / +19.9 | +5.5 / +7.0 | +2.6 / +16.6 |
| dfrtp_2 rise | −1.2 / +0.6 | −7.1 / −9.9 | −1.5 / −6.5 | −0.9 / −6.2 |
| dfrtp_2 fall | −1.2 / +0.6 | −2.1 / −6.8 | +1.5 / +2.7 | −1.4 / +7.7 |
| ebufn_2 rise | −0.6 / +2.3 | −8.6 / −10.3 | −1.2 / +1.6 | −1.0 / +1.6 |
| ebufn_2 fall | −0.7 / +3.0 | +2.2 / −6.3 | −2.3 / −2.5 | −2.0 / −4.0 |

Thirteen of the twenty-two arc edges are claimed. The twelve spec rows, the
worst ratio over the claimed arc edges, each at most 1:

| Figure | tuning | unseen | review |
|---|---|---|---|
| driver delay | 0.989 (nand3_2 A falling, 250 µm met1, fanout 8, 0.05 ns, +4.95%) | 0.434 | 0.502 |
| wire delay | 0.279 | 0.650 | 0.732 |
| driver-pin slew | 0.742 | 0.549 | 0.905 (mux2_4 S positive falling, 2000 µm met1, fanout 8, 1.5 ns, +4.53%, +17.65 ps) |
| far-end slew | 0.753 | 0.411 | 0.482 |

mux2_4's falling arc edges take the drive of power 3 (doc/calculation.md,
Drive shape). It holds their wire delay to the receiver nearest the driver
on long met1 with eight receivers over the whole line, at 0.2 ns on 2 mm and
at 1.4 ns on 1.9 mm, and makes their driver-pin slew slow at slow inputs on
long met1, where A0 and A1 miss and S positive reaches 0.905. The drive has
had its last attempt under that fault, so A0 and A1 falling stand on
`signoff/pending`. The nine arc edges that miss:

| Arc edge | Worst error | Where | Cause |
|---|---|---|---|
| inv_6 A falling | driver-pin slew +9.77% (+51.67 ps, ratio 1.95) | 2000 µm met1, fanout 8, 1.5 ns, review; 1.49 at 1750 µm met1, fanout 7, 0.4 ns, unseen; 1.11 at 1000 µm met1, fanout 4, 0.55 ns, tuning | the characteristic fitted from the tables is 3 to 7% under the cell's own current below 0.4 V, so the pin's tail on long met1 is slow |
| inv_6 A rising | wire delay −8.21% (−3.89 ps, ratio 1.64) | to r5_0/A of 1500 µm met1, fanout 8 over the whole line, 0.6 ns, review; 0.69 on the same net at 0.5 ns | the straight drive's ramp ends 12 ps after the pin crosses its middle, so its current stops rising there and the nearest receiver's delay comes out short |
| nand3_2 A, B, C rising | wire delay −7.08 to −7.09% (−5.74 ps, ratio 1.42) | to r6_7/A of 2000 µm met3, fanout 8, 1.5 ns, review; 1.33 to r3_6/A of 1750 µm met3, fanout 7, 0.4 ns, unseen; 1.62 to 1.63 at 1390 µm met3, fanout 8, 0.0714 ns, a review's point outside the bench | buf_1's input capacitance rises as it switches; on the 1750 µm net with seven linear 2.23 fF receivers ngspice gives 57.50 to 57.52 ps, where we give 57.56 ps |
| mux2_4 A0 falling | driver-pin slew +5.04% (+19.67 ps, ratio 1.01) | 2000 µm met1, fanout 8, 1.5 ns, review; 0.99 at fanout 7 | the drive of power 3 rises faster at its start than the cell's current, and at this slow input the pin's edge comes out slow; a power falling with the input slew gave 0.46 here but missed the nearest receiver's wire delay at 1900 µm, fanout 8 over the whole line, 1.4 ns (1.12), where power 3 holds |
| mux2_4 A1 falling | driver-pin slew +5.46% (+21.32 ps, ratio 1.09) | 2000 µm met1, fanout 8, 1.5 ns, review; 1.07 at fanout 7 | as A0's; the power falling with the input slew gave 0.55 here and 1.07 at 1900 µm, fanout 8 over the whole line, 1.4 ns |
| dfrtp_2 CLK rising | wire delay −7.07% (−5.73 ps, ratio 1.41) | to r6_7/A of 2000 µm met3, fanout 8, 1.5 ns, review; 1.32 to r3_6/A of 1750 µm met3, fanout 7, 0.4 ns, unseen; 1.62 at 1390 µm met3, fanout 8, 0.0714 ns, a review's point outside the bench | as nand3_2's: on the 1750 µm net with seven linear 2.23 fF receivers ngspice gives 57.52 ps, where we give 57.56 ps (single ngspice runs of the net with the decks of commit 9110893) |
| ebufn_2 A rising | wire delay −10.01% (−5.82 ps, ratio 2.00) | to r1_4/A of 750 µm met1, fanout 5, 0.25 ns, unseen; 1.48 at 1000 µm met1, fanout 4, 0.55 ns, tuning; 2.77 (−13.83%) at 945 µm met1, fanout 8, 1.04 ns, a review's point outside the bench | as nand3_2's, under a 1.65 ns driver-pin rise: with five linear 2.23 fF receivers ngspice gives 52.25 ps, where we give 52.30 ps |

The output characteristic of mux2_4's falling arcs comes from loads of 1
and 2 pF, past the internal node, and their drive has the shape of a stage
behind that node (doc/calculation.md, Drive shape). The unseen and review
points were run after the design choices of doc/calculation.md were made on
the tuning points.

On the failing case of the review (inv_6 falling into 2 mm of met1, fanout
1), against ngspice:

| Input slew | 0.1 ns | 0.25 ns | 0.32 ns | 0.5 ns |
|---|---|---|---|---|
| driver delay, before / now | +2.0 / +3.5% | −6.1 / −1.2% | −6.3 / −1.6% | −9.2 / −1.9% |
| driver-pin slew | +11.9 / +7.0% | −23.9 / +5.8% | −23.6 / +5.5% | −20.1 / +8.4% |
| wire delay | +1.3 / +0.0% | −3.5 / +1.8% | −4.2 / +2.3% | −1.6 / +3.8% |
| far-end slew | +3.4 / +0.7% | −9.9 / +0.8% | −13.6 / +0.9% | −12.4 / +1.6% |

"Before" is commit 783623e with its input slew set to each value, and "now"
is commit a958a16, each on a points file of that one net.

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

The step and windows from the tables cut the bench's CPU time by about half
at tt. CPU seconds move with the load on the machine, so the two commits were
run cold side by side, each pinned to two cores of its own with two workers:
commit 783623e (fixed 2 ps step, every point at 0.1 ns) and commit f13981f.

| Run | ngspice sessions | CPU seconds, first pair | CPU seconds, second pair |
|---|---|---|---|
| 783623e, 2 ps step | 16 | 1688.2 | 1527.0 |
| f13981f, step from the tables | 16 decks + 4 step checks | 921.4 + 200.0 | 796.2 + 173.0 |

The first pair ran at a958a16's decks, which are those of f13981f, while
other work shared the machine; the second pair with the machine otherwise
idle. In the cold `.ci/run` of f13981f on a clean clone, pinned to two
cores, the bench took 703.2 CPU seconds and 386 s of wall time:

| Driver | Cases per deck | Four decks | Step check | In all |
|---|---|---|---|---|
| clkbuf_4 | 1 | 42.5 | 29.0 | 71.5 |
| inv_6 | 1 | 40.7 | 31.0 | 71.7 |
| nand3_2 | 3 | 112.7 | 31.9 | 144.6 |
| mux2_4 | 6 | 373.1 | 42.2 | 415.3 |

mux2_4's six side-state cases took 59% of that bench. With six drivers, in
the cold `.ci/run` of commit e0981e6, the bench took 636.8 CPU seconds in
30 sessions and 417.1 s of wall time (dfrtp_2 and ebufn_2 have one case per
deck). With the review set, in the cold `.ci/run` of commit b67c78a on a
clean clone on this machine's eight cores, the bench took 1518.9 CPU
seconds in 42 sessions and 797.7 s of wall time, the review set's twelve
decks 205.3 CPU seconds of it. The same run's characterisation took 1.58
times the CPU seconds of e0981e6's for the same decks, so the two runs'
figures differ by the machine as well. The ss and ff figures are not
measured.

| Item | Figure |
|---|---|
| ngspice sessions per corner | 42 (six drivers, two layers, three sets, and one step check per driver) |
| cold `.ci/run` on a clean clone of e0981e6, pinned to two cores | 2751 s (characterisation 956.2 CPU s for the delay and capacitance sessions and 1424.9 CPU s for the constraint searches, 1245.3 s wall; signoff's spec rows 417 s, its faults 344 s) |
| cold `.ci/run` on a clean clone of b67c78a, eight cores, every step in turn | 3673 s (characterisation 1554.6 and 2203.3 CPU s, 1942.3 s wall; signoff's spec rows 799 s, its faults 217 s) |
| cold `.ci/run` on a clean clone of 77c6796, eight cores, the sanitizer step beside the characterisation | 3222 s (characterisation 1250.4 and 2118.3 CPU s, 1779.4 s wall; signoff's spec rows 1012 s with the bench's 1943.0 CPU s and 1011.8 s wall, its faults 208 s) |
| cold `.ci/run` on a clean clone of 25c7afe, eight cores, the 12-point constraint index, the bench on four workers | 3328 s (characterisation 1720.2 and 9483.3 CPU s, 2315.0 s wall on seven workers; signoff's spec rows 569 s, its faults 219 s) |
| cold `.ci/run` on a clean clone of 38d23af, eight cores, the delay sessions on three workers beside the searches, the bench on six | 3228 s (characterisation 1791.0 and 8647.8 CPU s, 2164.2 s wall on seven workers; signoff's spec rows 612 s, the bench 610.6 s wall, its faults 228 s) |
| cold `.ci/run` on a clean clone of f183b80, eight cores, the table check beside the bench | 3534 s (characterisation 1873.7 and 9460.6 CPU s, 2374.5 s wall on seven workers; signoff's spec rows 637 s, its faults 276 s) |
| cold `.ci/run` on a clean clone of 2fe320d, eight cores, the bench's longest sessions first | 1712 s (characterisation 1114.6 and 5253.7 CPU s, 1300.3 s wall on seven workers; signoff's spec rows 179 s, the bench 835.0 CPU s and 177.7 s wall, the table check 36.9 CPU s, its faults 106 s) |
| cold `.ci/run` on a clean clone of cf5aad7, eight cores, the review set of six points | 1956 s (characterisation 1118.9 and 5572.7 CPU s, 1389.5 s wall on seven workers; signoff's spec rows 323 s, the bench 1617.9 CPU s and 321.8 s wall, its faults 124 s) |
| cold `.ci/run` on a clean clone of 2a548ef, eight cores, the review set of eight points | 3422 s (characterisation 1694.3 and 8347.4 CPU s, 2157.7 s wall on seven workers; signoff's spec rows 854 s, the bench 4153.5 CPU s and 851.2 s wall, its faults 215 s) |
| planted faults | four CMake configurations and builds of `acbench`, every ngspice result from the cache |

The bench queues its sessions longest first, so that no long one starts
last: the decks by their count of cases (mux2_4's six, nand3_2's three), with
each step check counted as four, the divisor of its step. On the session
times of the `.ci/run` of f183b80 this order would end the bench's six
workers after 552 s where the order of the drivers took 611 s. The `.ci/run` of 2fe320d, in this order, took 0.59 times the
ngspice CPU seconds of f183b80's for the same characterisation decks
(1114.6 against 1873.7), so the two runs' times differ by the machine as
well. With six review points against three, the bench took 1617.9 CPU
seconds in the run of cf5aad7 against 835.0 in that of 2fe320d. The run of
2a548ef took 1.50 times cf5aad7's ngspice CPU seconds for the same
characterisation decks (10041.7 against 6691.6), and its bench, with eight
review points, 4153.5. Its 3422 s leave 178 s of CI's hour, so a slower
machine or a longer bench can take CI past the hour.

## Run time beside OpenSTA

`tools/benchmark-sta` times `arrivalcalc` and OpenSTA's `dmp_ceff_elmore`
(`sta/benchmark.tcl`, which reads the same Verilog, SPEF, SDC and the kit's
tt Liberty and runs `sta::find_delays`) under `/usr/bin/time`, each pinned
to one core. It is a benchmark, not a test. The large design is written by
`acbench design --nets 10000`: 10,000 bench nets drawn with a fixed seed from
the bench's drivers, lengths, fanouts, slews and both layers, each an RC
network of the bench's net writer with buf_1 receivers on output ports. At
commit 4db8755, with the bench's four combinational drivers, it held 54,425
cells and 74,475 nets (the 10,000 with parasitics, 20,050 input nets and
44,425 receiver outputs). Since dfrtp_2 and ebufn_2 joined the bench (commit
9110893) it draws from six drivers, and with the kit's Liberty ebufn_2's
TE_B to Z arcs on long nets fall outside the kit's 0.13 pF load index and
fail (16 failed arc edges in a 50-net design of seed 1), so the figures
below have not been run again.

Before is the calculation of commit 548f900 (every receiver ran its own
Ceff search at each load's slew), built with the flattening netlist reader
and bit-by-bit SPEF matching added so that it reads gcd; that build is not
a commit of its own. After is commit 4db8755: receivers taken from their
own stage, Newton steps and the tabled drive fit. Medians of three runs:

| Design | Tool | Wall s | Peak RSS MiB | Time ratio to OpenSTA |
|---|---|---|---|---|
| gcd (504 nets with parasitics) | arrivalcalc before | 115.94 | 49.6 | 161 |
| gcd | arrivalcalc after | 10.50 | 49.5 | 14.6 |
| gcd | OpenSTA | 0.72 | 52.1 | 1 |
| 10,000 bench nets | arrivalcalc before | 2076.66 | 612.2 | 44.0 |
| 10,000 bench nets | arrivalcalc after | 311.59 | 640.2 | 6.60 |
| 10,000 bench nets | OpenSTA | 47.21 | 253.5 | 1 |

The runs were made here on 2026-12-20 with `/usr/bin/time -f '%e %M'`
and `taskset`, one tool to a core, while other work shared the machine's
other cores. OpenSTA's runs on the 10,000 nets and the first before run
there were made by `tools/benchmark-sta`, the rest by hand with the same
commands (the three before runs of the 10,000 nets took 2120.69, 2071.74
and 2076.66 s). gcd's before run read one SDC of the flow's `create_clock`
and our transitions, since that code reads no other command of the flow's
SDC.

OpenSTA's time on the 10,000 nets is mostly reading the SDC's 20,050
`set_input_transition` lines: in a run split by command it took 49.6 s in
`read_sdc`, 4.0 s in `read_spef` and 3.3 s in `find_delays`. Against its
delay calculation alone our 311.59 s is therefore about 94 times longer,
not 6.6. On gcd the split was not measured.

Most of the time left is the drive: its fit to the table (RK4 runs on one
capacitor) and the pi behind it, three fits and two pi runs per arc edge,
against OpenSTA's closed-form single-pole driver. The memory is the trees
and pi models of every net, kept for both edges while the design is timed.
The driver delays, wire delays and slews of gcd moved by at most 9e-6 of
their value with the new solvers (0.001 ps of 115.82 ps), and one row of
the bench by 1e-4 ps. Receiver delays changed where a pin is reached by
more than one arc, since they are now taken at the slew the receiver's
stage uses.

