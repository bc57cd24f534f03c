Closed-form formulas
====================

The closed-form formulas of the thesis on interconnect capacitance, Chapter 3, are measured against the
converged 2D moment method, never against each other. Two commands write the reports, which are committed
with the commands named in their first lines.

.. list-table::
   :header-rows: 1

   * - Command
     - Report
     - Contents
   * - ``blocknetcap self-formulas``
     - ``doc/self_formulas_report.md``
     - parallel plate (Eq. 3.1), thin plate (Eq. 3.2) and the cylindrical approximation (Eq. 3.6 and
       3.7, weighted by Eq. 3.8 in two media) on the thesis's grid and on every kit metal
   * - ``blocknetcap fit``
     - ``doc/fit/report.md`` with one SVG histogram per fit
     - Levenberg-Marquardt fits of the parallel-line coupling form (Eq. 3.12) per kit metal and in the
       thesis's homogeneous setting, with their errors on validation points

Self capacitance
----------------

On the thesis's grid (t/h of 0.1, 1 and 10, w/h from 1 to 50, one medium) the cylindrical approximation
stays within the bounds that Section 3.2.2.2 claims: within 5% at t/h = 10 (worst +2.80%), within 5%
at t/h = 1 for w/h from 1 to 50 (worst -4.71%) and within 20% at t/h = 0.1 (worst -17.58%). Its 10%
claim therefore holds for t/h of 1 and 10 and fails at t/h = 0.1 for w/h of 1 to 10. The grid starts at
w/h = 1, so the thesis's statement about w/h below 1 is not tested. The parallel-plate and thin-plate
formulas miss by far more, -83% and -60% at worst. On the kit metals, which sit over a 5.50 region and
under air, the cylindrical approximation misses by -20% to +51%, so none of these formulas serves the
kit's stack.

Chang's and Elmasry's formulas are not built, because their scanned forms cannot be read with certainty.
Eq. 3.7, which serves widths below t/2, does not join Eq. 3.6 at w = t/2 as read (a jump of 40% at
t/h = 0.1). Its continuity tests stay in as expected failures, and all three stand in
``signoff/pending``.

Coupling fits
-------------

The validation points were written to ``tests/cases/fit_heldout_parallel.csv`` by
``blocknetcap fit-points`` before any fit ran, and no fit reads them. They lie between the training grid's
lines (the kit's minimum times 1, 2, 4 and 8 in width and spacing) and beyond them, at 1.4, 2.8, 5.7, 10
and 12 times the minimum. The form of Eq. 3.12 was read with its exponents placed by analogy with
Eq. 3.11. With the thesis's coefficients it gives back the errors that Table 3.3 prints at w/t = 1,
h/t = 0.5 and s/t of 0.5, 1, 2 and 5 within half a percentage point, and the reading is taken from that
agreement.

.. list-table:: ``blocknetcap fit --jobs 6``, 2026-12-20
   :header-rows: 1

   * - Fit
     - Worst validation error
     - Cases at 10% or more
   * - Metal1 to Metal5, TopMetal2
     - 5.3% to 8.8%
     - 0
   * - TopMetal1
     - -413%
     - 8 of 25
   * - homogeneous (thesis setting)
     - +52%
     - 25 of 48

The TopMetal1 fit runs its width exponent to 13.5 with a vanishing factor, which fits the training grid
and fails beyond it. The homogeneous form has one power law in s/t, and three starting points reach the
same minimum. Both misses stand in ``signoff/pending``. The cross-over form (Eq. 3.13) is not fitted,
because its exponents cannot be read and the committed 3D table has one point per metal pair. The ``fit``
bench prints the worst validation error and the count at 10% or more, held by rows marked as stretch,
since the specification asks for a report and not a bound.
