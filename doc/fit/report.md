# Coupling formula fits (`blocknetcap fit`)

Each fit minimises the relative error of the thesis on interconnect capacitance, Eq. (3.12), against mom::solve on its training grid by Levenberg-Marquardt. The validation points lie between and beyond the grid lines, were written before any fit ran and enter no fit. The form for one kit layer is `C12/eps0 = c0 (w/t)^c1 + c2 + (s/t)^c3 (c4 (w/t)^c5 + c6)` and the homogeneous form is `C12/eps = k0 (w/t)^k1 + k2 (h/t)^k3 + (s/t)^k4 (k5 (w/t)^k6 + k7 (h/t)^k8)`.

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

## Cross-over

Eq. (3.13) of the thesis is not fitted. Its exponents cannot be read from the scan, and its form, which has the structure of Eq. (3.11), takes about nine coefficients in w/t, h/t and s/t. The five thin cross-overs of Table 2.4 have no thickness to normalise by and vary only l/h1, which Eq. (3.13) fixes at l = 5w. Fits per pair of kit metals need a larger 3D study than the one point per pair in tests/cases/crossover_study.csv.
