Per-length capacitance
======================

BlockNetCap computes the capacitance per unit length of parallel traces over the substrate by the method
of moments (MoM) of the thesis on interconnect capacitance, and holds every result against a
finite-difference (FD) reference that solves the same cross-section by an unrelated method. Lengths are
in µm and capacitance per unit length in aF/µm. The ground capacitance of a trace and the coupling
capacitance between two traces are those of the thesis on interconnect capacitance, Eq. (2.1): the
ground capacitance is the charge of the trace when every trace is at 1 V, and the coupling capacitance is
the negative of the off-diagonal Maxwell term.

Stack
-----

The stack is read from the kit's typical ITF (``libs.tech/parasitics/itf/sg13g2_typ.itf`` under
``$PDK_ROOT/ihp-sg13g2``). The file lists layers from the top down. Dielectric thicknesses add up from the
substrate, which is the ground plane, and a conductor's bottom lies on the top of the dielectric listed
directly below it. Every layer is kept in file order, and a name listed twice (``oxTopMetal2``) is kept
twice with a note. ``blocknetcap stack`` prints the routing metals.

.. list-table:: Routing metals as read from the kit (``blocknetcap stack``)
   :header-rows: 1

   * - Metal
     - Bottom (µm)
     - Thickness (µm)
     - Minimum width (µm)
     - Minimum spacing (µm)
     - Sheet resistance (Ω/sq)
   * - Metal1
     - 1.480
     - 0.420
     - 0.16
     - 0.18
     - 0.110
   * - Metal2
     - 2.400
     - 0.490
     - 0.20
     - 0.21
     - 0.088
   * - Metal3
     - 3.430
     - 0.490
     - 0.20
     - 0.21
     - 0.088
   * - Metal4
     - 4.460
     - 0.490
     - 0.20
     - 0.21
     - 0.088
   * - Metal5
     - 5.490
     - 0.490
     - 0.20
     - 0.21
     - 0.088
   * - TopMetal1
     - 6.830
     - 2.000
     - 1.50
     - 1.50
     - 0.018
   * - TopMetal2
     - 11.630
     - 3.000
     - 2.00
     - 2.00
     - 0.011

Metal1 lies 1.48 µm above the substrate (Trench 0.40, fox 0.40, nitride 0.04 and dummyOx 0.64 µm). The
kit's other views place it lower, and the ITF governs here.

The Green's functions of the moment method take at most three dielectric regions over the ground plane,
so the stack is reduced for the trace layers of each section. The band is the run of layers of equal
permittivity that holds the trace layers, and every layer below it is merged by the series rule (thickness
over the sum of thickness/εr), which keeps the parallel-plate capacitance. A band at the top of the stack
is the half-space. When the band's top lies farther above the highest trace top than the lowest trace
bottom lies above the ground plane (the far case), the band keeps its own permittivity up to the stack's
top layer, which is the half-space. The thin layers between band and top layer take the band's
permittivity, because a series merge would change the permittivity at the traces themselves, while the
low permittivity of the air still lowers the fringe capacitance from afar. Otherwise (the near case) the
band merges into the bottom region, the layer above the band is the middle region and the one layer above
that is the half-space.

The rule refuses what three regions cannot hold. A far case whose layers between band and top layer are
thicker than a quarter of their distance above the traces is an error, and so is a near case whose merged
bottom region moves the area capacitance under the lowest trace by more than 2%, the bound on self
capacitance. The second refuses a section that mixes TopMetal2 with Metal1, whose merged bottom region
would put εr 4.161 under Metal1 and move its area capacitance by -13.2%. Trace layers in different bands,
or a middle region with no layer or more than one layer above it, are an error too. ``blocknetcap stack``
prints the regions of every metal.

.. list-table:: Reduced medium per metal (``blocknetcap stack``)
   :header-rows: 1

   * - Metals
     - Bottom region
     - Middle region
     - Half-space
   * - Metal1 to Metal5
     - εr 5.504 up to 0.84 µm (Trench, fox, nitride)
     - εr 4.1 up to 15.03 µm (dummyOx up to nitTop)
     - εr 1.0 (air)
   * - TopMetal1, TopMetal2
     - εr 4.161 up to 14.63 µm (Trench up to oxTopMetal2)
     - εr 6.6 up to 15.03 µm (nitTop)
     - εr 1.0 (air)

