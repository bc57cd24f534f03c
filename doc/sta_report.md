# OpenSTA path delay against ngspice (`blocknetcap sta --corner typ_1p20V_25C --corner slow_1p08V_125C --jobs 6 --cache /tmp/stacache --report doc/sta_report.md`)

Each withheld point is a path design: the driver cell launching on its clock, the net written as SPEF, and a receiving sg13g2_dfrbp_1 whose D pin is the wire's far end. OpenSTA reads the design with the kit's Liberty (kit class) and with the project's own (own class) and reports the data arrival at capture/D for each data edge, from the clock port's edge at time 0 with the point's input slew. ngspice runs the same transistors and ladder, the driver cell and the receiving flop's D pin, from the clock pin's crossing to the D pin's. An error is |OpenSTA - ngspice| / ngspice.

| corner and driver | class | point edges | worst % | where | median % |
|---|---|---|---|---|---|
| typ_1p20V_25C sg13g2_dfrbp_1 | own | 20 | 2.76 | point17 fall | 0.45 |
| typ_1p20V_25C sg13g2_dfrbp_1 | kit | 20 | 5.75 | point01 fall | 1.47 |
| typ_1p20V_25C sg13g2_dlhq_1 | own | 16 | 0.57 | second07 rise | 0.14 |
| typ_1p20V_25C sg13g2_dlhq_1 | kit | 16 | 6.24 | second05 fall | 2.44 |
| slow_1p08V_125C sg13g2_dfrbp_1 | own | 16 | 0.84 | point12 fall | 0.35 |
| slow_1p08V_125C sg13g2_dfrbp_1 | kit | 16 | 7.13 | point11 fall | 2.82 |
| slow_1p08V_125C sg13g2_dlhq_1 | own | 20 | 2.40 | point18 fall | 0.23 |
| slow_1p08V_125C sg13g2_dlhq_1 | kit | 20 | 6.08 | point16 fall | 2.66 |
| all | own | 72 | 2.76 | point17 fall | 0.23 |
| all | kit | 72 | 7.13 | point11 fall | 2.42 |

SDF check at typ_1p20V_25C, point17 (3485.3 um of Metal1, rise): OpenSTA's interconnect delay 313.566 ps against the net part's wire delay 334.69 ps, a ratio of 0.936886.
SDF check at typ_1p20V_25C, point17 (3485.3 um of Metal1, fall): OpenSTA's interconnect delay 318.285 ps against the net part's wire delay 330.829 ps, a ratio of 0.962082.
SDF check at slow_1p08V_125C, point18 (3485.3 um of Metal1, rise): OpenSTA's interconnect delay 423.667 ps against the net part's wire delay 452.918 ps, a ratio of 0.935416.
SDF check at slow_1p08V_125C, point18 (3485.3 um of Metal1, fall): OpenSTA's interconnect delay 426.249 ps against the net part's wire delay 444.685 ps, a ratio of 0.958541.

OpenSTA took 16.13 s for every path run of both classes, and ngspice 870.8 s for the 72 path runs that this run made (the rest came from the cache).

