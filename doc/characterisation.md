# Characterisation

We characterise the bench's cells ourselves because the calculator is held to
ngspice, and ngspice runs the Magic-extracted netlists, not the netlists behind
the kit's tables. `magic/extract.tcl` extracts each cell from the kit's `.mag`
view with its capacitance (`extract all`, then `ext2spice` with `cthresh 0`
and no `extresist`) into `build/extract/CELL.spice`, with the ports rewritten
into the kit SPICE netlist's order. `acbench characterise` then fills the deck
templates in `decks/`, runs them in ngspice and writes
`build/lib/CORNER/arrivalcalc_CORNER.lib`. The copy under `lib/` is committed,
and signoff's `rebuilt` check holds it equal to the one just built.

| Item | Choice |
|---|---|
| Cells | inv_6, clkbuf_4, buf_1, nand2_1, nand3_2, mux2_4, dfrtp_2, dfxtp_1, ebufn_2 |
| Extraction | capacitance only; Magic's resistors are kept for comparison runs (`EXTRACT_MODE=rc`) |
| Device models | `libs.tech/combined/sky130.lib.spice`, section tt |
| Sessions | one per cell, arc and side state, one per flip-flop for its delay arcs, one per three-state enable arc, plus one per cell for pin capacitance (two for a three-state cell); each loads the models once and changes the ramp and load with `alter` |
| Constraints | setup, hold, recovery, removal and pulse widths of the flip-flops by bisection, every search of the corner in lockstep (see Sequential cells) |
| Input edge | a straight ramp whose 20 to 80% time is the index slew |
| Thresholds, units, conditions | read from the kit's tt Liberty header and written unchanged |
| Delay and slew | 50% to 50%, and 20 to 80% divided by the slew derate, on both output edges of one transient |
| Side states | every state is simulated and the slowest is written per table point |
| Pin capacitance | charge over swing on each edge, 0.1 ns ramp, 1 fF load |
| Grids | our own, geometric, every load index to 0.5 pF (mux2_4's to 2 pF) and buf_1's slew index to 10.24 ns, with extra points where a table bends between its neighbours and for the four bench drivers (see `decks/README.md`, Grids) |
| Workers | two unless `--jobs` says otherwise (`.ci/run` gives one fewer than the machine's cores), each in its own run folder under `build/runs/delays/` or `build/runs/constraints/`, one thread per ngspice run; the delay sessions run beside the constraint searches on at most three of the workers, and the searches' steps on the rest until they end |
| Cache | `build/cache/`, keyed on the SHA-256 of the deck text with every `.include` and `.lib` replaced by the SHA-256 of its content |

A failed run, a missing named result or a non-finite one is an error that
names the deck. It is never cached and never replaced by a value. The same
holds for extraction: a cell whose layout is missing or fails to extract, and a
netlist with no capacitor on one of its signal ports, stop the script with the
cell's name. Without the capacitor check a netlist that came out bare would be
judged by signoff as a plain netlist, against 25% instead of 10%.

## Arcs

| Cell | Arc | Sense | Side states simulated |
|---|---|---|---|
| inv_6 | A to Y | negative_unate | none |
| clkbuf_4, buf_1 | A to X | positive_unate | none |
| nand2_1 | A, B to Y | negative_unate | the other input high |
| nand3_2 | A, B, C to Y | negative_unate | the other two inputs high |
| mux2_4 | A0 to X | positive_unate | S low, A1 low and high |
| mux2_4 | A1 to X | positive_unate | S high, A0 low and high |
| mux2_4 | S to X | positive_unate | A0 low, A1 high |
| mux2_4 | S to X | negative_unate | A0 high, A1 low |

mux2_4's S arcs are written as the kit writes them, as two timing groups
without `when`, one for each data order. The S path is slow (a 282 ps falling
delay into 0.5 fF at the fastest slew, in our first run of its deck), so mux2_4 leaves 1 ns rather than
0.3 ns after each ramp for the cell's own delay (`settle_margin_ns` in
`decks/cells.json`). With the default margin its output had not reached the
rail at the end of the edge, and acbench stopped on that point.

## Why capacitance only

The device models already hold the source and drain access resistance. The
combined models read for this change are `continuous/models_fet.spice` and,
for special_nfet_01v8, the `sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`
that section tt includes:

| Device | `nrd`, `nrs` default | `rsh` (Ω/□) | Per terminal in nand2_1 |
|---|---|---|---|
| nfet_01v8 | 0.14/w | 89.1·nf/w + 443.5 | 125 Ω (w = 0.65) |
| pfet_01v8_hvt | 0.14/w | 361·nf/w + 1489 | 259 Ω (w = 1) |
| special_nfet_01v8 | 0 | 1.0 | none |

Both model cards set `rdsmod = 0`, and the access resistance `rsh·nrd` and
`rsh·nrs` still applies (the RC run with `nrd=0 nrs=0` below is 5% faster than
plain RC). ext2spice writes no `nrd` or `nrs`, so the defaults hold for every
extracted device. `extresist` then adds Magic's own diffusion
and contact resistors on top (Magic's rules give 120 and 197 Ω/□ for n and p
diffusion and 185 and 585 Ω for their contacts). In the RC extraction of
nand2_1 the resistors at the device source and drain terminals are:

| Device | Drain | Source |
|---|---|---|
| X0 pfet (A) | 256.3 Ω (VPWR) | 26.6 Ω (Y) |
| X1 nfet (A) | 140.5 Ω (Y) | 49.8 Ω to X2 (internal node) |
| X2 nfet (B) | 49.8 Ω to X1 (internal node) | 158.0 Ω (VGND) |
| X3 pfet (B) | 26.6 Ω (Y) | 254.1 Ω (VPWR) |

So an RC-extracted device carries both the model's 125 or 259 Ω and Magic's
27 to 256 Ω at the same terminal. We extract with capacitance only because of
the model cards, not because that variant meets the kit median.

Two things go without resistance in a capacitance-only netlist. No model has
gate resistance, so the poly resistance that `extresist` extracts is lost.
special_nfet_01v8 (four devices in each flip-flop) has `nrd = nrs = 0`, so its
source and drain have no resistance at all. We measured dfrtp_2's CLK to Q
once in both modes, with `acbench characterise --cells dfrtp_2` on
`build/extract` and on an `EXTRACT_MODE=rc` extraction, at tt, from the code
of commit 5d3ffe8. At 0.08 ns and 20 fF:

| Table | Capacitance only | RC | Difference | Median over the 144 points |
|---|---|---|---|---|
| cell_rise | 438.4 ps | 445.1 ps | +1.5% | +1.6% |
| cell_fall | 480.9 ps | 476.5 ps | −0.9% | −0.8% |
| rise_transition | 126.6 ps | 141.0 ps | +11.4% | +11.1% |
| fall_transition | 82.7 ps | 91.2 ps | +10.3% | +13.9% |

The delays move by less than 2% at that point (−3 to +7% over the table), so
the resistance that capacitance-only extraction leaves out, special_nfet_01v8's
included, is not a large part of CLK to Q. The transitions move by 10 to 15%.
Both the capacitance on Q (0.416 fF with capacitance only, 0.707 fF with RC,
from `extract.txt` of the two runs) and the resistors on Q's output stage
change between the modes, and we did not separate the two. The RC session took
710 ngspice CPU seconds against 305 s for capacitance only.

The two modes differ in capacitance as well, because `extresist` splits each
net into nodes with capacitance of their own to the substrate. The capacitance
on each signal net, from `build/compare/MODE/netlists/extract.txt` of the run
below, in fF:

| Cell | Pin | Capacitance only | RC |
|---|---|---|---|
| inv_6 | A, Y | 1.500, 1.517 | 2.555, 2.948 |
| clkbuf_4 | A, X | 0.420, 0.956 | 0.532, 1.516 |
| buf_1 | A, X | 0.410, 0.361 | 0.504, 0.521 |
| nand2_1 | A, B, Y | 0.342, 0.357, 0.555 | 0.574, 0.601, 1.046 |
| nand3_2 | A, B, C, Y | 0.519, 0.616, 0.575, 1.095 | 0.824, 0.987, 0.920, 2.089 |
| mux2_4 | A0, A1, S, X | 0.373, 0.350, 1.155, 0.949 | 0.565, 0.578, 1.548, 1.501 |

The gap between the modes is therefore not resistance alone. To split the two
effects we also characterise the RC netlists with `nrd=0 nrs=0` written on
every device line, which keeps Magic's resistors and capacitance and removes
the model's access resistance.

## The modes against the kit

`tools/compare-extraction` characterises the six cells from four kinds of
netlist and runs `signoff run signoff/compare.toml -D mode=MODE --only
reference` on each. The kit's plain netlist is its own subcircuit from
`sky130_fd_sc_hd.spice`. The medians below were computed by
`tools/kit_medians.tcl` from signoff's `models/reference.MODE.csv` of each
run, as the error of each of our table entries relative to the kit's table
interpolated at our index point. The library figure of each run is signoff's
own, from its `report.json`.

| Cell | Plain, signed | Plain, absolute | C only, signed | C only, absolute | RC, signed | RC, absolute | RC with nrd=0 nrs=0 |
|---|---|---|---|---|---|---|---|
| inv_6 | −11.9% | 11.9% | −3.1% | 5.0% | +11.9% | 11.9% | 8.2% |
| clkbuf_4 | −14.1% | 14.1% | −3.3% | 5.5% | +7.6% | 7.6% | 4.4% |
| buf_1 | −6.9% | 10.6% | +10.5% | 10.5% | +13.8% | 13.8% | 8.5% |
| nand2_1 | +1.3% | 7.3% | +9.7% | 9.7% | +21.6% | 21.6% | 16.2% |
| nand3_2 | −8.5% | 9.4% | +2.9% | 5.4% | +20.1% | 20.1% | 14.2% |
| mux2_4 | −12.9% | 12.9% | +2.5% | 5.1% | +15.0% | 15.0% | 8.8% |
| library | −10.1% | 11.30% | +3.7% | 5.93% | +16.3% | 16.27% | 10.03% |

Every median of the last run is positive, so its signed and absolute medians
are equal. The absolute library medians are signoff's own figures, which our
script gives to the same first decimal. signoff judged the plain run as plain
(`kit_median_error_tt_plain_pct`, bound 25%) and the others as extracted
(bound 10%). These figures come from one run of
`COMPARE_JOBS=6 tools/compare-extraction` at commit 4d04d0d on the 8-core
development machine (4 minutes 9 seconds).

One nand2_1 arc at one table point shows where the time goes: A falling with B
high (`cell_rise`), 0.16 ns input slew, 0.05 pF load, from the same run.

| Netlist | cell_rise |
|---|---|
| kit's plain netlist | 456.7 ps |
| capacitance only | 464.8 ps |
| RC | 493.8 ps |
| RC with nrd=0 nrs=0 | 468.8 ps |
| kit's table, interpolated | 396.9 ps |

The RC netlist is 5.3% slower than the same netlist with `nrd=0 nrs=0`, which
is the access resistance counted a second time. Without the model's share the
RC netlist lies within 0.9% of the capacitance-only one, the rest being
Magic's resistors against the model's and the extra capacitance. The kit's
plain netlist in our ngspice is 15% slower than the kit's table at this point,
so much of the distance to the kit lies in the models and the simulator, not
in the extraction.

## Results at tt

The figures come from `.ci/run` on a clean clone of commit 2fe320d with CI
set, an empty HOME and a cold cache, on this machine's eight cores, with the
grids of decks/README.md (Grids) and the 12-point constraint index.

| Figure | Value |
|---|---|
| ngspice sessions | 28 (14 combinational delay, 2 flip-flop, 1 enable, 11 pin capacitance) and 142 of the constraint searches (24 steps) |
| ngspice CPU seconds | 1114.6, and 5253.7 for the 12140 constraint trials of 1548 searches |
| characterisation wall time | 1300.3 s on seven workers, the delay sessions beside the searches on one queue |
| whole `.ci/run` | 1712 s, unit tests, their sanitizer build and signoff included |
| signoff verdict | SIGNOFF PASS |
| kit median error at tt (signoff's figure) | 5.59% (limit 10%) |
| kit median error of the constraints at tt (signoff's figure, for the record) | 9.8% |
| signoff `arcs` | 165 of 165 items within 5% or 2 ps: each delay and slew table at one grid point and at the middle of one grid cell that signoff picks, and every setup, hold, recovery, removal and pulse width |

Every cell is written into the tt Liberty. The per-cell medians of the same
run, from `tools/kit_medians.tcl` on its `models/reference.tt.csv`:

| Cell | Signed median | Absolute median |
|---|---|---|
| inv_6 | −1.4% | 4.3% |
| clkbuf_4 | −3.5% | 5.8% |
| buf_1 | +10.6% | 10.6% |
| nand2_1 | +8.9% | 9.0% |
| nand3_2 | +2.9% | 5.3% |
| mux2_4 | +1.5% | 5.0% |
| dfrtp_2 | +2.3% | 6.4% |
| dfxtp_1 | +5.4% | 8.8% |
| ebufn_2 | +5.6% | 6.0% |

The bound is on the library median, one figure for the corner, and per-cell
medians are printed for the record. buf_1's tables are slower than the kit's
at 394 of its 448 compared points in this run, and those from the kit's
plain netlist at 99 of 384 on buf_1's grid of then (comparison run above),
so its extracted capacitance turns it from faster than the kit into slower,
by about the same median distance.

ext2spice writes a cell's capacitors in another order on each run, and
ngspice's roundoff follows the element order, so two extractions used to give
tables that differed by up to about 1e-4 of a value, and a bench ratio moved
by 0.002 between two cold runs. `magic/extract.tcl` now puts the capacitor
lines in one order (by node pair, then value) and numbers them again, so two
extractions give the same files and the same Liberty. signoff's `rebuilt`
check allows 1% or 0.5 ps.

Signoff's `reference` check compares our tables with the kit's at our index
points that lie inside the kit's index range, with the kit's table
interpolated there (the index column of its `models/reference.tt.csv` holds
our table's indices). Its library median is the figure that the `[[goal]]` in
`signoff/arrivalcalc.toml` holds to 10%. The goal fails when the figure is
missing, which is what a run would show if the netlists were judged as plain.

## Tables between grid points

Each table is read by bilinear interpolation, so the grid must be fine
enough that the table between its points is within 5% or 2 ps of ngspice,
as on them. signoff's `arcs` check runs each table at one grid point and at
the middle of one grid cell of its own choice. Our own check (`acbench
tables`) runs every table of every cell again at the `table_check` points
of `decks/cells.json`, each check slew with each check load, with the
characterisation's own decks, and compares the Liberty read bilinearly. It
runs as the `[[bench]]` "tables" of signoff, with one `[[spec]]` row per
cell on the worst ratio of the error to the larger of 5% and 2 ps, so it
gates CI.

The check's worst ratio per cell in the CI run of commit 2fe320d (18
sessions, 36.9 ngspice CPU seconds):

| Cell | Check slews (ns) | Check loads (fF) | Worst ratio | Where |
|---|---|---|---|---|
| inv_6 | 0.015, 0.12, 1.15, 1.4 | 3.5, 7.5, 32, 400 | 0.511 | cell_fall at 1.15 ns and 7.5 fF, 11.23 against 12.25 ps |
| clkbuf_4 | 0.015, 1.3 | 3.5, 400 | 0.224 | cell_rise at 1.3 ns and 3.5 fF |
| buf_1 | 0.015, 0.96, 4.4, 6.9, 7.6, 9.82 | 0.75, 1.4, 6, 350 | 0.502 | cell_rise at 0.96 ns and 0.75 fF, 138.57 against 142.14 ps |
| nand2_1 | 0.015, 0.24, 0.82 | 0.75, 7.5, 350 | 0.553 | A to Y cell_fall at 0.24 ns and 7.5 fF, 126.48 against 130.07 ps |
| nand3_2 | 0.015, 0.12, 1.15 | 3.5, 7.5, 400 | 0.446 | A to Y rise_transition at 0.12 ns and 7.5 fF |
| mux2_4 | 0.015, 1.3 | 3.5, 1500 | 0.217 | A1 to X cell_rise at 1.3 ns and 3.5 fF |
| dfrtp_2 | 0.015, 1.3 | 3.5, 400 | 0.226 | RESET_B to Q fall_transition at 1.3 ns and 3.5 fF |
| dfxtp_1 | 0.015, 1.3 | 3.5, 400 | 0.125 | CLK to Q cell_fall at 1.3 ns and 3.5 fF |
| ebufn_2 | 0.015, 1.3 | 3.5, 400 | 0.330 | TE_B to Z cell_rise at 1.3 ns and 3.5 fF |

The grids gained points where the middle of a grid cell missed, or came
close (decks/README.md, Grids). In a local run of the middle of every grid
cell of every table against the Liberty of commit b3cd0a4, which the CI
run of commit 2fe320d rebuilt byte for byte (9502 table entries), the worst ratio per
cell was:

| Cell | Entries | Worst ratio |
|---|---|---|
| inv_6 | 624 | 0.511 |
| clkbuf_4 | 484 | 0.254 |
| buf_1 | 1320 | 0.502 |
| nand2_1 | 880 | 0.553 |
| nand3_2 | 1728 | 0.462 |
| mux2_4 | 2288 | 0.268 |
| dfrtp_2 | 726 | 0.423 |
| dfxtp_1 | 484 | 0.125 |
| ebufn_2 | 968 | 0.399 |

The worst middles of inv_6, buf_1 and nand2_1 are among the check points
above.

The design review's 1180 fresh points of its own (7984 table entries,
Design review, G1) came to a worst ratio of 0.53 (buf_1 rising at 6.9 ns
and 6 fF). On those points, where the ratio was above 0.3, every written
delay was faster than ngspice and most written slews were slower, as
linear interpolation gives on a delay that bends downward between its
points.

## Sequential cells

dfrtp_2 and dfxtp_1 are described in `decks/cells.json` by their `ff` group
(`clocked_on`, `next_state` and, for dfrtp_2, `clear : "!RESET_B"`), as the
kit's Liberty describes them. We write the same groups and timing types as the
kit: CLK to Q as `rising_edge` and `non_unate` with both Q edges, RESET_B to Q
as `clear` (`cell_fall` and `fall_transition` only), `setup_rising` and
`hold_rising` of D against CLK for both D edges, `recovery_rising` and
`removal_rising` of RESET_B, and `min_pulse_width` of CLK (high and low) and of
RESET_B (low), each with `related_output_pin : "Q"`.

**Delay arcs.** One session per cell (`decks/arc_sequence.spice`) runs one
transient per table point. Each transient holds RESET_B low from time 0 and
releases it with a fast edge 1 ns before the first clock edge, which is far
more than any recovery time of these cells. It then clocks a 0 in, so that a
cell without a reset also starts from a known value, raises D and clocks it
in (Q rises), lowers D and clocks it in (Q falls). dfrtp_2 then clocks a 1 in
again and lowers RESET_B with the point's slew (Q falls through the clear
arc). Each clock edge of the sequence has the point's slew, and D and the
release use the grid's fastest ramp, half a phase away from any clock edge.
Every measure starts at its own edge (`td`), so only edges after the reset
window are counted, and Q is checked at its rail before and after each
measured edge (within 1% of the supply). A check that fails, a missing
measure or a failed run stops the characterisation with the deck's name, as
for the other cells (finding R11 of the design review).

**Constraints.** Every setup, hold, recovery, removal and pulse width is
found by bisection on the time between the 50% points of the two input
ramps (for a pulse, between its own two 50% points), with 5 fF on Q. A trial
passes when the edge under test leaves Q at the intended value, Q's last 50%
crossing comes no later than 1.1 times the reference CLK to Q delay of that
Q edge after CLK's 50% point, and Q is still within 10% of that rail at the
end of the trial. The reference delays, one per clock slew and Q edge, are
simulated in the first step with D settled long before and after the edge.
The 10% push-out is the kit's own criterion for setup, hold and recovery
(`violation_delay_degrade_pct : 10` on its constraint groups). For hold the
intended value is the one D had before it changed after the edge. Removal
is judged differently, because the clock edge must then be ignored: it
passes when Q stays within 10% of 0, watched for 4 ns past the trial's
edges, since near the boundary the latch resolves late (Q rose 2.0 ns after
a release 355 ps behind a 0.6 ns CLK edge). Removal depends on the cell's
history. At a 0.6 ns CLK and a fast RESET_B it came out between 355 and
373 ps after a first clock edge under reset, at 375 ps with D raised 1 ns
before the edge, and between 415 and 450 ps with D high from time 0, and
signoff's arcs check found the cell still failing at 393.6 ps. Recovery and
removal trials therefore start from RESET_B low and D high at time 0, with
no clock edge before the trial's own, the longest of the three. The RESET_B pulse passes when Q falls to within 10% of 0 and
stays there for the same 4 ns; CLK is held high through it, so that the
slave latch is open to the master when RESET_B returns, which is the harder
of the two clock levels. A pulse width runs from a triangle that just reaches
50% to a full-swing pulse, so at slow slews the written width can be a
triangle narrower than the pulse's own ramp.

Constraint trials are judged, not tabled, so their decks use `reltol=1e-4
chgtol=1e-16` and a step four times a delay deck's. On one step of the
search (58 trials of dfrtp_2) that moved no Q crossing by more than 0.12 ps
from the delay decks' settings, in a quarter of the CPU time.

| Setting | Value | Reason |
|---|---|---|
| load on Q | 5 fF | a light load, so that the push-out is the latch's own |
| push-out | 10% of the reference CLK to Q delay | the kit's criterion |
| resolution | 0.5 ps | a quarter of the 2 ps floor of our check below |
| bracket | the settled lead (1 ns) plus the longer part of each ramp, on both sides of the clock edge; pulses from a triangle reaching 50% to a full-swing pulse 1 ns wider | no sign is assumed (hold and recovery are often negative) |
| count limit | 16 steps | the widest bracket (7 ns, both pins at 1.5 ns) needs 14 halvings to reach 0.5 ps, one more step simulates both ends; a search still open after 16 fails with no value |
| index | 0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.25, 1.5 ns for both pins | reaches the kit's 1.5 ns; the tables bend most at small CLK slews and cross zero along a diagonal (recovery), where 2 ps is the whole allowance |
| first points | 0.01, 0.2, 0.6, 1.5 ns for both pins | searched first from the outer bracket |
| later points | 2 ps either side of the value interpolated from the first points | in a local run of every point from the outer bracket, the interpolated value lay within 3.8 ps of the one found at half the later points and within 16.4 ps at all |

Each search starts with both ends of its bracket simulated: an end of the
outer bracket that does not give the expected verdict fails the search, and
so does one still open at the count limit. Nothing is defaulted. The points
whose slews both lie in the first points are searched first; every other
point then starts 2 ps either side of the value interpolated bilinearly
(linearly for a pulse width) from them. When both ends of that bracket give
the same verdict, the bracket moves outward, each new end twice the last
width away and never past the outer bracket, until it holds a fail below a
pass; then it is halved as before. On the 12-point index the 1548 searches
took 12140 transients, where searching every point from the outer bracket
took 23737 in a local run, and the two Liberty files differ by at most
0.49 ps at any point. The searches of
all cells at a corner advance in lockstep: each step is a few sessions per
cell, about one per worker, holding one transient per open search, and every
step of every cell finishes before the next begins, so the workers stay busy
and each step is cached.

**Our check of the constraints.** signoff only simulates each constraint at
one grid point, and only checks that the cell works at the value and fails
30% short of it. Our own check (`acbench constraints`) searches the
constraints again in ngspice off the grid, at the pairs of CLK and
constrained-pin slews that `constraint_check_ns` in `decks/cells.json` names:
setup and hold of both flip-flops for both D edges, and dfrtp_2's recovery
and removal. It has its own decks and its own method, a sweep of six evenly
spaced offsets a step, refined until the interval is under 0.5 ps, with the
criterion above; its recovery and removal trials start, as the
characterisation's do, from RESET_B low and D high at time 0 with no clock
edge before the trial's own. Each written value, interpolated bilinearly from
our Liberty, must lie within 5% or 2 ps, whichever is larger, of the value
found. It runs as a `[[bench]]` of signoff per flip-flop with `[[spec]]`
rows on the worst ratio of setup and hold and of recovery and removal, so it
gates CI. A table that misses stands on signoff/pending by name with its
error. The pairs are the four of the failing cases in issue order (0.1 /
0.1 and 1.0 / 0.3 ns for setup and hold, which are now grid points; 0.4 /
1.0 and 0.1 / 1.0 ns for recovery and removal), the middle of the widest
interval in both axes (1.375 / 1.375 ns), and small slews off the grid
(0.02 / 1.125 and 0.13 / 0.02 ns; 1.125 / 0.02 ns for recovery and
removal). In the `.ci/run` of commit 25c7afe every written value held, with
the worst error of each cell and group:

| Cell | setup, D rising | setup, D falling | hold, D rising | hold, D falling | recovery | removal | worst ratio |
|---|---|---|---|---|---|---|---|
| dfrtp_2 | +1.44 ps (+3.68%) at 0.13 / 0.02 | +0.98 ps (+1.27%) at 0.13 / 0.02 | −0.78 ps (−6.09%) at 0.13 / 0.02 | −0.97 ps (−25.98%) at 0.13 / 0.02 | −0.86 ps (−1.29%) at 0.1 / 1.0 | −0.49 ps (−0.07%) at 0.4 / 1.0 | 0.720 |
| dfxtp_1 | +1.49 ps (+4.17%) at 0.13 / 0.02 | +1.06 ps (+1.35%) at 0.13 / 0.02 | −0.74 ps (−10.29%) at 0.13 / 0.02 | −0.64 ps (−12.30%) at 0.13 / 0.02 | | | 0.746 |

The error is the written value less the searched one, at the pair with the
largest ratio to the larger of 5% and 2 ps. The check took 417.4 and
273.5 ngspice CPU seconds in 12 sessions per cell. The design review's
185 fresh points of its own (Design review, Q2) came to a worst ratio of
0.62.

## Three-state cells

ebufn_2's Z is written with `three_state : "TE_B"` and `function : "A"`.
A to Z is an ordinary `combinational` arc simulated with TE_B held low.
TE_B to Z is `three_state_enable` (`negative_unate`): each table point turns
the driver off with Z at one rail, changes A, and turns the driver on with the
point's slew, so that Z leaves the opposite rail, first rising, then falling
(finding R12). An ideal switch (100 Ω on, 1e15 Ω off) holds Z at the rail
it will leave until TE_B crosses its 50% threshold, where the arc's delay
starts, and Z must be within 10% of that rail there, or the deck fails.
Without the switch, A's change pushes the floating Z past the supply (2.2 V
into 0.5 fF in our first run). With the switch opened at the start of the
enable ramp instead, the driver, already partly on, draws Z off the rail long
before TE_B's threshold on a slow ramp: at 1.6 ns and 0.5 fF the rising 20 to
80% time came out at 507 ps against 205 ps, and signoff's arcs check, which
measured 204 ps there, failed the table by 149%. Released at the threshold,
the same point gives 288.1 ps and 204.6 ps, against signoff's 289.7 ps and
204 ps.

`three_state_disable` is not characterised. Its delay is set by the pull
resistor and the level chosen as the end of the edge, neither of which the
calculator or the bench uses, because the bench holds TE_B low on every net.
It is listed on signoff/pending by name with this reason.

Liberty asks for a three-state output's capacitance with the driver off, so
Z's capacitance comes from a second capacitance session in which Z is swung by
a source with TE_B high (A low and high, the greater taken). A and TE_B are
measured as other inputs, TE_B with A at both levels.
