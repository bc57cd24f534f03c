Reference runs
==============

Every timing figure of the project is held against libngspice runs of the kit's transistor-level cell.
This chapter describes the decks, the measurement, the time-step study, the cache and the workers that
make those runs, and the ``kit_tables`` bench that proves them on the kit's own tables before any wire
is added.

Decks
-----

``decks/cell_arc.sp`` instantiates the kit's subcircuit of a cell from
``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`` with its ports in the order of the ``.subckt``
line, takes the MOS models from ``libs.tech/ngspice/models/cornerMOSlv.lib`` at the corner's section,
and sets the supply and temperature of the corner. The related pin is driven by a straight ramp whose
20-80% time is the table's input slew, so the full ramp lasts the slew over 0.6. The output is loaded by
a capacitor, and other outputs carry no added load.

.. list-table:: Corners of the reference runs
   :header-rows: 1

   * - Corner
     - Model section
     - Supply
     - Temperature
   * - typ_1p20V_25C
     - ``mos_tt``
     - 1.20 V
     - 25 °C
   * - slow_1p08V_125C
     - ``mos_ss``
     - 1.08 V
     - 125 °C

A fixture per cell names the part each pin plays (clock or gate, data, active-low reset, and each
output with whether it inverts the stored state) and sets up the state ahead of the measured edge.

.. list-table:: Arcs of the fixtures
   :header-rows: 1

   * - Arc
     - Preparation
     - Measured edge
   * - sg13g2_dfrbp_1 CLK to Q and Q_N
     - reset held and released, a first clock edge stores the opposite of the final state, and D switches
       0.5 ns before the measured edge
     - CLK rises
   * - sg13g2_dfrbp_1 RESET_B to Q (fall) and Q_N (rise)
     - reset released, a clock edge stores a 1, then CLK and D are set to the side state (CLK raised
       again with D still high where the state holds CLK at 1)
     - RESET_B falls
   * - sg13g2_dlhq_1 GATE to Q
     - the latch starts transparent at the opposite value, the gate closes and D switches
     - GATE rises
   * - sg13g2_dlhq_1 D to Q
     - the gate is held open from the operating point on, D at the opposite value
     - D rises or falls with Q

The reset arcs leave CLK and D free. Each of their four levels is a side state of its own, named as
``CLK=0 D=1`` in the points files and the cache key. The output must lie within 5% of its starting rail
when the measured edge begins, and a point whose output has not crossed the far slew threshold by the end of
its window, or crosses back over it, fails. The window after the edge is 0.6 ns plus 16 ns/pF of load,
more than three output time constants at the slow corner's largest load.

A net point runs ``decks/cell_net.sp`` in place of the bare cell's deck. The same cell, fixture, clock
ramp, side state and time step drive the net's ladder, written as a subcircuit ``wire`` with the ports
``near`` and ``far``, with the receiver pin's capacitance at its far end and no other load. Delay and slew
are measured from the related pin's threshold crossing to the wire end's, and the output as well as the
wire end must start at their rail. The point's load must equal the wire's C plus the receiver's within a
relative 1e-9, and sizes the window as for a bare load. The window after the edge then grows by 5 R (C/2 +
C_receiver), five Elmore times of the wire, so that its far end settles after the driving point. The
deck's name carries a hash of the wire, so that two nets never share a loaded deck, and the rendered deck
text in the cache key holds the whole ladder. On sg13g2_dfrbp_1 CLK to Q at 0.0966 ns, a wire of 1 mOhm
in four sections gives the bare cell's delay and slew at the same load within 6e-8, and a net point with
2 kOhm and 0.1 pF takes 1.10 times the bare cell's run at typ and 1.11 times at slow, almost all of it
the longer window (``ctest -R NetReference``, at the study's step for the time and at 5 ps for the
comparisons).

A path point runs ``decks/cell_path.sp``, which places the kit's sg13g2_dfrbp_1 from the driver's netlist
at the wire end in place of the receiver capacitor, with D on ``wire_end``, CLK tied low, RESET_B high and
Q and Q_N open. The point's load for the window is the wire's C plus the D pin's capacitance in the own
Liberty. A receiver output that moves by more than 1% of the swing fails the point. Against a capacitor of
1.72 fF on 100 Ohm and 10 fF at typ, the delay agrees within 0.62%, and the slew is 2.4% (fall) and 2.8%
(rise) faster at the real pin, a listed miss of its 2% test (``plan:spice:receiver-slew``). A path point
took 1.6 to 1.8 times a net point's run at the study step in two runs of ``ctest -R PathReference``.

Each worker process holds one libngspice session with its own run folder, the kit's ``.spiceinit``
beside the deck, ``PDK=ihp-sg13g2`` and one thread. The deck of an arc is loaded once, and every point
changes the related pin's waveform, the load and the stop time by ``alter`` and runs ``tran``.

Measurement
-----------

Delay and slew are measured in C++ on the vectors held in memory, by linear interpolation between
samples, with the thresholds and the slew derate of the Liberty's header (50% delay, 20-80% slew, derate
1 in the kit). The delay runs from the related pin's first crossing of its threshold in the edge's
direction to the output's first crossing after it. The slew runs between the output's crossings of the
lower and upper thresholds, divided by the derate. An output that never crosses, crosses the wrong way,
stops short of the upper threshold or a run with an ngspice error is a failed point, never a value.

The measurement is checked twice. On an RC step the delay is within 0.001% of RC ln 2 and the slew
matches RC ln 4 (``SpiceReference.RcStepAgainstHandCalculation``). At sg13g2_dfrbp_1, typ, clock to Q
fall, 0.0966 ns and 0.0234 pF, the C++ delay of 0.248722 ns and slew of 0.0779764 ns equal ngspice's own
``.meas`` on the same run to six digits (``SpiceReference.FlipFlopFallAtTheKitPointAgainstMeas``).