A cross-section file selects the medium with ``medium = "reduced"``, ``medium = "full"`` (every
dielectric layer of the ITF as a region, the duplicate ``oxTopMetal2`` as two, and the top layer as the
half-space) or a list of regions for a synthetic stack, such as
``medium = [ { top = 1.07, er = 4.0 }, { er = 7.5 } ]``, where every region but the last gives its top in
µm. With a listed medium a trace may give its own ``bottom`` and ``thickness``, and its layer name is then
a label. A trace may touch an interface but never cross it. TopMetal2 crosses the boundary of the two
``oxTopMetal2`` listings at 13.13 µm, so a TopMetal2 section on ``"full"`` is rejected by the reader.

The ``stack`` bench (``blocknetcap stack-bench``) solves every section of
``tests/cases/stack_sections.toml`` by FD on the reduced medium and again on the full stack, and prints
per metal the worst difference of any ground capacitance (``metal1_self_error_pct`` and so on) and of any
coupling capacitance (``metal1_coupling_error_pct``), relative to the full stack. The list holds per metal
a single trace at minimum width, three traces at minimum width and spacing, and a trace at ten times the
minimum width with a neighbour. The FD runs on the full stack skip the interface rule, which serves the
moment method. A value whose estimate in either run exceeds a fifth of its bound, a section that cannot
run, a metal with no ground or no coupling value, and any non-finite figure make the bench exit non-zero.
The specification holds each figure to 2% and 5%.

.. list-table:: ``blocknetcap stack-bench --jobs 4``, reduced medium against the full stack
   :header-rows: 1

   * - Metal
     - Self error (%)
     - Where
     - Coupling error (%)
     - Where
   * - Metal1
     - 0.579
     - metal1_three C1
     - 0.643
     - metal1_three C0,2
   * - Metal2
     - 0.075
     - metal2_three C1
     - 0.058
     - metal2_three C0,2
   * - Metal3
     - 0.032
     - metal3_wide C1
     - 0.034
     - metal3_three C0,2
   * - Metal4
     - 0.066
     - metal4_wide C1
     - 0.045
     - metal4_three C0,2
   * - Metal5
     - 0.107
     - metal5_wide C0
     - 0.058
     - metal5_three C0,2
   * - TopMetal1
     - 0.859
     - topmetal1_wide C0
     - 2.963
     - topmetal1_three C0,2
   * - TopMetal2
     - 0.597
     - topmetal2_single C0
     - 2.352
     - topmetal2_three C0,2

With the oxide as the half-space over Metal1 to Metal5, as first planned, the same bench gave 2.05%
(Metal4) and 2.94% (Metal5) on the wide traces, over the bound, because the air 8.65 µm above Metal5
lowers the fringe capacitance. Keeping the air as the half-space brought every metal within the bounds.

``blocknetcap stack`` also prints each metal's parallel-plate area capacitance from the ITF
(vacuum permittivity over the sum of thickness/εr of the dielectrics below the metal) beside the nominal
``defaultareacap`` of the kit's Magic extraction rules. Magic's metal planes are paired with the ITF's
routing metals by order. Magic's values lie 1.7% (TopMetal2) to 22.1% (Metal1) above the ITF's. In
uniform 4.1 oxide they correspond to Metal2 to TopMetal2 sitting 0.401 to 0.404 µm lower than the ITF
places them, and Metal1 0.443 µm lower. The common offset equals the 0.40 µm Trench layer at the bottom of
the ITF, which fits Magic measuring from the top of the Trench layer while the ITF read literally places
the ground plane below it.

.. list-table:: Area capacitance to the substrate in aF/µm² (``blocknetcap stack``)
   :header-rows: 1

   * - Metal
     - ITF
     - Magic
     - Difference (%)
     - ITF bottom (µm)
     - Height of Magic's value in 4.1 oxide (µm)
   * - Metal1
     - 28.681
     - 35.015
     - 22.09
     - 1.480
     - 1.037
   * - Metal2
     - 16.609
     - 18.180
     - 9.46
     - 2.400
     - 1.997
   * - Metal3
     - 11.289
     - 11.994
     - 6.25
     - 3.430
     - 3.027
   * - Metal4
     - 8.550
     - 8.948
     - 4.65
     - 4.460
     - 4.057
   * - Metal5
     - 6.881
     - 7.136
     - 3.71
     - 5.490
     - 5.087
   * - TopMetal1
     - 5.487
     - 5.649
     - 2.95
     - 6.830
     - 6.426
   * - TopMetal2
     - 3.180
     - 3.233
     - 1.67
     - 11.630
     - 11.229

