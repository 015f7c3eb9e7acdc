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
does not hold is its pins only, a lumped load.

An input port drives its net with an ideal ramp of the slew that
`set_input_transition` gives it, or its clock's `set_clock_transition`. An
input whose slew is needed by a delay arc and is not set is an error.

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

The driver is a saturated ramp behind a resistance Rd. At a trial Ceff we
look up the table delay and slew, and take Rd from the slope of the slew
table in load divided by ln((1 − lower)/(1 − upper)), because the tail of an
edge into a capacitor is the RC of the driver and its load. The ramp is then
fitted so that one capacitor Ceff behind Rd crosses the table's lower and
middle levels at the table's times (the table edge is taken as straight
between them). If Rd alone would be slower than the table over that span, Rd
is lowered to fit and the ramp becomes a step.

The same source then drives the pi model, solved exactly with a matrix
exponential. The new Ceff is the charge the pi has taken when its driver
pin crosses the middle level, divided by that level. The search starts at
C1 + C2 and stops when Ceff moves by less than 0.1%, or fails after 30
iterations: the arc is then reported as failed with its last values and
`arrivalcalc` exits with status 2. The driver delay is the table delay at the
last Ceff, and a lookup past the table's grid is flagged in the report.

We match the charge up to the pi's own middle crossing, because that is
where the driver delay is read, and fit the ramp to the lower and middle
levels, because the charge is counted only up to that point.

## Output characteristic

A linear Rd is a fair model of the driver while Ceff is sought, but not of
the edge that the tree sees. Into a capacitor the transistor first delivers
its saturation current and only near the end of the edge behaves as a
resistor, and the slope of the slew table gives the average of the two. On a
resistive net the driver pin reaches its tail early, where the real device
is much stronger than that average. With the linear Rd, the first bench run
at the tuning pairs gave driver-pin slews up to 39% slow (inv_6 falling on
2 mm of met1), wire delays up to 14% long and far-end slews up to 19% slow.

For the tree response the driver is therefore the output characteristic of
the alpha-power law: with x = (ramp − pin) / knee, its current is
Isat·(2x − x²) below the knee and Isat above it. We take both parameters from
the driver's own tables between their two largest loads, where the input edge
is over long before the output moves. There the delay slope is the integral
of VDD/I over the remaining voltage from 100% down to the middle level, and
the slew slope the same integral across the slew levels. Their ratio depends
on the knee alone, from 1.2 for a current source to 2.0 for a resistor at
20/50/80% thresholds, and the delay slope then gives Isat. A ratio at or above
a resistor's keeps the linear Rd.

| Arc at tt (our Liberty, 0.1 ns) | Slope ratio | Knee | Isat | Slope resistance |
|---|---|---|---|---|
| inv_6 A, falling | 1.31 | 0.53 (0.95 V) | 1.68 mA | 281 Ω |
| inv_6 A, rising | 1.42 | 0.68 (1.23 V) | 0.74 mA | 828 Ω |
| nand3_2 A, falling | 1.35 | 0.58 (1.04 V) | 0.24 mA | 2.18 kΩ |

For inv_6 the fitted curve is close to the extracted cell's own output current
in an ngspice DC sweep (input high): 0.74 mA at 0.2 V and 1.55 mA at 0.8 V,
where the characteristic gives 0.64 and 1.64 mA.

## Tree response

For the response the ramp is fitted again at the final Ceff, this time to the
lower and upper levels, behind the output characteristic, by RK4 on one
capacitor: its duration sets the spread between the two crossings and its
start puts the middle crossing at the table delay. When the characteristic's
own step is slower than the table, its resistance is scaled down and the ramp
becomes a step. The ramp then drives the whole tree through the
characteristic. The nodal equations are stepped with the trapezoidal rule
and one sparse LDLT per step size: 200 steps over the ramp, so its corner
falls on a step, and 300 over a tail of six times the slowest Elmore delay
from the source, with the driver taken at its large-signal resistance
2R/knee. Each step solves the driver pin alone by bisection, because the
rest of the net answers linearly to the driver's current. The tail is
lengthened up to three times if a node has not passed the upper level, and
the net fails after that.

| Figure | From the response |
|---|---|
| wire delay | load pin's middle crossing less the driver pin's |
| driver-pin slew | driver pin's lower to upper crossing, divided by the slew derate |
| far-end slew | the same at the load pin |

Levels and the derate come from the Liberty header, and a falling edge is
read as 1 − v/VDD.

## Receivers

A load pin's receiver arc is looked up at the far-end slew. Into a net with
resistance the receiver's own DMP Ceff is used, as the next stage will find
it; into a pin-only net the table is read at the pins' capacitance. The worst
arc from the pin is reported with its name.

