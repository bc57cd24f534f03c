The own driver Liberty
======================

The ``net`` and ``sta`` benches predict wire-end timing from driver tables that the project
characterises itself, on the same netlist, waveform and thresholds as the reference runs. This chapter
describes how ``blocknetcap characterise`` writes that Liberty, what signoff checks in it, and what it
does not yet hold.

Arcs
----

The characteriser reads the kit's Liberty of the corner and takes every timing group of the cell's
outputs whose ``timing_type`` is a delay arc (``rising_edge``, ``falling_edge``, ``clear``, ``preset``
or ``combinational``). Each arc keeps the kit's ``related_pin``, ``timing_type``, ``timing_sense`` and
``when``, and the edges for which the kit gives a ``cell_rise`` or ``cell_fall`` table. A ``when``
condition stops the characteriser with an error, because the deck fixtures hold no such condition. The
CI cells have none.

.. list-table:: Arcs of the CI cells
   :header-rows: 1

   * - Cell
     - Arc
     - ``timing_type``
     - Edges
     - Side pins
   * - sg13g2_dfrbp_1
     - CLK to Q, CLK to Q_N
     - ``rising_edge``
     - rise, fall
     - none (D is set by the edge, RESET_B is high)
   * - sg13g2_dfrbp_1
     - RESET_B to Q
     - ``clear``
     - fall
     - CLK and D
   * - sg13g2_dfrbp_1
     - RESET_B to Q_N
     - ``preset``
     - rise
     - CLK and D
   * - sg13g2_dlhq_1
     - D to Q
     - ``combinational``
     - rise, fall
     - none (GATE is high)
   * - sg13g2_dlhq_1
     - GATE to Q
     - ``rising_edge``
     - rise, fall
     - none

The fixtures that prepare each arc are described in the reference-run chapter. Every deck of a cell
includes a netlist that the characteriser prepares in its work folder. It holds the cell's ``.subckt``
block copied line for line from the kit's ``sg13g2_stdcell.spice``, which is the netlist that signoff
simulates, and its content enters the cache key of every point.

Side states
-----------

Where an arc leaves side pins free, each table must give the largest value over the states of those
pins. The reset arcs of sg13g2_dfrbp_1 leave CLK and D free, which makes four states. All four run at the
four corners of the arc's grid (smallest and largest slew with smallest and largest load). The
characteriser then takes the fewest states that hold, at every corner, the largest delay and the largest
transition there within 0.1% (the resolution of the time-step study), and runs those states at the other
grid points. Each table point takes the largest delay over the states run there and, independently, the
largest transition, so that the transition table never steps where the slowest state changes.

States can differ widely. At typ, RESET_B to Q fall at 0.0186 ns and 0.001 pF is slowest with CLK low
(0.2391 ns against 0.2291 ns with CLK high), and at 2.5074 ns and 0.001 pF with CLK high (0.7413 ns
against 0.6052 ns), while the level of D moves the delay by less than 0.05%. Both levels of CLK therefore
run on the whole grid, each with one level of D (``blocknetcap reference-points`` on the 16 corner
points).

Points
------

Each arc runs on the kit's index grid of that arc (seven input slews from 0.0186 to 2.5074 ns and seven
loads from 0.001 to 0.3 pF at both CI corners) with 0.005 and 0.012 pF added, so that the load axis has
points between 0.001 and 0.0234 pF, where short wires put their loads. ``--add-loads`` and
``--add-slews`` add others. The time step is the one that the time-step study chose for the cell and
corner. A point that fails fails its cell at that corner, which is then left out of the written library
and makes the command exit non-zero. No point is given a value it did not measure.

Pin capacitance
---------------

Each input's capacitance is the charge that flows into the pin over an edge, divided by the supply. The
pin rises and falls with a 20-80% slew of 0.0966 ns, 2 ns apart, while the other inputs hold a state in
which no output moves. A run in which an output moves by more than a tenth of the supply fails.

.. list-table:: States of the capacitance runs
   :header-rows: 1

   * - Cell
     - Pin
     - Other inputs
   * - sg13g2_dfrbp_1
     - CLK, D
     - RESET_B released after 0.1 ns, D or CLK low, so the stored 0 stays
   * - sg13g2_dfrbp_1
     - RESET_B
     - CLK and D low; the pin starts asserted
   * - sg13g2_dlhq_1
     - GATE
     - D low; the gate starts open
   * - sg13g2_dlhq_1
     - D
     - GATE low, so the latch holds

The charge integral is checked on a 10 fF capacitor driven through 1 kOhm, which gives 10 fF within
0.01% (``PinCapacitance.PlainCapacitorAgainstHandCalculation``). The library gives
``rise_capacitance``, ``fall_capacitance`` and their mean as ``capacitance``.

The written library
-------------------

``blocknetcap characterise --cells A,B --corner C --output FILE`` writes one library per corner. The
header is the project's own, with the kit's units and thresholds (``1ns``, ``1pF``, 50% delay, 20-80%
slew, derate 1), the corner's ``nom_voltage`` and ``nom_temperature``, and one ``operating_conditions``
group named after the corner. Each cell has its area from the ``SIZE`` of the kit's cell LEF, its pins
with their directions, functions and measured capacitance, the kit's ``ff`` or ``latch`` group, and every
characterised arc. ``max_capacitance`` of an output is its largest characterised load. Every number comes
from the project's runs, and no value is taken from the shipped tables.

