# The calculation

ArrivalCalc times a design net by net in level order. Each net becomes an RC
tree rooted at its driver pin. For every delay arc of the driver and each
output edge we reduce the tree to a pi model, find the effective capacitance
(Ceff) by the Dartu, Menezes and Pileggi (DMP) iteration, take the driver
delay from the Liberty table at Ceff, and drive the whole tree with the
converged driver model to get the wire delay and slew at every load pin. The
far-end slews become the input slews of the next stage.

| Folder | Part |
|---|---|
| `src/rc` | RC tree, Elmore delay, moments and pi model (`moments`), tree response (`response`) |
| `src/dcalc` | driver fit and DMP Ceff (`dmp`) |
| `src/timing` | constraint reader, design graph and level order, arc selection, the whole run (`calculate`) |
| `src/write` | arc report in text and CSV |

## Nets and pins

A net with a `*D_NET` in the SPEF is read into a tree with the driver as root.
Coupling capacitors are placed whole on their node as ground capacitors, and
the report gives their count and total. Every load pin gets its Liberty
`rise_capacitance` or `fall_capacitance` for the edge. A net that the SPEF
does not hold is its pins only, a lumped load. A resistor of zero ohms, a
short between two nodes, is refused with its SPEF line, because the nodal
solve needs its conductance and merging the two nodes is not built.

An input port drives its net through the model of the cell that
`set_driving_cell` names, or else with an ideal ramp of the slew that
`set_input_transition` gives it. An input whose slew is needed by a delay arc
and is not set is an error; we take no default. An output port's load is its
`set_load`, else the SPEF's `*L`, else nothing, and the report says which.
OpenSTA does not read `*L`, so a design with `*L` and no `set_load` differs
from it there.

## Netlists from the flow

