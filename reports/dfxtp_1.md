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
| ss_125C_1v60 | 31.55 | 2.394 | 1.115 | 0.885 | 1.007 | 0.785 |
| ss_n40C_1v60 | 36.16 | 2.242 | 1.189 | 0.811 | 1.112 | 0.650 |
| tt_025C_1v80 | 21.61 | 2.422 | 1.168 | 0.832 | 0.991 | 0.695 |

## Effort of each arc

g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and the output loaded with h times the pin's own capacitance. The edge is that of the output. An input effort below the ratio of the pin's capacitance to inv_1's input is out of an inv_1 driver's reach and is not run, so a pin larger than inv_1's input starts above h = 1. The efforts run are listed for each arc.

| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall | h run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | 2.008 | 1.163 | 15.37 | 0.863 | 16.80 | 1, 2, 4, 6, 8 |
| ss_n40C_1v60 | CLK to Q | 1.911 | 1.376 | 14.78 | 0.847 | 17.15 | 1, 2, 4, 6, 8 |
| tt_025C_1v80 | CLK to Q | 2.037 | 1.106 | 13.02 | 0.743 | 13.93 | 1, 2, 4, 6, 8 |

## Input-transition correction

The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h, at the points and efforts given in the table, and the compact model

    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha

is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 for its output edge (the driver edge), and the worst error is that of the fit over the mismatch testbench.

*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from -0.32 to -0.20 for static gates. The range is given for comparison and sets no limit. Above the range means a weaker dependence on the input transition than in those gates.

| corner | arc | edge | driver edge | points | h | h_in | alpha | g | p | g_in | worst error | against -0.32 to -0.20 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.076 | 1.156 | 15.52 | 1.115 | -3.37% | above |
| ss_125C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.072 | 0.812 | 16.56 | 1.115 | -3.55% | above |
| ss_n40C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.092 | 1.397 | 15.12 | 1.189 | -3.93% | above |
| ss_n40C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.085 | 0.773 | 16.71 | 1.189 | -4.24% | above |
| tt_025C_1v80 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.074 | 1.103 | 13.04 | 1.168 | -3.02% | above |
| tt_025C_1v80 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.072 | 0.694 | 13.51 | 1.168 | -3.38% | above |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 8` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

## Compact model on the NLDM grid

The compact model writes no table, because the Liberty tables come from the row models. It is set here against the cell_rise and cell_fall tables measured by ngspice, to show how far it carries. The load of each point gives h = load / C_in, and the input slew gives h_in through inv_1's own output slew against effort (slew = intercept + slope * h). A slew at or below the intercept maps to no positive effort, and its row is counted as outside.

| corner | arc | edge | worst error | at slew (ns) | at load (pF) | points judged | points outside | intercept (ps) | slope (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | -42.41% (-577.21 ps) | 5 | 0.00442418 | 42 | 7 | 22.39 | 33.83 |
| ss_125C_1v60 | CLK to Q | fall | +63.66% (+1672.78 ps) | 0.629961 | 0.346384 | 42 | 7 | 22.39 | 33.83 |
| ss_n40C_1v60 | CLK to Q | rise | -48.95% (-892.29 ps) | 5 | 0.00403728 | 35 | 14 | 28.84 | 42.64 |
| ss_n40C_1v60 | CLK to Q | fall | +85.81% (+1758.88 ps) | 0.629961 | 0.263224 | 35 | 14 | 28.84 | 42.64 |
| tt_025C_1v80 | CLK to Q | rise | +26.34% (+445.40 ps) | 1.5 | 0.162058 | 42 | 7 | 15.66 | 25.74 |
| tt_025C_1v80 | CLK to Q | fall | +46.30% (+421.60 ps) | 0.282311 | 0.162058 | 42 | 7 | 15.66 | 25.74 |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 8` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

## Row-model residuals

The worst residual of the row model d = tau * (p_s + g_s * h + c_s * sqrt(h)) over every index point of each table. The bound is 5% or 2 ps, whichever is larger.

| corner | arc | table | worst error | at slew (ns) | at load (pF) | kept |
| --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -0.35% (-1.81 ps) | 0.0281727 | 0.00442418 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -0.60% (-3.65 ps) | 0.0281727 | 0.0131603 | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | +0.43% (+0.41 ps) | 5 | 0.00442418 | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | +1.34% (+1.59 ps) | 0.223607 | 0.0131603 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | +0.12% (+2.42 ps) | 0.0793701 | 0.0926331 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | +0.60% (+6.16 ps) | 0.01 | 0.0926331 | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.15% (+0.18 ps) | 1.77477 | 0.00403728 | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +1.81% (+3.74 ps) | 0.01 | 0.0325992 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | +0.17% (+1.28 ps) | 0.122474 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | +0.64% (+3.46 ps) | 0.122474 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | -0.51% (-1.35 ps) | 1.5 | 0.0235923 | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | +2.04% (+2.25 ps) | 0.01 | 0.0235923 | yes |

