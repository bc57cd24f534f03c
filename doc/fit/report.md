# Coupling formula fits (`blocknetcap fit`)

Each fit minimises the relative error of a form of the thesis on interconnect capacitance by Levenberg-Marquardt on its training grid. The validation points lie between and beyond the grid lines, were written before any fit ran and enter no fit.

| form | data | fitted expression |
|---|---|---|
| eq3_12_layer | mom::solve per unit length, two parallel lines of one kit metal | `C12/eps0 = c0 (w/t)^c1 + c2 + (s/t)^c3 (c4 (w/t)^c5 + c6)` |
| eq3_12_homogeneous | mom::solve per unit length, one medium | `C12/eps = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 + k7 (h/t)^k8)` |
| eq3_13_pair | mom::solve_3d from tests/cases/crossover_fit_table.csv, equal lines of length 5w crossing on two adjacent kit metals, t of the lower one | `C12/(eps0 t) = c0 (w/t)^c1 + c2 + c3 (w/t)^c4` |
| eq3_13_homogeneous | the same table, one medium, s the vertical gap and h the lower line's height | `C12/(eps t) = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 + k7 (h/t)^k8)` |

## eq3_12_layer, Metal1

| coefficient | value |
|---|---|
| c0 | 0.404201374599 |
| c1 | 0.639056589681 |
| c2 | -1.68485784916 |
| c3 | -0.672887988762 |
| c4 | 30104.4550277 |
| c5 | 1.81636854054e-05 |
| c6 | -30094.9395437 |

Training error is 0.78% rms and -1.47% at worst (1343 evaluations). Worst validation case of 25: Metal1_w1.920_s2.160 at 7.78%.

```
0-1%     14 ##############
1-2%      3 ###
2-3%      3 ###
3-4%      1 #
4-5%      1 #
5-6%      1 #
6-7%      0 
7-8%      2 ##
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_Metal1](fit_eq3_12_layer_Metal1.svg)

No validation case reaches 10%.

## eq3_12_layer, Metal2

| coefficient | value |
|---|---|
| c0 | 0.579731717593 |
| c1 | 0.538534042955 |
| c2 | -1.46624498701 |
| c3 | -0.669229559853 |
| c4 | 30894.3213066 |
| c5 | 1.83651887905e-05 |
| c6 | -30884.7904262 |

Training error is 0.79% rms and -1.48% at worst (1292 evaluations). Worst validation case of 25: Metal2_w2.400_s2.520 at 8.06%.

```
0-1%     13 #############
1-2%      4 ####
2-3%      2 ##
3-4%      1 #
4-5%      2 ##
5-6%      1 #
6-7%      0 
7-8%      1 #
8-9%      1 #
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_Metal2](fit_eq3_12_layer_Metal2.svg)

No validation case reaches 10%.

## eq3_12_layer, Metal3

| coefficient | value |
|---|---|
| c0 | 0.72720473742 |
| c1 | 0.521666975653 |
| c2 | -1.13225221625 |
| c3 | -0.674697578966 |
| c4 | 31785.4355559 |
| c5 | 1.84104571524e-05 |
| c6 | -31776.0318074 |

Training error is 0.79% rms and -1.50% at worst (1421 evaluations). Worst validation case of 25: Metal3_w2.400_s2.520 at 8.60%.

```
0-1%     13 #############
1-2%      5 #####
2-3%      1 #
3-4%      0 
4-5%      3 ###
5-6%      1 #
6-7%      0 
7-8%      1 #
8-9%      1 #
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_Metal3](fit_eq3_12_layer_Metal3.svg)

No validation case reaches 10%.

## eq3_12_layer, Metal4

| coefficient | value |
|---|---|
| c0 | -27721.1068148 |
| c1 | -1.69644369651e-05 |
| c2 | 27721.0970292 |
| c3 | -0.678971616384 |
| c4 | 1.06031645743 |
| c5 | 0.510394031525 |
| c6 | 8.15766220399 |

Training error is 0.93% rms and -1.65% at worst (842 evaluations). Worst validation case of 25: Metal4_w1.140_s2.520 at 5.54%.

```
0-1%     11 ###########
1-2%      5 #####
2-3%      4 ####
3-4%      1 #
4-5%      2 ##
5-6%      2 ##
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_Metal4](fit_eq3_12_layer_Metal4.svg)

