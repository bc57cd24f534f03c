Nets, ladders and pi models
===========================

A net is one driver output, one wire on one routing metal and one receiver pin. The wire is modelled as
a ladder of N equal pi sections, reduced to a pi model that keeps its first three admittance moments,
and both are solved in closed form under a linear driver and played back in libngspice on their own
subcircuits. This chapter describes each step as built and the ``ladder`` bench that holds them to
ngspice.

Nets
----

Nets are read from TOML lists of ``[[net]]`` tables (``name``, ``driver = "CELL/PIN"``, ``layer``,
``width_um``, ``length_um``, ``spacing_um`` where grounded neighbours stand on both sides, and
``receiver = "CELL/PIN"``). A missing, unknown or garbled key, a size that is not finite and positive and
a name given twice fail with the file and the net.

R per um is the sheet resistance of the layer in the kit's ITF over the width. C per um comes from the
committed table ``tables/LAYER.csv``: linear in width for a wire without neighbours, and linear in
spacing along each width and then in width for a wire between neighbours, which is bilinear on the
full grid of every table. A width or spacing outside the table's range is an error and never
extrapolated. The tables hold a row at the technology LEF's routing width wherever it differs from the
ITF's minimum width, since that is the width a routed net has. Only TopMetal1 differs (1.64 µm against
1.5 µm), and ``blocknetcap table --routing-widths`` gives it seven more rows.

The ITF gives one sheet resistance, at 27 °C, and no temperature coefficient. The kit's process
specification gives one per metal (Section 2.13, with the form R(T) = R(T0)[1 + TC1 (T - T0)] of its
attachment A.af, extracted from -40 °C to 125 °C), and ``tables/metal_temperature.csv`` holds them with
that citation.

.. list-table:: Temperature coefficients of the metals' resistance
   :header-rows: 1

   * - Metal
     - TC1 (ppm/K)
     - R at 125 °C over R at 27 °C
   * - Metal1
     - 3400
     - 1.333
   * - Metal2 to Metal5
     - 3500
     - 1.343
   * - TopMetal1
     - 3700
     - 1.363
   * - TopMetal2
     - 3800
     - 1.372

Every corner takes R at its own temperature, the typical one included (25 °C). A temperature outside
the extraction range is an error. The kit's ngspice model of a parasitic metal resistor gives one
coefficient of 3530 ppm/K for every metal, which differs from the specification's by up to 1.9% at
125 °C. The specification's are used.

C can also be asked from the fitted formulas of the capacitance part, for comparison. That source is
not built and fails with its reason, because the fits give the coupling of two lines alone and no
ground capacitance under grounded neighbours (``plan:rc:formula-source``).

Ladders and pi models
---------------------

A ladder of N sections puts R/N in series in each section and C/(2N) to ground at both of its ends, and
the receiver pin's capacitance at the far end. The admittance at the driving point is expanded as
Y(s) = y1 s + y2 s^2 + y3 s^3, with y1 the total capacitance, by the usual recursion from the far end.
The ladder's moments approach those of the distributed line (y1 = C, y2 = -RC^2/3, y3 = 2R^2C^3/15) as
1/(4N^2) in y2 and as 1/(16N^4) in y3.

The pi model of O'Brien and Savarino matches the three moments: C_far = y2^2/y3, R = -y3^2/y2^3 and
C_near = y1 - C_far. On the distributed line it gives C/6, 12R/25 and 5C/6. Where -y2/y1 lies below
1e-18 s, a millionth of the picosecond in which delays are given, the model is (C, 0, 0). The ratio
y3 y1/y2^2 cannot serve as that test, since it is 6/5 on every bare line whatever its resistance. Moments
with y3 y1/y2^2 below 1 - 1e-9 would give a negative near capacitance and fail, and so does any moment
that is not finite or has the wrong sign.

Exact response
--------------

