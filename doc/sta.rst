SPEF and OpenSTA paths
======================

Each withheld net of the net gate (``doc/timing.rst``) is handed to OpenSTA as a small design: the
driver cell launching on its clock, the net as SPEF, and a receiving sg13g2_dfrbp_1 whose D pin is the
wire's far end. OpenSTA's arrival at that D pin, with the kit's Liberty and with the project's own, is held
against ngspice on the same transistors and ladder.

SPEF
----

``src/writers/spef.*`` writes IEEE 1481 SPEF for a design of one or more ladder nets, and
``blocknetcap spef`` writes one file per net of a ``[[net]]`` list or per withheld point. The header is
fixed, so that the output is reproducible (``*DATE "not recorded"``), with ``*T_UNIT 1 NS``, ``*C_UNIT 1
FF``, ``*R_UNIT 1 OHM``, ``*DIVIDER /``, ``*DELIMITER :`` and ``*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE
LOCAL"``: the receiver pin's capacitance stays in the Liberty and is not written, and every name is local
to its design. ``*NAME_MAP`` lists the nets and then the instances, ``*PORTS`` every port a net reaches,
and each ``*D_NET`` holds its total capacitance, ``*CONN`` with the driver pin (``O``) and the receiver
pin (``I``) and their cells, ``*CAP`` with the ground capacitance of each of the ladder's N + 1 nodes (the
two section capacitors meeting at a node are one entry, C/(2N) at the ends and C/N inside), coupling to
another net of the design where given, spread over the node pairs as the ground capacitance is (the CI
nets have grounded neighbours, so none), and ``*RES`` with N resistors of R/N. Values are the shortest decimal text that reads back to the same double.

A ladder without sections, a non-finite or negative value, a net without a driver, two nets of one name
and a name outside letters, digits and underscores (with a letter or underscore first) are refused, and
nothing is escaped. A file read back by the project's reader gives the ladder's R and C to 1e-12
(``Spef.ReadBackGivesTheLadder``), and OpenSTA reads a written file with either Liberty without a
warning (``cli_spef_sta_kit``, ``cli_spef_sta_own``).

Path designs
------------

For a point P the Verilog module ``P`` has the inputs ``clk``, ``rst_n`` and ``d_in`` and the output
``q_out``. Instance ``launch`` is the point's driver (sg13g2_dfrbp_1 clocked on CLK, or sg13g2_dlhq_1 on
GATE), instance ``capture`` is sg13g2_dfrbp_1, and the net ``P`` runs from ``launch/Q`` to ``capture/D``.
The SPEF holds that net on the point's ladder, with R at the point's corner and N the larger of the two
edges' counts in the net bench.

``sta/path.tcl`` reads one Liberty, the Verilog and the SPEF, creates a clock of 10 ns on ``clk``,
propagates it and sets the point's input slew on every input with ``set_input_transition``. An ideal
clock would give ``launch/CLK`` no slew whatever the reports print for it, so the runner fails a run whose
clock is not propagated. It then reports the rising and the falling data edge at ``capture/D`` from
``launch/CLK`` with ``report_checks -unconstrained -format json`` and writes the SDF. The own Liberty holds
no setup check, so the path is unconstrained there, and ``-unconstrained`` keeps it. The JSON report
carries four significant digits. The kit's and the own Liberty must be read in separate runs, since the
kit's cells in the own Liberty lack the kit's setup groups and OpenSTA warns.

OpenSTA reads a SPEF whose resistor chain is cut without a warning and times the net on what remains,
so the script writes ``report_parasitic_annotation -report_unannotated``, and the runner fails a run in
which ``launch/Q`` is unannotated or any driver is partially unannotated
(``StaPath.SpefWithACutChainFails``). Every line that OpenSTA prints fails the run, since the reports go to files and a clean run prints
nothing, as do a non-zero exit, a report of another shape (another start or end pin, net or clock edge),
a missing or garbled figure and a non-finite value. ``sta/sdf_read.tcl`` reads the design and its SDF
back in a second run under the same rule.

Reference and bench
-------------------

ngspice runs the driver cell, the ladder and the receiving flop's transistors at its D pin
(``decks/cell_path.sp``, ``doc/reference_runs.rst``), from the related pin's 50% crossing to the D pin's,
through the cache of the reference runs. The ``sta`` bench runs every withheld point at the signoff
corner, OpenSTA in the bench's process and ngspice in worker processes, and prints ``path_error_own_pct``
and ``path_error_pct``, the worst error over the points and both data edges with the own and with the
kit's Liberty, with the medians and every point's three delays.

.. list-table:: Bounds
   :header-rows: 1

   * - Row
     - Bound
     - Reason
   * - ``sta_path_error_own``
     - 10%
     - the specification's
   * - ``sta_path_error``
     - 20%
     - twice it, one figure for the class, because the shipped delay tables are slower than ngspice by up
       to 8.8% at small loads (``doc/kit_tables_report.md``); OpenSTA with them was +10.5% on a 1 µm
       sg13g2_dfrbp_1 path at the slow corner, a correct design
   * - ``sta_sdf_wire_ratio_rise``, ``_fall``
     - 1/1.5 to 1.5
     - a factor of 2 either way falls outside

The SDF check takes, at each corner, the point of the largest wire R times C, reads the
``INTERCONNECT`` delay of ``launch/Q`` to ``capture/D`` from the own class's SDF (the max of each triple,
which ``write_sdf`` fills), and divides it by the net part's prediction of the wire's own delay, the
wire-end delay less the table's delay at Ceff.

Results
-------

``doc/sta_report.md`` was written by the command in its first line over both point sets at both corners,
from an empty cache, so that every ngspice path run was made in it.

.. list-table:: Worst and median path errors (``doc/sta_report.md``)
   :header-rows: 1

   * - Corner and driver
     - Own worst
     - Own median
     - Kit worst
     - Kit median
   * - typ, sg13g2_dfrbp_1
     - 2.76% (point17 fall)
     - 0.45%
     - 5.75%
     - 1.47%
   * - typ, sg13g2_dlhq_1
     - 0.57%
     - 0.14%
     - 6.24%
     - 2.44%
   * - slow, sg13g2_dfrbp_1
     - 0.84%
     - 0.35%
     - 7.13% (point11 fall)
     - 2.82%
   * - slow, sg13g2_dlhq_1
     - 2.40% (point18 fall)
     - 0.23%
     - 6.08%
     - 2.66%

Over the 72 point edges, OpenSTA with the own Liberty lies within 2.76% of ngspice, and with the kit's
within 7.13%. The SDF check gives 0.937 (rise) and 0.962 (fall) on point17 at typ, 313.6 and 318.3 ps of
interconnect delay against 334.7 and 330.8 ps predicted, and 0.935 and 0.959 on point18 at slow.
OpenSTA took 16.1 s for the 72 path runs of both classes (each gives both edges), 0.22 s a run, and
ngspice 870.8 s for the 72 path runs of one edge each, 12.1 s a run, a ratio of 54.

The SPEF-scale fault (``tests/faults/spef_scale.patch``) writes every capacitance 1000 times too large.
On point17 the SDF interconnect delay then came out at 310.6 ns against 334.7 ps predicted, in a run of
the bench with the patch applied to the tree.
