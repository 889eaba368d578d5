# dfxtp_1

Written by `python -m nuance report` from the model files below and from the sign-off report `build/signoff/extracted/report.json` (signoff 1.6c, configuration extracted, verdict OPEN).

## Model files

| view | corner | parasitics | made by |
| --- | --- | --- | --- |
| extracted | ss_125C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1` |
| extracted | ss_n40C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1` |
| extracted | tt_025C_1v80 | C only | `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1` |

## tau and inv_1

tau is the mean slope of inv_1's delay against h in its matched-effort bench (h = 1, 2, 4, 6, 8).

| corner | tau (ps) | C_in of A (fF) | g rise | g fall | p rise | p fall |
| --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | 31.57 | 2.395 | 1.115 | 0.885 | 1.006 | 0.785 |
| ss_n40C_1v60 | 36.18 | 2.243 | 1.189 | 0.811 | 1.111 | 0.649 |
| tt_025C_1v80 | 21.61 | 2.423 | 1.169 | 0.831 | 0.990 | 0.697 |

## Effort of each arc

g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and the output loaded with h times the pin's own capacitance. The edge is that of the output. An input effort below the ratio of the pin's capacitance to inv_1's input is out of an inv_1 driver's reach and is not run, so a pin larger than inv_1's input starts above h = 1. The efforts run are listed for each arc.

| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall | h run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | 2.008 | 1.162 | 15.36 | 0.862 | 16.79 | 1, 2, 4, 6, 8 |
| ss_n40C_1v60 | CLK to Q | 1.911 | 1.376 | 14.77 | 0.847 | 17.15 | 1, 2, 4, 6, 8 |
| tt_025C_1v80 | CLK to Q | 2.037 | 1.106 | 13.02 | 0.742 | 13.93 | 1, 2, 4, 6, 8 |

## Input-transition correction

The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h, at the points and efforts given in the table, and the compact model

    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha

is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 for its output edge (the driver edge), and the worst error is that of the fit over the mismatch testbench.

*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from -0.32 to -0.20 for static gates. The range is given for comparison and sets no limit. Above the range means a weaker dependence on the input transition than in those gates.

| corner | arc | edge | driver edge | points | h | h_in | alpha | g | p | g_in | worst error | against -0.32 to -0.20 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.076 | 1.156 | 15.51 | 1.115 | -3.37% | above |
| ss_125C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.072 | 0.811 | 16.55 | 1.115 | -3.55% | above |
| ss_n40C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.092 | 1.396 | 15.11 | 1.189 | -3.93% | above |
| ss_n40C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.085 | 0.773 | 16.70 | 1.189 | -4.24% | above |
| tt_025C_1v80 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.074 | 1.103 | 13.04 | 1.169 | -3.03% | above |
| tt_025C_1v80 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.072 | 0.693 | 13.51 | 1.169 | -3.39% | above |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 6` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

## Compact model on the NLDM grid

The compact model writes no table, because the Liberty tables come from the row models. It is set here against the cell_rise and cell_fall tables measured by ngspice, to show how far it carries. The load of each point gives h = load / C_in, and the input slew gives h_in through inv_1's own output slew against effort (slew = intercept + slope * h). A slew at or below the intercept maps to no positive effort, and its row is counted as outside.

| corner | arc | edge | worst error | at slew (ns) | at load (pF) | points judged | points outside | intercept (ps) | slope (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | -42.40% (-577.13 ps) | 5 | 0.00442418 | 42 | 7 | 22.39 | 33.84 |
| ss_125C_1v60 | CLK to Q | fall | +63.77% (+1673.73 ps) | 0.629961 | 0.346384 | 42 | 7 | 22.39 | 33.84 |
| ss_n40C_1v60 | CLK to Q | rise | -48.94% (-892.18 ps) | 5 | 0.00403728 | 35 | 14 | 28.90 | 42.65 |
| ss_n40C_1v60 | CLK to Q | fall | +85.98% (+1760.18 ps) | 0.629961 | 0.263224 | 35 | 14 | 28.90 | 42.65 |
| tt_025C_1v80 | CLK to Q | rise | +26.39% (+445.88 ps) | 1.5 | 0.162058 | 42 | 7 | 15.64 | 25.74 |
| tt_025C_1v80 | CLK to Q | fall | +46.88% (+424.41 ps) | 0.282311 | 0.162058 | 42 | 7 | 15.64 | 25.74 |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 6` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