## Interpolation between index points

Every arc is also simulated at points between its index points, most of them at the geometric midpoint of one interval of one axis and at an index value of the other. There the bilinear value of the written table is compared with ngspice. The point label names the interval and the index of the other axis. The bound is 5% of the measured value or 2 ps, whichever is larger. An arc that misses it gains index points in refinement rounds, and is left out of the library when it still misses.

| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -2.50% (-27.69 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (55.34 ps) | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -2.87% (-34.68 ps) | slew 5-6 at load 3 | 2.9789 | 0.0131603 | 5% (60.48 ps) | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | +0.67% (+0.96 ps) | load 2-3 at slew 6 | 5 | 0.00763043 | 5% (7.12 ps) | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | +1.70% (+3.16 ps) | load 3-4 at slew 0 | 0.01 | 0.0226976 | 5% (9.28 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -1.90% (-26.29 ps) | slew 5-6 at load 0 | 2.9789 | 0.0005 | 5% (69.22 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | -2.06% (-31.22 ps) | slew 5-6 at load 3 | 2.9789 | 0.0114722 | 5% (75.76 ps) | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.26% (+0.22 ps) | load 1-2 at slew 6 | 5 | 0.00239502 | 5% (4.21 ps) | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +2.07% (+2.75 ps) | load 3-4 at slew 0 | 0.01 | 0.0193387 | 5% (6.65 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -1.46% (-6.69 ps) | slew 5-6 at load 0 | 0.987985 | 0.0005 | 5% (22.87 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | -1.84% (-9.30 ps) | slew 5-6 at load 3 | 0.987985 | 0.00900162 | 5% (25.24 ps) | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | +0.51% (+0.38 ps) | load 2-3 at slew 6 | 1.5 | 0.00556026 | 5% (3.77 ps) | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | +2.00% (+1.48 ps) | load 3-4 at slew 6 | 1.5 | 0.0145729 | 5% (3.72 ps) | yes |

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
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 8` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

### Error of every point

The histograms count the error of the Liberty value against ngspice, in percent, at every point and in every table of every arc of the corner. Each bin holds its lower edge. An error of 5% or more can still be inside the bound where 2 ps is the larger.

```
ss_125C_1v60, 152 errors
below 0.5%    ########################################   94
0.5 to 1%     ###########                                26
1 to 2%       ###########                                27
2 to 3%       ##                                          5
3 to 5%                                                   0
5% and above                                              0
```

```
ss_n40C_1v60, 152 errors
below 0.5%    ########################################   99
0.5 to 1%     ########                                   20
1 to 2%       ############                               30
2 to 3%       #                                           3
3 to 5%                                                   0
5% and above                                              0
```

```
tt_025C_1v80, 152 errors
below 0.5%    ########################################   97
0.5 to 1%     ##########                                 24
1 to 2%       #############                              31
2 to 3%                                                   0
3 to 5%                                                   0
5% and above                                              0
```

## Kit median

The median error of the library's delay and slew tables against the kit's own tables at the same corner, as `signoff` reports it. Each median is taken over every cell of the merged library at that corner, not over this cell alone, and the cells are listed below the figures. The kit ships no table at ss_125C_1v60, so that corner is not compared. The figures that end in constraints_pct compare the setup, hold and pulse width tables in the same way. `signoff` prints them without a bound, because the kit's constraint criterion is not known.

| figure | value (%) |
| --- | --- |
| kit_median_error_ss_n40C_1v60_constraints_pct | 17.23 |
| kit_median_error_ss_n40C_1v60_extracted_pct | 6.40 |
| kit_median_error_tt_025C_1v80_constraints_pct | 9.76 |
| kit_median_error_tt_025C_1v80_extracted_pct | 3.96 |

The merged library of that sign-off run held these cells.

| corner | cells |
| --- | --- |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |

## Constraints

Each constraint table is searched in a deck of its own. The least and greatest value of each table are given with the index point where they occur, as the slew of the related pin and then that of the constrained pin. A pulse width table has the related slew only. Setup and hold values can be negative.

| corner | pin | related pin | timing type | table | least (ns) | at slews (ns) | greatest (ns) | at slews (ns) | probes | core-seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | -0.1804 | 5, 0.01 | 0.8311 | 0.01, 5 | 92 | 189.3 |
| ss_125C_1v60 | D | CLK | setup_rising | fall_constraint | -0.4675 | 5, 0.01 | 1.8326 | 0.01, 5 | 105 | 227.3 |
| ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | -0.5939 | 0.01, 5 | 0.1943 | 5, 0.01 | 104 | 248.6 |
| ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | -1.3183 | 0.01, 5 | 0.5565 | 5, 0.01 | 83 | 198.8 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.2732 | 0.01 | 1.2356 | 5 | 74 | 145.4 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.3795 | 0.01 | 2.1211 | 5 | 82 | 175.5 |
| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | -0.5198 | 5, 0.01 | 1.3384 | 0.01, 5 | 83 | 180.3 |
| ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | -0.8617 | 5, 0.01 | 2.9185 | 0.01, 5 | 110 | 259.4 |
| ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | -1.0714 | 0.01, 5 | 0.5694 | 5, 0.01 | 113 | 292.7 |
| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | -2.2118 | 0.01, 5 | 1.0663 | 5, 0.01 | 82 | 208.2 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.2915 | 0.01 | 2.004 | 5 | 81 | 170.3 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.4917 | 0.01 | 4.8051 | 5 | 80 | 199.0 |
| tt_025C_1v80 | D | CLK | setup_rising | rise_constraint | -0.006 | 1.5, 0.01 | 0.2548 | 0.01, 1.5 | 85 | 40.3 |
| tt_025C_1v80 | D | CLK | setup_rising | fall_constraint | -0.0625 | 1.5, 0.01 | 0.6672 | 0.01, 1.5 | 98 | 48.5 |
| tt_025C_1v80 | D | CLK | hold_rising | rise_constraint | -0.1643 | 0.01, 1.5 | 0.0256 | 1.5, 0.01 | 98 | 51.9 |
| tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | -0.4967 | 0.01, 1.5 | 0.1293 | 1.5, 0.01 | 82 | 48.5 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | rise_constraint | 0.1542 | 0.01 | 0.353 | 1.5 | 71 | 46.7 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | fall_constraint | 0.2219 | 0.01 | 0.9198 | 1.5 | 77 | 52.8 |

The constraint tables of each corner add up as follows.

| corner | tables | probes | core-seconds |
| --- | --- | --- | --- |
| ss_125C_1v60 | 6 | 540 | 1184.9 |
| ss_n40C_1v60 | 6 | 549 | 1309.9 |
| tt_025C_1v80 | 6 | 511 | 288.7 |

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 8`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 24 constraint decks in 2783.4 core-seconds.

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

The model files were written with the present step limit, which also follows the output edge. Against the present search with the step limit of 6879725 above, 65 of 144 searched values moved.

| corner | timing type | table | state | at slews (ns) | with the old limit (ns) | written (ns) | moved (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 0.01 | 0.3849 | 0.3852 | +0.3 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 2.5 | -0.4954 | -0.4944 | +1.0 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 5 | -1.063 | -1.0624 | +0.6 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 5, 2.5 | -0.3166 | -0.3167 | -0.1 |
| ss_125C_1v60 | hold_rising | fall_constraint | 0 | 5, 5 | -0.892 | -0.8919 | +0.1 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 0.01 | 0.6382 | 0.6383 | +0.1 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 2.5 | -0.7178 | -0.7172 | +0.6 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 2.5, 5 | -1.8096 | -1.8093 | +0.3 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 5, 2.5 | -0.3173 | -0.3177 | -0.4 |
| ss_n40C_1v60 | hold_rising | fall_constraint | 0 | 5, 5 | -1.426 | -1.4256 | +0.4 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 0.01 | 0.0664 | 0.067 | +0.6 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 0.5 | -0.1422 | -0.1407 | +1.5 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 0.5, 1.5 | -0.4269 | -0.4244 | +2.5 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 1.5, 0.5 | -0.0765 | -0.0769 | -0.4 |
| tt_025C_1v80 | hold_rising | fall_constraint | 0 | 1.5, 1.5 | -0.3633 | -0.3636 | -0.3 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 0.01 | 0.1482 | 0.1486 | +0.4 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 2.5 | -0.2397 | -0.2395 | +0.2 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 5 | -0.3593 | -0.3591 | +0.2 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 0.01 | 0.1945 | 0.1943 | -0.2 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 2.5 | -0.1915 | -0.1912 | +0.3 |
| ss_125C_1v60 | hold_rising | rise_constraint | 0 | 5, 5 | -0.3098 | -0.3097 | +0.1 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 2.5 | -0.2737 | -0.2735 | +0.2 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 2.5, 5 | -0.6592 | -0.6589 | +0.3 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 5, 2.5 | -0.0379 | -0.0377 | +0.2 |
| ss_n40C_1v60 | hold_rising | rise_constraint | 0 | 5, 5 | -0.4244 | -0.4241 | +0.3 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.5, 0.5 | -0.0648 | -0.0642 | +0.6 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 0.5, 1.5 | -0.1022 | -0.1016 | +0.6 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 1.5, 0.5 | -0.0616 | -0.0615 | +0.1 |
| tt_025C_1v80 | hold_rising | rise_constraint | 0 | 1.5, 1.5 | -0.099 | -0.0989 | +0.1 |
| ss_125C_1v60 | min_pulse_width | fall_constraint | 0 | 5 | 2.1203 | 2.1211 | +0.8 |
| ss_n40C_1v60 | min_pulse_width | rise_constraint | 0 | 5 | 2.003 | 2.004 | +1.0 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 0 | 1.5 | 0.352 | 0.353 | +1.0 |
| ss_125C_1v60 | min_pulse_width | rise_constraint | 1 | 2.5 | 0.8568 | 0.8578 | +1.0 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 1 | 0.5 | 0.2485 | 0.2492 | +0.7 |
| tt_025C_1v80 | min_pulse_width | rise_constraint | 1 | 1.5 | 0.2909 | 0.2913 | +0.4 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 0.01 | -0.2784 | -0.2788 | -0.4 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 2.5 | 0.6692 | 0.6691 | -0.1 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 0.01 | -0.4671 | -0.4675 | -0.4 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 2.5 | 0.4599 | 0.4597 | -0.2 |
| ss_125C_1v60 | setup_rising | fall_constraint | 0 | 5, 5 | 1.0902 | 1.09 | -0.2 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 0.01 | -0.4332 | -0.4331 | +0.1 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 2.5, 2.5 | 0.9596 | 0.9594 | -0.2 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 5, 2.5 | 0.5212 | 0.5211 | -0.1 |
| ss_n40C_1v60 | setup_rising | fall_constraint | 0 | 5, 5 | 1.7149 | 1.7148 | -0.1 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.5, 0.01 | 0.008 | 0.0078 | -0.2 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.5, 0.5 | 0.2255 | 0.2247 | -0.8 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 0.5, 1.5 | 0.5526 | 0.5519 | -0.7 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 0.01 | -0.0626 | -0.0625 | +0.1 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 0.5 | 0.1533 | 0.1529 | -0.4 |
| tt_025C_1v80 | setup_rising | fall_constraint | 0 | 1.5, 1.5 | 0.4756 | 0.4755 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 0.01 | -0.1125 | -0.1123 | +0.2 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 2.5 | 0.3033 | 0.3032 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 5 | 0.45 | 0.4499 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 0.01 | -0.1803 | -0.1804 | -0.1 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 2.5 | 0.2186 | 0.2181 | -0.5 |
| ss_125C_1v60 | setup_rising | rise_constraint | 0 | 5, 5 | 0.3512 | 0.3507 | -0.5 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 2.5 | 0.3685 | 0.3686 | +0.1 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 2.5, 5 | 0.7945 | 0.7939 | -0.6 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 5, 2.5 | 0.121 | 0.1209 | -0.1 |
| ss_n40C_1v60 | setup_rising | rise_constraint | 0 | 5, 5 | 0.5391 | 0.5392 | +0.1 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 0.01 | 0 | 0.0001 | +0.1 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 0.5 | 0.098 | 0.0986 | +0.6 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 0.5, 1.5 | 0.1536 | 0.154 | +0.4 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 1.5, 0.5 | 0.0875 | 0.0867 | -0.8 |
| tt_025C_1v80 | setup_rising | rise_constraint | 0 | 1.5, 1.5 | 0.1368 | 0.136 | -0.8 |

## Run cost

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 8`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 63 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 0 of them from the cache, in 4467 core-seconds on 8 workers (ngspice-45 : Circuit level simulation program).

Those core-seconds count only the decks that the command simulated. The record holds no every_deck_core_seconds, so the cost of the whole work from an empty cache is not known for this cell.