Time step
---------

``blocknetcap timestep-study`` halves the largest time step from 16 ps, about the fastest output edge of
these tables, at the grid's smallest slew and load (0.0186 ns, 0.001 pF), until the delay and slew of
both edges move by less than 0.1% between two halvings, within eight halvings. The coarser step of the
first pair that agrees is taken, and ``tests/cases/timestep_study.csv`` records every step with the
command that wrote it. Runs read their step from that file, and a cell or corner missing from it is an
error.

.. list-table:: ``blocknetcap timestep-study``, chosen steps
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sg13g2_dfrbp_1
     - 0.5 ps (0.031% at the next halving)
     - 1 ps (0.044%)
   * - sg13g2_dlhq_1
     - 0.5 ps (0.067%)
     - 1 ps (0.054%)

The slew at the fastest point sets the step. It is far finer than the large slews and loads need, and a
point then takes 6 to 25 s. ``blocknetcap reference-speed`` measured 11.17 s per point with the deck
loaded once against 11.20 s loaded afresh and 11.02 s in a fresh process at 0.5 ps, because the time goes
into the transistor models at each time point. At R10's 10 ps step the same points took 0.72, 1.00 and
1.08 s, so loading once saves 28% to 33% there.

Cache
-----

A reference result is cached under ``$BLOCKNETCAP_CACHE``, else
``${XDG_CACHE_HOME:-$HOME/.cache}/blocknetcap/reference``, outside the CMake tree, so the copy that
signoff builds for a planted fault takes the results of the tree it was copied from. The key is the
SHA-256 over the named hashes of these parts, files by their content only:

.. list-table::
   :header-rows: 1

   * - Part
     - Why
   * - the rendered deck of the point
     - holds the corner's model section, temperature and supply, the waveforms and the load
   * - the point and its time step
     - cell, arc, edge, corner, slew and load
   * - the thresholds and the derate
     - taken from the Liberty's header
   * - the measurement source
     - SHA-256 of ``src/spice/measure.*`` and ``src/spice/reference.*``, taken when the build is configured; an
       edit of them configures again
   * - the cell netlist, ``cornerMOSlv.lib`` and every file it includes
     - the transistors and their models
   * - ``.spiceinit`` and every OSDI library it loads
     - the compiled PSP and resistor models
   * - the ngspice version line and the libngspice file
     - a new simulator runs again

A changed netlist, corner, ``.spiceinit``, OSDI file, threshold or measurement source each gives a new
key, and an unchanged point is a hit (``ReferenceCache.EveryPartChangesTheKey``,
``SpiceReference.SecondRunOfUnchangedPointsIsACacheHit``). A result is written to a temporary file and
renamed, so a worker in another process reads all of it or nothing. ``make release`` starts from an
empty cache of its own.

Kit tables
----------

``blocknetcap kit-tables`` runs every grid point of the kit's clock-to-Q tables of sg13g2_dfrbp_1 and
gate-to-Q tables of sg13g2_dlhq_1 for both output edges (7 slews by 7 loads, 196 runs per corner) and
compares the Liberty's ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` with the
runs. An error is (table - ngspice) / ngspice. The bench prints the median and the largest size of the
delay and transition errors together, and the same per arc, at the corner that signoff passes in
``SIGNOFF_CORNER``. The points are dealt out in turn to one worker process per core. The row
``kit_tables_median`` holds the median to 10%, which a wrong threshold, a swapped edge or another corner's
models would break. ``kit_tables_worst`` is printed as a stretch row. ``doc/kit_tables_report.md`` lists
every point.

.. list-table:: ``blocknetcap kit-tables --corner typ_1p20V_25C --corner slow_1p08V_125C``, 2026-12-20, 392 runs in 279 s on eight workers
   :header-rows: 1

   * - Corner
     - Arc
     - Median error
     - Worst error
     - Worst point
   * - typ_1p20V_25C
     - sg13g2_dfrbp_1 CLK to Q
     - 1.10%
     - 9.66%
     - transition, rise, 2.5074 ns, 0.001 pF
   * - typ_1p20V_25C
     - sg13g2_dlhq_1 GATE to Q
     - 0.84%
     - 7.15%
     - delay, fall, 0.0186 ns, 0.001 pF
   * - slow_1p08V_125C
     - sg13g2_dfrbp_1 CLK to Q
     - 0.96%
     - 8.78%
     - delay, fall, 0.0966 ns, 0.001 pF
   * - slow_1p08V_125C
     - sg13g2_dlhq_1 GATE to Q
     - 0.81%
     - 7.67%
     - delay, fall, 0.0966 ns, 0.001 pF

The kit's delay tables are slower than ngspice on the kit's netlist at 375 of the 392 points, by up to
8.4% at typ and 8.8% at slow (sg13g2_dfrbp_1, fall, 0.0966 ns, 0.001 pF). At the point of review finding R1 (0.0966 ns,
0.0234 pF) the recorded run gives 0.2487 ns against the table's 0.2616 ns, 12.9 ps and 5.2% slow, past
the specification's max(5%, 2 ps) before any wire is added (``KitTables.ReviewFindingR1OnARecordedRun``
on ``tests/cases/r1_recorded_run.csv``). This offset is the measured reason for the kit class's wider
bounds in the ``net`` and ``sta`` benches.

Release
-------

``make release`` runs ``kit-tables --release`` from an empty cache over every rising-edge arc of every
sequential cell at the six corners the kit ships. Only the arcs with a deck fixture, at the corners with
model data and a chosen time step, can run yet. The report lists every other arc and corner as not run,
and the target fails while any is.