No validation case reaches 10%.

## eq3_12_layer, Metal5

| coefficient | value |
|---|---|
| c0 | -29537.2401331 |
| c1 | -1.73924932965e-05 |
| c2 | 29537.4891339 |
| c3 | -0.683575802801 |
| c4 | 0.958989652814 |
| c5 | 0.558128531084 |
| c6 | 8.1590459005 |

Training error is 0.94% rms and -1.65% at worst (824 evaluations). Worst validation case of 25: Metal5_w1.140_s2.520 at 5.26%.

```
0-1%     11 ###########
1-2%      6 ######
2-3%      3 ###
3-4%      1 #
4-5%      2 ##
5-6%      2 ##
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_Metal5](fit_eq3_12_layer_Metal5.svg)

No validation case reaches 10%.

## eq3_12_layer, TopMetal1

| coefficient | value |
|---|---|
| c0 | -7.61143653433e-13 |
| c1 | 13.4824638471 |
| c2 | -2.40919276704 |
| c3 | -0.556432231752 |
| c4 | 52.4119163263 |
| c5 | 0.016650511484 |
| c6 | -41.3884307402 |

Training error is 0.95% rms and 1.61% at worst (143 evaluations). Worst validation case of 25: TopMetal1_w18.000_s18.000 at -413.38%.

```
0-1%     11 ###########
1-2%      1 #
2-3%      3 ###
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      1 #
7-8%      1 #
8-9%      0 
9-10%     0 
>=10%     8 ########
```

![validation error of eq3_12_layer_TopMetal1](fit_eq3_12_layer_TopMetal1.svg)

Validation cases at 10% or more:

| case | error % |
|---|---|
| TopMetal1_w15.000_s8.550 | -14.44 |
| TopMetal1_w15.000_s15.000 | -24.20 |
| TopMetal1_w15.000_s18.000 | -31.63 |
| TopMetal1_w18.000_s2.100 | -53.10 |
| TopMetal1_w18.000_s4.200 | -90.29 |
| TopMetal1_w18.000_s8.550 | -165.99 |
| TopMetal1_w18.000_s15.000 | -316.27 |
| TopMetal1_w18.000_s18.000 | -413.38 |

## eq3_12_layer, TopMetal2

| coefficient | value |
|---|---|
| c0 | 0.111338060482 |
| c1 | 0.27212860557 |
| c2 | -1.72303108112 |
| c3 | -0.681291068844 |
| c4 | 20303.3156801 |
| c5 | 1.77610857638e-05 |
| c6 | -20294.2538527 |

Training error is 0.63% rms and 1.02% at worst (1132 evaluations). Worst validation case of 25: TopMetal2_w2.800_s24.000 at -8.75%.

```
0-1%     17 #################
1-2%      4 ####
2-3%      2 ##
3-4%      0 
4-5%      1 #
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      1 #
9-10%     0 
>=10%     0 
```

![validation error of eq3_12_layer_TopMetal2](fit_eq3_12_layer_TopMetal2.svg)

No validation case reaches 10%.

## eq3_12_homogeneous, homogeneous

| coefficient | value |
|---|---|
| k0 | 0.00463890386527 |
| k1 | 1.66910203327 |
| k2 | 0.0272117077894 |
| k3 | 1.56281535193 |
| k4 | -1.05904388703 |
| k5 | 0.512095651254 |
| k6 | 0.250146278664 |
| k7 | 0.9040157866 |
| k8 | 0.206786515099 |

Training error is 12.38% rms and 42.18% at worst (34 evaluations). Worst validation case of 48: homogeneous_w14_h0.75_s7 at 52.12%.

With the thesis's coefficients the form is off by 13.17% rms and 41.78% at worst on the grid of Table 3.3. At w/t = 1 and h/t = 0.5 it is off by -4.10%, -9.84%, -3.80% and 41.78% for s/t = 0.5, 1, 2 and 5, where Table 3.3 lists -3.72%, -9.55%, -3.51% and 42.23%. The reading of Eq. (3.12) is taken from this agreement.

```
0-1%      2 ##
1-2%      2 ##
2-3%      4 ####
3-4%      1 #
4-5%      2 ##
5-6%      1 #
6-7%      3 ###
7-8%      1 #
8-9%      5 #####
9-10%     2 ##
>=10%    25 #########################
```

![validation error of eq3_12_homogeneous](fit_eq3_12_homogeneous.svg)

Validation cases at 10% or more:

| case | error % |
|---|---|
| homogeneous_w1.5_h0.75_s1.5 | -13.23 |
| homogeneous_w1.5_h0.75_s7 | 47.92 |
| homogeneous_w1.5_h1.5_s1.5 | -18.04 |
| homogeneous_w1.5_h1.5_s3.5 | -11.60 |
| homogeneous_w1.5_h1.5_s7 | 26.13 |
| homogeneous_w1.5_h3.5_s1.5 | -15.23 |
| homogeneous_w1.5_h3.5_s3.5 | -13.47 |
| homogeneous_w1.5_h3.5_s7 | 19.74 |
| homogeneous_w3.5_h0.75_s1.5 | -15.12 |
| homogeneous_w3.5_h0.75_s7 | 22.69 |
| homogeneous_w3.5_h1.5_s1.5 | -19.08 |
| homogeneous_w3.5_h1.5_s3.5 | -17.91 |
| homogeneous_w3.5_h3.5_s1.5 | -17.36 |
| homogeneous_w3.5_h3.5_s3.5 | -19.11 |
| homogeneous_w7_h0.75_s1.5 | -12.87 |
| homogeneous_w7_h0.75_s7 | 19.91 |
| homogeneous_w7_h1.5_s1.5 | -16.50 |
| homogeneous_w7_h1.5_s3.5 | -16.68 |
| homogeneous_w7_h3.5_s1.5 | -15.24 |
| homogeneous_w7_h3.5_s3.5 | -18.07 |
| homogeneous_w14_h0.75_s3.5 | 10.61 |
| homogeneous_w14_h0.75_s7 | 52.12 |
| homogeneous_w14_h1.5_s7 | 37.47 |
| homogeneous_w14_h3.5_s0.75 | 10.32 |
| homogeneous_w14_h3.5_s7 | 26.43 |

## eq3_13_pair, Metal1_Metal2

| coefficient | value |
|---|---|
| c0 | 18.1846554023 |
| c1 | 1.17875965961 |
| c2 | -1.22831105298 |
| c3 | 16.1653628125 |
| c4 | 1.17875987295 |

Training error is 0.09% rms and 0.15% at worst (32 evaluations). Worst validation case of 5: Metal1_Metal2_w0.700 at 0.26%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_Metal1_Metal2](fit_eq3_13_pair_Metal1_Metal2.svg)

No validation case reaches 10%.

## eq3_13_pair, Metal2_Metal3

| coefficient | value |
|---|---|
| c0 | 27.1929253023 |
| c1 | 1.19576570855 |
| c2 | -0.873312222483 |
| c3 | 9.12635617488 |
| c4 | 1.1957657011 |

Training error is 0.09% rms and -0.16% at worst (31 evaluations). Worst validation case of 5: Metal2_Metal3_w0.280 at 0.11%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_Metal2_Metal3](fit_eq3_13_pair_Metal2_Metal3.svg)

No validation case reaches 10%.

## eq3_13_pair, Metal3_Metal4

| coefficient | value |
|---|---|
| c0 | 13.382888614 |
| c1 | 1.21333515679 |
| c2 | -0.62765866023 |
| c3 | 23.8877487693 |
| c4 | 1.21333515911 |

Training error is 0.08% rms and 0.13% at worst (33 evaluations). Worst validation case of 5: Metal3_Metal4_w0.550 at 0.18%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_Metal3_Metal4](fit_eq3_13_pair_Metal3_Metal4.svg)

No validation case reaches 10%.

## eq3_13_pair, Metal4_Metal5

| coefficient | value |
|---|---|
| c0 | 11.5539392643 |
| c1 | 1.22064114455 |
| c2 | -0.527863260779 |
| c3 | 26.3298527566 |
| c4 | 1.22064114876 |

Training error is 0.08% rms and 0.13% at worst (32 evaluations). Worst validation case of 5: Metal4_Metal5_w0.550 at 0.18%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_Metal4_Metal5](fit_eq3_13_pair_Metal4_Metal5.svg)

No validation case reaches 10%.

## eq3_13_pair, Metal5_TopMetal1

| coefficient | value |
|---|---|
| c0 | 37.7959061147 |
| c1 | 1.13074003329 |
| c2 | -2.16147467093 |
| c3 | 0.378323909947 |
| c4 | 2.38817444103 |

Training error is 0.08% rms and 0.15% at worst (266 evaluations). Worst validation case of 5: Metal5_TopMetal1_w5.250 at -0.33%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_Metal5_TopMetal1](fit_eq3_13_pair_Metal5_TopMetal1.svg)

No validation case reaches 10%.

## eq3_13_pair, TopMetal1_TopMetal2

| coefficient | value |
|---|---|
| c0 | 37.2223545577 |
| c1 | 1.08052576218 |
| c2 | -4.34416699379 |
| c3 | 3.69878405706e-05 |
| c4 | 8.04860932382 |

Training error is 0.08% rms and 0.13% at worst (287 evaluations). Worst validation case of 5: TopMetal1_TopMetal2_w2.200 at 0.19%.

```
0-1%      5 #####
1-2%      0 
2-3%      0 
3-4%      0 
4-5%      0 
5-6%      0 
6-7%      0 
7-8%      0 
8-9%      0 
9-10%     0 
>=10%     0 
```

![validation error of eq3_13_pair_TopMetal1_TopMetal2](fit_eq3_13_pair_TopMetal1_TopMetal2.svg)

No validation case reaches 10%.

## eq3_13_homogeneous, homogeneous

| coefficient | value |
|---|---|
| k0 | 30769.8660685 |
| k1 | 3.61499222136e-05 |
| k2 | -30770.7927998 |
| k3 | -1.04620086232e-05 |
| k4 | -0.651653184936 |
| k5 | 4.95013564956 |
| k6 | 1.49881819035 |
| k7 | 3.25248967317 |
| k8 | 0.215430128799 |

Training error is 7.95% rms and -17.59% at worst (485 evaluations). Worst validation case of 33: homogeneous_w3.5_h7_s1.5 at -16.34%.

Table 3.4 of the thesis over C12/(eps0 t) of the moment method, at the two gaps whose columns the scan keeps whole (its unit is not legible):

| w/t | h/t | s/t = 0.5 | s/t = 1 |
|---|---|---|---|
| 1 | 0.5 | 3.778 | 3.875 |
| 1 | 1 | 3.780 | 3.870 |
| 1 | 2 | 3.781 | 3.864 |
| 1 | 5 | 3.775 | 3.875 |
| 2 | 0.5 | 3.277 | 3.738 |
| 2 | 1 | 3.342 | 3.754 |
| 2 | 2 | 3.312 | 3.746 |
| 2 | 5 | 3.351 | 3.754 |
| 5 | 0.5 | 2.373 | 3.124 |
| 5 | 1 | 2.359 | 3.130 |
| 5 | 2 | 2.238 | 3.022 |
| 5 | 5 | 2.262 | 3.031 |
| 10 | 0.5 | 1.876 | 2.645 |
| 10 | 1 | 1.773 | 2.546 |
| 10 | 2 | 1.575 | 2.332 |
| 10 | 5 | 1.452 | 2.187 |

```
0-1%      2 ##
1-2%      4 ####
2-3%      3 ###
3-4%      8 ########
4-5%      3 ###
5-6%      1 #
6-7%      1 #
7-8%      2 ##
8-9%      3 ###
9-10%     1 #
>=10%     5 #####
```

![validation error of eq3_13_homogeneous](fit_eq3_13_homogeneous.svg)

Validation cases at 10% or more:

| case | error % |
|---|---|
| homogeneous_w1.5_h3.5_s1.5 | -12.78 |
| homogeneous_w1.5_h3.5_s3.5 | -10.01 |
| homogeneous_w3.5_h3.5_s1.5 | -10.40 |
| homogeneous_w3.5_h3.5_s3.5 | -15.04 |
| homogeneous_w3.5_h7_s1.5 | -16.34 |