| point | edge | corner | driver | length um | ngspice ps | own ps | own % | kit ps | kit % |
|---|---|---|---|---|---|---|---|---|---|
| point01 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 65.6 | 226.15 | 227.60 | 0.64 | 230.40 | 1.88 |
| point01 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 65.6 | 198.78 | 199.80 | 0.52 | 210.20 | 5.75 |
| point02 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 164.5 | 592.03 | 589.50 | -0.43 | 587.20 | -0.82 |
| point02 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 164.5 | 523.08 | 520.40 | -0.51 | 530.00 | 1.32 |
| point03 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 499.8 | 658.96 | 656.80 | -0.33 | 658.30 | -0.10 |
| point03 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 499.8 | 573.37 | 570.70 | -0.47 | 582.60 | 1.61 |
| point04 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 62.3 | 391.17 | 391.30 | 0.03 | 394.60 | 0.88 |
| point04 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 62.3 | 356.95 | 356.50 | -0.13 | 367.10 | 2.84 |
| point05 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 8.6 | 278.15 | 278.20 | 0.02 | 279.70 | 0.56 |
| point05 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 8.6 | 277.81 | 277.40 | -0.15 | 287.30 | 3.42 |
| point06 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 826.6 | 675.16 | 675.10 | -0.01 | 680.20 | 0.75 |
| point06 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 826.6 | 596.31 | 595.80 | -0.09 | 608.20 | 1.99 |
| point07 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 310.9 | 313.90 | 314.00 | 0.03 | 320.30 | 2.04 |
| point07 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 310.9 | 303.09 | 302.70 | -0.13 | 316.80 | 4.52 |
| point08 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 886.1 | 386.09 | 387.70 | 0.42 | 396.90 | 2.80 |
| point08 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 886.1 | 353.36 | 354.10 | 0.21 | 370.60 | 4.88 |
| point17 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 3485.3 | 1165.82 | 1134.00 | -2.73 | 1143.00 | -1.96 |
| point17 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 3485.3 | 974.33 | 947.40 | -2.76 | 966.90 | -0.76 |
| second01 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 80.8 | 251.33 | 252.80 | 0.58 | 254.30 | 1.18 |
| second01 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 80.8 | 219.21 | 220.30 | 0.50 | 231.00 | 5.38 |
| second02 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 26.2 | 416.47 | 415.60 | -0.21 | 420.40 | 0.94 |
| second02 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 26.2 | 379.98 | 378.60 | -0.36 | 390.30 | 2.72 |
| second03 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 219.0 | 478.27 | 478.20 | -0.01 | 479.90 | 0.34 |
| second03 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 219.0 | 426.72 | 426.10 | -0.15 | 437.10 | 2.43 |
| second04 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 231.1 | 386.57 | 386.90 | 0.08 | 391.70 | 1.33 |
| second04 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 231.1 | 340.24 | 340.20 | -0.01 | 354.00 | 4.05 |
| second05 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 168.2 | 251.17 | 251.60 | 0.17 | 259.10 | 3.16 |
| second05 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 168.2 | 242.01 | 242.00 | -0.00 | 257.10 | 6.24 |
| second06 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 45.9 | 238.93 | 239.00 | 0.03 | 243.20 | 1.79 |
| second06 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 45.9 | 241.66 | 241.10 | -0.23 | 252.50 | 4.48 |
| second07 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 25.2 | 419.10 | 416.70 | -0.57 | 410.40 | -2.07 |
| second07 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 25.2 | 392.54 | 390.30 | -0.57 | 400.00 | 1.90 |
| second08 | rise | typ_1p20V_25C | sg13g2_dlhq_1 | 946.8 | 486.22 | 487.00 | 0.16 | 494.10 | 1.62 |
| second08 | fall | typ_1p20V_25C | sg13g2_dlhq_1 | 946.8 | 441.37 | 441.60 | 0.05 | 455.80 | 3.27 |
| second17 | rise | typ_1p20V_25C | sg13g2_dfrbp_1 | 3485.3 | 1252.18 | 1219.00 | -2.65 | 1225.00 | -2.17 |
| second17 | fall | typ_1p20V_25C | sg13g2_dfrbp_1 | 3485.3 | 1056.94 | 1029.00 | -2.64 | 1046.00 | -1.04 |
| point09 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 318.2 | 403.25 | 405.40 | 0.53 | 405.50 | 0.56 |
| point09 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 318.2 | 359.82 | 361.50 | 0.47 | 375.80 | 4.44 |
| point10 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 62.1 | 761.84 | 760.90 | -0.12 | 767.80 | 0.78 |
| point10 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 62.1 | 695.76 | 694.40 | -0.20 | 714.70 | 2.72 |
| point11 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 38.7 | 385.62 | 386.00 | 0.10 | 402.90 | 4.48 |
| point11 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 38.7 | 356.29 | 356.00 | -0.08 | 381.70 | 7.13 |
| point12 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 31.8 | 666.95 | 662.20 | -0.71 | 673.10 | 0.92 |
| point12 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 31.8 | 615.66 | 610.50 | -0.84 | 632.60 | 2.75 |
| point13 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 139.3 | 673.38 | 673.10 | -0.04 | 671.20 | -0.32 |
| point13 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 139.3 | 641.86 | 641.30 | -0.09 | 662.80 | 3.26 |
| point14 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 87.1 | 426.73 | 426.60 | -0.03 | 433.10 | 1.49 |
| point14 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 87.1 | 432.45 | 431.40 | -0.24 | 450.10 | 4.08 |
| point15 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 101.5 | 496.39 | 497.50 | 0.22 | 506.20 | 1.98 |
| point15 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 101.5 | 493.24 | 493.80 | 0.11 | 516.00 | 4.61 |
| point16 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 206.7 | 397.03 | 399.10 | 0.52 | 408.60 | 2.91 |
| point16 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 206.7 | 387.64 | 389.40 | 0.45 | 411.20 | 6.08 |
| point18 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 3485.3 | 1700.90 | 1664.00 | -2.17 | 1681.00 | -1.17 |
| point18 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 3485.3 | 1515.44 | 1479.00 | -2.40 | 1505.00 | -0.69 |
| second09 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 207.3 | 472.36 | 473.20 | 0.18 | 484.20 | 2.51 |
| second09 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 207.3 | 434.80 | 435.00 | 0.05 | 457.70 | 5.27 |
| second10 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 237.7 | 364.52 | 366.80 | 0.63 | 369.20 | 1.28 |
| second10 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 237.7 | 327.11 | 328.90 | 0.55 | 343.80 | 5.10 |
| second11 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 219.7 | 476.89 | 478.00 | 0.23 | 489.70 | 2.69 |
| second11 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 219.7 | 440.77 | 441.40 | 0.14 | 463.80 | 5.23 |
| second12 | rise | slow_1p08V_125C | sg13g2_dfrbp_1 | 86.4 | 313.53 | 315.90 | 0.76 | 322.60 | 2.89 |
| second12 | fall | slow_1p08V_125C | sg13g2_dfrbp_1 | 86.4 | 282.80 | 284.70 | 0.67 | 301.20 | 6.51 |
| second13 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 771.9 | 664.54 | 665.10 | 0.09 | 678.30 | 2.07 |
| second13 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 771.9 | 626.44 | 626.30 | -0.02 | 650.40 | 3.83 |
| second14 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 77.0 | 540.09 | 540.50 | 0.08 | 541.20 | 0.20 |
| second14 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 77.0 | 531.66 | 531.60 | -0.01 | 549.10 | 3.28 |
| second15 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 281.9 | 475.51 | 477.10 | 0.33 | 490.00 | 3.05 |
| second15 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 281.9 | 460.13 | 461.10 | 0.21 | 486.00 | 5.62 |
| second16 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 432.0 | 599.55 | 601.50 | 0.32 | 614.00 | 2.41 |
| second16 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 432.0 | 561.91 | 563.50 | 0.28 | 587.70 | 4.59 |
| second18 | rise | slow_1p08V_125C | sg13g2_dlhq_1 | 3485.3 | 1803.51 | 1764.00 | -2.19 | 1780.00 | -1.30 |
| second18 | fall | slow_1p08V_125C | sg13g2_dlhq_1 | 3485.3 | 1615.81 | 1578.00 | -2.34 | 1604.00 | -0.73 |
