Effective capacitance and wire-end timing
=========================================

A driver cell's Liberty tables give delay and slew into a lone capacitor. A net is a resistive ladder, so
the driver sees less than its total capacitance, and the far end switches later and slower than the
driving point. The timing part reduces the ladder to its pi model, finds the effective capacitance
(Ceff) that the tables are read at, fits a Thevenin source to the tables at Ceff, and drives the whole
ladder with that source in closed form. The ``net`` bench holds the wire-end delay and slew of this
prediction against libngspice runs of the transistor-level driver cell driving the same ladder.

Effective capacitance
---------------------

Ceff follows Dartu, Menezes and Pileggi, "Performance computation for precharacterized CMOS gates with
RC loads", in the three-condition form that OpenSTA's delay calculator builds. The driver is a saturated
ramp of length T behind a resistance Rd, starting t0 after the related pin's threshold crossing. Three
conditions set t0, T and Ceff:

1. Into a lone capacitor of Ceff, the source crosses the output threshold at the table's delay at Ceff.
2. It spans the slew thresholds in the table's slew at Ceff (derate applied).
3. It puts the same charge into the pi model as into Ceff over the window min(slew / span of the slew
   thresholds, 1.4 T).

Rd is ln 2 times the slope of the delay table over load on the load interval that holds the total
capacitance, as OpenSTA takes it. Conditions 1 and 2 are solved for t0 and T at a given Ceff by
bisection on the closed form of a ramp into an RC; a slew faster than a step behind Rd gives no source
and fails. The charge into the pi model comes from its exact response (``rc::pi_response``). Ceff starts
at the total capacitance and is replaced by the charge-matched value until it moves by less than 0.1%.
More than 50 iterations, a table read outside the grid in either axis (never extrapolated), and any
non-finite value in the pi model, the tables or the units fail. With no wire resistance the pi model is
(C, 0, 0), and Ceff is the total capacitance.

The source fitted at Ceff then drives the whole ladder of the net through ``rc::ladder_response``. The
predicted delay runs from the related pin's threshold crossing (t0 is measured from it) to the wire
end's crossing of the output threshold, and the slew is the wire end's time between the slew
thresholds over the derate. A falling output is read on the rising response through mirrored
thresholds (100 less each threshold, with the two slew thresholds exchanged), since the ladder is
linear. Loads past the table's last index, 0.3 pF for the CI cells, have no prediction
(``plan:rc:driver-range``).

The first form built matched the charge up to the 50% point under an ideal ramp and took Rd from the slew
table's slope over ln 4. On ``tests/cases/nets_withheld.toml`` it predicted the delays within 2.4%, but
the far-end slew of point17 (3485.3 µm of minimum-width Metal1, 2.38 kOhm, 0.28 pF) 10.2% (rise) and
17.8% (fall) too slow, and point18 9.9% and 16.3% (``blocknetcap net`` at each corner, own class). The
three-condition form replaced it. That choice was made with these points in view, so they are not unseen
for it. ``tests/cases/nets_withheld_second.toml`` was drawn afterwards and committed before the new form ran
on it. Its 16 drawn points are new, but its two fixed points are the same wires as point17 and point18 at
another input slew, so no wire whose Elmore time is a large share of its delay has been tried that the
choice was not made on. Rd's factor of ln 2 is OpenSTA's and was not fitted.

Rd is not the resistance of a linear driver. On a made-up arc whose tables are exactly the response of a
100 ps ramp behind 3000 Ohm, ln 2 times the delay slope gives 1440 Ohm, and the far end of point17's wire
comes out 4.2% early (956.5 against 998.1 ps) and 21% fast in slew (1172.6 against 1488.4 ps), while the same
chain given 3000 Ohm is within 0.1% (``TimingPredict.LinearDriverBias``). A resistance
consistent with a linear driver lies between the delay slope and the slope over ln 2, and on the CI
cells' tables it leaves no solvable fit, because their slew at Ceff is faster than a step behind it.
The tables hold no information on the driver's tail below the slew thresholds, where the far end of a
resistive wire takes its last 20%, so a single drive resistance is a compromise. The rising wire-end slew
of the long Metal1 wires is 4.4% to 5.8% too fast with it, and the falling one within 1.3%.