The Verilog reader takes the netlist that the flow writes: several modules,
bus ports and wires, bit and part selects, concatenations on either side of a
connection, `assign` of one net to another and escaped identifiers. The top
is the one module that no other instantiates. Before timing, the design is
flattened: each cell of a submodule instance is named by its instance path
with the SPEF's `*DIVIDER` (`_119_/_221_`), and every bit is one net. Nets
joined by an `assign` or through a submodule's port are one net, named by a
top-level port where it has one and otherwise by its name nearest the top;
every other name of it is an alias. A `*D_NET` is matched through these
aliases, and one that names no net of the design is an error. An escaped
name that holds the divider (`\u1/n5 ` beside instance `u1`'s own `n5`)
would give two nets one flat name, and is refused.

SPEF ports and pins are matched bit by bit. A trailing bus bit in the
header's `*BUS_DELIMITER` (`req_msg[31]`, or `req_msg<31>`) is the
netlist's `req_msg[31]`, and `*NAME_MAP` entries of hierarchical pins
(`*1 _119_/_048_`) resolve before matching.

## Constraints

We read the SDC that the flow's `write_sdc` writes, and any further files
after it, in order; of two commands of the same kind on one port, the later
wins. Every port an SDC names must be a port or port bit of the design.

| Command | How the calculation uses it |
|---|---|
| `create_clock` | makes the port a clock source |
| `create_generated_clock` | makes the target a clock source of its own: a driver pin's whole net, or a load pin alone |
| `set_propagated_clock` | the clock's registers take the slews computed through its network, and `set_clock_transition` is listed as not used |
| `set_clock_transition` | for an ideal clock, the input slew of every register's clock-to-output arc on its network, and the source port's slew where the port has no `set_input_transition` |
| `set_input_transition` | slew of an ideal ramp at the port |
| `set_driving_cell` | the port is driven through every timing group from the named cell's input pin to its output, by the same Ceff search and tree response as a cell in the design, from its `-input_transition_rise` and `-input_transition_fall` (both are required); it wins over `set_input_transition` |
| `set_load` | capacitance at an output port, in place of the SPEF's `*L`, or at an input port's driver pin |
| `set_input_delay`, `set_output_delay`, `set_false_path`, `set_max_delay`, `set_min_delay`, `set_clock_uncertainty`, `set_clock_latency`, `set_clock_groups`, `set_max_fanout`, `set_max_capacitance`, `set_max_transition`, `current_design`, `set_units` | read and listed in the report as not used by the delay calculation; `set_units` must agree with the Liberty's units |

A virtual clock (`create_clock -name` with no source) starts no network. A
clock created again by name replaces the earlier one, which is listed as not
used, and `create_clock -add` puts a second clock on a port; its registers
then take the larger transition.

Any other command is an error with its file and line. The network of an
ideal clock runs from its source through combinational arcs to the
registers' clock pins. Its buffers and gates are timed at the slews their
own inputs see, as OpenSTA does, because an ideal clock only makes the
registers' clock edges ideal. An ideal clock with no `set_clock_transition`
for an edge that a register needs is an error. An honoured command that the
design leaves without effect (a transition on a propagated clock, an input
transition that a driving cell overrides, a port command naming an output
where an input is meant) is listed with its reason beside the check-only
commands.

## Constant and open pins

A tie cell's output (a Liberty `function` of "0" or "1") never switches,
and nor does the output of a cell whose every delay arc starts at such a
net. Arcs from these pins are listed as constant in the report and the
CSV, with the tie that holds them, and are not timed. This is less than a
logic simulation: a gate with one input tied to its controlling value is
still timed from its other inputs.

An output connected to nothing is still timed, into its pin alone, as a
net named `instance/pin`.

## Moments and pi model

The first three moments of the driving-point admittance, y1, y2 and y3, come
from the tree recursion (voltage moments from root to leaves, weighted
capacitance from leaves to root). The pi model of O'Brien and Savarino is

| Element | Value |
|---|---|
| C1 (far) | y2² / y3 |
| C2 (near, at the driver) | y1 − C1 |
| R | −y3² / y2³ |

When the net's own time constant −y2/y1 is below 1e-16 s the pi is not
formed and Ceff is y1. The guard looks at the net only, never at the driver,
and a net with any resistor still gets its wire delays from the tree.

## Effective capacitance

Every arc and edge first gets its output characteristic (below). Where the
characteristic saturates, the driver is a drive: a rise from 0 to 1 that
scales the characteristic's current, as a gate turning on over the input
edge, so the current is drive(t) · I(1 − v) with v the driver pin's share of
the swing. Over the drive's ramp, whose share of its duration is s, the drive
is s itself where the input pin drives the output stage, and 1 − (1 − s)³
where the output stage follows an internal node (Drive shape, below). At a
trial Ceff we look up the table delay and slew, and fit the
drive's start and duration so that one capacitor Ceff crosses the lower and
upper levels the table's slew apart, with its middle crossing at the table
delay. The same drive then charges the pi model (trapezoidal steps on its
two nodes), and
the new Ceff is the charge that the pi holds when its near node crosses the
middle level, divided by that level. This is the charge match of Dartu,
Menezes and Pileggi with their linear driver replaced by our drive.

Where the characteristic falls back to a linear resistance, the search is
the linear one. The driver is a saturated ramp behind Rd, with Rd from the
slope of the slew table in load divided by ln((1 − lower)/(1 − upper)). The
ramp is fitted so that one capacitor behind Rd crosses the table's lower and
middle levels at the table's times, and the pi behind the same source is
solved exactly with a matrix exponential. If Rd alone would be slower than
the table over that span, Rd is lowered to fit and the ramp becomes a step.
The lesson's hand computation of buf_2's rising Ceff tests these equations.

Both searches start at C1 + C2 and stop when Ceff moves by less than 0.1%,
or fail after 30 iterations: the arc is then reported as failed with its
last values and `arrivalcalc` exits with status 2. The driver delay is the
table delay at the last Ceff, and a lookup past the table's grid is flagged
in the report.

The tables, and so the driver delay and the drive, are those of a straight
ramp at the driver's input. Each stage is held to the bound with such a
ramp. Behind a real cell and a long net the input's shape moves delay
between the two stages, and a stage's figures can then miss the bound while
their sum holds the path bound of 10%. Whole paths carry that bound; their
bench is not built yet (`bench:paths:tt` on `signoff/pending`).

### Why a drive

With the linear driver, the inv_6 falling arc into 2 mm of met1 (fanout 1,
our tt Liberty) came out 6 to 9% fast in driver delay at input slews of
0.25 to 0.5 ns. We split that miss by running the extracted inv_6 in ngspice
into one capacitor equal to our Ceff, at the same input slew. The table at
Ceff against that run is the table's own error, and that run against the net
is the error of Ceff.

| Input slew (ns) | ngspice, net (ps) | ngspice, one capacitor at our Ceff (ps) | table at Ceff (ps) | share of the miss from the table | from Ceff |
|---|---|---|---|---|---|
| 0.25 | 167.3 | 160.9 | 157.0 | 38% | 62% |
| 0.32 | 195.1 | 185.3 | 182.8 | 21% | 79% |
| 0.5 | 256.4 | 240.9 | 232.9 | 34% | 66% |

Our Ceff was 117.5, 125.5 and 143.9 fF, where the capacitor that gives
ngspice's net delay is 126.9, 138.6 and 161.5 fF. A linear driver makes its
current fall as soon as the pin moves, so behind the pi, whose near node
moves first, it delivers too little charge. The real output stage under a
slow input is nearer a current set by its gate. The table's share came from
linear interpolation across the slew and load index, and the drivers' grids
gained points for it (decks/README.md, Grids). These figures are from our
ngspice runs on the build of the first commit of this change, with the
grids as they were.

We tried three searches on the bench's tuning points with the new grids and
the square-law characteristic then in use (next section):
the linear one, a charge match behind the characteristic with the ramp in
front of it, and the drive. The drive had the lowest worst ratio in driver
delay (0.976 against 0.999 and 0.996) and in driver-pin slew (0.753 against
0.782 and 0.770) over the arc edges that meet their bound, and a higher one
in wire delay (0.675 against 0.596) and far-end slew (0.852 against 0.843
and 0.850), all within the bound. We kept the drive because driver delay is
the figure nearest its bound. The unseen points were run in the same runs
and their figures were printed, but the choice was made on the tuning
figures above.

### Drive shape

The gate of an output stage that follows an internal node approaches its
rail as an RC edge does, so the stage's current rises steeply and then levels
off. A straight ramp fitted to the same table delay and slew keeps rising
until its end, and on a long net it is still rising when the driver pin
crosses its middle. The pin's slope there comes out too steep, and the wire
delay to the receivers near the driver short: with the straight ramp,
mux2_4 A0 falling into 1500 µm of met1 with eight receivers over the whole
line was 10.9% short at the nearest one (D0 in doc/design_review.rst).

The tables tell which stages follow an internal node. At the smallest input
slew we extrapolate the delay and the slew to zero load from the two
smallest loads. A stage driven by the input pin starts to move as soon as
the input passes its threshold, so its zero-load delay is comparable with
its own edge, while a stage behind an internal node first waits for that
node. Where the zero-load delay is more than three times the zero-load slew,
the drive rises as 1 − (1 − s)³.

| Arc edges (our tt Liberty) | Zero-load delay over slew | Drive |
|---|---|---|
| inv_6 A, nand2_1 A and B, nand3_2 A, B and C, ebufn_2 TE_B rising | 1.08 to 2.48 | straight |
| buf_1 A rising, ebufn_2 A rising | 2.77, 2.56 | straight |
| buf_1 A falling, clkbuf_4 A, ebufn_2 A falling and TE_B falling | 4.01 to 4.96 | 1 − (1 − s)³ |
| mux2_4, every arc edge | 4.50 to 6.52 | 1 − (1 − s)³ |
| dfrtp_2 CLK to Q, RESET_B to Q | 5.68 to 11.92 | 1 − (1 − s)³ |

The power comes from the cell's own current on the tuning points. On the
two long tuning nets of mux2_4 A0 falling (A1 high, S low, met1: 1000 µm
with four receivers at 0.55 ns and 2000 µm with one at 0.3 ns) we ran the
extracted cell with a current probe at its output, divided its current by
our characteristic at the pin's voltage, and set that drive beside the one
the calculator fits on the same net, from the drive's start until the pin
crosses its upper level. The bench's tuning rows of the arc edges that the
power changes are in the last two rows.

| Power | 1 | 1.5 | 2 | 2.5 | 3 | 3.5 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|
| RMS difference, 1000 µm | 0.0577 | 0.0323 | 0.0239 | 0.0216 | 0.0213 | 0.0214 | 0.0218 | 0.0233 |
| RMS difference, 2000 µm | 0.0623 | 0.0401 | 0.0278 | 0.0226 | 0.0208 | 0.0205 | 0.0208 | 0.0225 |
| worst ratio, tuning rows | 0.793 | 0.772 | 0.763 | 0.758 | 0.753 | 0.750 | 0.748 | 0.789 |
| mean ratio, tuning rows | 0.195 | 0.181 | 0.179 | 0.182 | 0.185 | 0.188 | 0.190 | 0.195 |

The difference is nearly flat from power 3 to 4 (mean over the two nets
0.0211, 0.0210 and 0.0213), and there power 3 has the lowest mean ratio on
the tuning rows. At the pin's middle the drive of power 3 still rises 1.21
and 1.25 times as fast as the cell's current (1.77 and 1.51 per ns against
1.46 and 1.21), and that of power 2 1.34 and 1.41 times. The cell's current
starts more slowly than any power gives and ends in a longer tail, and at
slow inputs on long met1 the drive of power 3 makes the driver-pin slew slow
(mux2_4 A0 and A1 falling +5.0% and +5.5% at 1.5 ns on 2 mm with eight
receivers, both on `signoff/pending`). A power that falls toward 1 with the
input slew mends that slew, but it makes the wire delay to a receiver near
the driver short at the same slews (mux2_4 S negative falling −8.0% at
1900 µm with eight receivers over the line, 1.4 ns), so the power is 3 at
every slew.

