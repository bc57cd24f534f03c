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
     - Levenberg-Marquardt fits of the parallel-line coupling form (Eq. 3.12) per kit metal and of the
       cross-over form (Eq. 3.13) per pair of adjacent kit metals, each also in the thesis's homogeneous
       setting, with their errors on validation points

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
same minimum. Both misses stand in ``signoff/pending``. The ``fit`` bench prints the worst validation
error and the count at 10% or more, held by rows marked as stretch, since the specification asks for a
report and not a bound.

Cross-over fits
---------------

Eq. 3.13 gives the total coupling of two equal lines, each five widths long, crossing at their centres,
with the lower line at h over the ground plane and a vertical gap s between the two. Its printed form has
the structure of Eq. 3.11 and Eq. 3.12, C12/(ε t) = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 +
k7 (h/t)^k8). The exponents are illegible in the scan, and all nine coefficients are fitted, so only the
structure is taken from it. On one pair of adjacent kit metals, h/t and s/t are fixed by the stack and the
form keeps C12/(ε0 t) = c0 (w/t)^c1 + c2 + c3 (w/t)^c4, with t the lower line's thickness and both lines
of one width on the pair's reduced medium. The thesis's equal widths are kept, so a pair is fitted over
the larger of its two minimum widths.

The data come from the 3D moment method, converged to 0.5% in the coupling, and are committed as
``tests/cases/crossover_fit_table.csv``. ``blocknetcap crossover-points`` wrote the validation points to
``tests/cases/fit_heldout_crossover.csv`` before the table was solved or any cross-over fit ran, and
``blocknetcap crossover-table --max-panels 10000`` solved the training grid and those points outside CI
(169 cross-overs, 84 minutes on six threads, and another 10 minutes for the three validation points at
w/t = 7 and s/t = 0.75, which need 7860 panels where the default cap is 6000). ``blocknetcap fit`` reads
the table, checks that its training rows are exactly the training grid and its validation rows exactly
the points of the validation file, fits on the training rows and evaluates the validation rows.

.. list-table:: Cross-over point sets
   :header-rows: 1

   * - Fit
     - Training grid
     - Validation points
   * - per pair of adjacent kit metals
     - 1, 1.25, 1.5, 1.75, 2, 2.5 and 3 times the pair's minimum width
     - 1.1, 1.4, 2.25, 2.75 and 3.5 times it
   * - homogeneous (thesis setting)
     - Table 3.4: w/t of 1, 2, 5, 10, h/t and s/t of 0.5, 1, 2, 5 (64 points)
     - w/t of 1.5, 3.5, 7, h/t and s/t of 0.75, 1.5, 3.5 (27 points), and 6 points beyond the grid
       (w/t of 0.7 and 12, h/t and s/t of 7)

The grid ends at three times the minimum width because a wide top-metal cross-over is slow in the 3D
moment method: the two top-metal points at 3.5 times the minimum were the last of the run to finish, a
TopMetal1 and TopMetal2 cross-over at four times the minimum had not converged after 55 minutes in a trial
run, and the lower pairs take seconds. The pair fits hold only on that range. The TopMetal1 and TopMetal2 fit takes its
second width exponent to 8.0 with a factor of 3.7e-5, which is harmless up to 3.5 times the minimum and
grows without bound past it.

.. list-table:: ``blocknetcap fit --jobs 6 --report doc/fit/report.md --svg doc/fit``, 2026-12-20
   :header-rows: 1

   * - Fit
     - Training error, rms
     - Worst validation error
     - Cases at 10% or more
   * - Metal1 and Metal2
     - 0.09%
     - 0.26%
     - 0 of 5
   * - Metal2 and Metal3, Metal3 and Metal4, Metal4 and Metal5
     - 0.08% to 0.09%
     - 0.11% to 0.18%
     - 0 of 5 each
   * - Metal5 and TopMetal1
     - 0.08%
     - 0.33%
     - 0 of 5
   * - TopMetal1 and TopMetal2
     - 0.08%
     - 0.19%
     - 0 of 5
   * - homogeneous (thesis setting)
     - 7.95%
     - -16.34% (w/t 3.5, h/t 7, s/t 1.5)
     - 5 of 33

On one pair the form has a single variable and fits within a third of a percent. In the thesis's setting
it misses by up to 16% on the validation points, all five misses lying at h/t of 3.5 or 7, and by up to
17.6% on its own training grid. The thesis reports errors from +120% to -18% for its own coefficients on
its own data (Table 3.5), so the form is the limit rather than the fit. These misses stand in
``signoff/pending``.

The report also divides the thesis's Table 3.4 by the table of the moment method, for the gaps of 0.5 and 1
whose columns the scan keeps whole. The unit of Table 3.4 is not legible. At w/t = 1 the ratio is 3.78 to
3.88 at every height, close to the relative permittivity 3.9 that the thesis gives its oxide in Table 3.1,
with the printed values a few percent under the converged ones as for Table 2.4. The ratio falls with the
width, to 1.45 to 2.65 at w/t = 10. This is not explained by the printed text and is not a pass mark.
The coupling of the moment method itself is held by ``cap3d`` against the 3D finite-difference reference
(see the chapter on per-length capacitance).