Cross-sections
--------------

A cross-section file is TOML. Each ``[[section]]`` has a name, a medium and a list of traces given by
layer, left edge, width and an optional wall angle (``wall_angle``, degrees, 90 by default). Height and
thickness come from the stack. The medium is ``homogeneous`` (the permittivity of the dielectric holding the
traces' layer), ``reduced``, ``full`` or a listed synthetic stack, as described above. A trace is a
trapezoid symmetric about its centre line with its width at the base. Its top width must stay above zero,
so the wall angle must lie above atan(2t/w) and at most 90°, and the gap to its neighbour at the base must
be above zero. An unknown layer, a width that is not positive, a wall angle outside that domain, traces
that overlap or touch, a trace crossing an interface and an unknown key are rejected with the file, line
and section in the message.

The CI lists are the following.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``tests/cases/sections_ci.toml``
     - 28 sections on the reduced medium, written by ``blocknetcap sections`` with a fixed seed (its first
       line gives the command): one to four traces each on Metal1 to TopMetal2, every pairing of layer and
       trace count once, widths and gaps drawn log-uniformly from the kit's minimum to ten times it and
       rounded to the 0.005 µm grid, and every third section with slanted walls drawn between a degree
       above the valid domain's edge and 90°
   * - ``tests/cases/sections_layered.toml``
     - 8 sections written for the layered media: traces of two metals in one section on the reduced
       medium, synthetic two-region stacks of εr 4.0 and 7.5 in both orders with the interface below,
       above and touching the traces, a three-region stack, and slanted walls in a synthetic stack
   * - ``tests/cases/thesis_example2.toml``
     - the four trapezoidal traces of the thesis on interconnect capacitance, Appendix B, Example 2

Method of moments
-----------------

Each side of a trace is cut into subsections whose inner boundaries are the roots of the Chebyshev
polynomial of degree n-1 mapped onto the side, which crowds them toward the corners. A trace of no
thickness is a thin plate cut along its width. Basis and testing functions are the same pulses, each
normalised by its width so that the unknown is the subsection's charge (Galerkin, the thesis on
interconnect capacitance, Section 2.4).

In a homogeneous medium of permittivity ε over the ground plane the Green's function is

