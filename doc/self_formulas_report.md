# Self-capacitance formulas, made by `blocknetcap self-formulas`

The closed-form self-capacitance formulas of the thesis on interconnect capacitance, Section 3.2, are evaluated against the converged two-dimensional moment method for a single trace over the ground plane. An error is (formula - moment method) / moment method in percent. The thesis measures its formulas against Chang's formula, Eq. (3.3), which it calls accurate to within 2% of two-dimensional numerical computation. The scanned form of Eq. (3.3) was read and derived again from the Schwarz-Christoffel map of a thick plate edge over the ground plane, and each step of the derivation is tested. Elmasry's formula, Eq. (3.4), is empirical, so it cannot be derived again, and it is left out because its scanned form stays ambiguous.

| formula | equation | value over the permittivity |
|---|---|---|
| parallel plate | Eq. (3.1) | w/h |
| thin plate | Eq. (3.2) | w/h + (2/pi) (1 + ln(pi w/h)) |
| Chang, w/h >= 1 | Eq. (3.3) | (2/pi) ln(2 rho_b / r_a), with the terms below |
| cylindrical, w >= t/2 | Eq. (3.6) | (w - t/2)/h + 2 pi / ln(1 + 2h/t + sqrt(2h/t (2h/t + 2))) |
| cylindrical, w < t/2 | Eq. (3.7) | w/h + pi (1 - 0.0543 t/(2h)) / ln(1 + 2h/t + sqrt(2h/t (2h/t + 2))) + 1.47 |

