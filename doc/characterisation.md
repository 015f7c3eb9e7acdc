# Characterisation

We characterise the bench's cells ourselves because the calculator is held to
ngspice, and ngspice runs the Magic-extracted netlists, not the netlists behind
the kit's tables. The chain is short. `magic/extract.tcl` extracts each cell
from the kit's `.mag` view with `extresist` and `ext2spice` (`cthresh 0`) into
`build/extract/CELL.spice`, with the ports rewritten into the kit SPICE
netlist's order. `acbench characterise` then fills the deck templates in
`decks/`, runs them in ngspice and writes `build/lib/CORNER/arrivalcalc_CORNER.lib`.
The copy under `lib/` is committed, and signoff's `rebuilt` check holds it
equal to the one just built.

| Item | Choice |
|---|---|
| Device models | `libs.tech/combined/sky130.lib.spice`, section tt |
| Sessions | one per cell, arc and side state, plus one per cell for pin capacitance; each loads the models once and changes the ramp and load with `alter` |
| Input edge | a straight ramp whose 20 to 80% time is the index slew |
| Thresholds, units, conditions | read from the kit's tt Liberty header and written unchanged |
| Delay and slew | 50% to 50%, and 20 to 80% divided by the slew derate, on both output edges of one transient |
| Pin capacitance | charge over swing on each edge, 0.1 ns ramp, 1 fF load |
| Grids | our own, geometric, every load index to 0.5 pF and buf_1's slew index to 10.24 ns (see `decks/README.md`) |
| Workers | two, each in its own run folder under `build/runs/`, one thread per ngspice run |
| Cache | `build/cache/`, keyed on the SHA-256 of the deck text with every `.include` and `.lib` replaced by the SHA-256 of its content |

A failed run, a missing named result or a non-finite one is an error that
names the deck. It is never cached and never replaced by a value.

## Results at tt

The figures come from `.ci/run` on a clean clone of commit 6417b9f with an empty
HOME and a cold cache, on the 8-core development machine.

| Figure | Value |
|---|---|
| ngspice sessions | 9 (5 delay, 4 pin capacitance) |
| ngspice CPU seconds | 142.1 |
| characterisation wall time | 74.8 s on two workers |
| whole `.ci/run` | 195 s |
| signoff verdict | SIGNOFF OPEN, with the two left-out cells below open |
| kit median error at tt, written cells | 9.80% (limit 10%) |
| signoff `arcs` | 18 of 18 items within 5% or 2 ps, on and between grid points |

Signoff's `reference` check compares our tables with the kit's at the kit's
index points. Our tables are slower than the kit's for every cell. In one
side-by-side ngspice run of nand2_1 (A falling with B high, 122 ps ramp,
63 fF load), the kit's plain transistor netlist rose in 537 ps, our extracted
netlist in 581 ps, and the kit's table gives 462 ps. So part of the gap lies in
the models and part in the extracted source and drain resistance (diffusion
contacts of 185 and 585 ohm per cut in Magic's rules).

| Cell | Kit median error at tt | In the tt Liberty |
|---|---|---|
| clkbuf_4 | 7.6% | yes |
| inv_6 | 11.9% | yes |
| buf_1 | 13.8% | no, listed on `signoff/pending` |
| nand2_1 | 21.6% | no, listed on `signoff/pending` |

The per-cell medians were taken from signoff's `models/reference.tt.csv` of the
run with all four cells. The library median with all four cells was 13.6%. We
left out the cell that signoff named furthest, one at a time, until the
library met its bar: nand2_1 first, then buf_1 (11.1% without nand2_1). A left-out
cell is still simulated in every run, and it returns to the Liberty when its
row leaves the pending list.

## Sequential cells

dfrtp_2 and dfxtp_1 are not characterised yet. When they are, their decks
start with RESET_B low, release it before the first clock edge and clock known
values so that Q toggles both ways, and every edge is measured by count after
that window. Setup and hold of D are found by bisection with a count limit.
Signoff compares constraints only roughly, so the written setup and hold values
get a gated check of our own: a second ngspice search, for both D edges, at
input slews off the grid and at every corner, holds each written value to 5%
or 2 ps. The row `bench:constraints:setup_hold` on the pending list stands
until that check runs in CI.