.. math::

   G(r, r') = \frac{1}{4\pi\varepsilon}\left(\ln|r - \bar r'|^2 - \ln|r - r'|^2\right),

where :math:`\bar r'` is the image of the source below the ground plane (the thesis on interconnect
capacitance, Section 2.5.1, Eq. 2.15). A kernel entry is therefore a sum of double integrals of
:math:`\ln|r - r'|^2` over two straight segments. The closed form used is derived afresh, because the
scanned formulas of Appendix C are not legible throughout. With points written as complex numbers,
segment a from A along the unit direction α for a length :math:`L_a`, and segment b from B along β for
:math:`L_b`, the separation is :math:`w(s, t) = A - B + s\alpha - t\beta` and

.. math::

   \frac{\partial^2}{\partial s\,\partial t}\left[-\operatorname{Re}\frac{w^2\log w - \tfrac32 w^2}{\alpha\beta}\right]
   = \ln|w|^2 ,

so the integral is the mixed difference of the bracket over the four corners. The logarithm must be
continuous over the parallelogram of separations, which holds while the origin lies outside it or on its
edge. Touching and coincident pairs are of that kind. A pair that crosses is split at the crossing, and
collinear pairs take the one-dimensional form :math:`-(u^2\ln|u| - \tfrac32 u^2)` of the offset u. The
logarithm is taken relative to the centre separation, which keeps the digits of the mixed difference.
Pairs whose centres lie more than five half-lengths apart use a Gauss-Legendre rule instead, whose
error falls as :math:`(2\rho)^{-2n}` for n points at a distance of ρ half-lengths, so n runs from 8 at five
half-lengths down to 2 for distant pairs, keeping the error near 1e-13. The unit tests hold the closed form against
adaptive Gauss-Kronrod quadrature to 1e-9 for parallel, perpendicular, oblique, touching, coincident and
crossing pairs, and against the coincident closed form :math:`L^2(\ln L^2 - 3)`.

In layered media the Green's function is a series of images, derived afresh here rather than read from
the scanned Eq. (2.16) and (2.22) of the thesis on interconnect capacitance. In the spectral domain the
potential of a line charge is a sum of waves :math:`e^{-k d}` whose path length d grows as they meet the
interfaces and the ground plane. A wave in a medium of permittivity :math:`\varepsilon_a` that meets a
medium of :math:`\varepsilon_b` is reflected with :math:`(\varepsilon_a - \varepsilon_b)/(\varepsilon_a +
\varepsilon_b)` and transmitted with :math:`2\varepsilon_a/(\varepsilon_a + \varepsilon_b)`, and the
ground plane reflects with -1. Since :math:`\int_0^\infty e^{-kd}\cos(kx)\,dk/k` is
:math:`-\tfrac12\ln(x^2 + d^2)` up to a constant that cancels over the series, every path becomes one image
of the source, reflected (:math:`y' \to -y'`) or not and shifted, with the product of its coefficients as
amplitude:

.. math::

   G(r, r') = -\frac{1}{4\pi\varepsilon_s}\sum_m a_m \ln\left((x - x')^2 + (y - s_m y' - b_m)^2\right),

with :math:`\varepsilon_s` the permittivity around the source. The series is enumerated generation by
generation, a generation being one more reflection or transmission at an interface, and paths of equal
length are merged. One routine serves any number of regions. The homogeneous medium keeps only the source
and its ground image, and every image term reuses the segment-pair integral on the mapped source segment.
A panel lying on an interface belongs to its trace's region, which is exact because the potential is
continuous there.

Seen from one trace, the image of another trace (or of itself) whose centre lies more than three times
the two traces' reaches away is summed as a series instead, :math:`\ln|q - W|^2 = 2\ln|W| -
\operatorname{Re}\sum_p 2q^p/(pW^p)` with :math:`|q/W| \le 1/3`, kept to 24 terms (truncation near
1e-12), where W is the offset of the image's centre and q the position within the two traces. The
moments of the series are summed once per pair of traces over all far images, and each panel pair then
needs only the averages of the powers of its two positions, which keeps the long series of the
three-region stacks cheap. The series stops after two generations in a row in which no near image changes
any kernel entry by more than 1e-9 of it, the far images' bound stays below 1e-9 of the smallest entry, and
the waves still under way have a summed amplitude below 1e-9. Reaching 2000 generations is an error.

The unit tests hold the series against a second computation at sample points, including points on an
interface and sources on an interface: the spectral integral :math:`G = \pi^{-1}\int_0^\infty \cos(kX)\,
g(k; y, y')\,dk`, where g solves the one-dimensional problem of the layers by a linear system at each k.
They also check reciprocity, that three regions with equal upper permittivities give the two-region kernel,
and that two or three equal regions give the homogeneous function. The thesis's four-trace example in two
media, rerun at its own subdivision, lies within 0.2% of the printed values (see the thesis example page).

The kernel matrix is symmetric and positive definite. It is factorised once by Cholesky, and each
excitation is then a pair of triangular solves. The capacitance matrix comes from the even and odd
excitations of the thesis on interconnect capacitance, Section 2.3: all traces at 1 V give the ground
capacitances, and odd patterns with two traces at +1 V and the rest at -1 V give the couplings. Four
traces take the separate equations of Eq. (2.5) to (2.10), and two traces take the pattern (+1, -1),
because the general rule would repeat the even mode for them. The same factorisation also gives the unit
excitations, and every solve fails if the two matrices differ by more than 1e-9 of the largest
self term.

A side of length L gets :math:`\lceil d\sqrt{L/\ell}\rceil` subsections, at least two, where ℓ is the
section's smallest width, thickness, gap or height. The edge subsection is then near
:math:`\ell/d^2` whatever the length of the side. The density d starts at 3 and grows by 1.4 per level.
Refinement stops when every ground and coupling capacitance changes by less than 0.05% between levels,
and ten levels without that are an error. Galerkin MoM gives a lower bound, so the converged value and its
last change are both reported.

Finite-difference reference
---------------------------

The reference solves Laplace's equation by finite volumes on a tensor mesh with lines on every trace
corner, every dielectric interface and each wall. Cells start at 0.05 of the smallest dimension at the
trace corners and grow by 1.3 away from them. The permittivity map is built from the section's regions,
one value per cell, and the coupling of two neighbouring nodes is the flux through the dual face between
them summed over the cells it crosses, so interfaces on grid lines are exact. The ground plane closes the
box from below, and the side and top walls are grounded. A grounded wall only adds ground, so each self
term falls toward its open value as the walls move out. The matrix of free nodes is factorised once by
sparse Cholesky (AMD ordering) for all unit excitations. A conductor's charge is the residual of the full
equations summed over its nodes, which is exact for the discrete problem.

Slanted walls are meshed with cut cells. A cell that a wall crosses is split along it, and the part
outside the conductor is cut into triangles from its widest corner. Each triangle couples its corners by
half the cotangent of the opposite angle, which is the stiffness of linear finite elements. The
five-point coupling of a whole cell is the same pair of elements on its two halves, so whole and cut
cells form one conforming linear-element mesh of the exact trapezoid, with the points where a wall
crosses a mesh line held at the conductor's potential. The method assumes that a cell meets at most one
wall, which the lines on the four corners of each trapezoid ensure. A rectangle has no cut cells, and a
wall at 90° gives the same values, bit for bit, as the rectangle. A wall whose horizontal run is below
1e-4 of the section's smallest dimension is meshed as vertical to keep thinner columns out of the mesh,
which moves a capacitance by about that share.

The walls start two section extents away and are moved out by doubling, on mesh level 1, until the
change is below a quarter of the target or the step count is reached. On the widest box, mesh levels
(each bisecting every cell) are added until the last mesh change plus the last box change is below a
fifth of the comparison bound for every value: 0.4% for ground and 1% for coupling capacitance. That sum
is the reference's own error estimate, printed beside each value, and it keeps the last box change
whether the box loop ended on its target or on its count. It assumes each bisection at least halves the
error, which holds at the corners of thick traces (a ratio of 2.5 to 3 per level was seen) and only just
at the edge of a thin plate (a ratio near 2). Cut cells are not nested from one level to the next, but
the corners still govern. Trapezoids from 12° to 89.99°, the slanted sections of the CI and layered
lists and the thesis example gave ratios of 2.7 to 4.1 per level. Their values differed from a solve one
level finer by at most 0.35 of the estimate, and from the value extrapolated from that solve and a box
eight times as wide by at most 0.52 of it.

Sections on the kit's full dielectric stack converge like homogeneous ones. A thin layer such as the
0.04 µm nitride adds a single row of cells, because the grading starts only at trace corners, and under
the air above the passivation the box change still fell by a factor of 2.7 or more per doubling.

Comparison
----------

The ``cap2d`` bench runs both solvers on every section of the CI lists, each on the same reduced or
synthetic medium, and prints the worst difference of any ground capacitance (``self_error_pct``) and of any
coupling capacitance (``coupling_error_pct``), MoM against FD, together with ``wide_plate_ratio``, the MoM
capacitance of a thin plate at w/h = 1000 over εw/h. A value whose reference estimate exceeds a fifth of its
bound, a section that either solver cannot finish, a list with no ground or no coupling value to compare,
and any non-finite figure make the bench exit non-zero. It also prints the two solvers' summed times and
their ratio. Signoff holds the figures to the specification's rows.

.. list-table:: ``blocknetcap cap2d --jobs 1`` on the three CI lists (37 sections), 2026-12-20
   :header-rows: 1

   * - Figure
     - Value
     - Bound
     - Where
   * - ``self_error_pct``
     - 0.150
     - 2
     - s07_TopMetal2_n3, ground capacitance 59.377 (MoM) against 59.466 ± 0.208 (FD)
   * - ``coupling_error_pct``
     - 0.366
     - 5
     - thesis example, C(1,3) 15.820 (MoM) against 15.878 ± 0.127 (FD), in aF/µm
   * - ``wide_plate_ratio``
     - 1.00575
     - 1.0 to 1.01
     - thin plate at w/h = 1000
   * - MoM time, all sections
     - 12.3 s
     -
     - one thread
   * - FD time, all sections
     - 42.6 s
     -
     - one thread
   * - ``reference_to_mom_time_ratio``
     - 3.45
     -
     - same run

MoM lies below FD on every ground value of that run, as a lower bound should. Three small couplings
between the outer traces of four lie above FD by at most 0.084%. The largest reference estimate was 0.82%
of its value, on a coupling of 2.08 aF/µm. The thin-plate formula of the thesis on interconnect
capacitance, Section 3.2.1 (Eq. 3.2), gives 1.005763 at w/h = 1000, and the unit test holds the MoM value
to it within 5e-4.

The three-region stacks make the moment method slow. Their image series runs to several hundred
generations, because a wave between the ground plane and the air loses little at each pass. In that run
the sections of four traces took 0.35 to 0.43 s on Metal1 to Metal5 and 1.1 to 1.6 s on TopMetal1 and
TopMetal2, against 50 ms planned. The homogeneous sections of the first list took 0.55 s for all 20,
against 32.5 s for FD.

Per-length tables
-----------------

``blocknetcap table`` writes one CSV file per metal into ``tables/``, whose first line gives the command.
Each row is a wire of one width on the reduced medium of its layer, alone or between two neighbours of the
same width at one spacing, solved by the converged moment method. Widths and spacings are the kit's minimum
times 1, 1.5, 2, 3, 5 and 10, on the 0.005 µm grid, so each metal has 6 rows alone and 36 with neighbours.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``r_ohm_per_um``
     - sheet resistance from the ITF over the width
   * - ``c_ground_af_per_um``
     - capacitance of the middle wire to the ground plane
   * - ``c_coupling_af_per_um``
     - capacitance to each neighbour
   * - ``c_total_af_per_um``
     - ground plus both couplings, the load on a driver with its neighbours held still
   * - ``mom_last_change_pct``
     - the last change of the moment method's refinement

Every metal passed the reduction gate, so every metal has a table. The unit test
``LengthTable.CommittedMetal2RowsAgreeWithAFreshSolve`` solves two Metal2 rows again and holds the
committed file to them, so a change of the solver that moves a value shows up as a failing test until the
tables are written again.

Three-dimensional moment method
-------------------------------

Conductors in 3D are axis-aligned blocks, z being the height over the ground plane, and a block of no
height is a thin plate. Every face is cut into rectangles whose boundaries along each axis lie at the
Chebyshev roots of that edge, so the panels are graded toward edges and corners, with
:math:`\lceil d\sqrt{L/\ell}\rceil` of them along an edge of length L as in 2D. The pulses are
normalised by their areas, and the kernel integrates the inverse-square-root core over pairs of
rectangles. The closed forms for parallel and perpendicular rectangles (the functions P and Q of the
thesis on interconnect capacitance, Appendix D) were derived again and checked by differentiation: a
four-fold antiderivative of :math:`1/R` summed over the 16 corner combinations of a parallel pair, and a
two-once-once antiderivative over the 16 of a perpendicular one. A pair whose rectangles lie three of
their largest half-widths apart takes a Gauss-Legendre rule of 2 to 9 points per axis instead, chosen from
the distance so that the error stays near 1e-13.

The images of a layered medium are those of the 2D series, because the spectral form of the potential
depends on the height through the same :math:`e^{-k|z - z'|}` waves, so the same reflection and
transmission coefficients give the same amplitudes and positions. Near images are integrated exactly.
Images whose heights stay three spans of the structure away from every panel are summed once into a
table :math:`F(\rho, z, z') = \sum_m a_m / \sqrt{\rho^2 + (z - s_m z' - b_m)^2}`, a tensor Chebyshev
series of 16 terms in the horizontal distance and 10 in each height, and taken at the panel centres. The
unit test ``Solver3d.TabulatedFarImagesMatchExactIntegration`` holds the tabulated kernel to the fully
integrated one within 1e-6 of its largest entry.

Refinement stops when every coupling capacitance (or the ground capacitance of a lone conductor) changes
by less than 0.5% between levels. Six levels without that, or a level needing more than 6000 panels, are
an error.

The ``cap3d`` bench holds two figures to the specification's locked rows, and two cross-over couplings to
the project's rows against the 3D reference below. The capacitance of a free unit cube is
0.66068 times :math:`4\pi\varepsilon_0` times its edge. Since the moment method gives a lower bound,
``cube_ratio`` may not exceed 1. The refinement converges geometrically from below and stops once a level
changes the value by less than 0.5%, which leaves about one last change below the limit, so the row's lower
bound is 0.99. ``long_wire_ratio`` is the per-length capacitance of a wire (0.5 µm by 0.49 µm, 2.4 µm over
ground in εr 4.1) taken from the difference of its lengths of 40 and 20 µm, over the 2D value of the same
section. The difference cancels the ends up to a correction that falls with length (+0.8% from 10 and
20 µm, +0.25% from 20 and 40 µm at the same panels), and each 3D value carries its 0.5% refinement, so the
row holds the ratio within 1%. The bench also prints the coupling of the thesis's thin cross-over at
l/h = 2 and of the Metal1 and Metal2 cross-over on the reduced stack.

.. list-table:: ``blocknetcap cap3d``, 2026-12-20
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - ``cube_ratio``
     - 0.99800 (96 panels, last change 0.19%)
     - 0.99 to 1.0
   * - ``long_wire_ratio``
     - 1.00177 (78.949 against 78.810 aF/µm)
     - 0.99 to 1.01
   * - Metal1 and Metal2 cross-over, coupling
     - 48.74 aF (482 panels, 6.3 s)
     -

Three-dimensional finite-difference reference
---------------------------------------------

The 3D reference solves Laplace's equation by vertex-centred finite volumes and shares no code with the
moment method. Conductors are axis-aligned boxes over the ground plane z = 0, in the same layered medium as
a cross-section, and a box of zero size along any axis is rejected. The tensor mesh has lines on every
conductor face, every dielectric interface and each wall. On level 0 the cells start at 0.05 of the
structure's smallest dimension (the smallest size of a conductor along any axis, its height over ground,
or the gap between two conductors, taken as the largest of their gaps along the axes) and grow by a
factor of 2 away from the faces. Each further level bisects every cell. The permittivity is constant
within each layer of cells, and the coupling of two neighbouring nodes is the flux through the dual face
between them, so interfaces on mesh lines are exact. The side walls and the top are grounded. A vertical
plane through the middle that maps every conductor onto itself makes every unit excitation symmetric, so
only the side above the plane is solved, with a zero-flux wall on it, and every charge is doubled. The
cross-over has two such planes and is solved as a quarter. A conductor face on a zero-flux wall is no edge,
so no cells crowd at it.

The free-node matrix is solved for each conductor at 1 V by Eigen's conjugate gradients on one thread,
preconditioned by a modified incomplete Cholesky factor with no fill (the dropped fill is added to the
diagonal, which keeps the row sums). Every solve must reach a relative residual of 1e-8 within 2000
iterations, and a solve that does not is an error. A conductor's charge is the residual of the full
equations summed over its nodes, which is exact for the discrete problem. Two plates that fill a box of
zero-flux walls over two dielectric layers give the series capacitor to 1e-12, and a wire that runs
between two zero-flux walls gives the 2D reference on the same mesh lines to 1e-10.

The walls start two extents of the structure away (the larger of its spans in x and y and its top) and
move out by doubling on mesh level 1 until every coupling changes by less than a quarter of the target,
within four steps. On the widest box, levels are added until the last mesh change plus the last box
change is below a fifth of the comparison bound for every coupling (for a lone conductor, its ground
capacitance), which is 1% for the 5% bound. That sum is the reference's error estimate. It assumes that
each bisection at least halves the error, and no extrapolation is used. On the Metal1 and Metal2
cross-over the coupling fell from 49.776 aF on level 0 to 49.083 and 48.887 aF, changes in a ratio of
3.5, and the box change fell by a factor of 4.0 per doubling. The level count is three, and a level whose
mesh exceeds 2.5 million solved nodes is not solved. Reaching either limit leaves the result flagged as
not converged, with the reason.

The ``cap3d`` bench solves two cross-overs by both methods. The first is Metal1 over Metal2 at the
minimum width on the reduced three-region medium (``crossover_coupling_error_pct``). The second is a
thick cross-over of the thesis's Table 3.4 in one medium of unit permittivity, w/t = 2, h/t = 1 and
s/t = 1 with t = 1 µm and lines 10 µm long (``crossover_homogeneous_coupling_error_pct``), whose coupling
takes the ground plane's own image, which the first cross-over never sees because its conductors lie in
the middle region. Each figure is the difference of the moment method's coupling from the reference's in
percent of the reference, held to 5% by a row of ``signoff/blocknetcap.toml``. The bench also prints each
reference's coupling, its estimate, the solved nodes and the time. A reference that did not converge, an
estimate above a fifth of the 5% bound, and any figure that is not finite make the bench exit non-zero.

.. list-table:: ``blocknetcap cap3d``, 2026-12-20, both cross-overs against the 3D reference
   :header-rows: 1

   * - Figure
     - Value
   * - ``crossover_coupling_error_pct``
     - 0.295 (bound 5)
   * - Moment method coupling
     - 48.743 aF (482 panels, 7.1 s)
   * - Reference coupling
     - 48.887 aF, estimate 0.281 aF (0.57%)
   * - Reference mesh
     - 2,050,401 nodes on the quarter, 3 levels, walls 23.1 µm out
   * - Reference time
     - 25.9 s, at most 80 iterations per solve
   * - ``crossover_homogeneous_coupling_error_pct``
     - 0.452 (bound 5)
   * - Moment method coupling, thick cross-over
     - 153.82 aF (3.0 s)
   * - Reference coupling, thick cross-over
     - 154.52 aF, estimate 1.24 aF (0.80%), 12.9 s
   * - Whole bench
     - 49 s on one core

With the ground plane's generation-0 image left out of the moment method's near kernel, a trial edit
that was not kept, the thick cross-over's figure went to 37.1% and ``long_wire_ratio`` to 0.522. An error
that moves only the far images of the three-region stack can stay below the bound: dropping or doubling
the tabulated far images moved the Metal1 and Metal2 figure to 2.08% and 1.44% only, because on that
stack they carry about 1.8% of the coupling.

Cross-over study
----------------

``blocknetcap crossover-study`` runs the cross-over of two perpendicular wires of equal width, each five
times as long as wide and centred on each other, outside CI, and wrote ``tests/cases/crossover_study.csv``
(1 min 51 s on one core). It holds every pair of adjacent kit metals at the wider minimum width on the
reduced medium, the thin cross-overs of the thesis on interconnect capacitance, Table 2.4 (w/h1 = 1,
h2/h1 = 2 in a homogeneous medium, values in units of εh1), and the thesis's Appendix B, Example 1. The
thesis's values are a comparison and serve as no pass mark.

.. list-table:: Thin cross-overs against the thesis, Table 2.4 (units of εh1)
   :header-rows: 1

   * - l/h1
     - C11 thesis
     - C11 here
     - C22 thesis
     - C22 here
     - C12 thesis
     - C12 here
   * - 2
     - 6.92
     - 7.080
     - 5.78
     - 5.891
     - 2.29
     - 2.367
   * - 3
     - 9.44
     - 9.629
     - 7.60
     - 7.721
     - 3.15
     - 3.238
   * - 5
     - 14.72
     - 15.019
     - 11.44
     - 11.630
     - 4.19
     - 4.309
   * - 10
     - 28.73
     - 29.216
     - 21.87
     - 22.158
     - 5.29
     - 5.451
   * - 20
     - 57.40
     - 58.421
     - 43.56
     - 44.156
     - 5.95
     - 6.213

The converged values lie 1.5% to 4.4% above the thesis's, as values refined further than a lower bound
computed on a coarse subdivision should. Example 1 (two crossing wires in εr 4.0, units of ε0 µm) printed
166.02, 140.52 and 51.89 for C11, C22 and C12. At the thesis's own subdivision (4, 3 and 3 panels along
the axes of the first wire, 3, 4 and 3 of the second, 132 panels) this run gave 170.54, 144.05 and 52.43,
and converged 173.84, 143.96 and 55.59. The subdivision matches the thesis's printed panel sizes, so the
2.7% left at equal subdivision is a difference of the kernel integration, which the thesis does not
print.

.. list-table:: Kit cross-overs on the reduced medium (aF)
   :header-rows: 1

   * - Metals
     - Width (µm)
     - C11
     - C22
     - C12
     - Panels
     - Time (s)
   * - Metal1, Metal2
     - 0.2
     - 134.92
     - 135.54
     - 48.74
     - 482
     - 7.2
   * - Metal2, Metal3
     - 0.2
     - 134.67
     - 130.62
     - 50.21
     - 284
     - 3.1
   * - Metal3, Metal4
     - 0.2
     - 130.15
     - 127.98
     - 51.81
     - 284
     - 2.9
   * - Metal4, Metal5
     - 0.2
     - 127.72
     - 126.30
     - 52.78
     - 284
     - 3.3
   * - Metal5, TopMetal1
     - 1.5
     - 585.62
     - 849.13
     - 595.50
     - 1000
     - 37.3
   * - TopMetal1, TopMetal2
     - 2.0
     - 1104.71
     - 893.02
     - 582.40
     - 378
     - 46.1

