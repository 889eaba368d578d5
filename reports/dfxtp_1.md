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

g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and the output loaded with h times the pin's own capacitance. The edge is that of the output.

| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall |
| --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | 2.008 | 1.163 | 15.37 | 0.863 | 16.80 |
| ss_n40C_1v60 | CLK to Q | 1.911 | 1.376 | 14.78 | 0.847 | 17.15 |
| tt_025C_1v80 | CLK to Q | 2.037 | 1.106 | 13.02 | 0.743 | 13.93 |

## Input-transition correction

The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h over 16 points, and the compact model

    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha

is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 for its output edge (the driver edge), and the worst error is that of the fit over the mismatch testbench.

*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from -0.32 to -0.20 for static gates. The range is given for comparison and sets no limit. Above the range means a weaker dependence on the input transition than in those gates.

| corner | arc | edge | driver edge | alpha | g | p | g_in | worst error | against -0.32 to -0.20 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | rise | -0.076 | 1.156 | 15.52 | 1.115 | -3.37% | above |
| ss_125C_1v60 | CLK to Q | fall | rise | -0.072 | 0.812 | 16.56 | 1.115 | -3.55% | above |
| ss_n40C_1v60 | CLK to Q | rise | rise | -0.092 | 1.397 | 15.12 | 1.189 | -3.93% | above |
| ss_n40C_1v60 | CLK to Q | fall | rise | -0.085 | 0.773 | 16.71 | 1.189 | -4.24% | above |
| tt_025C_1v80 | CLK to Q | rise | rise | -0.074 | 1.103 | 13.04 | 1.168 | -3.02% | above |
| tt_025C_1v80 | CLK to Q | fall | rise | -0.072 | 0.694 | 13.51 | 1.168 | -3.38% | above |

These figures come from the following runs.

- ss_125C_1v60 from `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- ss_n40C_1v60 from `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1`
- tt_025C_1v80 from `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1`
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/fresh2-cache --records build/records --jobs 7` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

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
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/fresh2-cache --records build/records --jobs 7` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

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
- the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/fresh2-cache --records build/records --jobs 7` (recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`)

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

The median error of the library's delay and slew tables against the kit's own tables at the same corner, as `signoff` reports it over every cell present in the merged library. The kit ships no table at ss_125C_1v60, so that corner is not compared. The figures that end in constraints_pct compare the setup, hold and pulse width tables in the same way. `signoff` prints them without a bound, because the kit's constraint criterion is not known.

| figure | value (%) |
| --- | --- |
| kit_median_error_ss_n40C_1v60_constraints_pct | 16.47 |
| kit_median_error_ss_n40C_1v60_extracted_pct | 9.05 |
| kit_median_error_tt_025C_1v80_constraints_pct | 12.31 |
| kit_median_error_tt_025C_1v80_extracted_pct | 5.46 |

## Constraints

Each constraint table is searched in a deck of its own. The least and greatest value of each table are given with the index point where they occur, as the slew of the related pin and then that of the constrained pin. A pulse width table has the related slew only. Setup and hold values can be negative.

| corner | pin | related pin | timing type | table | least (ns) | at slews (ns) | greatest (ns) | at slews (ns) | probes | core-seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | -0.179688 | 5, 0.01 | 0.832031 | 0.01, 5 | 117 | 223.6 |
| ss_125C_1v60 | D | CLK | setup_rising | fall_constraint | -0.466797 | 5, 0.01 | 1.83398 | 0.01, 5 | 124 | 242.6 |
| ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | -0.59375 | 0.01, 5 | 0.194336 | 5, 0.01 | 117 | 248.2 |
| ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | -1.31836 | 0.01, 5 | 0.556641 | 5, 0.01 | 122 | 251.4 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.273301 | 0.01 | 1.23607 | 5 | 74 | 121.6 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.379648 | 0.01 | 2.12089 | 5 | 76 | 145.4 |
| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | -0.519531 | 5, 0.01 | 1.33887 | 0.01, 5 | 121 | 233.5 |
| ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | -0.861328 | 5, 0.01 | 2.91992 | 0.01, 5 | 124 | 238.6 |
| ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | -1.07129 | 0.01, 5 | 0.569336 | 5, 0.01 | 120 | 256.7 |
| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | -2.21094 | 0.01, 5 | 1.06641 | 5, 0.01 | 123 | 253.6 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 0.292637 | 0.01 | 2.00475 | 5 | 76 | 109.8 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 0.491797 | 0.01 | 4.8066 | 5 | 77 | 127.8 |
| tt_025C_1v80 | D | CLK | setup_rising | rise_constraint | -0.00585937 | 1.5, 0.01 | 0.254883 | 0.01, 1.5 | 117 | 64.0 |
| tt_025C_1v80 | D | CLK | setup_rising | fall_constraint | -0.0625 | 1.5, 0.01 | 0.667969 | 0.01, 1.5 | 117 | 61.8 |
| tt_025C_1v80 | D | CLK | hold_rising | rise_constraint | -0.164062 | 0.01, 1.5 | 0.0253906 | 0.5, 0.01 | 117 | 63.2 |
| tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | -0.496094 | 0.01, 1.5 | 0.129883 | 1.5, 0.01 | 117 | 61.7 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | rise_constraint | 0.155352 | 0.01 | 0.352288 | 1.5 | 72 | 42.9 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | fall_constraint | 0.223027 | 0.01 | 0.920415 | 1.5 | 72 | 40.0 |

The constraint tables of each corner add up as follows.

| corner | tables | probes | core-seconds |
| --- | --- | --- | --- |
| ss_125C_1v60 | 6 | 630 | 1232.8 |
| ss_n40C_1v60 | 6 | 641 | 1220.0 |
| tt_025C_1v80 | 6 | 612 | 333.6 |

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/fresh2-cache --records build/records --jobs 7`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 24 constraint decks in 2786.2 core-seconds.

## Run cost

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/fresh2-cache --records build/records --jobs 7`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 63 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 0 of them from the cache, in 4581.9 core-seconds on 7 workers (ngspice-45 : Circuit level simulation program).