## Report

`arrivalcalc` prints per net, arc and edge the input slew, the wire, pin and
total capacitance, the coupling capacitors grounded, y1 to y3, C2, R and C1,
Ceff with its share of the total and its iteration count, the fitted driver
model, the driver delay, the table slew at Ceff and the driver-pin slew, and
per load pin the Elmore delay, wire delay, far-end slew and receiver delay.
`--csv FILE` writes the same as one row per net, arc, edge and load pin.

## The lesson's example beside OpenSTA

`tools/compare-lesson` runs `arrivalcalc` and OpenSTA 3.1.0 with
`dmp_ceff_elmore` (`sta/lesson.tcl`) on the lesson's netlist, SPEF and
constraints with the kit's tt Liberty. The figures below are its output on the
build of commit 1cafa07, with the saturating driver of the tree response;
ctest runs it as `lesson_sta_compare`. They are compared figures only, and no test holds our
figures to OpenSTA's.

| Figure | Edge | ArrivalCalc | OpenSTA | Difference |
|---|---|---|---|---|
| input slew at drv/A (ps) | rise | 34.015 | 34.015 | 0.0% |
| pi C2, R, C1 | rise | 29.808 fF, 590.38 Ω, 144.783 fF | the same | 0.0% |
| Ceff (fF) | rise | 154.447 | 157.928 | −2.2% |
| driver delay (ps) | rise | 588.975 | 600.423 | −1.9% |
| driver-pin slew (ps) | rise | 879.438 | 840.592 | +4.6% |
| wire delay (ps) | rise | 109.375 | 104.318 | +4.8% |
| far-end slew (ps) | rise | 890.896 | 861.035 | +3.5% |
| rcv delay (ps) | rise | 140.745 | 140.482 | +0.2% |
| Ceff (fF) | fall | 130.996 | 136.948 | −4.3% |
| driver delay (ps) | fall | 328.990 | 338.553 | −2.8% |
| driver-pin slew (ps) | fall | 410.735 | 397.486 | +3.3% |
| wire delay (ps) | fall | 110.265 | 100.298 | +9.9% |
| far-end slew (ps) | fall | 437.154 | 440.337 | −0.7% |
| rcv delay (ps) | fall | 199.904 | 200.587 | −0.3% |

The hand Elmore delay at rcv/A is 106.564 ps. OpenSTA's driver-pin slew is
also a tree response (its "driver waveform slew"), and its table slew at Ceff
is 758.6 ps against our 742.2 ps. Which of the two is nearer ngspice is the
reference bench's question (`doc/bench.md`), not this comparison's. On the
bench's own cells and nets, over the 16 driver, edge and set cells of each
figure, ours is nearer ngspice in wire delay in 14, in driver-pin slew in 12
and in far-end slew in 16, and OpenSTA's is nearer in driver delay in 11.

## How each figure is checked

| Figure | Check |
|---|---|
| Elmore delay | `Lesson.ElmoreAtReceiverMatchesHandFigure`: R·(C/2 + Cpin) |
| y1, y2, y3 | `Moments` tests: a sparse nodal solve on a branched net, and a one-resistor case by hand |
| C2, R, C1 | `Lesson.PiValuesToTheirRounding`: a dense nodal solve of the ladder and the lesson's 29.8 fF, 590.4 Ω and 144.8 fF |
| Ceff and driver delay | `Lesson.BufTwoRisingCeffMatchesHandComputation`: the same equations worked independently from four quoted points of buf_2's rise tables, to 0.1 fF and 0.05 ps |
| wire delay, driver-pin and far-end slew | `SecondSimulation`: ngspice on the same ladder and linear driver, to 0.5% or 0.5 ps; the saturating driver as a behavioural source on the 2 mm met1 ladder, to 0.3 ps or 0.2%; two bench nets under an ideal ramp, to 0.1 ps or 0.5% |
| output characteristic and its fit | `Saturating` tests: the current, the span integrals and the knee and resistance recovered from synthetic tables by hand, and the fitted ramp checked by an independent RK4 |
| receiver delay and input slew | `Lesson.ReceiverDelayByHand` and the Ceff test: bilinear lookups by hand on quoted points |
| search limits | `Dmp` tests: both bracketing starts, the iteration limit, a Ceff past the grid, a lumped net, a short net on a weak driver |

The planted faults `pi_c1_c2_swapped` (C1 and C2 swapped in the pi
reduction) and `dmp_rise_fall_swapped` (each output edge takes the other
edge's tables) fail the bench's driver delay at the unseen points, and still
fail the lesson test.