Divided by our characteristic, the currents of clkbuf_4 and of the rising
edges depart from every power by 0.05 to 0.16 RMS on the same nets, so they
did not choose it. These are scratch ngspice runs of the tuning decks' nets
and bench runs on cached ngspice results, on the tree of commit 5c975b6 with
the power changed, not committed tests.

## Output characteristic

A linear Rd is a fair model of the driver while Ceff is sought on a
capacitor, but not of the edge that a resistive net sees. Into a capacitor
the transistor first delivers its saturation current and only near the end
of the edge behaves as a resistor, and the slope of the slew table gives the
average of the two. On a resistive net the driver pin reaches its tail
early, where the real device is much stronger than that average. With the
linear Rd, the first bench run gave driver-pin slews up to 39% slow (inv_6
falling on 2 mm of met1).

The output characteristic has two parameters: with x the remaining voltage
over the knee, the current is Isat·(1 − (1 − x)⁴) below the knee and Isat
above it, and R = knee/(4·Isat) is its slope at zero. We take both
parameters from the driver's own tables between their two largest loads, at
the smallest slew of the table, where the input is over long before the
output moves. There the delay slope is the integral of VDD/I over the
remaining voltage from 100% down to the middle level, and the slew slope the
same integral across the slew levels. Their ratio depends on the knee alone,
from 1.2 for a current source to 2.0 for a resistor at 20/50/80%
thresholds, and the delay slope then gives Isat.

