Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and saw only the requirements and the plan. Each finding below came with a
failing case, and the plan was changed for every one. The last column names the
test or run that covers the fix today, or the row of ``signoff/pending`` that
holds it until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A planted fault reruns the bench in a copy of the project. With the
       cache keyed on raw deck text every ``.include`` path differs there, so
       every deck misses (about 1,300 extra ngspice processes).
     - serious
     - The cache key is the SHA-256 of the deck text with each ``.include``
       and ``.lib`` line replaced by the SHA-256 of the included content. The
       cache sits at ``build/cache``, a relative path.
     - ``BenchCache`` unit tests: one deck filled in two folders hits one
       entry, a changed include misses, a failed run is not stored.
   * - R2
     - One ngspice process per table point costs about 4,400 model loads,
       several hours on two cores.
     - serious
     - One session per cell, arc, side state and corner, with ``alter``
       between transients. Budgets count sessions and CPU seconds.
     - ``build/lib/tt/characterise.txt`` in every CI run, and the session
       count in each closing note.
   * - R3
     - One switching input per bench deck leaves nand3_2's B and C and three
       of mux2_4's arcs without an ngspice comparison.
     - serious
     - Each bench deck switches every input of its driver in turn.
     - ``acbench nets``: each deck runs one case per input and side state,
       and ``build/bench/tt/nets.csv`` lists all eighteen arc edges of the
       four drivers at every point (``BenchNetsDeck.SideInputsHoldTheirLevels``
       checks the cases). Four of them miss and stand on
       ``signoff/pending``.
   * - R4
     - A copied CMake build tree records absolute paths, so a fault's build
       compiled the original sources and the fault was never planted.
     - serious
     - Every ``[[fault]]`` build removes ``build/cmake`` and configures from
       scratch in the copy.
     - The four ``[[fault]]`` entries in ``signoff/arrivalcalc.toml``: each
       build removes ``build/cmake``, and each turns its bench row from pass
       to fail (``doc/bench.md``).
   * - R5
     - Paths launched one Q edge only, while the calculator reports the worse
       edge, giving a false 27% miss on inv_6 over 2 mm of met1.
     - serious
     - Path decks launch both Q edges after reset and compare edge for edge.
     - Not built yet: ``bench:paths:tt``.
   * - R6
     - Bench loads and slews run far past the kit's index ranges, so driver
       delays come from unchecked extrapolation.
     - serious
     - Our own grids cover the bench. Every load index reaches 0.5 pF and
       buf_1's slew index reaches 10 ns. A gated bench point that needs
       extrapolation is an error.
     - ``BenchCells.GridShortOfItsReachFails``; signoff's arcs check
       on our grids. ``acbench nets`` fails a point whose driver lookup at
       Ceff is flagged as extrapolated or whose far-end slew lies outside
       buf_1's slew index (``BenchEdgeCheck`` tests).
   * - R7
     - Yosys's ABC cannot map a 4-bit counter onto the eight planned cells.
     - serious
     - nand2_1 is characterised with the other cells.
     - nand2_1 is characterised in every CI run and written into the tt
       Liberty. The mapping test is not built yet
       (``yosys:mapping:counter``).
   * - R8
     - The lesson's 157.9 fF Ceff is OpenSTA's own figure; a correct DMP on
       the same tables gives about 154.6 fF.
     - serious
     - Our Ceff is held to a hand computation of the same equations, and
       157.9 fF is only shown beside OpenSTA's output.
     - ``Lesson.BufTwoRisingLinearCeffMatchesHandComputation`` holds the
       linear search's 154.4 fF to 0.1 fF of an independent computation
       (quoted table points, RK4 on the pi), and
       ``SecondSimulation.LessonDriveCeffMatchesNgspice`` holds the drive's
       154.9 fF to ngspice; ``tools/compare-lesson`` prints OpenSTA's
       157.9 fF beside it.
   * - R9
     - The table slew at Ceff was reported as the driver slew, although the
       driver pin's 20 to 80% time in the tree response differs.
     - minor
     - Report the driver-pin slew from the tree response beside the table
       slew, and compare it with ngspice.
     - The arc report gives both. ``SecondSimulation`` compares the tree
       response with ngspice on the lesson ladder, under the saturating
       driver and on two bench nets. The driver-pin slew rows
       ``driver_slew_tuning`` and ``driver_slew_unseen`` hold it to ngspice
       on the cells themselves.
   * - R10
     - Lumping a net whose resistance is small against a weak driver zeroes
       67.7 ps of real wire delay (ebufn_2 at ss, 2 mm of met3).
     - serious
     - The pi division is guarded by the net's own time constant only. Any
       net with a resistor gets its wire delays from the tree response.
     - ``Dmp.ShortNetOnAWeakDriverKeepsItsWireDelay`` (151 ohm, 400 fF,
       a 67 kohm driver: wire delay within 5% of Elmore) and the guard
       cases of ``PiModel``. The ss bench rows are not built yet.
   * - R11
     - At ss, dfrtp_2 starts with Q at 1.28 V, the first clock edge gives no Q
       edge, the ``.measure`` fails and ngspice still exits 0.
     - serious
     - Sequential decks start from reset. A missing or non-finite named
       result fails the run, naming the deck.
     - ``BenchRunner`` unit tests on a deck with a failed ``.measure``. The
       sequential decks are not built yet (``bench:cell:dfrtp_2``).
   * - R12
     - Leakage leaves ebufn_2's Z near 25% or 75% of VDD with TE_B high, so
       the enable and disable arcs never cross 50%.
     - serious
     - Enable arcs start with Z held at the opposite rail; disable arcs use a
       stated pull resistor or are listed.
     - Not built yet: ``bench:cell:ebufn_2``.
   * - R13
     - Dropping missed arcs during a run lets the C1 and C2 swap pass.
     - serious
     - The claimed set is a committed list and a run never drops an arc.
     - ``signoff/claimed``, checked on every full bench run against the
       drivers' arcs and ``signoff/pending`` (``BenchClaimed`` tests). The
       ``pi_c1_c2_swapped`` fault fails ``driver_delay_unseen`` at a ratio
       of 9.7.
   * - R14
     - As R6, on ebufn_2's falling far-end slew at ss, 4.0% low from
       extrapolation alone.
     - minor
     - As R6.
     - As R6.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Setup and hold of dfrtp_2 and dfxtp_1 go into our Liberty, but signoff
       compares constraints only roughly and nothing of ours proves them. A
       setup table 20 ps off, or with its rise and fall values exchanged,
       would pass every row and give OpenSTA wrong slack.
     - serious
     - A gated check of our own simulates setup and hold again in ngspice, for
       both D edges at slews off the grid and at every corner, and holds the
       written values to 5% or 2 ps. It comes with the sequential cells.
     - Not built yet: ``bench:constraints:setup_hold``.