| term of Eq. (3.3) | value |
|---|---|
| B | 1 + t/h |
| p | 2B^2 - 1 + sqrt((2B^2 - 1)^2 - 1), so that B = (p + 1) / (2 sqrt(p)) |
| ln r_a | -1 - pi w/(2h) - ((p + 1)/sqrt(p)) atanh(1/sqrt(p)) - ln((p - 1)/(4p)) |
| eta | sqrt(p) pi w/(2h) + ((p + 1)/2) (1 + ln(4/(p - 1))) - 2 sqrt(p) atanh(1/sqrt(p)) |
| rho' | eta + ((p + 1)/2) ln(max(eta, p)) |
| rho_b, w/h < 5 | rho' - sqrt((rho' - 1)(rho' - p)) + (p + 1) atanh(sqrt((rho' - p)/(rho' - 1))) - 2 sqrt(p) atanh(sqrt((rho' - p)/(p (rho' - 1)))) + sqrt(p) pi w/(2h) |
| rho_b, w/h >= 5 | rho' |

The first term of each formula is its parallel-plate term and the rest its fringing term. The parallel-plate term of Chang's formula is w/h.

## One medium

The trace is placed at h = 1 um in vacuum, because the ratios are free of scale.

| case | moment method (aF/um) | parallel plate (%) | thin plate (%) | Chang (%) | cylindrical (%) |
|---|---|---|---|---|---|
| t/h = 0.1, w/h = 1 | 28.1037 | -68.49 | -25.48 | -1.88 | -17.10 |
| t/h = 0.1, w/h = 2 | 39.0089 | -54.60 | -13.60 | -0.73 | -17.58 |
| t/h = 0.1, w/h = 5 | 68.9414 | -35.78 | -5.09 | -0.39 | -14.83 |
| t/h = 0.1, w/h = 10 | 116.2218 | -23.82 | -2.25 | -0.10 | -11.39 |
| t/h = 0.1, w/h = 20 | 208.0800 | -14.90 | -0.97 | -0.03 | -7.95 |
| t/h = 0.1, w/h = 50 | 478.4155 | -7.46 | -0.33 | -0.00 | -4.44 |
| t/h = 1, w/h = 1 | 35.0593 | -74.75 | -40.26 | -1.93 | 2.65 |
| t/h = 1, w/h = 2 | 45.3663 | -60.97 | -25.71 | -1.22 | -1.16 |
| t/h = 1, w/h = 5 | 74.5614 | -40.62 | -12.24 | -0.95 | -4.23 |
| t/h = 1, w/h = 10 | 121.3927 | -27.06 | -6.41 | -0.24 | -4.71 |
| t/h = 1, w/h = 20 | 212.9121 | -16.83 | -3.22 | -0.05 | -4.08 |
| t/h = 1, w/h = 50 | 482.9578 | -8.33 | -1.26 | -0.00 | -2.72 |
| t/h = 10, w/h = 1 | 52.9467 | -83.28 | -60.44 | -1.20 | 2.80 |
| t/h = 10, w/h = 2 | 62.3158 | -71.58 | -45.91 | -1.09 | 1.55 |
| t/h = 10, w/h = 5 | 90.0075 | -50.81 | -27.30 | -1.19 | -0.69 |
| t/h = 10, w/h = 10 | 135.5972 | -34.70 | -16.21 | -0.90 | -1.43 |
| t/h = 10, w/h = 20 | 225.9393 | -21.62 | -8.80 | -0.54 | -1.65 |
| t/h = 10, w/h = 50 | 494.7116 | -10.51 | -3.61 | -0.14 | -1.39 |

| formula | worst error (%) | where | cases over 10% |
|---|---|---|---|
| parallel plate, Eq. (3.1) | -83.28 | t/h = 10, w/h = 1 | 16 of 18 |
| thin plate, Eq. (3.2) | -60.44 | t/h = 10, w/h = 1 | 9 of 18 |
| Chang, Eq. (3.3) | -1.93 | t/h = 1, w/h = 1 | 0 of 18 |
| cylindrical, Eq. (3.6), (3.7) | -17.58 | t/h = 0.1, w/h = 2 | 4 of 18 |

Over 10% for the parallel plate formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 0.1, w/h = 5; t/h = 0.1, w/h = 10; t/h = 0.1, w/h = 20; t/h = 1, w/h = 1; t/h = 1, w/h = 2; t/h = 1, w/h = 5; t/h = 1, w/h = 10; t/h = 1, w/h = 20; t/h = 10, w/h = 1; t/h = 10, w/h = 2; t/h = 10, w/h = 5; t/h = 10, w/h = 10; t/h = 10, w/h = 20; t/h = 10, w/h = 50.

Over 10% for the thin plate formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 1, w/h = 1; t/h = 1, w/h = 2; t/h = 1, w/h = 5; t/h = 10, w/h = 1; t/h = 10, w/h = 2; t/h = 10, w/h = 5; t/h = 10, w/h = 10.

Over 10% for the Chang formula: none.

Over 10% for the cylindrical formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 0.1, w/h = 5; t/h = 0.1, w/h = 10.

Over 2% for the Chang formula, the accuracy that the thesis claims for it in one medium: none.

### Accuracy claimed for Chang's formula

Section 3.2.1.3 states that the errors of Chang's formula against two-dimensional numerical computation are all within 2% for different combinations of w/h and t/h. The claim is checked here against the moment method on the grid above.

| t/h | worst error (%) | where | holds | cases past 2% |
|---|---|---|---|---|
| 0.1 | -1.88 | t/h = 0.1, w/h = 1 | yes | none |
| 1 | -1.93 | t/h = 1, w/h = 1 | yes | none |
| 10 | -1.20 | t/h = 10, w/h = 1 | yes | none |

### Against Chang's formula

The thesis takes Chang's formula as the true value. Figure 3.2 shows the capacitance over the parallel-plate value, and Figures 3.3 to 3.5 show the errors of the other formulas against Chang's formula at t/h = 0.1, 1 and 10. The same quantities follow on the grid, with the moment method beside them. An error here is (value - Chang) / Chang in percent.

| case | Chang / parallel plate | cylindrical / parallel plate | moment method (%) | thin plate (%) | cylindrical (%) |
|---|---|---|---|---|---|
| t/h = 0.1, w/h = 1 | 3.115 | 2.631 | 1.91 | -24.05 | -15.52 |
| t/h = 0.1, w/h = 2 | 2.187 | 1.816 | 0.74 | -12.96 | -16.97 |
| t/h = 0.1, w/h = 5 | 1.551 | 1.326 | 0.39 | -4.72 | -14.50 |
| t/h = 0.1, w/h = 10 | 1.311 | 1.163 | 0.10 | -2.15 | -11.30 |
| t/h = 0.1, w/h = 20 | 1.175 | 1.082 | 0.03 | -0.95 | -7.93 |
| t/h = 0.1, w/h = 50 | 1.081 | 1.033 | 0.00 | -0.32 | -4.44 |
| t/h = 1, w/h = 1 | 3.883 | 4.064 | 1.97 | -39.09 | 4.66 |
| t/h = 1, w/h = 2 | 2.531 | 2.532 | 1.23 | -24.79 | 0.06 |
| t/h = 1, w/h = 5 | 1.668 | 1.613 | 0.96 | -11.41 | -3.32 |
| t/h = 1, w/h = 10 | 1.368 | 1.306 | 0.24 | -6.19 | -4.48 |
| t/h = 1, w/h = 20 | 1.202 | 1.153 | 0.05 | -3.17 | -4.03 |
| t/h = 1, w/h = 50 | 1.091 | 1.061 | 0.00 | -1.26 | -2.71 |
| t/h = 10, w/h = 1 | 5.908 | 6.147 | 1.21 | -59.96 | 4.05 |
| t/h = 10, w/h = 2 | 3.481 | 3.574 | 1.10 | -45.32 | 2.67 |
| t/h = 10, w/h = 5 | 2.009 | 2.019 | 1.20 | -26.43 | 0.51 |
| t/h = 10, w/h = 10 | 1.518 | 1.510 | 0.91 | -15.45 | -0.53 |
| t/h = 10, w/h = 20 | 1.269 | 1.255 | 0.55 | -8.30 | -1.12 |
| t/h = 10, w/h = 50 | 1.116 | 1.102 | 0.14 | -3.47 | -1.25 |

### Accuracy claimed for the cylindrical approximation

Section 3.2.2.2 states these bounds against Chang's formula. They are checked here against Chang's formula, as in the thesis, and against the moment method, on the grid above, which starts at w/h = 1.

| t/h | claim | against | worst error (%) | where | holds | cases past the bound |
|---|---|---|---|---|---|---|
| 10 | within 5% | Chang's formula | 4.05 | t/h = 10, w/h = 1 | yes | none |
| 10 | within 5% | the moment method | 2.80 | t/h = 10, w/h = 1 | yes | none |
| 1 | up to 10%, only below w/h = 1 | Chang's formula | 4.66 | t/h = 1, w/h = 1 | yes | none |
| 1 | up to 10%, only below w/h = 1 | the moment method | -4.71 | t/h = 1, w/h = 10 | yes | none |
| 1 | within 5% for w/h from 1 to 50 | Chang's formula | 4.66 | t/h = 1, w/h = 1 | yes | none |
| 1 | within 5% for w/h from 1 to 50 | the moment method | -4.71 | t/h = 1, w/h = 10 | yes | none |
| 0.1 | within 20% | Chang's formula | -16.97 | t/h = 0.1, w/h = 2 | yes | none |
| 0.1 | within 20% | the moment method | -17.58 | t/h = 0.1, w/h = 2 | yes | none |

At t/h = 10 the claim "within 5%" holds against Chang's formula, with the worst error 4.05% at t/h = 10, w/h = 1.
At t/h = 10 the claim "within 5%" holds against the moment method, with the worst error 2.80% at t/h = 10, w/h = 1.
At t/h = 1 the claim "up to 10%, only below w/h = 1" holds against Chang's formula, with the worst error 4.66% at t/h = 1, w/h = 1.
At t/h = 1 the claim "up to 10%, only below w/h = 1" holds against the moment method, with the worst error -4.71% at t/h = 1, w/h = 10.
At t/h = 1 the claim "within 5% for w/h from 1 to 50" holds against Chang's formula, with the worst error 4.66% at t/h = 1, w/h = 1.
At t/h = 1 the claim "within 5% for w/h from 1 to 50" holds against the moment method, with the worst error -4.71% at t/h = 1, w/h = 10.
At t/h = 0.1 the claim "within 20%" holds against Chang's formula, with the worst error -16.97% at t/h = 0.1, w/h = 2.
At t/h = 0.1 the claim "within 20%" holds against the moment method, with the worst error -17.58% at t/h = 0.1, w/h = 2.

## Two layers of media

The trace lies on an oxide of relative permittivity 3.9 and thickness h = 1 um, within a nitride of 7.5 that fills the half-space above, as in Section 3.2.2.3. Each formula is weighted by Eq. (3.8), so its parallel-plate term takes the oxide's permittivity and its fringing term the mean of the two. Chang's formula is weighted in the same way, although the thesis applies Eq. (3.8) only to the cylindrical and thin-plate formulas. The copy of the thesis does not show the weight of the fringing term legibly, so it was chosen by this comparison. With the mean, every error of Table 3.1 is given back within 1.56 percentage points. With the nitride's permittivity alone on the fringing term, the cylindrical formula is off by up to 30.46 points from the table, and its worst error against the moment method is 47.17% at t/h = 10, w/h = 5. The last columns repeat the errors that the thesis prints in Table 3.1 against its own numerical solution.

| case | moment method (aF/um) | parallel plate (%) | thin plate (%) | Chang (%) | cylindrical (%) | Table 3.1 cylindrical (%) | Table 3.1 thin plate (%) |
|---|---|---|---|---|---|---|---|
| t/h = 0.1, w/h = 1 | 143.9110 | -76.01 | -28.12 | -1.85 | -18.24 | -18.24 | -28.12 |
| t/h = 0.1, w/h = 2 | 192.0000 | -64.03 | -16.54 | -1.64 | -20.73 | -20.73 | -16.53 |
| t/h = 0.1, w/h = 5 | 318.4671 | -45.79 | -7.91 | -2.11 | -19.68 |  |  |
| t/h = 0.1, w/h = 10 | 512.0062 | -32.56 | -4.65 | -1.88 | -16.32 | -16.30 | -4.63 |
| t/h = 0.1, w/h = 20 | 880.7858 | -21.59 | -2.84 | -1.56 | -12.15 |  |  |
| t/h = 0.1, w/h = 50 | 1950.7201 | -11.49 | -1.51 | -1.06 | -7.23 |  |  |
| t/h = 1, w/h = 1 | 186.3502 | -81.47 | -44.49 | -3.38 | 5.80 | 5.82 |  |
| t/h = 1, w/h = 2 | 230.5135 | -70.04 | -30.48 | -3.01 | 0.51 | 0.50 |  |
| t/h = 1, w/h = 5 | 352.1831 | -50.98 | -16.73 | -3.09 | -4.80 |  |  |
| t/h = 1, w/h = 10 | 542.7110 | -36.37 | -10.04 | -2.18 | -6.41 | -6.40 |  |
| t/h = 1, w/h = 20 | 909.1792 | -24.04 | -5.87 | -1.65 | -6.15 |  |  |
| t/h = 1, w/h = 50 | 1977.0870 | -12.67 | -2.83 | -1.07 | -4.45 |  |  |
| t/h = 10, w/h = 1 | 305.6276 | -88.70 | -66.15 | -7.65 | -3.70 | -5.26 |  |
| t/h = 10, w/h = 2 | 343.8395 | -79.91 | -53.40 | -7.09 | -4.36 | -5.74 |  |
| t/h = 10, w/h = 5 | 455.5521 | -62.10 | -35.62 | -6.21 | 11.85 |  |  |
| t/h = 10, w/h = 10 | 637.7605 | -45.86 | -23.45 | -4.89 | 6.96 | 7.06 |  |
| t/h = 10, w/h = 20 | 996.1963 | -30.67 | -14.09 | -3.42 | 3.14 |  |  |
| t/h = 10, w/h = 50 | 2055.2359 | -15.99 | -6.52 | -1.76 | 0.40 |  |  |

| formula | worst error (%) | where | cases over 10% |
|---|---|---|---|
| parallel plate, Eq. (3.1) | -88.70 | t/h = 10, w/h = 1 | 18 of 18 |
| thin plate, Eq. (3.2) | -66.15 | t/h = 10, w/h = 1 | 11 of 18 |
| Chang, Eq. (3.3) | -7.65 | t/h = 10, w/h = 1 | 0 of 18 |
| cylindrical, Eq. (3.6), (3.7) | -20.73 | t/h = 0.1, w/h = 2 | 6 of 18 |

Over 10% for the parallel plate formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 0.1, w/h = 5; t/h = 0.1, w/h = 10; t/h = 0.1, w/h = 20; t/h = 0.1, w/h = 50; t/h = 1, w/h = 1; t/h = 1, w/h = 2; t/h = 1, w/h = 5; t/h = 1, w/h = 10; t/h = 1, w/h = 20; t/h = 1, w/h = 50; t/h = 10, w/h = 1; t/h = 10, w/h = 2; t/h = 10, w/h = 5; t/h = 10, w/h = 10; t/h = 10, w/h = 20; t/h = 10, w/h = 50.

Over 10% for the thin plate formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 1, w/h = 1; t/h = 1, w/h = 2; t/h = 1, w/h = 5; t/h = 1, w/h = 10; t/h = 10, w/h = 1; t/h = 10, w/h = 2; t/h = 10, w/h = 5; t/h = 10, w/h = 10; t/h = 10, w/h = 20.

Over 10% for the Chang formula: none.

Over 10% for the cylindrical formula: t/h = 0.1, w/h = 1; t/h = 0.1, w/h = 2; t/h = 0.1, w/h = 5; t/h = 0.1, w/h = 10; t/h = 0.1, w/h = 20; t/h = 10, w/h = 5.

Over 2% for the Chang formula, the accuracy that the thesis claims for it in one medium: t/h = 0.1, w/h = 5; t/h = 1, w/h = 1; t/h = 1, w/h = 2; t/h = 1, w/h = 5; t/h = 1, w/h = 10; t/h = 10, w/h = 1; t/h = 10, w/h = 2; t/h = 10, w/h = 5; t/h = 10, w/h = 10; t/h = 10, w/h = 20.

## Kit metals

Every routing metal of sg13g2_typ.itf is placed alone on its layer's reduced medium, at widths of the kit's minimum times 1, 2, 5, 10, 20 and 50. The formulas take one permittivity, so each uses the permittivity of the region that holds the trace and h is the height of the trace's bottom over the ground plane. Chang's formula is taken in the same way, although the thesis states it for one medium only. The moment method solves the full reduced medium.

| metal | h (um) | t (um) | permittivity used | reduced medium, bottom up (top in um: permittivity) |
|---|---|---|---|---|
| Metal1 | 1.4800 | 0.4200 | 4.100 | 0.840: 5.504, 15.030: 4.100, above: 1.000 |
| Metal2 | 2.4000 | 0.4900 | 4.100 | 0.840: 5.504, 15.030: 4.100, above: 1.000 |
| Metal3 | 3.4300 | 0.4900 | 4.100 | 0.840: 5.504, 15.030: 4.100, above: 1.000 |
| Metal4 | 4.4600 | 0.4900 | 4.100 | 0.840: 5.504, 15.030: 4.100, above: 1.000 |
| Metal5 | 5.4900 | 0.4900 | 4.100 | 0.840: 5.504, 15.030: 4.100, above: 1.000 |
| TopMetal1 | 6.8300 | 2.0000 | 4.161 | 14.630: 4.161, 15.030: 6.600, above: 1.000 |
| TopMetal2 | 11.6300 | 3.0000 | 4.161 | 14.630: 4.161, 15.030: 6.600, above: 1.000 |

Under Metal1, Metal2, Metal3, Metal4, Metal5 the reduced medium has a region of another permittivity than the one used, which the formulas cannot take into account.

| case | moment method (aF/um) | parallel plate (%) | thin plate (%) | Chang (%) | cylindrical (%) |
|---|---|---|---|---|---|
| Metal1, w = 0.160 um | 79.8423 | -95.08 | outside | outside | 22.84 |
| Metal1, w = 0.320 um | 87.9604 | -91.08 | -74.96 | outside | -3.47 |
| Metal1, w = 0.800 um | 108.2048 | -81.87 | -49.20 | outside | -10.65 |
| Metal1, w = 1.600 um | 137.4906 | -71.46 | -34.09 | -9.35 | -15.41 |
| Metal1, w = 3.200 um | 191.1218 | -58.93 | -23.67 | -9.47 | -18.61 |
| Metal1, w = 8.000 um | 340.9420 | -42.45 | -16.47 | -10.83 | -19.84 |
| Metal2, w = 0.200 um | 71.2540 | -95.75 | outside | outside | 30.98 |
| Metal2, w = 0.400 um | 77.8852 | -92.23 | -81.76 | outside | -1.60 |
| Metal2, w = 1.000 um | 93.9467 | -83.90 | -52.68 | outside | -8.76 |
| Metal2, w = 2.000 um | 116.4510 | -74.02 | -35.08 | outside | -13.41 |
| Metal2, w = 4.000 um | 156.6739 | -61.38 | -22.21 | -5.16 | -16.33 |
| Metal2, w = 10.000 um | 266.8576 | -43.32 | -12.39 | -5.22 | -16.87 |
| Metal3, w = 0.200 um | 63.8327 | -96.68 | outside | outside | 39.26 |
| Metal3, w = 0.400 um | 69.1033 | -93.87 | outside | outside | -0.55 |
| Metal3, w = 1.000 um | 81.5122 | -87.02 | -61.15 | outside | -7.90 |
| Metal3, w = 2.000 um | 98.2526 | -78.46 | -40.70 | outside | -12.82 |
| Metal3, w = 4.000 um | 127.1274 | -66.70 | -24.91 | -3.14 | -15.97 |
| Metal3, w = 10.000 um | 203.9935 | -48.12 | -11.70 | -2.19 | -16.50 |
| Metal4, w = 0.200 um | 59.1426 | -97.25 | outside | outside | 45.69 |
| Metal4, w = 0.400 um | 63.6398 | -94.88 | outside | outside | 0.24 |
| Metal4, w = 1.000 um | 74.0338 | -89.01 | -68.73 | outside | -7.23 |
| Metal4, w = 2.000 um | 87.6924 | -81.44 | -46.05 | outside | -12.40 |
| Metal4, w = 4.000 um | 110.5881 | -70.56 | -28.01 | outside | -15.82 |
| Metal4, w = 10.000 um | 169.9231 | -52.10 | -11.95 | -0.14 | -16.47 |
| Metal5, w = 0.200 um | 55.7358 | -97.63 | outside | outside | 51.20 |
| Metal5, w = 0.400 um | 59.7125 | -95.57 | outside | outside | 1.04 |
| Metal5, w = 1.000 um | 68.7799 | -90.39 | -75.54 | outside | -6.51 |
| Metal5, w = 2.000 um | 80.4629 | -83.56 | -50.97 | outside | -11.87 |
| Metal5, w = 4.000 um | 99.6031 | -73.44 | -31.03 | outside | -15.53 |
| Metal5, w = 10.000 um | 148.0142 | -55.33 | -12.48 | 1.62 | -16.35 |
| TopMetal1, w = 1.500 um | 80.4493 | -89.94 | -71.61 | outside | 8.10 |
| TopMetal1, w = 3.000 um | 91.8347 | -82.38 | -48.62 | outside | 3.51 |
| TopMetal1, w = 7.500 um | 120.5927 | -66.45 | -22.92 | 5.84 | -1.05 |
| TopMetal1, w = 15.000 um | 164.0335 | -50.67 | -8.76 | 8.13 | -2.59 |
| TopMetal1, w = 30.000 um | 247.7212 | -34.68 | -0.36 | 8.52 | -2.84 |
| TopMetal1, w = 75.000 um | 494.4673 | -18.18 | 3.36 | 6.67 | -2.23 |
| TopMetal2, w = 2.000 um | 64.4960 | -90.18 | -76.20 | outside | 27.98 |
| TopMetal2, w = 4.000 um | 72.5675 | -82.54 | -47.72 | outside | 22.48 |
| TopMetal2, w = 10.000 um | 94.1261 | -66.34 | -16.67 | outside | 14.62 |
| TopMetal2, w = 20.000 um | 127.8626 | -50.45 | -1.16 | 21.38 | 9.15 |
| TopMetal2, w = 40.000 um | 193.6635 | -34.57 | 6.36 | 18.08 | 4.78 |
| TopMetal2, w = 100.000 um | 387.6736 | -18.29 | 7.71 | 11.94 | 1.37 |

| formula | worst error (%) | where | cases over 10% |
|---|---|---|---|
| parallel plate, Eq. (3.1) | -97.63 | Metal5, w = 0.200 um | 42 of 42 |
| thin plate, Eq. (3.2) | -81.76 | Metal2, w = 0.400 um | 28 of 34 |
| Chang, Eq. (3.3) | 21.38 | TopMetal2, w = 20.000 um | 4 of 16 |
| cylindrical, Eq. (3.6), (3.7) | 51.20 | Metal5, w = 0.200 um | 24 of 42 |

Over 10% for the parallel plate formula: Metal1, w = 0.160 um; Metal1, w = 0.320 um; Metal1, w = 0.800 um; Metal1, w = 1.600 um; Metal1, w = 3.200 um; Metal1, w = 8.000 um; Metal2, w = 0.200 um; Metal2, w = 0.400 um; Metal2, w = 1.000 um; Metal2, w = 2.000 um; Metal2, w = 4.000 um; Metal2, w = 10.000 um; Metal3, w = 0.200 um; Metal3, w = 0.400 um; Metal3, w = 1.000 um; Metal3, w = 2.000 um; Metal3, w = 4.000 um; Metal3, w = 10.000 um; Metal4, w = 0.200 um; Metal4, w = 0.400 um; Metal4, w = 1.000 um; Metal4, w = 2.000 um; Metal4, w = 4.000 um; Metal4, w = 10.000 um; Metal5, w = 0.200 um; Metal5, w = 0.400 um; Metal5, w = 1.000 um; Metal5, w = 2.000 um; Metal5, w = 4.000 um; Metal5, w = 10.000 um; TopMetal1, w = 1.500 um; TopMetal1, w = 3.000 um; TopMetal1, w = 7.500 um; TopMetal1, w = 15.000 um; TopMetal1, w = 30.000 um; TopMetal1, w = 75.000 um; TopMetal2, w = 2.000 um; TopMetal2, w = 4.000 um; TopMetal2, w = 10.000 um; TopMetal2, w = 20.000 um; TopMetal2, w = 40.000 um; TopMetal2, w = 100.000 um.

Over 10% for the thin plate formula: Metal1, w = 0.320 um; Metal1, w = 0.800 um; Metal1, w = 1.600 um; Metal1, w = 3.200 um; Metal1, w = 8.000 um; Metal2, w = 0.400 um; Metal2, w = 1.000 um; Metal2, w = 2.000 um; Metal2, w = 4.000 um; Metal2, w = 10.000 um; Metal3, w = 1.000 um; Metal3, w = 2.000 um; Metal3, w = 4.000 um; Metal3, w = 10.000 um; Metal4, w = 1.000 um; Metal4, w = 2.000 um; Metal4, w = 4.000 um; Metal4, w = 10.000 um; Metal5, w = 1.000 um; Metal5, w = 2.000 um; Metal5, w = 4.000 um; Metal5, w = 10.000 um; TopMetal1, w = 1.500 um; TopMetal1, w = 3.000 um; TopMetal1, w = 7.500 um; TopMetal2, w = 2.000 um; TopMetal2, w = 4.000 um; TopMetal2, w = 10.000 um.

Over 10% for the Chang formula: Metal1, w = 8.000 um; TopMetal2, w = 20.000 um; TopMetal2, w = 40.000 um; TopMetal2, w = 100.000 um.

Over 10% for the cylindrical formula: Metal1, w = 0.160 um; Metal1, w = 0.800 um; Metal1, w = 1.600 um; Metal1, w = 3.200 um; Metal1, w = 8.000 um; Metal2, w = 0.200 um; Metal2, w = 2.000 um; Metal2, w = 4.000 um; Metal2, w = 10.000 um; Metal3, w = 0.200 um; Metal3, w = 2.000 um; Metal3, w = 4.000 um; Metal3, w = 10.000 um; Metal4, w = 0.200 um; Metal4, w = 2.000 um; Metal4, w = 4.000 um; Metal4, w = 10.000 um; Metal5, w = 0.200 um; Metal5, w = 2.000 um; Metal5, w = 4.000 um; Metal5, w = 10.000 um; TopMetal2, w = 2.000 um; TopMetal2, w = 4.000 um; TopMetal2, w = 10.000 um.

Over 2% for the Chang formula, the accuracy that the thesis claims for it in one medium: Metal1, w = 1.600 um; Metal1, w = 3.200 um; Metal1, w = 8.000 um; Metal2, w = 4.000 um; Metal2, w = 10.000 um; Metal3, w = 4.000 um; Metal3, w = 10.000 um; TopMetal1, w = 7.500 um; TopMetal1, w = 15.000 um; TopMetal1, w = 30.000 um; TopMetal1, w = 75.000 um; TopMetal2, w = 20.000 um; TopMetal2, w = 40.000 um; TopMetal2, w = 100.000 um.

Outside the domain of the thin plate formula, so not evaluated: Metal1, w = 0.160 um (thin plate: w / h = 0.108108 is at or below 1 / (pi e), where the fringing term is not positive); Metal2, w = 0.200 um (thin plate: w / h = 0.083333 is at or below 1 / (pi e), where the fringing term is not positive); Metal3, w = 0.200 um (thin plate: w / h = 0.058309 is at or below 1 / (pi e), where the fringing term is not positive); Metal3, w = 0.400 um (thin plate: w / h = 0.116618 is at or below 1 / (pi e), where the fringing term is not positive); Metal4, w = 0.200 um (thin plate: w / h = 0.044843 is at or below 1 / (pi e), where the fringing term is not positive); Metal4, w = 0.400 um (thin plate: w / h = 0.089686 is at or below 1 / (pi e), where the fringing term is not positive); Metal5, w = 0.200 um (thin plate: w / h = 0.036430 is at or below 1 / (pi e), where the fringing term is not positive); Metal5, w = 0.400 um (thin plate: w / h = 0.072860 is at or below 1 / (pi e), where the fringing term is not positive).

Outside the domain of the Chang formula, so not evaluated: Metal1, w = 0.160 um (Chang: w / h = 0.108108 is below 1, outside the stated domain of Eq. (3.3)); Metal1, w = 0.320 um (Chang: w / h = 0.216216 is below 1, outside the stated domain of Eq. (3.3)); Metal1, w = 0.800 um (Chang: w / h = 0.540541 is below 1, outside the stated domain of Eq. (3.3)); Metal2, w = 0.200 um (Chang: w / h = 0.083333 is below 1, outside the stated domain of Eq. (3.3)); Metal2, w = 0.400 um (Chang: w / h = 0.166667 is below 1, outside the stated domain of Eq. (3.3)); Metal2, w = 1.000 um (Chang: w / h = 0.416667 is below 1, outside the stated domain of Eq. (3.3)); Metal2, w = 2.000 um (Chang: w / h = 0.833333 is below 1, outside the stated domain of Eq. (3.3)); Metal3, w = 0.200 um (Chang: w / h = 0.058309 is below 1, outside the stated domain of Eq. (3.3)); Metal3, w = 0.400 um (Chang: w / h = 0.116618 is below 1, outside the stated domain of Eq. (3.3)); Metal3, w = 1.000 um (Chang: w / h = 0.291545 is below 1, outside the stated domain of Eq. (3.3)); Metal3, w = 2.000 um (Chang: w / h = 0.583090 is below 1, outside the stated domain of Eq. (3.3)); Metal4, w = 0.200 um (Chang: w / h = 0.044843 is below 1, outside the stated domain of Eq. (3.3)); Metal4, w = 0.400 um (Chang: w / h = 0.089686 is below 1, outside the stated domain of Eq. (3.3)); Metal4, w = 1.000 um (Chang: w / h = 0.224215 is below 1, outside the stated domain of Eq. (3.3)); Metal4, w = 2.000 um (Chang: w / h = 0.448430 is below 1, outside the stated domain of Eq. (3.3)); Metal4, w = 4.000 um (Chang: w / h = 0.896861 is below 1, outside the stated domain of Eq. (3.3)); Metal5, w = 0.200 um (Chang: w / h = 0.036430 is below 1, outside the stated domain of Eq. (3.3)); Metal5, w = 0.400 um (Chang: w / h = 0.072860 is below 1, outside the stated domain of Eq. (3.3)); Metal5, w = 1.000 um (Chang: w / h = 0.182149 is below 1, outside the stated domain of Eq. (3.3)); Metal5, w = 2.000 um (Chang: w / h = 0.364299 is below 1, outside the stated domain of Eq. (3.3)); Metal5, w = 4.000 um (Chang: w / h = 0.728597 is below 1, outside the stated domain of Eq. (3.3)); TopMetal1, w = 1.500 um (Chang: w / h = 0.219619 is below 1, outside the stated domain of Eq. (3.3)); TopMetal1, w = 3.000 um (Chang: w / h = 0.439239 is below 1, outside the stated domain of Eq. (3.3)); TopMetal2, w = 2.000 um (Chang: w / h = 0.171969 is below 1, outside the stated domain of Eq. (3.3)); TopMetal2, w = 4.000 um (Chang: w / h = 0.343938 is below 1, outside the stated domain of Eq. (3.3)); TopMetal2, w = 10.000 um (Chang: w / h = 0.859845 is below 1, outside the stated domain of Eq. (3.3)).

Every moment-method value is converged to a relative change below 0.05% between its last two refinement levels, over 78 sections.
