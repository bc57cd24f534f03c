Design review
=============

Findings R1 to R10 were raised against the architecture before any part was built. R11 was found by the
``stack`` bench, and R12 to R15 by a review, on concrete cases, of the change that R11 led to. T1 to T5
were raised against the plan of the nets, driver tables and timing before those parts were built. R16
came from a second reading of the plan and the specification; three further cases of that reading were
already answered by the plan and are carried by the rows of ``signoff/pending`` for their parts. R17 came
from a review, on concrete cases, of the characteriser of the own Liberty (side states, fixtures, input
capacitance and the prepared netlist) before its first library was committed. R18 is the second reading's
case of the wire resistance at the corner's temperature, settled with the ladders, and R19 its case of the
kit class's median, settled with the net gate. R20 was found by the first run of the net gate, R21 by
the tests of the effective capacitance, and R22 to R29 by a review, on concrete cases, of the effective
capacitance and the net gate as built. R30 to R33 came from a review, on concrete cases, of the SPEF
writer, the OpenSTA path runs, the path reference and the ``sta`` bench, R34 from a CI run, and R35
from a check of the reset arcs between grid points. Each row
gives the failing case, its severity, the fix taken in the design or the reason for none, and the test or
run that covers it. Where the part is not built yet, the last column names the part that will cover the
finding, and that part stands in ``signoff/pending``.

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
     - ``KitTables.ReviewFindingR1OnARecordedRun`` reproduces the offset on the recorded run of
       ``tests/cases/r1_recorded_run.csv`` (0.2616 against 0.2487 ns, 12.9 ps, 5.2%). The own class's
       Liberty is written by ``make liberty`` for the CI cells at both CI corners, and signoff's ``arcs``
       check re-simulates it on the kit's netlist (``doc/liberty.rst``; the figures of each arc are in
       the closing note of its part). The ``net`` bench holds both classes on the withheld points
       (``doc/timing.rst``, ``doc/net_report.md``): the own class within its bound on every group but
       sg13g2_dfrbp_1 CLK to Q at typ, which is left out with its error (``plan:net:own:...``), and the
       kit class on every group but sg13g2_dfrbp_1 CLK to Q at slow (``plan:net:kit:...``).
   * - R2
     - Merging every layer below the lowest trace into one series region gives εr 4.79 under Metal1:
       self +3.2% and coupling at 3 µm +7.2% against FD on the full stack. For TopMetal2 nitTop became
       the whole half-space: self +43%.
     - serious
     - Regions are chosen per trace layer, keeping the nearest interfaces. Two gates: MoM against FD on
       the same reduced stack, and FD reduced against FD full per metal, both at 2% and 5%. The rule as
       built keeps the air as the half-space over Metal1 to Metal5 (see R11).
     - ``StackReduction.KitMetal1ToMetal5KeepTheOxideUpToTheAir``,
       ``StackReduction.KitTopMetalsKeepNitrideCapAndAir``; the ``stack`` bench with its 14 rows (worst
       0.86% self and 2.96% coupling, TopMetal1); ``cap2d`` on the reduced CI sections.
   * - R3
     - A symmetric trapezoid of base w and height t at 60° has a negative top width at every kit minimum
       width, which breaks the subdivision, Cholesky and the FD mesh.
     - serious
     - The valid domain is a top width above zero (θ > atan(2t/w)) and a non-negative gap at the base.
       Inputs past it are rejected and the generator draws only inside it.
     - ``Check.WallAngleJustInsideAndJustPastEachEdge``, ``Check.BaseGapJustInsideAndJustPastZero``,
       ``Generator.SlantedWallsStayInsideTheValidDomain``, ``sections_wall_angle.toml`` in
       ``ReadSectionsRejects.NamesFileSectionAndProblem``, ``FdmSlanted.EdgesOfTheValidDomainRun``,
       ``MomentMethod.TrapezoidPanelsCloseTheOutline``; ``cap2d`` on the slanted CI sections and the
       thesis example.
   * - R4
     - Six cells at six corners on the kit's grid is about 10,900 transients, 54 to 88 minutes on two
       cores before signoff's own runs.
     - serious
     - CI characterises a fixed sample (sg13g2_dfrbp_1 and sg13g2_dlhq_1 Q arcs at typ and slow), the
       full set runs in the release job, time steps come from a recorded study, and reference results
       are cached by content.
     - The time-step study (``tests/cases/timestep_study.csv``), the cache
       (``ReferenceCache.EveryPartChangesTheKey``, ``SpiceReference.SecondRunOfUnchangedPointsIsACacheHit``)
       and the ``kit_tables`` bench at both CI corners, 196 runs each. The release set runs only the arcs with
       a deck fixture (``plan:release``). The CI time is recorded in each closing note.
   * - R5
     - A 3D cross-over converged to 0.05% needs about 6,000 panels per trace, 2.7e9 kernel integrals
       and a 1.2 GB matrix.
     - serious
     - 3D converges on coupling to 0.5%, with graded panels, a panel cap that is an error when reached,
       image sums tabulated once, and a study outside CI for the fit data.
     - ``Solver3d.PanelCapJustPastItsLimitFails``, ``Solver3d.LevelCountJustPastItsLimitFails``,
       ``Solver3d.TabulatedFarImagesMatchExactIntegration``; the ``cap3d`` bench (unit cube, long wire,
       two cross-overs; the Metal1 and Metal2 cross-over converged with 482 panels in 6.3 s) and
       ``blocknetcap crossover-study``, whose table is ``tests/cases/crossover_study.csv``.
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
       ``RelativeChange.NonFiniteOrMismatchedIsInfinite`` for the refinement's change. The pi model is
       (C, 0, 0) where -y2/y1 lies below 1e-18 s, since y3 y1/y2^2 is 6/5 on every bare line whatever its R:
       ``PiModel.ZeroResistanceIsLumped``, ``PiModel.NegligibleTimeConstantOnBothSides`` (R at the
       threshold times 1 - 1e-6 and 1 + 1e-6) and ``PiModel.NonFiniteOrNegativeMomentThrows``. Moments
       whose y3 y1/y2^2 lies below 1 - 1e-9 would give a negative near capacitance and throw
       (``PiModel.NegativeNearCapacitanceThrows``). Ceff stays at or below the total and at or above C_near
       on every CI net in range (``TimingCeff.AtOrBelowTotalOnCiNets``), a non-finite value in the pi
       model, the tables or the units fails (``TimingCeff.NonFiniteInputFails``), and the net gate's folds
       throw on a non-finite prediction or reference (``NetFigures.NonFiniteFailsTheFold``,
       ``NetBound.RefusesWhatCannotBeJudged``).
   * - R8
     - Read literally, the ITF puts Metal1 1.48 µm above the substrate (28.7 aF/µm²), while the kit's
       Magic rules give 35.0 aF/µm² and its KLayout cross-section puts Metal1 at 1.04 µm.
     - minor
     - The ITF governs. ``blocknetcap stack`` prints each metal's height and the Magic comparison, and
       the manual records the cause.
     - ``KitInstalled.MetalHeights``, ``Magic.KitNominalValues``,
       ``Magic.PairsMetalsByOrderWithParallelPlateArithmetic``; the ``blocknetcap stack`` table in the
       manual's Stack section (Magic's values sit 0.40 µm lower, the Trench layer's thickness).
   * - R9
     - Elmore delay at the end of a pi-section ladder is RC/2 for every N, so a stopping rule on it
       measures nothing.
     - minor
     - Pi sections; N doubles until the exact wire-end 50% delay and 20-80% slew change by less than
       0.1%.
     - ``ChooseSections.ConvergesAndStopsAtTheLimit`` and ``ChooseSections.DelayOrSlewAloneDoesNotStop``.
       The ladder's moments approach the line's as 1/(4N^2) in y2 and 1/(16N^4) in y3
       (``LadderMoments.TendToLineAtInverseSquareAndFourthPower``), and the step delay and slew of the
       ladder converge as 1/N^2 to the line's 0.37875 RC and 0.56538 RC
       (``LadderResponse.StepDelayOfDistributedLine``).
   * - R10
     - The 0.5 s per reference point target is below the measured 0.6 s of the bare cell.
     - minor
     - Targets are the measured figures, taken as ratios in one run.
     - ``blocknetcap reference-speed``: at the study's 0.5 ps step 11.17 s per point loaded once
       against 11.20 s loaded afresh and 11.02 s in a fresh process, at 10 ps 0.72 s against 1.00 and 1.08 s
       (``plan:performance:reference-runs``).
   * - R11
     - With the oxide as the half-space over Metal1 to Metal5, the ``stack`` bench gave 2.05% (Metal4) and
       2.94% (Metal5) on the ground capacitance of a wide trace, over the 2% bound, because the air 8.65 µm
       above Metal5 lowers the fringe capacitance.
     - serious
     - In the far case the band keeps its permittivity up to the stack's top layer, which becomes the
       half-space. The 0.4 µm nitride cap takes the band's permittivity, since a series merge put about 1%
       on every metal. A review of the change on concrete cases gave R12 to R15.
     - ``StackReduction.KitMetal1ToMetal5KeepTheOxideUpToTheAir``; the ``stack`` bench (Metal4 0.07%,
       Metal5 0.11%).
   * - R12
     - The far case lets any cap between band and top layer take the band's permittivity. A synthetic
       stack with a 5 µm cap of εr 7.5 above Metal1 gave -3.6% ground capacitance against the full stack.
     - serious
     - A far case whose layers between band and top layer are thicker than a quarter of their distance
       above the traces is rejected.
     - ``StackReduction.FarCaseCapJustPastAQuarterOfItsDistance``.
   * - R13
     - A section mixing TopMetal2 with Metal1 is a near case, whose bottom region of εr 4.161 replaces the
       Trench, fox and nitride under Metal1: -7.8% ground and +9.0% coupling against the full stack.
     - serious
     - A near case whose merged bottom region moves the area capacitance under the lowest trace by more
       than 2% is rejected (-13.2% for Metal1 with TopMetal2, -1.7% for TopMetal1 alone). Such sections
       need a fourth region and stand in ``signoff/pending`` as ``plan:stack:rejected-media``.
     - ``StackReduction.NearCaseAreaCapacitanceJustPastTwoPercent``.
   * - R14
     - On a synthetic stack the result jumped where the rule switches from near to far: a 0.02 µm change of
       the oxide moved the reduced Metal1 coupling by 8% while the full stack moved by 0.1%.
     - minor
     - The near side of that step moves the area capacitance under Metal1 by -8.7%, so the rule of R13
       rejects it and no value is given there.
     - ``StackReduction.NearCaseAreaCapacitanceJustPastTwoPercent``.
   * - R15
     - The near case is undefined unless exactly one layer lies above the middle region (oxide directly
       under air, or a polyimide between nitTop and air).
     - minor
     - No fix: such a stack is rejected with a message naming the layers, since the Green's functions take
       one half-space above the middle region.
     - ``StackReduction.MiddleRegionNeedsExactlyOneLayerAbove``.
   * - R16
     - Nothing independent held the 3D coupling of two crossing wires. A wrong image term for unequal
       source and field heights could double it: the unit cube has one conductor and no layers, the
       long-wire limit has source and field on one wire, and the fit of Eq. 3.13 is measured against the
       same moment-method data.
     - serious
     - A 3D finite-volume reference that shares no code with the moment method. ``cap3d`` holds the
       coupling of the Metal1 over Metal2 cross-over on the reduced stack and of a thick homogeneous
       cross-over over the ground plane to it at 5%, and fails when the reference does not converge.
     - ``crossover_coupling_error`` (0.29%) and ``crossover_homogeneous_coupling_error`` (0.45%) in
       ``signoff/blocknetcap.toml``; ``Fdm3dPlates.SeriesLayersGiveTheOneDimensionalCapacitor``,
       ``Fdm3dWire.LongWireAgainstTheSectionPerLength``,
       ``Cap3d.ComparisonFailsOnAnUnconvergedOrLooseReference``. A kernel of pairs on different
       conductors scaled by 1.1 gave 11.6%, and the ground image left out gave 37.1%. Errors in the far
       images of the three-region stack alone stay below the bound (2.1% when dropped).
   * - R17
     - ``characterise --add-loads 0.0123456789``: the workers write slew and load to seven digits, so the
       value came back at 0.01234568 pF, off the arc's grid by 8.9e-8 of itself, and the cell failed at
       every corner (a reset arc with such an end value failed with "0 values for 4 side states").
     - minor
     - Each worker value takes the row that was asked for, after a check that its arc, edge, side state and
       corner are the same and its slew and load lie within 1e-6 of the asked ones.
     - ``KitTables.WorkerValuesTakeTheRowAskedFor``. The review found no wrong number otherwise: all four
       side states of both reset arcs at both CI corners, run at the grid corners and nine inner points,
       gave the table's state as the slowest at every point, and 3 to 4 ns more setup before the measured
       edge moved no delay by more than 0.25%.
   * - R18
     - A wire of 1 kOhm at the ITF's nominal resistance is about 1.3 to 1.4 kOhm at 125 °C, so a ladder
       that takes the ITF's one sheet resistance at the slow corner is too fast by the metal's coefficient.
     - moderate
     - The ITF gives no coefficient, and the kit's process specification does (Section 2.13: 3400 ppm/K
       for Metal1, 3500 for Metal2 to Metal5, 3700 for TopMetal1 and 3800 for TopMetal2, from 27 °C, in the
       form of its attachment A.af). ``tables/metal_temperature.csv`` holds them with their source, and
       every corner takes R at its own temperature, the typical one included (25 °C, 0.7% below the ITF's
       27 °C value on Metal2).
     - ``RcTemperature.Metal2At125C`` (0.44 Ohm/µm times 1 + 3500e-6 times 98 gives 0.59092 Ohm/µm),
       ``RcTemperature.JustPastTheRangeFails`` and ``RcTemperature.CommittedCoefficients``.
   * - R19
     - Every kit-class prediction 9% slow near 200 ps scores 0.9 of the max(10%, 4 ps) bound and passes,
       while the class's median error is 9%, past the specification's 5%, and no row shows it.
     - serious
     - The kit class's median error is a figure of its own, ``net.kit_median_error_pct``, held to 5% by
       ``net_kit_median`` beside the worst-case row.
     - ``NetFigures.MedianCatchesAShiftThatTheWorstBoundHides`` (worst ratio 0.9, median of the delay errors
       9%); the ``net_kit_median`` row at both corners (``doc/net_report.md``).
   * - R20
     - The first Ceff form (charge up to the 50% point under an ideal ramp, drive resistance from the slew
       table's slope over ln 4) predicted the far-end slew of 3485.3 µm of minimum-width Metal1 10.2% (rise)
       and 17.8% (fall) too slow behind sg13g2_dfrbp_1 at typ, and 9.9% and 16.3% behind sg13g2_dlhq_1 at
       slow, with the delays within 2.4%.
     - serious
     - Ceff in the three-condition form of Dartu, Menezes and Pileggi as OpenSTA builds it, with the drive
       resistance at ln 2 times the delay table's slope. The points that showed the miss are not unseen for
       this choice, so a second set, ``tests/cases/nets_withheld_second.toml``, was drawn and committed before the
       new form ran on it, and both sets gate. Its fixed points are the same long wires at another slew, so
       no long wire is unseen for the choice.
     - The ``net`` bench on both sets (``doc/timing.rst``, ``doc/net_report.md``). The rising far-end slew of
       the long net stays 5.76% too fast behind sg13g2_dfrbp_1 at typ, and that group is left out of the own
       class (``plan:net:own:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25C``).
   * - R21
     - A pi model without resistance at exactly the table's last load, 0.3 pF: the charge-matched Ceff came
       out at 0.3000000000000001 pF and its table read failed as outside the grid.
     - minor
     - A charge-matched value up to 1e-9 above the total is the total, and one further above it fails.
     - ``TimingCeff.TotalAtTheLastLoadPasses``.
   * - R22
     - Tables that are exactly a 100 ps ramp behind 3 kOhm: ln 2 times the delay slope gives 1440 Ohm, and
       the far end of the 3485.3 µm Metal1 wire comes out 4.2% early and 21% fast in slew, while the same
       chain given 3 kOhm is within 0.1%.
     - moderate
     - None in the method: a resistance consistent with a linear driver leaves no solvable fit on the CI
       cells' tables, whose slew at Ceff is faster than a step behind it. The bias is a test and a pending
       row, and the manual states it.
     - ``TimingPredict.LinearDriverBias``; ``plan:timing:drive-resistance``.
   * - R23
     - The own-class miss on the long wire follows the wire, not the cell: sg13g2_dlhq_1 GATE to Q at typ
       on the same wire misses by the same 5.76%, and that group passes only because no gated point of it
       carries such a wire. Leaving out sg13g2_dfrbp_1 CLK to Q at typ also leaves out its passing falling
       edges and every flip-flop point at typ.
     - serious
     - The two cases are committed as listed misses outside the gated sets, with a pending row. The gated
       sets stay as committed, and the group that misses on them is left out by the rule.
     - ``tests/cases/nets_long_wire_probe.toml``; ``plan:net:long-wire-probe``.
   * - R24
     - With sg13g2_dfrbp_1 CLK to Q at typ left out of the own class, the pi-swap fault gives an own worst
       ratio of 0.485 at typ and is caught only at slow, by point18 and second18 (1.86), one wire at two
       slews.
     - moderate
     - None: the fault's row fails at the slow corner, which is enough for signoff's fault check, and the
       nets that catch it are kept for their own sake.
     - The ``pi_swap`` fault in ``.ci/run``.
   * - R25
     - The second point set was called unseen, but its two fixed points are the wires of the first set's
       fixed points at another slew, so no long wire is unseen for the choice of the Ceff form.
     - minor
     - The set is named ``nets_withheld_second.toml``, and the manual says which of its points are new.
     - ``doc/timing.rst``.
   * - R26
     - At the commit that first added the faults, ``tests/unit/timing_ceff_test.cpp`` did not compile, so
       ``make liberty`` in a fault's copy failed, and the Ceff tests of the new form were missing.
     - serious
     - The Ceff tests were rewritten for the three-condition form before the faults ran in CI.
     - ``TimingCeff.*``, ``TimingDriveResistance.*``, ``TimingThevenin.*``, ``TimingPiCharge.*``; the faults in
       ``.ci/run``.
   * - R27
     - The hand check of the wire delay takes the drive resistance from the prediction, and its shielding
       term is a fifth of the prediction's own, so a factor of 2 in that part alone passes.
     - minor
     - The test and the manual say that it catches a factor of 2 in the wire delay and not in that part
       alone.
     - ``TimingPredict.WireDelayByHand``.
   * - R28
     - ``--leave-out own:sg13g2_dfrbp_1/CLK/Q/typ_1p20V_25c`` and ``net --corner fast_1p32V_m40C`` both
       passed in silence.
     - moderate
     - A left-out group must name an arc with a fixture and a corner of the reference runs, and every corner
       asked for must hold points.
     - ``NetLeftOut.ParsesClassAndGroup``, ``cli_net_garbled_left_out``, ``cli_net_unknown_corner``,
       ``cli_net_no_point_at_corner``.
   * - R29
     - The net report named the 50% and 20-80% thresholds in its text, whatever the header held, and the
       manual and pending rows cited a report not yet written.
     - minor
     - The report takes its thresholds from the own Liberty's header, the bench fails where the kit's header
       differs, and the committed report names its run.
     - ``doc/net_report.md``.
   * - R30
     - ``blocknetcap sta --work DIR`` removed DIR before the run, whatever it held.
     - moderate
     - Only the bench's own folder under ``build/sta`` is removed; a given folder must be empty or absent.
     - ``cli_sta_work_not_empty``.
   * - R31
     - ``blocknetcap sta --jobs 0`` aborted with ``terminate`` from the worker thread, printing no reason.
     - minor
     - A failure in the worker thread becomes one of the bench's failures.
     - ``cli_sta_no_workers``.
   * - R32
     - point17's SPEF without its ``*RES`` section, or without one resistor, is read by OpenSTA without a
       warning, and the net is timed on the capacitance before the cut (8.7 fF of 280 fF); 22 of 72 point
       edges still lay within 10% with every ``*RES`` section removed.
     - serious
     - The script writes ``report_parasitic_annotation -report_unannotated``, and a run fails where the
       net's driver is unannotated or any driver is partially unannotated.
     - ``StaPath.SpefWithACutChainFails`` (``tests/cases/sta_path_ladder_cut.spef``),
       ``StaPathAnnotation.DriverOfTheNetAndNoPartialOne``.
   * - R33
     - The SPEF writer put the same coupling capacitance at every one of the N + 1 node pairs, so no value
       gave both the right total and the pi sections' spread (+25% in total at N = 4 for Cc/N).
     - minor
     - Coupling is given as a total and spread as the ground capacitance is, Cc/(2N) at the end pairs and
       Cc/N inside.
     - ``Spef.CouplingInBothNets``.
   * - R34
     - In a CI run, three planted faults ran ``make liberty`` in their copies at once, and each rewrote the
       prepared netlist of sg13g2_dfrbp_1, named by its content in the shared cache folder, in place. A worker
       of one copy loaded its deck while another copy had the file truncated, ngspice reported ``unknown
       subckt``, and the rise-fall-swap fault's build failed, which signoff counts as no catch.
     - serious
     - A prepared netlist whose file already holds the same text is left alone, and a new or damaged one is
       written beside and renamed into place.
     - ``Characterise.PreparedNetlistIsNeverSeenHalfWritten`` (four threads preparing and reading in 50
       rounds; the in-place write failed it in three runs of three).
   * - R35
     - sg13g2_dfrbp_1 RESET_B to Q_N rise at typ, 0.13 ns and 0.002 pF: the table gave 32.21 ps against
       41.05 ps in the slowest state (-21.5%).
     - serious
     - Each point takes the largest transition over the states, apart from the delay.
     - ``side_state_worst``, ``Characterise.EveryPointIsTheLargestOfItsStates``.
   * - T1
     - sg13g2_dfrbp_1 Q into a second dfrbp_1's D pin, clock slew 0.0966 ns, slow corner, 1 µm wire:
       OpenSTA with the kit's Liberty gives 0.3198 ns and ngspice 0.2894 ns, +10.5%, because the kit's
       ``cell_fall`` is 8.8% slower than ngspice at 0.0966 ns and 0.001 pF.
     - serious
     - The 10% path bound is held with the project's own Liberty. OpenSTA with the kit's Liberty is a
       second class bounded at 20%, whose reason is the table offset that ``kit_tables`` measures. The
       SPEF-scale fault is caught on a net of 1 mm or more.
     - The ``sta`` bench with rows ``sta_path_error_own`` (10%) and ``sta_path_error`` (20%) over every
       withheld point at both corners (``doc/sta.rst``, ``doc/sta_report.md``: own class within 2.76%, kit class
       within 7.13%), and the ``spef_scale`` fault, caught by ``sta_path_error_own``; the withheld sets hold
       3485.3 µm Metal1 nets at both corners.
   * - T2
     - Each planted fault rebuilt the whole project in its copy: the swapped-permittivity fault took 329 s
       in CI, and five faults with a second characterisation come to about 30 minutes.
     - serious
     - Fault builds reuse compiled objects through ccache with ``CCACHE_BASEDIR`` at the tree's root, and
       reference runs are cached outside the CMake tree.
     - Builds go through ccache with ``CCACHE_BASEDIR`` at the tree's root and one cache folder for the
       tree and its copies (``Makefile``, ``.ci/run``). A copy of the tree with the swapped-permittivity
       patch built in 15 s against 99 s cold on eight cores. Signoff sets ``OMP_NUM_THREADS=1``, which
       ``nproc`` follows, so the copies built with one job until the Makefile took the count without it.
       The NMOS-length fault characterises sg13g2_dfrbp_1 again at the typical corner, and sg13g2_dlhq_1 is
       taken from the reference cache, whose prepared netlists are named by content. In ``.ci/run`` on a
       clean clone with empty caches both faults took 1599 s (the swapped permittivity and the NMOS
       length with its characterisation), and 268 s when the caches held an earlier run's results.
   * - T3
     - The kit's delay tables are slower than ngspice at 188 of 196 grid points of the CI cells, by up to
       +8.8%, which leaves little of the kit class's 10% for method error.
     - moderate
     - The kit class's reason is the offset that ``kit_tables`` measures over the whole grid. An arc or
       corner whose kit-class prediction misses is left out of the class and listed by name.
     - The ``kit_tables`` bench and ``doc/kit_tables_report.md`` over every grid point: the
       largest delay offset is +8.4% at typ and +8.8% at slow (sg13g2_dfrbp_1, fall, 0.0966 ns, 0.001 pF). The
       ``net`` bench's kit class and its report, ``doc/net_report.md``. sg13g2_dfrbp_1 CLK to Q at slow misses
       the kit bound by its rise slew at a 3.6 fF load, read between the shipped table's first two loads, and
       is left out of the class with ``--leave-out`` and listed in ``signoff/pending`` with its error
       (``NetLeftOut.JudgedLeavesOutOnlyItsClassAndGroup``,
       ``NetLeftOut.GroupThatMeetsItsBoundOrHoldsNoPointFails``).
   * - T4
     - With the ``net`` rows held at 1 as a fraction of the class bound, the 5%, 2 ps, 10% and 4 ps bounds
       would live in bench code, where a patch could change them past every check.
     - moderate
     - The class bounds are ``[vars]`` of the locked limits file, passed to the bench as arguments.
     - The lock (``net_own_pct``, ``net_own_ps``, ``net_kit_pct``, ``net_kit_ps``), passed by the ``net``
       bench's command in ``signoff/blocknetcap.toml`` as ``$net_own_pct`` and so on, which take no default
       in the bench. ``NetFigures.BoundJustBelowTheWorstFails`` shows a bound just below the worst error
       failing and one just above it passing; ``NetBound.PercentAboveTheFloor`` and
       ``NetBound.FloorBelowFortyPicoseconds`` hold each side of max(pct, ps).
   * - T5
     - ``mos_tt`` and ``mos_ss`` are sections of one model file and the transistor code is an OSDI library
       loaded by ``.spiceinit``, so a cache key over model files alone lets a slow point reuse a typical
       result.
     - moderate
     - The cache key covers the rendered deck text, ``.spiceinit``, every OSDI file, the netlist, the
       measurement source, the thresholds, and the ngspice version and library.
     - ``ReferenceCache.EveryPartChangesTheKey`` (corner, temperature, netlist, an included model
       file, ``.spiceinit``, an OSDI library, thresholds, measurement source, ngspice version and library),
       ``ReferenceCache.MeasurementHashIsTheBuiltSource``. The same key answers the second reading's case of a
       fixed measurement that would return old delays from the cache.