The characteristic belongs to the arc and edge. It is fitted once, cached,
and held for every input slew. Fitted at the arc's own slew, as we first
did, it collapsed to a current source from about 0.3 ns on, because a slow
input keeps the output stage from switching fully, and the far-end slew of
inv_6 into 2 mm of met1 came out 10 to 14% fast (W1 in doc/design_review.rst).

| Kind | When | Driver |
|---|---|---|
| `saturating` | ratio between a current source's and a resistor's | the drive behind the characteristic |
| `resistor` | ratio at or above a resistor's | linear Rd |
| `fallback_current_source` | ratio at or below a current source's | linear Rd, flagged |
| `fallback_few_loads` | fewer than two loads, or a scalar table | linear Rd, flagged |
| `fallback_slopes` | a table slope in load that is not positive | linear Rd, flagged |

The report prints the kind, the slope ratio, the knee, the resistance and
the slew and loads that were fitted, and the CSV carries the kind and the
ratio. A fall-back never ends the run.

| Arc at tt (our Liberty) | Slope ratio | Knee | Slope resistance |
|---|---|---|---|
| inv_6 A, falling | 1.316 | 0.882 | 235 Ω |
| inv_6 A, rising | 1.425 | 1.212 | 717 Ω |
| nand3_2 A, falling | 1.345 | 0.969 | 1.82 kΩ |
| mux2_4 A0, falling | 1.311 | 0.865 | 346 Ω |

