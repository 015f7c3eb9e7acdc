# Characterisation decks

`acbench characterise` fills the templates here once per ngspice session
and reads back the named results that each session prints. A delay session
covers one cell, arc, side state and corner. It loads the models once and then
runs one transient per table point, changing the input ramp and the load with
`alter`. Each transient ramps the related input up and then down, so both
output edges of the point come from the same run. A capacitance session covers
one cell and ramps each input in turn.

Placeholders are written `{{NAME}}`. A placeholder without a value, or a value
without a placeholder, is an error, so a template and acbench cannot drift
apart unnoticed.

## Files

| File | Contents |
|---|---|
| `cells.json` | the cells, their ports in the kit netlist's order, pins, arcs, side states and index grids |
| `kit.json` | paths under `$PDK_ROOT` to the models, the LEF and each corner's kit Liberty, and the corner's model section |
| `delay_arc.spice` | one arc under one side state, at every point of the cell's grid, or of its check points (`acbench tables`) |
| `pin_capacitance.spice` | every input of a cell, by charge over swing on each edge; for a three-state cell also its output, swung with the driver off |
| `arc_sequence.spice` | a flip-flop's CLK to Q and clear arcs from reset, or a three-state enable arc from the opposite rail, at every point of the cell's grid or of its check points |
| `constraint_search.spice` | one step of the lockstep setup, hold, recovery, removal and pulse-width searches of one flip-flop |
| `constraint_check.spice` | one step of our own check of the constraints (`acbench constraints`) |
| `bench.json` | the reference bench: drivers, receiver, the slew of a points line without one, segment and stub lengths, layers, the tuning, unseen and review points with their input slews (and a receiver layout where it is not the far half), the allowance, the steps per edge and the step check |
| `bench_nets.spice` | the four nets of one driver, layer and set, every input of the driver switched in turn, or dfrtp_2 clocked from reset (`acbench nets`) |

## cells.json

Slews are in ns and loads in pF. The input is a straight ramp, and a table
slew is its time between the kit's slew thresholds (20 and 80% at tt) divided
by the kit's slew derate.

| Key | Meaning |
|---|---|
| `reach` | the last slew and load index that every grid must reach, so that the bench never reads a table by extrapolation |
| `pin_capacitance` | the input slew and the output load of the capacitance sessions |
| `power_pins` | the `pg_type` of each supply port; `primary_power` and `nwell` sit at the nominal voltage, the others at 0 |
| `slew_reach_ns` | a cell's own slew reach where it differs from `reach` (10 ns for buf_1) |
| `side_states` | the levels of the other inputs for an arc, one session each; `{}` when there are none |
| `output_resistance_ohm` | an upper bound on the cell's output resistance, used only to make each transient long enough |
| `settle_margin_ns` | time left after each ramp for the cell's own delay, 0.3 ns unless given (1 ns for mux2_4, whose S path is slow, and for the flip-flops) |
| `timing_type` | `combinational` unless given; `rising_edge`, `clear` and `three_state_enable` arcs take no side states, their decks set the inputs |
| `ff` | a flip-flop's `clocked_on`, `next_state` and active-low `clear`, as Liberty's ff group |
| `constraint_slew_ns` | the index of both pins of every constraint table of a flip-flop |
| `constraint_first_ns` | the points of the index searched first from the outer bracket, both ends included; every other point is searched around the value interpolated from them |
| `constraint_check_ns` | the `[CLK, constrained pin]` slew pairs at which `acbench constraints` searches setup and hold (`setup_hold`) and recovery and removal (`recovery_removal`, cells with a clear only) again; each lies strictly inside the index |
| `capacitance_states` | side states of the capacitance measurement for pins that start no combinational arc, and for a three-state output with its driver off |
| `constraints` | the load on Q (5 fF), the push-out that fails a trial (10%), the resolution (0.5 ps), the count limit (16 steps) of every constraint search and the half width (2 ps) of the first bracket around a prediction |
| `slew_ns`, `load_pf` | the index grid of every table of the cell |
| `table_check` | the slews (`slew_ns`) and loads (`load_pf`) at which `acbench tables` simulates every delay and slew table of the cell again, each slew with each load; two values at least on each axis, each strictly between two grid points |