## Row-model residuals

Each row of a table (one input slew) is fitted on its own against h = load / C_in, by least squares on relative error, with the row model

    d = tau * (p + g * h + c * sqrt(h) + f / (1 + h / h_s))

h_s is taken from 12 values spaced geometrically between the arc's first and last index load, expressed in h, and the value with the smallest worst residual of the row is kept. A row keeps the three terms p, g and c when four terms fit worse or when it has fewer than five loads. A row of cell_rise or cell_fall also keeps three terms when its four-term slope is zero or negative anywhere between its first and last load.

The worst error is that of the index point nearest its bound, which is 5% of the measured value or 2 ps, whichever is larger. The two residual columns give the largest |relative residual| over the rows of the table, first with three terms in every row and then with the terms that each row keeps, so the difference is what the fourth term gains.

| corner | arc | table | rows with four terms | worst residual, three terms | worst residual, as written | worst error | at slew (ns) | at load (pF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | 7 of 7 | 0.339% | 0.030% | -0.03% (-0.15 ps) | 0.0281727 | 0.00148731 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | 7 of 7 | 0.602% | 0.062% | +0.06% (+0.47 ps) | 0.0281727 | 0.0391467 | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | 7 of 7 | 0.453% | 0.263% | -0.26% (-1.60 ps) | 5 | 0.0391467 | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | 7 of 7 | 1.344% | 0.150% | +0.15% (+0.18 ps) | 0.0793701 | 0.0131603 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | 7 of 7 | 0.114% | 0.009% | -0.01% (-0.05 ps) | 0.0281727 | 0.00142079 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | 7 of 7 | 0.601% | 0.033% | -0.03% (-0.20 ps) | 0.01 | 0.00142079 | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | 7 of 7 | 0.164% | 0.061% | -0.06% (-0.04 ps) | 1.77477 | 0.00142079 | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | 7 of 7 | 1.804% | 0.324% | +0.32% (+0.67 ps) | 0.01 | 0.0325992 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | 7 of 7 | 0.150% | 0.022% | +0.02% (+0.16 ps) | 0.01 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | 7 of 7 | 0.636% | 0.038% | +0.04% (+0.12 ps) | 0.0230506 | 0.00343455 | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | 7 of 7 | 0.525% | 0.079% | +0.08% (+0.52 ps) | 1.5 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | 7 of 7 | 2.023% | 0.212% | +0.18% (+0.20 ps) | 0.0230506 | 0.0235923 | yes |

No row keeps three terms.

## Slope against load

The wire model reads Rgate from the slope of the written delay against load. Each row of cell_rise and cell_fall therefore records the secant slope of the written table over every index interval whose lower load is at least 6 fF, beside the secant slope that ngspice measured. The table gives the largest difference between the two, as 100 * (fitted / measured - 1), with the slew and the load interval where it occurs. Both slopes are in ps/fF. The bound on this difference comes with the wire checks, so none is applied here.

| corner | arc | table | worst difference | at slew (ns) | between loads (pF) | fitted (ps/fF) | measured (ps/fF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -0.09% | 0.0281727 | 0.0131603 to 0.0391467 | 10.492 | 10.502 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | +0.49% | 5 | 0.0131603 to 0.0391467 | 5.538 | 5.511 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -0.05% | 0.0281727 | 0.0114722 to 0.0325992 | 15.066 | 15.073 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | +0.15% | 1.77477 | 0.0114722 to 0.0325992 | 4.631 | 4.624 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -0.10% | 0.650743 | 0.00900162 to 0.0235923 | 7.445 | 7.453 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | +0.16% | 0.0531329 | 0.0235923 to 0.0618331 | 3.230 | 3.225 | yes |

## Interpolation between index points

Every arc is also simulated at points between its index points, most of them at the geometric midpoint of one interval of one axis and at an index value of the other. There the bilinear value of the written table is compared with ngspice. The point label names the interval and the index of the other axis. The bound is 5% of the measured value or 2 ps, whichever is larger. An arc that misses it gains index points in refinement rounds, and is left out of the library when it still misses.

| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -2.66% (-29.41 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (55.34 ps) | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -2.75% (-30.79 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (56.06 ps) | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | +0.43% (+0.61 ps) | load 2-3 at slew 6 | 5 | 0.00763043 | 5% (7.12 ps) | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | +0.55% (+1.03 ps) | load 3-4 at slew 0 | 0.01 | 0.0226976 | 5% (9.28 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -1.96% (-27.10 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (69.22 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | -1.86% (-26.96 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (72.31 ps) | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.19% (+0.16 ps) | load 1-2 at slew 6 | 5 | 0.00239502 | 5% (4.21 ps) | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +0.70% (+0.93 ps) | load 3-4 at slew 3 | 0.223607 | 0.0193387 | 5% (6.65 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -1.58% (-7.24 ps) | slew 5-6 at load 0 | 0.987985 | 0.0005 | 5% (22.87 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | -1.57% (-7.33 ps) | slew 5-6 at load 0 | 0.987985 | 0.0005 | 5% (23.29 ps) | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | +0.38% (+0.29 ps) | load 2-3 at slew 6 | 1.5 | 0.00556026 | 5% (3.77 ps) | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | +0.51% (+0.38 ps) | load 3-4 at slew 6 | 1.5 | 0.0145729 | 5% (3.71 ps) | yes |

The index points added by refinement are listed per arc.

| corner | arc | index_1 added (ns) | index_2 added (pF) | rounds | kept |
| --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | none | none | 0 | yes |
| ss_n40C_1v60 | CLK to Q | none | none | 0 | yes |
| tt_025C_1v80 | CLK to Q | none | none | 0 | yes |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 6` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

### Error of every point

The histograms count the error of the Liberty value against ngspice, in percent, at every point and in every table of every arc of the corner. Each bin holds its lower edge. An error of 5% or more can still be inside the bound where 2 ps is the larger.

```
ss_125C_1v60, 152 errors
below 0.5%    ########################################  132
0.5 to 1%     ##                                          7
1 to 2%       ###                                         9
2 to 3%       #                                           4
3 to 5%                                                   0
5% and above                                              0
```

```
ss_n40C_1v60, 152 errors
below 0.5%    ########################################  130
0.5 to 1%     ###                                        11
1 to 2%       ###                                        11
2 to 3%                                                   0
3 to 5%                                                   0
5% and above                                              0
```

```
tt_025C_1v80, 152 errors
below 0.5%    ########################################  136
0.5 to 1%     ###                                         9
1 to 2%       ##                                          7
2 to 3%                                                   0
3 to 5%                                                   0
5% and above                                              0
```

## Kit median

The median error of the library's delay and slew tables against the kit's own tables at the same corner, as `signoff` reports it. Each median is taken over every cell of the merged library at that corner, not over this cell alone, and the cells are listed below the figures. The kit ships no table at ss_125C_1v60, so that corner is not compared. The figures that end in constraints_pct compare the setup, hold and pulse width tables in the same way. `signoff` prints them without a bound, because the kit's constraint criterion is not known.

| figure | value (%) |
| --- | --- |
| kit_median_error_ss_n40C_1v60_constraints_pct | 17.25 |
| kit_median_error_ss_n40C_1v60_extracted_pct | 6.78 |
| kit_median_error_tt_025C_1v80_constraints_pct | 9.76 |
| kit_median_error_tt_025C_1v80_extracted_pct | 3.87 |

The merged library of that sign-off run held these cells.

| corner | cells |
| --- | --- |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |

## Constraints

Each constraint table is searched in a deck of its own. The least and greatest value of each table are given with the index point where they occur, as the slew of the related pin and then that of the constrained pin. A pulse width table has the related slew only. Setup and hold values can be negative.

| corner | pin | related pin | timing type | table | least (ns) | at slews (ns) | greatest (ns) | at slews (ns) | probes | core-seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | -0.1799 | 5, 0.01 | 0.8308 | 0.01, 5 | 91 | 163.4 |
| ss_125C_1v60 | D | CLK | setup_rising | fall_constraint | -0.4667 | 5, 0.01 | 1.8323 | 0.01, 5 | 105 | 189.7 |
| ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | -0.5936 | 0.01, 5 | 0.1941 | 5, 0.01 | 101 | 215.6 |
| ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | -1.318 | 0.01, 5 | 0.5562 | 5, 0.01 | 85 | 174.9 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.2732 | 0.01 | 1.2356 | 5 | 75 | 162.1 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.3795 | 0.01 | 2.1203 | 5 | 82 | 194.7 |
| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | -0.5195 | 5, 0.01 | 1.3381 | 0.01, 5 | 84 | 153.4 |
| ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | -0.8611 | 5, 0.01 | 2.9182 | 0.01, 5 | 109 | 218.5 |
| ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | -1.0711 | 0.01, 5 | 0.5691 | 5, 0.01 | 112 | 259.8 |
| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | -2.2119 | 0.01, 5 | 1.0653 | 5, 0.01 | 81 | 171.7 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.2915 | 0.01 | 2.003 | 5 | 81 | 183.1 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.4917 | 0.01 | 4.8051 | 5 | 80 | 203.6 |
| tt_025C_1v80 | D | CLK | setup_rising | rise_constraint | -0.0058 | 1.5, 0.01 | 0.2551 | 0.01, 1.5 | 86 | 57.8 |
| tt_025C_1v80 | D | CLK | setup_rising | fall_constraint | -0.0624 | 1.5, 0.01 | 0.667 | 0.01, 1.5 | 98 | 59.7 |
| tt_025C_1v80 | D | CLK | hold_rising | rise_constraint | -0.1644 | 0.01, 1.5 | 0.0254 | 1.5, 0.01 | 102 | 70.5 |
| tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | -0.4965 | 0.01, 1.5 | 0.1291 | 1.5, 0.01 | 81 | 59.3 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | rise_constraint | 0.1542 | 0.01 | 0.352 | 1.5 | 71 | 65.4 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | fall_constraint | 0.2219 | 0.01 | 0.9198 | 1.5 | 77 | 75.1 |

The constraint tables of each corner add up as follows.

| corner | tables | probes | core-seconds |
| --- | --- | --- | --- |
| ss_125C_1v60 | 6 | 539 | 1100.4 |
| ss_n40C_1v60 | 6 | 547 | 1190.1 |
| tt_025C_1v80 | 6 | 515 | 387.8 |

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 6`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 24 constraint decks, which took 2678.2 core-seconds when each ran, from the cache or not.

## Constraint search, side by side

The bisection of commit 6879725 and the present search ran every constraint deck of this cell in one run (`python tools/search_side_by_side.py --old 6879725 --jobs 4 --out reports/constraint_search.json`, ngspice-45 : Circuit level simulation program, recorded in `reports/constraint_search.json`), the decks of the two searches alternating on 4 workers and both with the step limit of 6879725. A transient count holds the reference probes, which the bisection ran at every point and the present search once a line. The differences are the present value minus the bisection's, in ps, row by row (related slew) with the constrained slews in index order.

| corner | timing type | table | state | transients a point, bisection (mean, largest) | transients a point, present (mean, largest) | core-seconds, bisection | core-seconds, present | differences (ps) | inside the old bracket |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 13.6, 14 | 9.3, 14 | 248.1 | 189.3 | -2.4 -2.0 +0.1 / -1.8 -1.3 -0.5 / -0.1 -0.2 -1.4 | 9 of 9 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 13.7, 14 | 9.0, 14 | 260.5 | 182.2 | -3.1 -1.0 -0.9 / -1.4 -0.0 -0.0 / -0.1 -0.9 -0.2 | 9 of 9 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 13.0, 13 | 9.1, 15 | 61.5 | 46.2 | -2.4 -0.5 -0.6 / -1.0 +0.4 -0.1 / -0.6 +0.7 +1.0 | 9 of 9 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 13.0, 13 | 11.6, 16 | 242.5 | 228.5 | -2.4 -0.9 -0.1 / -0.2 -0.4 +0.1 / +0.2 -0.1 -0.2 | 9 of 9 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 13.3, 14 | 12.6, 17 | 256.3 | 243.3 | -2.3 -1.8 -0.1 / -0.9 -0.3 -0.0 / +0.1 -1.8 -0.6 | 9 of 9 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 13.0, 13 | 11.0, 15 | 52.4 | 51.5 | -0.1 +0.1 -0.2 / -0.5 -0.3 -0.6 / +0.2 -0.1 -0.4 | 9 of 9 |
| ss_125C_1v60 | min_pulse_width | fall_constraint | 0 | 12.7, 13 | 14.0, 15 | 63.0 | 66.0 | -1.1 / +0.2 / -0.6 | 3 of 3 |
| ss_n40C_1v60 | min_pulse_width | fall_constraint | 0 | 13.0, 14 | 13.3, 15 | 63.7 | 67.5 | -0.2 / -0.7 / -1.5 | 3 of 3 |
| tt_025C_1v80 | min_pulse_width | fall_constraint | 0 | 12.0, 12 | 12.7, 14 | 22.3 | 23.2 | +0.8 / +0.1 / -0.4 | 3 of 3 |
| ss_125C_1v60 | min_pulse_width | fall_constraint | 1 | 12.7, 13 | 13.3, 15 | 64.7 | 68.7 | -0.1 / -0.6 / -1.0 | 3 of 3 |
| ss_n40C_1v60 | min_pulse_width | fall_constraint | 1 | 12.7, 13 | 13.3, 15 | 63.5 | 69.8 | -0.1 / -0.8 / +0.2 | 3 of 3 |
| tt_025C_1v80 | min_pulse_width | fall_constraint | 1 | 12.0, 12 | 13.0, 14 | 23.1 | 23.6 | -1.1 / +0.2 / -0.6 | 3 of 3 |
| ss_125C_1v60 | min_pulse_width | rise_constraint | 0 | 12.3, 13 | 12.3, 13 | 58.9 | 54.6 | -0.1 / -0.1 / -0.5 | 3 of 3 |
| ss_n40C_1v60 | min_pulse_width | rise_constraint | 0 | 12.7, 13 | 13.3, 15 | 58.2 | 61.2 | -1.1 / -0.4 / -1.8 | 3 of 3 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 0 | 12.0, 12 | 11.7, 13 | 20.5 | 22.0 | -1.1 / +0.6 / -0.3 | 3 of 3 |
| ss_125C_1v60 | min_pulse_width | rise_constraint | 1 | 12.3, 13 | 12.7, 13 | 57.9 | 59.2 | -0.2 / -0.3 / -0.6 | 3 of 3 |
| ss_n40C_1v60 | min_pulse_width | rise_constraint | 1 | 12.7, 13 | 13.7, 16 | 63.6 | 67.3 | -0.0 / -0.0 / -0.2 | 3 of 3 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 1 | 12.0, 12 | 11.7, 13 | 21.4 | 21.3 | -1.2 / -0.1 / -0.2 | 3 of 3 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 13.8, 14 | 11.7, 15 | 214.6 | 193.3 | -1.6 -0.6 -1.4 / -1.1 -0.7 -1.1 / -0.3 -1.0 -1.6 | 9 of 9 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 13.8, 14 | 12.2, 18 | 226.4 | 205.2 | +0.1 +0.1 -1.4 / -1.6 -1.3 -0.5 / -0.4 -0.3 +0.1 | 9 of 9 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 13.0, 13 | 10.7, 15 | 47.1 | 35.7 | -3.2 +0.3 -0.8 / +0.2 -0.1 -0.1 / -0.1 -0.0 +0.0 | 9 of 9 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 13.0, 13 | 10.0, 12 | 202.5 | 159.8 | -0.1 -0.7 -0.9 / -0.2 -0.4 -0.2 / -0.6 -0.1 +0.6 | 9 of 9 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 13.4, 14 | 9.2, 13 | 230.3 | 165.2 | -3.1 -1.4 -0.5 / -0.3 -0.6 +0.6 / -0.3 -0.1 -0.9 | 9 of 9 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 13.0, 13 | 9.4, 13 | 52.4 | 41.5 | -1.1 +0.0 -0.1 / -1.0 -0.6 +0.3 / -0.1 +0.6 +0.1 | 9 of 9 |

Over all 24 decks the bisection ran 1883 transients (13.08 a point) in 2675.4 core-seconds, and the present search 1597 (11.09 a point) in 2346.1. Every present value lies inside the bisection's final bracket widened by 1 ps on each side.

### Values moved by the step limit

The model files were written with the present step limit, which also follows the output edge. Against the present search with the step limit of 6879725 above, 95 of 144 searched values moved.

| corner | timing type | table | state | at slews (ns) | with the old limit (ns) | written (ns) | moved (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 0.01 | -0.0493 | -0.0492 | +0.1 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 2.5 | -0.8692 | -0.8684 | +0.8 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 5 | -1.3183 | -1.318 | +0.3 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 2.5 | -0.4954 | -0.4949 | +0.5 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 5 | -1.063 | -1.0623 | +0.7 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 5, 0.01 | 0.5565 | 0.5562 | -0.3 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 5, 2.5 | -0.3166 | -0.3167 | -0.1 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 0.01 | -0.0461 | -0.0463 | -0.2 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 2.5 | -1.2705 | -1.2702 | +0.3 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 0.01, 5 | -2.2118 | -2.2119 | -0.1 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 0.01 | 0.6382 | 0.6378 | -0.4 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 2.5 | -0.7178 | -0.7171 | +0.7 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 5 | -1.8096 | -1.8091 | +0.5 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 5, 0.01 | 1.0663 | 1.0653 | -1.0 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 5, 2.5 | -0.3173 | -0.3174 | -0.1 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 5, 5 | -1.426 | -1.4258 | +0.2 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.01, 0.5 | -0.2368 | -0.2366 | +0.2 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.01, 1.5 | -0.4967 | -0.4965 | +0.2 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 0.01 | 0.0664 | 0.068 | +1.6 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 0.5 | -0.1422 | -0.1404 | +1.8 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 1.5 | -0.4269 | -0.4239 | +3.0 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 1.5, 0.01 | 0.1293 | 0.1291 | -0.2 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 1.5, 0.5 | -0.0765 | -0.0767 | -0.2 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 1.5, 1.5 | -0.3633 | -0.3636 | -0.3 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 0.01, 2.5 | -0.4833 | -0.483 | +0.3 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 0.01, 5 | -0.5939 | -0.5936 | +0.3 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 0.01 | 0.1482 | 0.1484 | +0.2 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 2.5 | -0.2397 | -0.2396 | +0.1 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 5 | -0.3593 | -0.3591 | +0.2 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 0.01 | 0.1945 | 0.1941 | -0.4 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 2.5 | -0.1915 | -0.1911 | +0.4 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 5 | -0.3098 | -0.3096 | +0.2 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 0.01, 2.5 | -0.6991 | -0.6986 | +0.5 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 0.01, 5 | -1.0714 | -1.0711 | +0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 0.01 | 0.3409 | 0.3406 | -0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 2.5 | -0.2737 | -0.2734 | +0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 5 | -0.6592 | -0.6589 | +0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 5, 0.01 | 0.5694 | 0.5691 | -0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 5, 2.5 | -0.0379 | -0.0377 | +0.2 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 5, 5 | -0.4244 | -0.4242 | +0.2 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.01, 0.5 | -0.1259 | -0.1256 | +0.3 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.01, 1.5 | -0.1643 | -0.1644 | -0.1 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.5, 0.01 | 0.0249 | 0.0247 | -0.2 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.5, 0.5 | -0.0648 | -0.064 | +0.8 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.5, 1.5 | -0.1022 | -0.1014 | +0.8 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 1.5, 0.01 | 0.0256 | 0.0254 | -0.2 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 1.5, 0.5 | -0.0616 | -0.0611 | +0.5 |
| ss_n40C_1v60 | min_pulse_width | fall_constraint | 0 | 2.5 | 2.8293 | 2.8283 | -1.0 |
| ss_n40C_1v60 | min_pulse_width | fall_constraint | 1 | 2.5 | 2.7448 | 2.7438 | -1.0 |
| ss_n40C_1v60 | min_pulse_width | fall_constraint | 1 | 5 | 4.6657 | 4.6658 | +0.1 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 1 | 0.5 | 0.2485 | 0.2492 | +0.7 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 1 | 1.5 | 0.2909 | 0.2913 | +0.4 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 0.01, 0.01 | 0.2172 | 0.2171 | -0.1 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 0.01, 2.5 | 1.2006 | 1.2003 | -0.3 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 0.01, 5 | 1.8326 | 1.8323 | -0.3 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 0.01 | -0.2784 | -0.2781 | +0.3 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 0.01 | -0.4671 | -0.4667 | +0.4 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 2.5 | 0.4599 | 0.4597 | -0.2 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 5 | 1.0902 | 1.09 | -0.2 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 0.01, 0.01 | 0.2735 | 0.2736 | +0.1 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 0.01, 5 | 2.9185 | 2.9182 | -0.3 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 0.01 | -0.4332 | -0.4324 | +0.8 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 2.5 | 0.9596 | 0.9593 | -0.3 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 5 | 2.1636 | 2.1635 | -0.1 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 5, 0.01 | -0.8617 | -0.8611 | +0.6 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 5, 2.5 | 0.5212 | 0.5211 | -0.1 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.01, 0.01 | 0.114 | 0.1139 | -0.1 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.01, 0.5 | 0.3362 | 0.3359 | -0.3 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.01, 1.5 | 0.6672 | 0.667 | -0.2 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.5, 0.5 | 0.2255 | 0.2247 | -0.8 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.5, 1.5 | 0.5526 | 0.5518 | -0.8 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 0.01 | -0.0626 | -0.0624 | +0.2 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 0.5 | 0.1533 | 0.1528 | -0.5 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 1.5 | 0.4756 | 0.4755 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 0.01, 2.5 | 0.6419 | 0.6417 | -0.2 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 0.01, 5 | 0.8311 | 0.8308 | -0.3 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 0.01 | -0.1125 | -0.1126 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 2.5 | 0.3033 | 0.3032 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 0.01 | -0.1803 | -0.1799 | +0.4 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 2.5 | 0.2186 | 0.2182 | -0.4 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 5 | 0.3512 | 0.3511 | -0.1 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 0.01, 2.5 | 0.8814 | 0.8811 | -0.3 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 0.01, 5 | 1.3384 | 1.3381 | -0.3 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 0.01 | -0.2894 | -0.289 | +0.4 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 5, 0.01 | -0.5198 | -0.5195 | +0.3 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 5, 2.5 | 0.121 | 0.1206 | -0.4 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.01, 0.01 | 0.0731 | 0.0736 | +0.5 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.01, 0.5 | 0.1836 | 0.1835 | -0.1 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.01, 1.5 | 0.2548 | 0.2551 | +0.3 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 0.01 | 0 | 0.0003 | +0.3 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 0.5 | 0.098 | 0.0986 | +0.6 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 1.5 | 0.1536 | 0.154 | +0.4 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 1.5, 0.01 | -0.006 | -0.0058 | +0.2 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 1.5, 0.5 | 0.0875 | 0.0866 | -0.9 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 1.5, 1.5 | 0.1368 | 0.1358 | -1.0 |

## Run cost

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 6`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 63 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 63 of them from the cache, in 0 core-seconds on 6 workers (ngspice-45 : Circuit level simulation program).

Those core-seconds (core_seconds) count only the decks that the command simulated. Every deck of the work, cached or not, took 4244.8 core-seconds when it ran (every_deck_core_seconds), which is the cost of the whole work from an empty cache.
