Design review
=============

The findings below were raised against the architecture before any part was built. Each row gives the
failing case, its severity, the fix taken in the design or the reason for none, and the test or run that
covers it. Where the part is not built yet, the last column names the part that will cover the finding,
and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - sg13g2_dfrbp_1 at typ, clock to Q fall, input slew 0.0966 ns, load 0.0234 pF: the kit's table
       gives 0.2616 ns and ngspice on the kit's netlist 0.2487 ns, a 5.19% offset (12.9 ps against a
       12.4 ps bound) before any wire model error.
     - serious
     - The max(5%, 2 ps) gate is held on predictions from the project's own driver Liberty,
       characterised on the same netlist, waveform and thresholds as the reference runs, with added
       loads below 0.0234 pF. Predictions from the shipped tables form a second class bounded at
       max(10%, 4 ps).
     - Not built. The ``net`` bench with both classes and a unit test that reproduces the offset from a
       recorded reference run come with the driver and net parts (``plan:liberty:own``,
       ``plan:bench:net``).
   * - R2
     - Merging every layer below the lowest trace into one series region gives εr 4.79 under Metal1:
       self +3.2% and coupling at 3 µm +7.2% against FD on the full stack. For TopMetal2 nitTop became
       the whole half-space: self +43%.
     - serious
     - Regions are chosen per trace layer, keeping the nearest interfaces. Two gates: MoM against FD on
       the same reduced stack, and FD reduced against FD full per metal, both at 2% and 5%.
     - The solver gate runs now as ``cap2d`` on the homogeneous CI sections. The reduction, the
       ``stack`` bench and the region-choice tests for Metal1 and TopMetal2 are not built
       (``plan:stack:reduction``, ``plan:bench:stack``).
   * - R3
     - A symmetric trapezoid of base w and height t at 60° has a negative top width at every kit minimum
       width, which breaks the subdivision, Cholesky and the FD mesh.
     - serious
     - The valid domain is a top width above zero (θ > atan(2t/w)) and a non-negative gap at the base.
       Inputs past it are rejected and the generator draws only inside it.
     - Not built. Sections with a wall angle are rejected as an unknown key
       (``sections_wall_angle.toml`` in ``ReadSectionsRejects.NamesFileSectionAndProblem``). The domain tests come with
       ``plan:geometry:slanted``.
   * - R4
     - Six cells at six corners on the kit's grid is about 10,900 transients, 54 to 88 minutes on two
       cores before signoff's own runs.
     - serious
     - CI characterises a fixed sample (sg13g2_dfrbp_1 and sg13g2_dlhq_1 Q arcs at typ and slow), the
       full set runs in the release job, time steps come from a recorded study, and reference results
       are cached by content.
     - Not built (``plan:spice:runs``, ``plan:release``). The present CI time is recorded in the
       closing note of each change.
   * - R5
     - A 3D cross-over converged to 0.05% needs about 6,000 panels per trace, 2.7e9 kernel integrals
       and a 1.2 GB matrix.
     - serious
     - 3D converges on coupling to 0.5%, with graded panels, a panel cap that is an error when reached,
       image sums tabulated once, and a study outside CI for the fit data.
     - Not built (``plan:mom:3d``, ``plan:bench:cap3d``).
   * - R6
     - For two conductors the odd pattern of Section 2.3 repeats the even mode, so the coupling system
       has rank 0.
     - minor
     - N = 2 uses the pattern (+1, -1). The bookkeeping is checked against unit excitations for
       N = 2 to 10.
     - ``Excitation.TwoConductorsUseOppositePotentials``, ``Excitation.EvenOddMatchesUnitForTwoToTen``,
       ``MomentMethod.EvenOddMatchesUnitOnTracesForTwoToTen``. Every solve also compares both
       matrices to 1e-9 and fails otherwise.
   * - R7
     - The pi reduction divides 0 by 0 at zero wire resistance, and a NaN passes ``ceff <= ctotal``
       and drops out of a ``std::max`` fold.
     - minor
     - With a negligible third moment the pi model is (C, 0, 0). Any non-finite figure is a failed
       point.
     - The folds built so far keep a NaN: ``Worst.NonFiniteWinsInBothOrders``,
       ``Worst.NothingComparedIsNotANumber``, ``Compare.NonFiniteValueIsNeverDropped``, and
       ``RelativeChange.NonFiniteOrMismatchedIsInfinite`` for the refinement's change. The pi tests at
       R = 0 come with ``plan:rc:ladder``.
   * - R8
     - Read literally, the ITF puts Metal1 1.48 µm above the substrate (28.7 aF/µm²), while the kit's
       Magic rules give 35.0 aF/µm² and its KLayout cross-section puts Metal1 at 1.04 µm.
     - minor
     - The ITF governs. ``blocknetcap stack`` prints each metal's height and the Magic comparison, and
       the manual records the cause.
     - Heights: ``KitInstalled.MetalHeights`` (Metal1 bottom 1.48 µm, TopMetal2 top 14.63 µm) and
       ``blocknetcap stack``. The Magic comparison and its report are not built (``plan:stack:magic``).
   * - R9
     - Elmore delay at the end of a pi-section ladder is RC/2 for every N, so a stopping rule on it
       measures nothing.
     - minor
     - Pi sections; N doubles until the exact wire-end 50% delay and 20-80% slew change by less than
       0.1%.
     - Not built (``plan:rc:ladder``).
   * - R10
     - The 0.5 s per reference point target is below the measured 0.6 s of the bare cell.
     - minor
     - Targets are the measured figures, taken as ratios in one run.
     - ``cap2d`` prints the MoM and FD times of one run and their ratio
       (``reference_to_mom_time_ratio``). The reference-run ratio comes with
       ``plan:spice:runs`` and ``plan:performance``.