The driver is a saturated ramp from 0 to the supply behind a source resistance. The node equations
G v + C dv/dt = b(t) of the ladder are solved by the generalised symmetric eigenproblem G x = λ C x, and
the ramp is integrated exactly in each mode, for both pieces of the saturated ramp. Eigen's rates carry
an absolute error near 1e-16 of the fastest rate, which made the slowest time constant 16% wrong on a
ladder far stiffer than its source, so each rate is recomputed from its mode shape by summing over the
resistors. The response is sampled on 4000 intervals up to the ramp plus ten slowest time constants,
with the ramp's end as a sample. Doubling the grid moves delay and slew by less than 1e-6 of themselves.

Delay runs from the ideal ramp's 50% crossing to the wire end's, and slew between the wire end's 20% and
80% crossings, measured by the same code as the reference runs at the Liberty header's thresholds. For a
step through no source resistance the wire-end delay of the distributed line is 0.37875 RC and its slew
0.56538 RC (from the series solution of the line held at its near end and open at its far end); the
ladder of 64 sections is within 4e-6 of the delay and 6.2e-5 of the slew.

N doubles from 8 until the wire-end delay and slew each change by less than 0.1%, and 4096 sections is
an error. On the CI nets the first doubling settles every net, so N is 16 throughout.

Subcircuits and playback
------------------------

``src/writers`` writes the ladder and the pi model as SPICE subcircuits with the ports ``near`` and
``far`` behind a title line. The two half capacitances that meet at an inner node are one capacitor of
C/N, a zero resistance is a zero-volt source, and every number is the shortest text that reads back as
the same double. ``decks/rc_drive.sp`` drives either through the source resistance with the saturated
ramp, and the receiver loads the far port. The time step is a thousandth of the shorter of the ramp and
the time constant (source plus wire resistance times wire plus receiver capacitance), and the window is
the ramp plus ten time constants. A quarter or four times that step moves delay and slew by 1e-7 of
themselves. The closed form is evaluated at ngspice's own time points, so the comparison shows only
ngspice's integration error. A failed run fails the bench.

The pi model is built from moments that include the receiver, so it is played with no added receiver
and compared at the driving point.

The ladder bench
----------------

``tests/cases/nets_ci.toml`` is written by ``blocknetcap nets --seed 12 --count 24`` before any
comparison: every metal with and without neighbours, widths from the minimum to five times it,
spacings from the minimum to three times it, lengths from 10 µm to 2 mm, and two long minimum-width
Metal1 nets (net01 and net02). Two more nets without draws (net25 and net26) lie on 2 mm of
minimum-width Metal1 between neighbours at the minimum spacing, where the wire's R times C (718 ps) passes
half of the driver's delay at that load (1354 ps for sg13g2_dfrbp_1, 1343 ps for sg13g2_dlhq_1). The
first two long nets do not (173 against 513 ps and 527 against 1129 ps).

The linear driver of a net comes from the own Liberty sample at typ: the source resistance is the slope
of the driver arc's ``cell_fall`` between 0.0234 and 0.108 pF at 0.0966 ns over ln 2 (about 3.17 kOhm
for both cells), and the ramp is the full length of a ramp whose 20-80% time is ``fall_transition`` at
the net's whole load. Four nets load their driver past the library's 0.3 pF (``plan:rc:driver-range``),
and their ramp is taken from the table's last interval.

.. list-table:: ``blocknetcap ladder --nets tests/cases/nets_ci.toml --liberty liberty/blocknetcap_typ_1p20V_25C.lib --jobs 2``
   :header-rows: 1

   * - Figure
     - Worst over 26 nets
     - Bound
   * - ``playback_delay_error_pct``
     - 1.2e-5% (net24)
     - 0.5%
   * - ``playback_slew_error_pct``
     - 1.0e-5% (net25)
     - 0.5%
   * - ``pi_moment_error_pct``
     - 6.6e-14%
     - 0.1%
   * - pi model, delay and slew at the driving point
     - 8.0e-6% and 7.4e-6%
     - printed

The closed form of all 26 ladders took 0.28 s and their playback 5.0 s in the same run, a ratio of 18.
