Thesis example with two media
=============================

The thesis on interconnect capacitance gives in Appendix B, Example 2, a run of its two-dimensional
program on four trapezoidal traces in two layers of media: εr 4.0 below 1.07 µm and 7.5 above, two
traces of base width 1.5 µm and height 0.44 µm at 0.38 µm with 70° walls in the lower medium, and two of
base width 2.2 µm and height 1.7 µm at 2.37 µm with 75° walls in the upper one. The program cut every
side into three subsections at Chebyshev roots and stopped its image series at a relative bound of 1e-3.
The same section is ``tests/cases/thesis_example2.toml``, and the values below were printed by

.. code-block:: sh

   blocknetcap matrix --sections tests/cases/thesis_example2.toml --per-side 3
   blocknetcap matrix --sections tests/cases/thesis_example2.toml

The thesis prints its values in units of the vacuum permittivity, as the table does. Trace numbers are
the thesis's. Ground values are the capacitance to the ground plane and coupling values the capacitance
between two traces.

.. list-table::
   :header-rows: 1

   * - Value
     - Printed in the thesis
     - Three per side
     - Converged
   * - C(1,1)
     - 23.029
     - 23.023
     - 23.103
   * - C(2,2)
     - 24.110
     - 24.103
     - 24.169
   * - C(3,3)
     - 12.852
     - 12.846
     - 12.859
   * - C(4,4)
     - 8.386 (first digit illegible in the copy)
     - 8.383
     - 8.395
   * - C(1,2)
     - 1.7665
     - 1.7633
     - 1.7867
   * - C(1,3)
     - 4.7195
     - 4.7141
     - 4.7301
   * - C(1,4)
     - 4.5225
     - 4.5183
     - 4.5295
   * - C(2,3)
     - 0.26229
     - 0.2625
     - 0.2695
   * - C(2,4)
     - 7.5493
     - 7.5407
     - 7.5654
   * - C(3,4)
     - 15.437
     - 15.408
     - 15.517

At the thesis's subdivision the values lie within 0.2% of the printed ones, except C(2,3) at 0.08%
and C(3,4) at 0.19%, with the printed values slightly above. The thesis stopped its series at 1e-3
and this run at 1e-9, which accounts for differences of that order. The converged values rise by up to
2.7% (C(2,3)) over the three-per-side run, as a lower bound should. The printed values are a record of the
thesis's run and serve as no pass mark.