Review of the extraction change
-------------------------------

The change from RC to capacitance-only extraction was reviewed by one reviewer
who had no part in it. The reviewer read the model cards, the extracted
netlists, ngspice's BSIM4 source and signoff's source, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A capacitance-only netlist that comes out with no capacitor is judged
       by signoff as plain, against 25% instead of 10%. With RC, the resistor
       count was the script's only test of success.
     - serious
     - ``magic/extract.tcl`` fails a cell whose netlist has no capacitor on a
       signal port, and a cell that fails to extract, naming it. A
       ``[[goal]]`` holds ``kit_median_error_tt_extracted_pct`` to 10% and
       fails when the figure is missing.
     - ``extract_netlist_checks`` (``ports-none``, ``ports-one-zero``,
       ``ports-garbled``) and ``extract_refusals`` in ctest; the goal in
       ``signoff/arrivalcalc.toml``.
   * - X2
     - A command bench includes signoff's netlist file, which holds only
       ``.include`` lines with absolute paths. A cache key that hashed
       includes one level deep would hold those paths.
     - serious
     - The key replaces includes recursively, so it never holds a path.
     - ``BenchCache.ChangedNestedIncludeMisses``,
       ``BenchCache.SameDeckFromTwoFoldersHitsOneEntry`` and
       ``BenchCache.NetlistFilesOfTwoFoldersShareOneKey``; the four faults
       run the bench with every ngspice result from the cache.
   * - X3
     - The two modes differ in capacitance as well as resistance (inv_6's Y
       holds 1.52 fF with capacitance only and 2.95 fF with ``extresist``),
       so the gap between them is not resistance alone.
     - minor
     - The choice rests on the model cards. A run with ``nrd=0 nrs=0`` on
       every device line of the RC netlists splits the two effects.
     - The capacitance table and the nand2_1 side-by-side table in
       ``doc/characterisation.md``, from ``tools/compare-extraction``.
   * - X4
     - special_nfet_01v8 has ``nrd = nrs = 0`` and no model has gate
       resistance, so capacitance-only extraction leaves these without any
       resistance.
     - minor
     - ``doc/characterisation.md`` says so. dfrtp_2's CLK to Q is measured
       once in both modes.
     - Not built yet: the measurement comes with the sequential cells
       (``bench:cell:dfrtp_2``).
   * - X5
     - The plan's figures did not match the data (buf_1's median with
       capacitance only is 10.5%, nand2_1's terminal resistors run from 27 to
       256 Ω).
     - minor
     - The measured figures are quoted.
     - The tables of ``doc/characterisation.md``, each naming its run.