Two classes
-----------

Each point is predicted twice on the same ladder: from the project's own Liberty
(``build/liberty/blocknetcap_CORNER.lib``, written by ``make liberty``) and from the kit's shipped
Liberty. The receiver's capacitance is the own Liberty's pin capacitance in both, so both predict the
ladder that the reference run drives.

.. list-table:: Class bounds
   :header-rows: 1

   * - Class
     - Bound on each delay and slew error
     - Reason
   * - own
     - max(5%, 2 ps)
     - the specification's bound
   * - kit
     - max(10%, 4 ps), and a median of at most 5%
     - the shipped delay tables are slower than ngspice on the kit's netlist at nearly every grid point of
       the CI cells, by up to +8.4% at typ and +8.8% at slow (``doc/kit_tables_report.md``), before any
       wire model error; the median keeps a shift of every point from hiding inside the wider bound

The four bounds are the ``[vars]`` ``net_own_pct``, ``net_own_ps``, ``net_kit_pct`` and ``net_kit_ps`` of
the locked limits file, passed to the bench as arguments. A cell, arc and corner whose predictions miss
the bound of a class is left out of that class with ``--leave-out CLASS:CELL/RELATED/OUTPUT/CORNER``,
reported apart with its figures, and listed in ``signoff/pending`` with its error. The bench fails when a
group that is left out meets its bound, or names no point at a corner that was run.

Withheld points
---------------

``blocknetcap withheld`` writes the points as ``[[point]]`` tables with the keys of a ``[[net]]``
(``doc/nets.rst``) and ``corner``, ``related_pin`` (CLK for sg13g2_dfrbp_1/Q, GATE for sg13g2_dlhq_1/Q)
and ``input_slew_ns``. Each point runs at both output edges. For each corner (typ_1p20V_25C and
slow_1p08V_125C) and driver arc, four points are drawn: metals in turn from Metal1 to TopMetal2, with
neighbours on every other point, width and spacing log-uniform from the minimum to 5 and 3 times it and
off every row of the per-length tables, an input slew log-uniform over the table's range, and a total
capacitance log-uniform from 0.003 to 0.28 pF, from which the length follows. A slew or total
capacitance within 5% of a grid point is drawn again. Two fixed points follow: the longest
minimum-width Metal1 wire without neighbours whose total stays at or below 0.28 pF (3485.3 µm), driven by
sg13g2_dfrbp_1 at typ and by sg13g2_dlhq_1 at slow. The wire's Elmore time is 0.27 and 0.34 of the net's
delay there, the case that the pi-swap fault needs. Many points have rise and fall delays that differ
by more than the own bound, the case of the rise-fall-swap fault. The receiver is sg13g2_dfrbp_1/D
throughout.

.. list-table:: Point sets
   :header-rows: 1

   * - File
     - Command
     - Points
   * - ``tests/cases/nets_withheld.toml``
     - ``blocknetcap withheld --seed 13 --count 4 ...``
     - 18, fixed points at an input slew of 0.135 ns
   * - ``tests/cases/nets_withheld_second.toml``
     - ``blocknetcap withheld --seed 14 --count 4 --prefix second --fixed-slew-ns 0.5 ...``
     - 18, drawn after the Ceff form was chosen, fixed points at 0.5 ns

Results
-------

``doc/net_report.md`` lists every point at both edges with both predictions, the reference and the
errors, written by the command in its first line over both point sets at both corners, with an empty
cache so that every reference run was made in it (72 runs on 6 workers in 138.3 s, 8.5 s per run on
average). Counts are of point edges, a point at one output edge.

