Closed-form formulas
====================

The closed-form formulas of the thesis on interconnect capacitance, Chapter 3, are measured against the
converged 2D moment method. Where the thesis measures a formula against Chang's formula instead, that
comparison is shown beside the moment method. Two commands write the reports, which are committed with the
commands named in their first lines.

.. list-table::
   :header-rows: 1

   * - Command
     - Report
     - Contents
   * - ``blocknetcap self-formulas``
     - ``doc/self_formulas_report.md``
     - parallel plate (Eq. 3.1), thin plate (Eq. 3.2), Chang (Eq. 3.3) and the cylindrical
       approximation (Eq. 3.6 and 3.7), weighted by Eq. 3.8 in two media, on the thesis's grid and on
       every kit metal
   * - ``blocknetcap fit``
     - ``doc/fit/report.md`` with one SVG histogram per fit
     - Levenberg-Marquardt fits of the parallel-line coupling form (Eq. 3.12) per kit metal and in the
       thesis's homogeneous setting, with their errors on validation points

Self capacitance
----------------

Chang's formula (Eq. 3.3) was read from its scanned form and derived again. A Schwarz-Christoffel map
takes the upper half plane to the field region of a thick plate edge over the ground plane, with the
ground plane on the negative axis and the bottom and top corners at 1 and p, so that
1 + t/h = (p + 1)/(2 sqrt(p)). The terms r_a and rho_b are the images of the bottom and top points half a
width from the corners, and C/ε = (2/π) ln(2 rho_b/r_a) for w/h of 1 or more. The report lists every term.
The unit tests check each step of the derivation against the map itself. The side wall of the map is t
high, the distance along the top face is the integral of the map, and ln r_a and rho' are the asymptotic
roots for the two points. Below w/h = 5 the step to rho_b moves it toward the exact root, and as t/h goes
to 0 the formula tends to the thin-plate form of Eq. 3.2. The two branches of rho_b do not join at
w/h = 5. Crossing it upward, the capacitance drops by 0.22%, 0.65% and 0.47% at t/h of 0.1, 1 and 10.
For t/h from 10\ :sup:`-6` to 10\ :sup:`4` the drop is largest, 1.17%, at t/h = 1.678, where the
logarithm in rho' turns from eta to p (unit test ``SelfFormula.ChangJoinAtFive``). The step stays inside
the 2% that the thesis claims.

.. list-table:: ``blocknetcap self-formulas --jobs 3``, 2026-12-20, one medium, worst error on the grid
   :header-rows: 1

   * - t/h
     - Chang against the moment method
     - Cylindrical against Chang's formula
     - Cylindrical against the moment method
     - Claim of Section 3.2.2.2 for the cylindrical approximation
   * - 0.1
     - -1.88% at w/h = 1
     - -16.97% at w/h = 2
     - -17.58% at w/h = 2
     - within 20%
   * - 1
     - -1.93% at w/h = 1
     - +4.66% at w/h = 1
     - -4.71% at w/h = 10
     - within 5% for w/h from 1 to 50
   * - 10
     - -1.20% at w/h = 1
     - +4.05% at w/h = 1
     - +2.80% at w/h = 1
     - within 5%

On the thesis's grid (t/h of 0.1, 1 and 10, w/h from 1 to 50, one medium), the claim of Section 3.2.1.3
that Chang's formula is within 2% of 2D numerical computation holds against the moment method. The worst
case is t/h = 1, w/h = 1 at -1.93%, and Chang's formula lies below the moment method at every grid point.
Measured against Chang's formula, the way the thesis does it in Figures 3.2 to 3.5, the cylindrical
approximation meets every bound of Section 3.2.2.2, and it meets them against the moment method as well.
Its 10% claim holds for t/h of 1 and 10 against both references and fails at t/h = 0.1 for w/h of 1 to
10 against both. The grid starts at w/h = 1, so the thesis's statement about w/h below 1 is not tested.
The parallel-plate and thin-plate formulas miss by far more, -83% and -60% at worst.

The thesis states Chang's formula for one medium. In two media the same run gives it the plate and fringe
weighting of Eq. 3.8, as for the cylindrical approximation, and it then misses by up to -7.65%
(t/h = 10, w/h = 1), with 10 of the 18 grid points past 2%. On the kit metals, which sit over a 5.50
region and under air, Chang's formula takes the permittivity around the trace. It is outside its domain
(w/h below 1) for 26 of the 42 kit widths and misses by -10.8% to +21.4% on the rest, at worst on
TopMetal2 at w = 20 µm. The cylindrical approximation misses by -20% to +51% there, so none of these
formulas serves the kit's stack.

Elmasry's formula (Eq. 3.4) is not built. It is empirical, so it cannot be derived again, and its scanned
form cannot be read with certainty. Eq. 3.7, which serves widths below t/2, does not join Eq. 3.6 at
w = t/2 as read (a jump of 40% at t/h = 0.1). Its continuity tests stay in as expected failures. Both
stand in ``signoff/pending``.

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