A knee above 1 (the rising edges) means that the stage never saturates
within the swing, which the pull-up's own DC current bears out below.

### Why the fourth power

We first used the alpha-power law's Isat·(2x − x²). Fitted from the tables
it is 11 to 17% under the extracted cell's own output current at small
remaining voltage, so the tail of a driver pin's edge on a resistive net
came out slow (inv_6 falling into 2 mm of met1, driver-pin slew +9.7% at
0.3 ns). The table below compares each shape, fitted from our tt tables,
with an ngspice DC sweep of the extracted inv_6, the input at its final
level and the output held at each voltage from its rail.

| Remaining voltage | 0.1 V | 0.2 V | 0.4 V | 0.8 V | 1.2 V | 1.8 V |
|---|---|---|---|---|---|---|
| ngspice, pull-down | 399 µA | 740 µA | 1245 µA | 1547 µA | 1653 µA | 1777 µA |
| 2x − x² (knee 0.535) | −17% | −15% | −11% | +6% | +2% | −5% |
| 1 − (1 − x)³ (knee 0.706) | −8% | −8% | −8% | +3% | +2% | −5% |
| 1 − (1 − x)⁴ (knee 0.882) | −3% | −5% | −7% | +3% | +2% | −5% |
| ngspice, pull-up | 135 µA | 254 µA | 439 µA | 630 µA | 715 µA | 802 µA |
| 1 − (1 − x)⁴ (knee 1.212) | −4% | −4% | −4% | +1% | +2% | −5% |

On the bench's tuning points, with the drive and the new grids, the worst
ratio over every arc edge but inv_6 falling was 0.976, 0.986 and 0.989 in
driver delay for powers 2, 3 and 4, and at most 0.900 in the other figures;
inv_6 falling came to 1.96, 1.36 and 1.11. Powers of 5 and more put the knee
past the swing for the falling edges as well, with no saturation left, and
were not taken. We kept the fourth power for its fit to the device and its
tuning figures. These runs share one set of ngspice results, and the DC
sweep is a scratch run of the extracted cell, not a committed test.

A cell whose output stage is driven by an internal node needs loads large
enough that the output edge is much slower than that node. mux2_4's falling
arcs had a ratio of 1.16 to 1.21 between 0.2 and 0.5 pF. In an ngspice run
of the extracted cell under a 10 ps input, the ratio settles at the output
stage's own value (1.315, which its DC output current also gives) between 1
and 2 pF, so mux2_4's load index reaches 2 pF. The same run gave inv_6
falling 1.316 from 0.1 pF on.