``make liberty`` writes ``build/liberty/blocknetcap_typ_1p20V_25C.lib`` and
``build/liberty/blocknetcap_slow_1p08V_125C.lib`` with the CI cells. Both are committed under
``liberty/``, and signoff's ``rebuilt`` check holds each to the file just built. The unit tests of the
SPEF command read the committed pair, since they run before ``make liberty``. Signoff's ``liberty``, ``logic``, ``arcs`` and ``reference`` checks judge both files against the
kit's netlist of each cell.

Sign-off figures
----------------

The table gives, per arc and corner, the entry of signoff's ``arcs`` check that lies furthest from
ngspice, over the delay and slew items at one grid point, one point between grid points and each
bend. A delay is compared with the slowest side state that signoff ran, and a slew with the nearer end
of its range. Every item is within signoff's max(5%, 2 ps). The run is
``signoff run signoff/blocknetcap.toml --only liberty,logic,arcs,reference,rebuilt`` on the libraries
that ``make liberty`` wrote with the sample committed here.

.. list-table:: Largest difference of the written tables from signoff's ngspice runs
   :header-rows: 1

   * - Cell
     - Arc
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sg13g2_dfrbp_1
     - CLK to Q
     - -3.98% (-0.8 ps, rise slew at 0.3294 ns, 0.001 pF)
     - +1.51% (+9.2 ps, rise between points)
   * - sg13g2_dfrbp_1
     - RESET_B to Q
     - +3.40% (+8.9 ps, fall delay at 0.0186 ns, 0.012 pF)
     - +2.21% (+16.4 ps, fall between points)
   * - sg13g2_dfrbp_1
     - CLK to Q_N
     - -1.23% (-3.5 ps, rise between points)
     - -1.79% (-1.0 ps, rise between points)
   * - sg13g2_dfrbp_1
     - RESET_B to Q_N
     - -0.75% (-6.7 ps, rise between points)
     - -0.76% (-3.7 ps, rise between points)
   * - sg13g2_dlhq_1
     - D to Q
     - -1.14% (-3.5 ps, fall between points)
     - -0.59% (-6.3 ps, fall between points)
   * - sg13g2_dlhq_1
     - GATE to Q
     - -1.27% (-4.9 ps, fall between points)
     - -0.80% (-6.4 ps, rise between points)

The reset arc at typ stands above signoff's slowest state: the table gives 269.2 ps at 0.0186 ns and
0.012 pF, from the state with CLK low, where signoff's states give 253.4 to 260.3 ps. Signoff's ``reference``
check puts the median difference of the written tables from the kit's at 1.85% (typ) and 1.76% (slow),
and its ``liberty`` check notes that the library leaves out the setup and hold of D of both cells.

Pin capacitance lies within 0.1% of signoff's charge over swing in the same state (CLK 3.749 fF,
sg13g2_dlhq_1 GATE 3.224 fF and D 2.799 fF at typ). Signoff changes the other pins as well, which moves
RESET_B to between 3.785 and 4.695 fF and the flip-flop's D to between 0.965 and 1.72 fF at typ.

Side states between grid points
-------------------------------

Signoff's ``arcs`` check reads each table at one point between grid points, which need not fall where
the slowest side state changes. The ``side_states`` bench holds the reset arcs there. Each point of
``tests/cases/side_state_points.csv`` lies between grid points of RESET_B to Q or RESET_B to Q_N, at a
slew and load where the slowest state changes, and runs in all four CLK and D states on the kit's
netlist. The table, read by bilinear interpolation as OpenSTA reads it, is held to the largest delay over
the states and, independently, to the largest transition, within the own class's max(5%, 2 ps). The
bench prints ``worst_ratio`` (the largest error over that bound), and the row ``side_state_worst`` holds
it at 1 or below at both CI corners::

    blocknetcap side-states --corner typ_1p20V_25C --pct 5 --ps 2 --jobs 4

The command reads ``build/liberty/blocknetcap_CORNER.lib`` and writes every state of every point to
``build/side_states/report_CORNER.md``. A point that names a side state, an arc without free side pins,
a corner without a point, a point outside the table's grid, a missing state and a library of another
corner each fail the run.

On the libraries committed here the worst ratio is 0.414 at typ and 0.403 at slow, both on the
transition of RESET_B to Q_N, and no delay stands above 0.15 of the bound (``doc/side_state_report.md``,
written by the command in its first line). The same command on ``tests/cases/side_state_probe.csv``,
the centre of every grid cell of both reset arcs below 2.5074 ns and 0.0648 pF (60 points per corner),
gave 0.418 at typ. At slow, run one point per command, 51 of the 60 points ran and gave 0.409. The other nine stop in ngspice with
"Timestep too small" at the end of the run's window, so they have no figure, and they stand in
``signoff/pending``. The probe runs outside CI.

Not yet in the library
----------------------

Setup, hold, recovery, removal and minimum pulse width constraints and internal and leakage power are
not characterised, and signoff notes their absence. They stand in ``signoff/pending``. The release cells
and corners have no deck fixtures yet.