Review of the output characteristic
-----------------------------------

After the first bench run the tree response drove the net through an
alpha-power output characteristic, with its knee and saturation current from
the slope ratio of the slew and delay tables between their two largest
loads, while the Ceff search kept the linear Rd. One reviewer with no part in
that change read the requirements, the plan, the calculation notes and the
code, ran the fit over every arc of our tt Liberty and of the kit's tt, ss
and ff files, and ran one bench net in ngspice. Finding P1 below came from
the later review of the plan, and is listed here because it bounds W1's fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The characteristic was fitted at the arc's own input slew. On inv_6
       falling into 2 mm of met1 (fanout 1) its knee fell from 0.53 at 0.1
       ns to 0.27 at 0.25 ns, and from 0.32 ns on the slope ratio reached
       1.2, where the knee was clamped to 0.2 without a flag. Against
       ngspice the far-end slew was 10 to 14% fast and the driver delay 6
       to 9% low, and no bench row saw it because every point ran at 0.1
       ns.
     - serious
     - The characteristic is fitted once per arc and edge at the table's
       smallest slew and held; a ratio at or below a current source's falls
       back to the linear Rd with a flag. Every bench point carries an input
       slew from 0.05 to 1.0 ns. The driver-delay miss was split between the
       table (21 to 38%) and Ceff (62 to 79%), the drivers' grids gained
       slews and loads, and the Ceff search now uses the characteristic as
       a drive behind a fourth-power characteristic (``doc/calculation.md``,
       Why a drive, Why the fourth power). On the case above the far-end
       slew is now +0.7 to +1.6% and the driver delay −1.9 to +3.5% at 0.1
       to 0.5 ns; the driver-pin slew is still 5.5 to 8.4% slow, and inv_6's
       falling arc stays on ``signoff/pending``.
     - The eight ``[[spec]]`` rows over the new points;
       ``Saturating.CharacteristicComesFromTheSmallestSlew``,
       ``Saturating.RatioBelowACurrentSourceGivesALinearDriver`` and
       ``Saturating.RatioLimitsByOnePartPerMillion``.
   * - W2
     - Every receiver lookup ran the whole characteristic fit and threw it
       away; a 900-net design took 36.1 s against 12.6 s without it.
     - serious (run time)
     - The characteristic is fitted once per arc and edge and cached. A
       receiver's search skips the response driver's fit.
     - ``Dmp.ResponseDriverFollowsTheCharacteristicGiven``. The benchmark
       against OpenSTA on large designs is not built here; it comes with
       the flow-design issue, which times the flow's own gcd.
   * - W3
     - A delay table with one load, or a scalar table, ended the whole run
       with an exception.
     - minor
     - Fewer than two loads gives the linear Rd with the flag
       ``fallback_few_loads``.
     - ``Saturating.FewLoadsGiveALinearDriver``.
   * - P1
     - Holding the characteristic from the smallest slew row cannot help
       mux2_4 falling: its slope ratio is 1.16 to 1.21 at every row between
       0.2 and 0.5 pF, because an internal node drives its output stage.
     - serious
     - mux2_4's load index reaches 2 pF, where an ngspice run of the
       extracted cell gives the output stage's own ratio (1.311 to 1.314
       between 1 and 2 pF, against 1.315 from its DC output current).
       ``acbench characteristics`` counts the fall-backs per Liberty: none
       of our 24 arc edges, and 177, 643 and 94 of 2,684 in the kit's tt,
       ss and ff files.
     - The four mux2_4 falling arc edges are claimed again and held by the
       spec rows; ``Characteristics`` unit tests.