The transient after each ramp lasts `settle_margin_ns` plus eight time
constants of `output_resistance_ohm` and the load. The deck measures the
output at the end of each edge, and a point whose output has not reached its
rail within 1% of the supply fails the run with a message that names the deck
and the point. The fix is a larger `output_resistance_ohm` where the point has
a large load, and a larger `settle_margin_ns` where it has a small one.

Where a cell has several side states for an arc, every state is simulated and
each table point takes the delay of the slowest state, with that state's
transition. A pin's capacitance on each edge is the largest over the side
states of the arcs that start at it. The `capacitance` attribute is the mean
of the rise and fall values.

## Grids

The grids are geometric from 0.01 ns and 0.5 fF, with points added wherever
linear interpolation between neighbours would be more than 5% or 2 ps off.
We find those places by simulating the middle of every grid cell
(`acbench tables --slews ... --loads ...` with the middles of the index).
Where a middle comes above 0.7 of the bound, we simulate a dense grid of
points over the cell's index and choose added points that bring every dense
point off the new grid within about half of the bound.

| Cell | Added points | Where the tables bend |
|---|---|---|
| buf_1 | slews 1.81, 3.0, 3.62, 4.1, 4.6, 5.6, 6.09, 6.65, 7.24, 7.9, 8.61 and 9.4 ns; loads 3.5, 7.5, 12.5, 15, 27.5 and 35 fF | under a slow ramp the cell switches before its input reaches 50%, so its rising delay passes through zero between 2.56 and 10.24 ns, where the 2 ps floor is the bound |
| inv_6 | slew 1.3 ns; loads 15 and 30 fF | the falling delay bends in load between 10 and 50 fF, most under inputs slower than 1 ns |
| nand3_2 | slew 1.3 ns; load 30 fF | the same bend of the falling delay |
| nand2_1 | slews 0.48 and 1.3 ns; loads 3.5 and 30 fF | the same bend of the falling delay, and between 2 and 5 fF |

The `table_check` points of each cell are the middles of the widest interval
of each axis, by width and by ratio, the points of a reported miss (inv_6
at 1.4 ns and 32 fF, buf_1 at 4.4 ns and 1.4 fF), and, for the four cells
that gained points, the places where the middles and the design review's
fresh points came closest to the bound. They stay off the grid, so the check
keeps testing the interpolation.

The four bench drivers (clkbuf_4, inv_6, nand3_2 and mux2_4) have slews at
0.24, 0.48 and 0.8 ns and loads at 0.15 and 0.3 pF as well, where the bench's
nets put their Ceff and input slews. Between the old points, inv_6's falling
delay read by linear interpolation was 1.5 to 3.4% under ngspice's (for
example 234.1 against 242.2 ps at 0.48 ns and 0.15 pF), and that error
adds to the calculator's. mux2_4's load index reaches 2 pF, so that its two
largest loads lie past the edge of the internal node that drives its output
stage, and the output characteristic fitted there is the stage's own
(doc/calculation.md, Output characteristic).

## Bench decks

`acbench nets` fills `bench_nets.spice` once per driver, layer and set. The
four nets of the deck are independent circuits on shared ideal supplies,
each with its own input sources. Each case is one transient that ramps one
input of the driver of every net up and then down, each net at its own
point's input slew, with the other inputs at a `side_states` level of
`cells.json`, so every arc meets ngspice on both output edges, mux2_4's S
with both data orders. Where an arc has several side states (mux2_4's A0 and
A1), each is a case, and the comparison takes the one with the slowest
driver delay, as the Liberty does.

| Measure | Trigger | Target |
|---|---|---|
| `cC_nK_EDGE_delay` | net K's switched input at its input threshold | the driver pin at the output threshold |
| `cC_nK_EDGE_dslew` | the driver pin at the first slew threshold | the driver pin at the second |
| `cC_nK_EDGE_wireJ` | the driver pin at the output threshold | receiver J's pin at the same level |
| `cC_nK_EDGE_farJ` | receiver J's pin at the first slew threshold | the same pin at the second |
| `cC_nK_settled_first`, `_second` | the far end's voltage at the end of each half | |

EDGE is the driver's output edge. Every net's ramps start together, and the
falling ramps wait for the slowest net to settle. The step and the length of
each half come from the driver's Liberty tables at each net's slew and load
(doc/bench.md, Time step and windows), and a far end that is not within 1%
of its rail at the end of a half fails the deck. The first case of one deck
per driver also runs at a quarter of its step, as `deck_finer_step.spice` in
its folder.