The fit also says whether it has settled: its ratio must lie within 3% of
the ratio over the load interval just below. In mux2_4's ngspice run above,
each doubling of the load cut the change in ratio to about a quarter, so a
ratio that moved by 3% lies within about 1% of its stage's own. An
unsettled fit is flagged in the report and the CSV
(`characteristic_settled`), and the bench refuses to claim an arc whose
characteristic is unsettled or falls back (doc/bench.md).

`acbench characteristics LIB...` prints the characteristic of every arc and
edge of a Liberty file with its zero-load delay over slew and the drive's
power, and counts the fall-backs, the unsettled fits and the shaped drives.

| Liberty | Arc edges | saturating | of them not settled | of them shaped | resistor | current source | few loads | slopes |
|---|---|---|---|---|---|---|---|---|
| ours, tt | 33 | 33 | 0 | 18 | 0 | 0 | 0 | 0 |
| kit, tt_025C_1v80 | 2684 | 2506 | 822 | 1529 | 1 | 151 | 0 | 26 |
| kit, ss_n40C_1v28 | 2684 | 2041 | 363 | 1017 | 0 | 617 | 0 | 26 |
| kit, ff_n40C_1v95 | 2684 | 2584 | 745 | 1603 | 6 | 68 | 0 | 26 |

Every current-source fall-back in the kit's files is a falling edge, most of
them of cells with an internal node before the output stage (or3, or4, mux4,
xor3 and the like). The 26 slope fall-backs are the `three_state_disable`
arcs of the ebufn, einvn and einvp cells. The kit's mux2_4 falling arcs,
whose loads stop at 0.537 pF, are among the unsettled ones (ratio 1.25
against 0.99 below). The rule of the drive's shape puts buf_1 rising on
either side of its limit: 2.77 in our Liberty, 3.09 in the kit's tt file.
These counts are from `acbench characteristics --summary` on the build of
the commit that added the shaped drives.

## Tree response

The driver fitted at the final Ceff drives the whole tree. The nodal
equations are stepped with the trapezoidal rule and one sparse LDLT per step
size: 400 steps over the ramp (400 times the power for a shaped drive, which
starts that much steeper), so its corner falls on a step, and 300 over a
tail of six times the slowest Elmore delay from the source, with the driver
taken at its large-signal resistance VDD/Isat = 4R/knee. Under a drive, each step
solves the driver pin alone, because the rest of the net answers linearly
to the driver's current, and the tail opens with a tenth
of its window at the same 300 steps, because the pin often crosses its
middle just after the ramp ends. The tail is lengthened up to three
times if a node has not passed the upper level, and the net fails after
that.

| Figure | From the response |
|---|---|
| wire delay | load pin's middle crossing less the driver pin's |
| driver-pin slew | driver pin's lower to upper crossing, divided by the slew derate |
| far-end slew | the same at the load pin |
| response delay | the driver pin's middle crossing, printed beside the table delay |

Levels and the derate come from the Liberty header, and a falling edge is
read as 1 − v/VDD.

## Solvers

Each implicit step (the driver pin of a tree under a drive, the near node
of the pi behind a drive) solves one rising equation by Newton's method from
the last value, kept inside a bracket and bisected where a step would leave
it, to 1e-13 of the swing. The drive's ramp is fitted to the table's slew by
the Illinois method on the duration, to 1e-9 of the slew or a bracket within
1e-6; each trial is an RK4 run on one capacitor. Every time in that run,
its steps included, scales with R·C, so each characteristic keeps a table
of spreads at unit R·C over ramp durations from 0.01 to about 10⁴ R·C, and a
fit takes its first bracket from it. The linear driver's ramp, whose trials
are closed-form, is still bisected.

