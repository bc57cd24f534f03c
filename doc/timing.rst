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
for it, and ``tests/cases/nets_unseen.toml`` was drawn afterwards and committed before the new form ran
on it. Rd's factor of ln 2 is OpenSTA's and was not fitted.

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
   * - ``tests/cases/nets_unseen.toml``
     - ``blocknetcap withheld --seed 14 --count 4 --prefix unseen --fixed-slew-ns 0.5 ...``
     - 18, drawn after the Ceff form was chosen

Results
-------

FIGURES

Hand check
----------

``TimingPredict.WireDelayByHand`` takes 1.5 mm of minimum-width Metal1 behind sg13g2_dfrbp_1 at typ
(1.02 kOhm, 0.12 pF) and compares the predicted wire delay, the wire-end delay less the table's delay at
Ceff, with a hand estimate: the ladder's Elmore time R (C/2 + C_receiver), by which the far end lags the
driving point, plus ln 2 Rd (C_total - Ceff), by which the driving point with the whole ladder lags a lone
Ceff. The prediction must lie within 25% of the estimate on both edges, which a factor of 2 in either part
breaks. The test prints 66.07 ps against an Elmore time of 63.10 ps and a shielding term of 14.15 ps on the
rise (0.855 of the estimate) and 64.54 ps against 63.10 and 15.29 ps on the fall (0.823). ``TimingPredict.NoWireResistanceGivesTheTables`` holds the prediction to the table's delay and
slew at the total capacitance within 0.1% when the wire has no resistance, on both cells and both
edges.