Review of the drive and the input-slew bench
--------------------------------------------

The change above (input slews on the bench, the held characteristic, the
drive in the Ceff search and the tree response, the denser grids, and the
bench's step from the tables with its step check) was reviewed by one
reviewer with no part in it, who read the requirements and the changed
design, ran the built programs, ngspice and small harnesses against the
library, and worked each case below. The review ran on the square-law
characteristic, before the fourth power was adopted; each finding was
checked here against the code as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A net with no capacitance at the driver pin (inv_6 into 200 Ω and
       50 fF) ended the whole run in the drive's charge match ("needs both
       capacitors"), and a near capacitor of 3e-8 pF took 174 s, because the
       explicit RK4 step followed C2.
     - serious
     - The pi behind a drive is stepped by the trapezoidal rule with the
       near node solved by bisection, stable with any C2 including none. A
       search or fit that throws fails its arc (status 2), not the run.
     - ``Saturating.PiMiddleWithoutANearCapacitor``,
       ``Saturating.PiMiddleNeedsTheFarCapacitorAndTheWire``,
       ``Saturating.DriverPinWithoutCapacitanceTimesEndToEnd`` (which also
       found a C2 of −6e-30 F from rounding, now taken as none);
       ``CalculateFailures`` tests and the ctests
       ``failures_fail_the_arc`` and ``failures_downstream_fail_the_arc``
       (an arc behind a failed one fails in turn).
   * - D2
     - buf_2 rising (kit tt) at a 1.5 ns input into 144.7 fF, 3 kΩ and
       336 fF: the search alternated between 282.28 and 284.54 fF until its
       limit, where the drive's fit turns from a ramp to a step.
     - minor
     - Behind the fourth power the case converges. A scan here of 3,750 pi
       models at five slews on both edges of the kit's buf_2, and the same
       on our inv_6, found one search that does not converge, past buf_2's
       load grid (Ceff 325 fF against a last index of 316 fF), where the fit
       jumps by 0.4% between iterations. It is reported as a failed arc.
     - ``Lesson.BufTwoDriveSearchSettlesWhereItsFitTurnsToAStep``;
       ``Lesson.UnconvergedCeffFailsTheArc``.
   * - D3
     - The linear fall-back is never run on the bench: with mux2_4 falling
       forced to ``fallback_current_source`` the bench missed by a ratio of
       4.77 (driver-pin slew +23.8%). The kit's ss file has 617 such arcs,
       mux2_4 falling and dfrtp_2 CLK to Q falling among them.
     - serious
     - A claimed arc whose characteristic falls back fails the bench, so a
       fall-back arc can only stand on ``signoff/pending``. The fall-back
       model itself is not improved here.
     - ``check_claimable`` in ``acbench nets`` and its tests.
   * - D4
     - The held characteristic depends on the last two loads. The kit's
       mux2_4 tables stop at 0.537 pF and fit a ratio of 1.25 (1.31 is the
       stage's own); cut to 0.5 pF, our mux2_4 gave a bench ratio of 2.04.
       At ss the extracted mux2_4 reaches its stage's ratio only between 2
       and 4 pF.
     - serious
     - The fit reports whether it has settled: its ratio within 3% of the
       one over the interval below (``settling_share``, from mux2_4's
       measured convergence). An unsettled claimed arc fails the bench.
       ``acbench characteristics`` counts them: none of ours, 822, 363 and
       745 of the kit's tt, ss and ff edges. The corner issue extends the
       load index per corner where the fit has not settled.
     - The settled tests of ``Saturating``, ``Report`` and
       ``Characteristics``; ``check_claimable``.
   * - D5
     - With the ss models and the kit's ss tables, the step rule gave
       15.5 ps for inv_6's met1 tuning deck, and at a quarter step a 15 ps
       wire delay moved by 0.34% (0.05 ps), past the 0.1% check.
     - serious
     - Not fixed here: there is no ss Liberty or ss bench yet. The step
       check runs at every corner that the bench runs, and the corner issue
       must meet it there (by a step from the shortest wire delay as well
       as the edge); ``bench:corner:ss`` stands on ``signoff/pending``.
     - ``bench:corner:ss`` on ``signoff/pending``.
   * - D6
     - Budget: at tt the bench took 1,497 CPU s in the reviewer's run (524 s
       of it the quarter-step decks), and the characterisation 631 s; six
       drivers at three corners would not fit CI's 60 minutes on two cores.
     - serious
     - The step check runs the first case of one deck per driver (200 CPU
       s at tt instead of 535). ``doc/bench.md`` gives the measured CPU
       seconds per driver for the corner issue's budget; trimming mux2_4's
       side-state cases is left to that issue.
     - The Budget table of ``doc/bench.md``.
   * - D7
     - The change did not bring inv_6 falling within its bound (driver-pin
       slew +11.1%), and the search was chosen over the arc edges that met
       their bound only.
     - serious
     - The characteristic's power was then chosen over every arc edge,
       misses included, and the fourth power brought inv_6 falling to a
       ratio of 1.11 (tuning) and 1.49 (unseen). It stays on
       ``signoff/pending``. The search was not chosen again under the
       fourth power.
     - ``bench:arc:tt/inv_6/A/negative_unate/fall`` on
       ``signoff/pending``.

Review of the flow's netlists and constraints
---------------------------------------------

The reading of the flow's files (flattened netlists, bit-by-bit SPEF
names, the SDC's clocks, drives and loads), the tie-held and open pins, the
receivers taken from their own stage and the new solvers were reviewed by
one reviewer with no part in them, who read the requirements and the
changed design in ``doc/calculation.md``, ran the built program on cases of
their own, and timed each case in OpenSTA's ``dmp_ceff_elmore`` beside it.
No ngspice run was made in this review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With an ideal clock at 0.1 ns, every combinational arc on its
       network took 100 ps as its input slew, where the real slew at a
       clock inverter was 345 ps (inverter 50.5 ps against OpenSTA's
       73.5 ps), and an XOR of data with the clock fed 100 ps into a data
       buffer whose input saw 1954 ps.
     - serious
     - The clock's transition is used only on the registers'
       clock-to-output arcs; the network's buffers and gates are timed at
       their own slews, as OpenSTA does.
     - ``FlowDesign.IdealClockTransitionAtTheRegisters``
   * - F2
     - ``set_driving_cell`` with xor2 from A used only the positive-unate
       group: the port's fall gave a far-end slew of 437 ps, where the
       same xor2 placed in the netlist gives 680 ps (OpenSTA 684 ps).
     - serious
     - Every timing group from the pin is timed, each at its own input
       edge's transition, and the loads keep the worst slew.
     - ``FlowDesign.DrivingCellTimesEveryGroupOfItsPin`` (both orders)
   * - F3
     - ``set_load 0.1`` on an input port with a driving cell was ignored
       (far-end slew 480 ps; OpenSTA 908 ps).
     - serious
     - An input port's ``set_load`` sits at its driver pin.
     - ``FlowDesign.PortLoadsOnBothSides``
   * - F4
     - A transition on a propagated clock, a driving cell on an ideal
       clock's port, port commands naming outputs, a clock on an output
       port: accepted, unused and not listed.
     - minor
     - Each is listed with its reason beside the check-only commands. A
       driving cell on an ideal clock's port is now used; ``set_load`` on
       an input is now used.
     - ``FlowDesign.CommandsWithoutEffectAreListed``
   * - F5
     - ``set_driving_cell`` then a later ``set_input_transition`` on one
       port: the driving cell won, where the design said the later wins.
     - minor
     - The design now says a driving cell wins, as in OpenSTA, and the
       overridden input transition is listed as not used.
     - ``FlowDesign.CommandsWithoutEffectAreListed``
   * - F6
     - A generated clock on ``ff3/CLK`` also reached the other loads of
       that net.
     - minor
     - A clock on a load pin starts at that pin alone; on a driver pin,
       at its net.
     - ``FlowDesign.GeneratedClockOnALoadPin``
   * - F7
     - A SPEF ``*L`` is used where OpenSTA ignores it (604 ps against
       231 ps), and an output with no load given gets 0 fF silently.
     - minor
     - The report and the CSV name each output port's load source
       (``set_load``, ``*L`` or none, the last flagged); ``*L`` is kept
       and the difference from OpenSTA is written in the design.
     - ``FlowDesign.PortLoadsOnBothSides``
   * - F8
     - A 0 Ω resistor failed the arc without a SPEF line.
     - minor
     - Refused when the tree is built, with its SPEF line. Merging
       shorted nodes is not built.
     - ``RcTree.ZeroResistorNamesItsLine``
   * - F9
     - An unconnected arc input, a net with loads and no driver, and a
       loop gave the file but no line; a constant's message was garbled.
     - minor
     - Each names the instance's or declaration's line; the constant is
       quoted whole.
     - ``FlowDesign.DesignErrorsNameTheLine``
   * - F10
     - A constant arc read "fall from A rise", the CSV had no column for
       the holding tie, and tie nets had no rows.
     - minor
     - No input edge on a constant arc; a ``held_by`` column; one row per
       tie net.
     - ``FlowDesign.ConstantRowsNameTheTie``
   * - F11
     - A virtual clock, ``create_clock -add``, a clock created again in a
       later file, ``set_clock_uncertainty`` and ``set_clock_latency``
       were errors.
     - minor
     - Read; a redefinition replaces the clock and lists the earlier one
       as not used; uncertainty, latency, clock groups and the design-rule
       limits (``set_max_fanout``, ``set_max_capacitance``,
       ``set_max_transition``) are listed as not used.
     - ``Constraints`` tests of the reader
   * - F12
     - An escaped top-level net ``\u1/n5`` beside instance ``u1``'s own
       ``n5`` is refused as one flat name given twice.
     - minor
     - Kept as an error with its line, and written in the design as a
       limit of flat names.
     - ``Flatten`` tests

Review of the sequential and three-state cells
----------------------------------------------

The characterisation of dfrtp_2, dfxtp_1 and ebufn_2 (the delay decks from
reset, the constraint searches and their criterion, our own check of setup
and hold, the three-state enable arc and Z's capacitance) was reviewed by one
reviewer with no part in it, who read the requirements and the changed
design, the kit's files and the extracted netlists, and ran ngspice trials of
their own (bisections of dfxtp_1's setup and hold at the 16 grid points and
at 20 points off the grid, recovery, removal and pulse-width sweeps, the
enable arc with and without the switch) and one OpenSTA run. The reviewer
read no project source. Each finding was checked here against the files
before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - OpenSTA adds a three-state output's own capacitance to the load of
       the net it drives (``report_dcalc`` on the kit's ebufn_2 gave
       4.95 fF, 2.75 fF of it Z's own), and the kit shifts ebufn_2's load
       index by that amount. With our Z capacitance of 5.00 fF and an index
       of external load, OpenSTA looks our tables up about 5 fF too high.
     - serious
     - Not adopted. We wrote the kit's convention (index shifted by Z's
       5.00 fF) and ran signoff on it: its arcs check simulates the index
       as the external load and failed six items (A to Z falling at 15 fF:
       table 295.7 ps against 312 ps). Our index stays the external load,
       the calculator adds no driver pin capacitance, and OpenSTA's
       ebufn_2 figures with our Liberty carry the extra load.
     - the row ``sta:liberty:ebufn_2/Z/capacitance`` of
       ``signoff/pending``; the bench's OpenSTA column
   * - Q2
     - On the 4-point index (0.01, 0.2, 0.6, 1.5 ns), bilinear setup and
       hold miss 5% or 2 ps at 21 of 80 points off the grid (worst
       setup_f at CLK 1.1 ns and D 0.03 ns, +8.6 ps on −36.6 ps), mostly
       near zero values and in the first D interval. Both pairs of our
       check pass there (worst 1.9%), so the check cannot see this.
     - serious
     - A 12-point index (0.01 to 1.5 ns). A second review's bisections at
       185 fresh points, weighted to small slews and recovery's zero
       crossing, found none outside (worst ratio 0.62) and one boundary
       per sweep.
     - the spec rows of ``acbench constraints``
   * - Q3
     - A full-swing pulse cannot be narrower than its own ramp (slew/0.6),
       so at 0.5 and 1.5 ns there is no failing end for a pulse width;
       the kit writes that floor.
     - serious
     - Our pulse-width search runs from a triangle that just reaches 50%
       to a full-swing pulse, so a failing end exists at every slew, and
       it writes the narrowest triangle that works, below the kit's floor.
     - signoff's arcs check simulates one pulse width of each group
   * - Q4
     - Brackets were not given, signs differ between groups (hold to
       −0.51 ns, recovery negative, removal positive), and ss values run
       to several ns.
     - serious
     - Every bracket reaches the settled lead plus the longer part of each
       ramp on both sides of the clock edge, so neither sign is assumed;
       the widest (1.5 ns on both pins) is 7 ns, 14 halvings to 0.5 ps,
       under the count limit of 16. Sizing at ss comes with the corners.
     - ``ConstraintSearch.BisectionPastItsCountLimitFailsWithoutAValue``,
       ``ConstraintSearch.BracketWhoseEndsAgreeFails``
   * - Q5
     - Our check shares the criterion and conventions with the
       characterisation, so an error both share (the hold edge mapped by Q
       edge, a 20% push-out) passes it.
     - minor
     - The check has its own decks, code and search method, and catches
       exchanged rise and fall tables and transposed axes at its pairs. A
       comparison anchored on the kit's tables is not built.
     - ``ConstraintCheck.BilinearOffTheGridInBothAxes``
   * - Q6
     - The rising and falling reference delays differ (0.5228 and
       0.5307 ns at CLK 1.5 ns), moving the 10% limit by 8 ps.
     - minor
     - One reference per clock slew and Q edge, simulated in the first
       step.
     - no test of its own
   * - Q7
     - A Q glitch that crosses 50% twice is not rejected; the delay is not
       monotonic in the offset, though the verdict was in every sweep.
     - minor
     - The verdict takes Q's last 50% crossing before the trial's end and
       Q's level there, so a glitch that returns fails the trial.
     - no test of its own
   * - Q8
     - Removal is judged by Q staying low, not by push-out, so it does not
       measure what the kit's removal measures.
     - minor
     - Stated in ``doc/characterisation.md``; removal trials hold D high.
     - the text
   * - Q9
     - The 1 ns between the release of RESET_B and the first clock edge is
       enough only because the release is fast (the kit's ss recovery at
       1.5 ns is 1.17 ns).
     - minor
     - The release uses the grid's fastest ramp, as stated.
     - ``ArcSequences.RegisterDeckStartsFromResetAndCountsAfterIt``
   * - Q10
     - The switch that holds Z: with 1 kΩ on, 1e12 Ω off or opening
       0.5 ps before the ramp, enable delays moved by 0.1 ps or less.
     - none
     - Kept. The switch now opens where TE_B crosses 50%; released at
       the ramp's start, the rising slew at 1.6 ns and 0.5 fF came out
       at 507 ps against signoff's 204 ps.
     - ``ArcSequences.EnableDeckHoldsTheOutputAtTheOtherRail``

Review of the drive's shape
---------------------------

The drive of a stage behind an internal node (1 − (1 − s)² over its ramp,
chosen by the zero-load delay over slew) was reviewed by one reviewer with no
part in it, who read the requirements and the changed design and ran ngspice
on the extracted cells beside the calculator, used as a program, on nets of
their own (met1 and met3, 100 µm to 2 mm, one to eight buf_1 receivers, a
receiver 25 µm from the driver, input slews of 0.05 and 1.5 ns). The reviewer
read no project source. The first row is the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D0
     - Every bench receiver sat in the far half of its line. mux2_4
       falling's wire delay to a receiver 188 µm along 1500 µm of met1 was
       10.9% short (ratio 2.19).
     - serious
     - The shaped drive, and a review set that gates.
     - ``wire_delay_review``
   * - D1
     - The zero-load test sits near its limit for some arc edges and moves
       with the file: buf_1 rising is 2.77 in our Liberty and 3.09 in the
       kit's tt, 2.98 in the kit's ff. The kit's ebufn_2 A rising, whose
       loads start at 3.254 fF, extrapolates its slew to −0.60 ps, so only
       the sign kept the straight ramp. Flipping the power on buf_1 rising
       and ebufn_2 A rising moved no worst ratio of the reviewer's runs.
     - minor
     - A zero-load delay or slew at or below zero now forms no ratio, and
       the drive is the straight ramp. The limit stays at 3; the power of
       a stage near it is a choice between two drives that gave the same
       figures there. A power taken from the cell's netlist is not built,
       because the calculator reads Liberty alone.
     - ``Saturating.InternalRatioSetsTheDrivePower``
   * - D2
     - The power could not be read from the report or the CSV (the
       reviewer's build printed neither), and the step count of the tree
       response did not show it plainly.
     - minor
     - The text report prints the power and the ratio, and the CSV has a
       ``drive_power`` column.
     - ``Report.ShapedDrivePrintsItsPowerAndRatio``
   * - D3
     - Rising wire delay into buf_1 receivers is short under slow
       driver-pin edges (buf_1 A rising into 2 mm of met3, fanout 8: −10.0%,
       ratio 2.01; dfrtp_2 CLK to Q rising: −7.0%, ratio 1.41). With linear
       2.23 fF receivers ngspice gives the calculated figure, and the power
       does not move it.
     - none for the change
     - None here. The arc edges that miss so are unclaimed and stand on
       ``signoff/pending`` with this cause; clkbuf_4 and mux2_4 rising came
       to 0.71 on the same net.
     - ``signoff/pending``
   * - D4
     - mux2_4 A0 falling with A1 low (the faster side state) misses its
       driver-pin slew by −10.9% (ratio 2.18) at 250 µm, 1.5 ns, because
       the one table holds the slowest side state.
     - none for the change
     - None. The bench compares the slowest side state, as the Liberty
       holds it (doc/bench.md, Comparison).
     - the text
   * - D5
     - The shaped drive on the claimed arc edges: worst ratios over the
       reviewer's nets 0.79 in wire delay (mux2_4 A0 falling) and at most
       0.71 elsewhere; at 1.5 ns the power 2 came out a little over the
       straight ramp (clkbuf_4 falling wire delay −3.3%, ratio 0.67) and
       stayed inside the bound.
     - none
     - Kept.
     - the review set and the reviewer's runs

Review of the drive's power
---------------------------

The power 3 of doc/calculation.md (Drive shape) was reviewed by one reviewer
with the requirements and the changed design, reading no project source, on
60 points of their own (24 drawn with seed 4343) and the review set.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - mux2_4 A1 falling driver-pin slew +5.3% (2 mm met1, fanout 7,
       1.5 ns). inv_6 A rising wire delay −8.2% (1.5 mm, eight receivers
       over the line, 0.6 ns).
     - serious
     - Both arc edges on ``signoff/pending``.
     - the review set

Review of the slew-dependent power
----------------------------------

A drive power falling with the input slew was reviewed by one reviewer with
the requirements and the changed design, reading no project source, on 48
points of their own (24 drawn with seed 4646).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - mux2_4 falling wire delay to the nearest receiver −8.0% (1.9 mm
       met1, eight receivers over the line, 1.4 ns).
     - serious
     - Power 3 kept. mux2_4 A0 and A1 falling on ``signoff/pending``.
     - the review set

Review of the table grids
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - inv_6 falling 6.4% fast at 1.4 ns and 32 fF; buf_1 rising 2.3 ps
       fast at 4.4 ns and 1.4 fF.
     - serious
     - Points where tables bend. A reviewer's 1180 fresh points: worst
       ratio 0.53.
     - the ``tables_*`` spec rows