## Receivers

A load pin's receiver arc is taken from the receiver's own stage once every
net is timed: the worst delay over the arcs from that pin whose input edge
is this edge, with its Ceff (or the lumped load) and the slew that stage
used, which is the worst slew over the arcs that reach the pin. Where a load
pin is reached by one arc only, that is its far-end slew. A receiver whose
arc failed is flagged, and its own stage reports the failure.

## Report

`arrivalcalc` prints per net, arc and edge the input slew, the wire, pin and
total capacitance, the coupling capacitors grounded, y1 to y3, C2, R and C1,
Ceff with its share of the total and its iteration count, the fitted driver
model, the output characteristic (its kind, slope ratio, knee and
resistance, or the reason for a fall-back), the driver delay, the table
slew at Ceff, the response delay and the driver-pin slew, and per load pin
the Elmore delay, wire delay, far-end slew and receiver delay. `--csv FILE`
writes the same as one row per net, arc, edge and load pin, with the kind
and the slope ratio in the columns `characteristic` and `slope_ratio`.

## The lesson's example beside OpenSTA

`tools/compare-lesson` runs `arrivalcalc` and OpenSTA 3.1.0 with
`dmp_ceff_elmore` (`sta/lesson.tcl`) on the lesson's netlist, SPEF and
constraints with the kit's tt Liberty. The figures below are its output on
the build of commit a72b489, whose drives take the power 3 (buf_2 follows
an internal node on both edges). ctest runs it as `lesson_sta_compare`. They
are compared figures only, and no test holds our figures to OpenSTA's.

| Figure | Edge | ArrivalCalc | OpenSTA | Difference |
|---|---|---|---|---|
| input slew at drv/A (ps) | rise | 34.016 | 34.015 | 0.0% |
| pi C2, R, C1 | rise | 29.808 fF, 590.38 Ω, 144.783 fF | the same | 0.0% |
| Ceff (fF) | rise | 154.945 | 157.928 | −1.9% |
| driver delay (ps) | rise | 590.613 | 600.423 | −1.6% |
| driver-pin slew (ps) | rise | 879.282 | 840.592 | +4.6% |
| wire delay (ps) | rise | 109.163 | 104.318 | +4.6% |
| far-end slew (ps) | rise | 889.978 | 861.035 | +3.4% |
| rcv delay (ps) | rise | 140.737 | 140.482 | +0.2% |
| Ceff (fF) | fall | 132.563 | 136.948 | −3.2% |
| driver delay (ps) | fall | 331.507 | 338.553 | −2.1% |
| driver-pin slew (ps) | fall | 408.479 | 397.486 | +2.8% |
| wire delay (ps) | fall | 109.749 | 100.298 | +9.4% |
| far-end slew (ps) | fall | 434.013 | 440.337 | −1.4% |
| rcv delay (ps) | fall | 199.231 | 200.587 | −0.7% |

The hand Elmore delay at rcv/A is 106.564 ps. OpenSTA's driver-pin slew is
also a tree response (its "driver waveform slew"), and its table slew at Ceff
is 758.6 ps against our 744.5 ps. Which of the two is nearer ngspice is the
reference bench's question (`doc/bench.md`), not this comparison's. On the
bench's own cells and nets, over the 16 driver, edge and set cells of each
figure, ours is nearer ngspice in wire delay in 14, in driver-pin slew in 12
and in far-end slew in 16, and OpenSTA's is nearer in driver delay in 11.

## The flow's gcd beside OpenSTA

The ctest `gcd_sta_compare` runs `tools/compare-design` on the flow's routed
gcd (`tests/fixtures/gcd`, read with `tests/cases/gcd/transitions.sdc`
after the flow's SDC) and the kit's tt Liberty, in `arrivalcalc` and in
OpenSTA's `dmp_ceff_elmore` (`sta/design.tcl`, every file read with no
warning). It compares every arc edge and load pin and draws the differences;
it is not gated, but a missing arc or pin on either side fails it. At commit
4db8755:

| Figure | Within | Count |
|---|---|---|
| driver delay | 5% or 2 ps | 1,855 of 1,858 arc edges |
| wire delay | 0.2 ps | 1,798 of 1,802 load-pin edges |
| wire delay | 5% or 2 ps | 1,802 of 1,802 |

Ours is above OpenSTA's by 0.66% at the median. The three driver delays
past 5% are edfxtp_1 `dpath.b_reg.out[8]` CLK to Q (+22.5 ps, +5.66%
falling; +21.2 ps, +5.89% rising) and the buf_4 `place193` it drives
(+9.6 ps, +6.44%, from that slew). On that register's net OpenSTA's pi
holds 7.6 fF where ours holds 10.4 fF: the net's 2.95 fF of coupling
capacitors, which we ground whole, are not in OpenSTA's pi as read here.
In a scratch run on a copy of the SPEF with every coupling capacitor taken
out (not committed), all 1,858 driver delays were within 5% or 2 ps (the
largest +3.1 ps, +1.81%), the median difference was +0.54%, and every wire
delay was within 0.2 ps.
The largest wire-delay difference is +0.25 ps (`place217` to `_119_/_161_`).
We hold 96 arc edges constant behind gcd's two tie cells, and OpenSTA holds
every one of their inputs too; they are left out of the comparison, as are
the tie cells' own wires.

## How each figure is checked

| Figure | Check |
|---|---|
| Elmore delay | `Lesson.ElmoreAtReceiverMatchesHandFigure`: R·(C/2 + Cpin) |
| y1, y2, y3 | `Moments` tests: a sparse nodal solve on a branched net, and a one-resistor case by hand |
| C2, R, C1 | `Lesson.PiValuesToTheirRounding`: a dense nodal solve of the ladder and the lesson's 29.8 fF, 590.4 Ω and 144.8 fF |
| Ceff and driver delay, linear search | `Lesson.BufTwoRisingLinearCeffMatchesHandComputation`: the linear-Rd equations worked independently from four quoted points of buf_2's rise tables, to 0.1 fF and 0.05 ps |
| Ceff and driver delay, drive search | `SecondSimulation.LessonDriveCeffMatchesNgspice`: the fitted drive as a behavioural source in ngspice into the lesson's pi and into one capacitor of the final Ceff, to 0.5% in Ceff and 0.5 ps in the table delay and slew; `Saturating.PiMiddleMatchesAHandIntegration` against an independent integration |
| wire delay, driver-pin and far-end slew | `SecondSimulation`: ngspice on the same ladder and linear driver, to 0.5% or 0.5 ps; the drive as a behavioural source on the 2 mm met1 ladder, to 0.3 ps or 0.2%; two bench nets under an ideal ramp, to 0.1 ps or 0.5% |
| output characteristic and its fit | `Saturating` tests: the current, the span integrals against Simpson's rule, the knee and resistance recovered from synthetic tables by hand, the fit at the smallest slew row and between the two largest loads, each fall-back kind and the ratio limits just inside and past, and the fitted drive checked by an independent RK4 |
| characteristic in the report | `Report` tests: the ratio beside the knee, and each fall-back flagged in the text and the CSV |
| receiver delay and input slew | `Lesson.ReceiverDelayByHand` and the linear Ceff test: bilinear lookups by hand on quoted points |
| search limits | `Dmp` tests: both bracketing starts, the iteration limit, a Ceff past the grid, a lumped net, a short net on a weak driver, the drive search converging on the lesson's driver |

The planted faults `pi_c1_c2_swapped` (C1 and C2 swapped in the pi
reduction) and `dmp_rise_fall_swapped` (each output edge takes the other
edge's tables) fail the bench's driver delay at the unseen points.