.. list-table:: Judged figures (``doc/net_report.md``)
   :header-rows: 1

   * - Class
     - Cell, arc and corner
     - Point edges
     - Worst ratio
     - Worst delay error
     - Worst slew error
     - Median error
   * - own
     - sg13g2_dlhq_1 GATE to Q at typ
     - 16
     - 0.400
     - 0.96%
     - 2.00% (point08 rise)
     - 0.40%
   * - own
     - sg13g2_dfrbp_1 CLK to Q at slow
     - 16
     - 0.241
     - 1.21% (7.5 ps)
     - 1.15%
     - 0.19%
   * - own
     - sg13g2_dlhq_1 GATE to Q at slow
     - 20
     - 0.882
     - 0.67%
     - 4.41% (86.8 ps, point18 rise)
     - 0.22%
   * - kit
     - sg13g2_dfrbp_1 CLK to Q at typ
     - 20
     - 0.959
     - 4.12%
     - 11.02% (3.9 ps, second02 rise)
     - 1.20%
   * - kit
     - sg13g2_dlhq_1 GATE to Q at typ
     - 16
     - 0.741
     - 4.97%
     - 8.26%
     - 1.64%
   * - kit
     - sg13g2_dlhq_1 GATE to Q at slow
     - 20
     - 0.621
     - 4.83%
     - 6.21%
     - 1.81%

Over the judged point edges the own class's worst ratio is 0.882 and its median error 0.24%, and the kit
class's worst ratio is 0.959 and its median error 1.50%, against the gate's 1, 1 and 5%. The kit class's
errors in delay are mostly the shipped tables' own offset: its median delay error is 1.72% against the
own class's 0.35%.

Two groups miss their class bound and are left out of it, each with a row in ``signoff/pending``:

- own, sg13g2_dfrbp_1 CLK to Q at typ: the rising wire-end slew of point17 and second17, 3485.3 µm of
  minimum-width Metal1 (2.38 kOhm, 0.28 pF), is 5.76% (75.5 ps) too fast, a ratio of 1.152. Every delay of the
  group lies within 0.70%. The miss follows the wire rather than the cell: sg13g2_dlhq_1 GATE to Q at typ
  on the same wire gives the same 5.76%, and sg13g2_dfrbp_1 at slow 4.41% (``tests/cases/nets_long_wire_probe.toml``,
  run by ``blocknetcap net --points tests/cases/nets_long_wire_probe.toml --corner typ_1p20V_25C --corner
  slow_1p08V_125C`` with the class bounds). Those two cases are listed misses outside the gated sets, and
  no gated point of their groups carries such a wire, so the judged figures do not show them.
- kit, sg13g2_dfrbp_1 CLK to Q at slow: the rising slew at point12, 3.6 fF, is 11.50% slow, a ratio of
  1.150, where the shipped rise_transition table is read between its first two loads of 0.001 and
  0.0234 pF. The own class meets its bound there.

Ceff over the total capacitance runs from 0.704 (point17, fall, own class) to 1.000 on the shortest
wires.

Hand check
----------

``TimingPredict.WireDelayByHand`` takes 1.5 mm of minimum-width Metal1 behind sg13g2_dfrbp_1 at typ
(1.02 kOhm, 0.12 pF) and compares the predicted wire delay, the wire-end delay less the table's delay at
Ceff, with a hand estimate: the ladder's Elmore time R (C/2 + C_receiver), by which the far end lags the
driving point, plus ln 2 Rd (C_total - Ceff), by which the driving point with the whole ladder lags a lone
Ceff. The prediction must lie within 25% of the estimate on both edges, which a factor of 2 in the wire
delay breaks. The shielding term is the smaller and cruder part (the prediction's own share of it is
about a fifth of the estimate here), so the check does not catch a factor of 2 in that part alone. The test prints 66.07 ps against an Elmore time of 63.10 ps and a shielding term of 14.15 ps on the
rise (0.855 of the estimate) and 64.54 ps against 63.10 and 15.29 ps on the fall (0.823). ``TimingPredict.NoWireResistanceGivesTheTables`` holds the prediction to the table's delay and
slew at the total capacitance within 0.1% when the wire has no resistance, on both cells and both
edges.
