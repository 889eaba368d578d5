# dfrtp_4

Written by `python -m nuance report` from the model files and records listed under Sources.

## Sources

The figures of each corner come from its model file, written by the command beside it.

| view | corner | parasitics | made by |
| --- | --- | --- | --- |
| extracted | ss_125C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfrtp_4` |
| extracted | ss_n40C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfrtp_4` |
| extracted | tt_025C_1v80 | C only | `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfrtp_4` |

Each model file records what its numbers were made from.

| corner | ngspice | open_pdks | model library SHA-256 | cell netlist SHA-256 | inv_1 netlist SHA-256 |
| --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | efb92a5047ed | 8e4de3bcf597 |
| ss_n40C_1v60 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | efb92a5047ed | 8e4de3bcf597 |
| tt_025C_1v80 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | 09a131673ed4 | 8e4de3bcf597 |

Other figures come from these records:

- the sign-off report `build/signoff/extracted/report.json` (signoff 1.6c, configuration extracted, verdict OPEN), for the kit medians
- the run record `build/records/sky130_fd_sc_hd__dfrtp_4.extracted.json` of the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfrtp_4 --models models --cache build/cache --records build/records --jobs 5` (ngspice-45 : Circuit level simulation program), for the run cost and the cost of the constraint decks
- the side-by-side record `reports/constraint_search.json` of `python tools/search_side_by_side.py --old 9d5539f --jobs 8 --keep-new build/cache --dense --out reports/constraint_search.json --work build/side` (ngspice-45 : Circuit level simulation program), for the comparison of the two constraint searches

The RESET_B to Q arc (clear) moves Q one way only and holds the fall tables alone (cell_fall and fall_transition). Where a table below has a column for each output edge, the edge that an arc does not have reads none, and the rows of that edge are left out.

## tau and inv_1

tau is the mean slope of inv_1's delay against h in its matched-effort bench (h = 1, 2, 4, 6, 8).

| corner | tau (ps) | C_in of A (fF) | g rise | g fall | p rise | p fall |
| --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | 31.57 | 2.395 | 1.115 | 0.885 | 1.006 | 0.785 |
| ss_n40C_1v60 | 36.18 | 2.243 | 1.189 | 0.811 | 1.111 | 0.649 |
| tt_025C_1v80 | 21.61 | 2.423 | 1.169 | 0.831 | 0.990 | 0.696 |

## Effort of each arc

g and p come from the effort bench, with the related pin driven by two inv_1 stages at effort h and the output loaded with h times the pin's own capacitance. The edge is that of the output. An input effort below the ratio of the pin's capacitance to inv_1's input is out of an inv_1 driver's reach and is not run, so a pin larger than inv_1's input starts above h = 1. The efforts run are listed for each arc.

| corner | arc | C_in (fF) | g rise | p rise | g fall | p fall | h run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | 2.042 | 0.827 | 21.81 | 0.787 | 27.05 | 1, 2, 4, 6, 8 |
| ss_125C_1v60 | RESET_B to Q | 3.696 | none | none | 0.838 | 15.88 | 2, 4, 6, 8 |
| ss_n40C_1v60 | CLK to Q | 1.945 | 0.877 | 20.11 | 0.814 | 27.63 | 1, 2, 4, 6, 8 |
| ss_n40C_1v60 | RESET_B to Q | 3.580 | none | none | 0.665 | 16.37 | 2, 4, 6, 8 |
| tt_025C_1v80 | CLK to Q | 2.071 | 0.704 | 17.78 | 0.675 | 22.18 | 1, 2, 4, 6, 8 |
| tt_025C_1v80 | RESET_B to Q | 3.764 | none | none | 0.740 | 13.42 | 2, 4, 6, 8 |

## Input-transition correction

The effort bench keeps the driver's effort equal to the load's, so its g and p describe the arc only at matched effort. The mismatch testbench sets the driver's effort h_in apart from h, at the points and efforts given in the table, and the compact model

    d = tau * (g * h + p) * (g * h / (g_in * h_in)) ^ alpha

is fitted to it by least squares on relative error. g_in is the logical effort of the driving inv_1 for its output edge (the driver edge), and the worst error is that of the fit over the mismatch testbench.

*Logical Effort: Designing Fast CMOS Circuits*, section 1.5.4, quotes alpha from -0.32 to -0.20 for static gates. The range is given for comparison and sets no limit. Above the range means a weaker dependence on the input transition than in those gates.

| corner | arc | edge | driver edge | points | h | h_in | alpha | g | p | g_in | worst error | against -0.32 to -0.20 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.059 | 0.764 | 21.50 | 1.115 | -3.27% | above |
| ss_125C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.047 | 0.719 | 26.68 | 1.115 | -2.77% | above |
| ss_125C_1v60 | RESET_B to Q | fall | fall | 12 | 1, 2, 4, 8 | 2, 4, 8 | -0.075 | 0.904 | 15.49 | 0.885 | +3.58% | above |
| ss_n40C_1v60 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.076 | 0.802 | 19.70 | 1.189 | -3.88% | above |
| ss_n40C_1v60 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.056 | 0.729 | 27.10 | 1.189 | -3.20% | above |
| ss_n40C_1v60 | RESET_B to Q | fall | fall | 12 | 1, 2, 4, 8 | 2, 4, 8 | -0.061 | 0.704 | 15.91 | 0.811 | -3.21% | above |
| tt_025C_1v80 | CLK to Q | rise | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.061 | 0.646 | 17.27 | 1.169 | -3.13% | above |
| tt_025C_1v80 | CLK to Q | fall | rise | 16 | 1, 2, 4, 8 | 1, 2, 4, 8 | -0.048 | 0.615 | 21.64 | 1.169 | -2.69% | above |
| tt_025C_1v80 | RESET_B to Q | fall | fall | 12 | 1, 2, 4, 8 | 2, 4, 8 | -0.078 | 0.799 | 13.00 | 0.831 | +3.80% | above |

## Compact model on the NLDM grid

The compact model writes no table, because the Liberty tables come from the row models. It is set here against the cell_rise and cell_fall tables measured by ngspice, to show how far it carries. The load of each point gives h = load / C_in, and the input slew gives h_in through inv_1's own output slew against effort (slew = intercept + slope * h). A slew at or below the intercept maps to no positive effort, and its row is counted as outside.

| corner | arc | edge | worst error | at slew (ns) | at load (pF) | points judged | points outside | intercept (ps) | slope (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | +193.57% (+8587.16 ps) | 1.77477 | 1.18638 | 42 | 7 | 22.39 | 33.84 |
| ss_125C_1v60 | CLK to Q | fall | +317.92% (+9238.38 ps) | 0.629961 | 1.18638 | 42 | 7 | 22.39 | 33.84 |
| ss_125C_1v60 | RESET_B to Q | fall | +208.33% (+5430.34 ps) | 0.629961 | 1.18638 | 90 | 10 | 12.76 | 21.97 |
| ss_n40C_1v60 | CLK to Q | rise | +149.48% (+7162.86 ps) | 1.77477 | 0.886546 | 35 | 14 | 28.90 | 42.65 |
| ss_n40C_1v60 | CLK to Q | fall | +351.63% (+8036.98 ps) | 0.223607 | 0.886546 | 35 | 14 | 28.90 | 42.65 |
| ss_n40C_1v60 | RESET_B to Q | fall | +203.60% (+3859.32 ps) | 0.223607 | 0.886546 | 90 | 10 | 10.91 | 18.90 |
| tt_025C_1v80 | CLK to Q | rise | +133.66% (+2208.19 ps) | 1.5 | 0.551157 | 42 | 7 | 15.64 | 25.74 |
| tt_025C_1v80 | CLK to Q | fall | +217.53% (+2419.05 ps) | 0.282311 | 0.551157 | 42 | 7 | 15.64 | 25.74 |
| tt_025C_1v80 | RESET_B to Q | fall | +156.75% (+1367.83 ps) | 0.122474 | 0.551157 | 56 | 0 | 7.60 | 14.99 |

## Side states

An arc that moves its output the same way from more than one side state is measured in each of them, and its written table holds the greater value of the states at each index point. The table counts the index points at which each state is the slower (a tie counts for the state listed first), and gives the largest difference between the states, in percent of the faster state's value, with the point where it occurs.

| corner | arc | table | points where slower (state) | largest difference | at slew (ns) | at load (pF) | slower there |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | RESET_B to Q | cell_fall | 62 (CLK=0 D=1), 0 (CLK=1 D=1, Q written at the CLK edge), 0 (CLK=1 D=0, Q written at the CLK edge), 0 (CLK=0 D=0), 16 (CLK=1 D=1, Q held at the CLK edge), 22 (CLK=1 D=0, Q held at the CLK edge) | +9.22% (+237.02 ps) | 5 | 0.0889487 | CLK=0 D=1 |
| ss_125C_1v60 | RESET_B to Q | fall_transition | 39 (CLK=0 D=1), 0 (CLK=1 D=1, Q written at the CLK edge), 13 (CLK=1 D=0, Q written at the CLK edge), 9 (CLK=0 D=0), 21 (CLK=1 D=1, Q held at the CLK edge), 18 (CLK=1 D=0, Q held at the CLK edge) | +163.19% (+127.79 ps) | 5 | 0.0005 | CLK=0 D=1 |
| ss_n40C_1v60 | RESET_B to Q | cell_fall | 52 (CLK=0 D=1), 0 (CLK=1 D=1, Q written at the CLK edge), 0 (CLK=1 D=0, Q written at the CLK edge), 0 (CLK=0 D=0), 25 (CLK=1 D=1, Q held at the CLK edge), 23 (CLK=1 D=0, Q held at the CLK edge) | +3.24% (+119.11 ps) | 5 | 0.136621 | CLK=0 D=1 |
| ss_n40C_1v60 | RESET_B to Q | fall_transition | 22 (CLK=0 D=1), 1 (CLK=1 D=1, Q written at the CLK edge), 17 (CLK=1 D=0, Q written at the CLK edge), 18 (CLK=0 D=0), 32 (CLK=1 D=1, Q held at the CLK edge), 10 (CLK=1 D=0, Q held at the CLK edge) | +98.23% (+97.64 ps) | 5 | 0.0112878 | CLK=0 D=0 |
| tt_025C_1v80 | RESET_B to Q | cell_fall | 21 (CLK=0 D=1), 0 (CLK=1 D=1, Q written at the CLK edge), 0 (CLK=1 D=0, Q written at the CLK edge), 0 (CLK=0 D=0), 19 (CLK=1 D=1, Q held at the CLK edge), 16 (CLK=1 D=0, Q held at the CLK edge) | +4.59% (+51.59 ps) | 1.5 | 0.171484 | CLK=0 D=1 |
| tt_025C_1v80 | RESET_B to Q | fall_transition | 24 (CLK=0 D=1), 3 (CLK=1 D=1, Q written at the CLK edge), 5 (CLK=1 D=0, Q written at the CLK edge), 0 (CLK=0 D=0), 19 (CLK=1 D=1, Q held at the CLK edge), 5 (CLK=1 D=0, Q held at the CLK edge) | +64.09% (+45.21 ps) | 1.5 | 0.0166006 | CLK=0 D=1 |

## Row-model residuals

Each row of a table (one input slew) is fitted on its own against h = load / C_in, by least squares on relative error, with the row model

    d = tau * (p + g * h + c * sqrt(h) + f / (1 + h / h_s))

h_s is taken from 12 values spaced geometrically between the arc's first and last index load, expressed in h, and the value with the smallest worst residual of the row is kept. A row keeps the three terms p, g and c when four terms fit worse or when it has fewer than five loads. A row of cell_rise or cell_fall also keeps three terms when its four-term slope is zero or negative anywhere between its first and last load.

The worst error is that of the index point nearest its bound, which is 5% of the measured value or 2 ps, whichever is larger. The two residual columns give the largest |relative residual| over the rows of the table, first with three terms in every row and then with the terms that each row keeps, so the difference is what the fourth term gains.

| corner | arc | table | rows with four terms | worst residual, three terms | worst residual, as written | worst error | at slew (ns) | at load (pF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | 7 of 7 | 1.519% | 0.114% | -0.11% (-1.13 ps) | 0.01 | 0.0889487 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | 7 of 7 | 1.223% | 0.150% | -0.15% (-1.31 ps) | 0.01 | 0.00666891 | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | 7 of 7 | 3.168% | 0.665% | -0.67% (-0.55 ps) | 1.77477 | 0.00182605 | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | 7 of 7 | 3.114% | 0.581% | +0.58% (+0.59 ps) | 0.01 | 0.00182605 | yes |
| ss_125C_1v60 | RESET_B to Q | cell_fall | 10 of 10 | 2.853% | 0.414% | +0.41% (+2.46 ps) | 0.01 | 0.0243555 | yes |
| ss_125C_1v60 | RESET_B to Q | fall_transition | 10 of 10 | 12.128% | 2.815% | -2.82% (-6.04 ps) | 1.36989 | 0.0465445 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | 7 of 7 | 0.786% | 0.106% | -0.11% (-0.78 ps) | 0.01 | 0.00605174 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | 7 of 7 | 0.707% | 0.054% | -0.05% (-0.55 ps) | 0.01 | 0.00605174 | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | 7 of 7 | 1.618% | 0.275% | +0.28% (+0.21 ps) | 0.223607 | 0.0017395 | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | 7 of 7 | 2.835% | 0.386% | -0.39% (-0.41 ps) | 0.629961 | 0.0005 | yes |
| ss_n40C_1v60 | RESET_B to Q | cell_fall | 10 of 10 | 1.759% | 0.623% | -0.62% (-4.95 ps) | 0.01 | 0.0732471 | yes |
| ss_n40C_1v60 | RESET_B to Q | fall_transition | 10 of 10 | 9.541% | 4.044% | -4.04% (-10.27 ps) | 5 | 0.0392701 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | 7 of 7 | 1.022% | 0.169% | -0.17% (-0.86 ps) | 0.01 | 0.0533548 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | 7 of 7 | 0.464% | 0.231% | -0.23% (-1.19 ps) | 0.01 | 0.0166006 | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | 7 of 7 | 2.790% | 0.474% | -0.47% (-0.21 ps) | 0.650743 | 0.00160702 | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | 7 of 7 | 3.120% | 0.720% | -0.72% (-0.89 ps) | 1.5 | 0.0533548 | yes |
| tt_025C_1v80 | RESET_B to Q | cell_fall | 6 of 7 | 1.279% | 0.865% | -0.86% (-9.15 ps) | 1.5 | 0.0533548 | yes |
| tt_025C_1v80 | RESET_B to Q | fall_transition | 7 of 7 | 12.301% | 2.362% | -2.36% (-2.47 ps) | 0.650743 | 0.0297611 | yes |

These rows keep three terms. The residual with four terms is that of the best h_s, and reads none where the row has fewer than five loads.

| corner | arc | table | slew (ns) | worst residual, three terms | worst residual, four terms | reason |
| --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | RESET_B to Q | cell_fall | 1.5 | 0.865% | 0.288% | four-term slope not positive at h 0.1328 |

## Slope against load

The wire model reads Rgate from the slope of the written delay against load. Each row of cell_rise and cell_fall therefore records the secant slope of the written table over every index interval whose lower load is at least 6 fF, beside the secant slope that ngspice measured. The table gives the largest difference between the two, as 100 * (fitted / measured - 1), with the slew and the load interval where it occurs. Both slopes are in ps/fF. The bound on this difference comes with the wire checks, so none is applied here.

| corner | arc | table | worst difference | at slew (ns) | between loads (pF) | fitted (ps/fF) | measured (ps/fF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | +1.01% | 5 | 0.00666891 to 0.0243555 | 4.576 | 4.530 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | +2.25% | 5 | 0.00666891 to 0.0243555 | 4.106 | 4.016 | yes |
| ss_125C_1v60 | RESET_B to Q | cell_fall | +22.83% | 1.77477 | 0.0127446 to 0.0243555 | 3.802 | 3.095 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | +1.12% | 0.01 | 0.00605174 to 0.021054 | 5.111 | 5.054 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | +1.44% | 1.77477 | 0.00605174 to 0.021054 | 3.878 | 3.823 | yes |
| ss_n40C_1v60 | RESET_B to Q | cell_fall | -18.03% | 2.9789 | 0.0392701 to 0.0732471 | 1.871 | 2.282 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -1.47% | 1.5 | 0.0166006 to 0.0533548 | 2.162 | 2.194 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | +1.47% | 0.282311 | 0.0166006 to 0.0533548 | 1.731 | 1.705 | yes |
| tt_025C_1v80 | RESET_B to Q | cell_fall | -17.28% | 1.5 | 0.0166006 to 0.0297611 | 2.112 | 2.553 | yes |

## Interpolation between index points

Every arc is also simulated at points between its index points: the geometric midpoint of every interval of each axis at every index value of the other, and the centre of every cell. There the bilinear value of the written table is compared with ngspice. The point label names the interval and the index of the other axis, or the intervals of a cell. The bound is 5% of the measured value or 2 ps, whichever is larger. An arc that misses it gains index points in refinement rounds, and is left out of the library when it still misses.

| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -2.46% (-33.96 ps) | slew 5-6, load 2-3 | 2.9789 | 0.0127446 | 5% (69.12 ps) | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -2.46% (-39.87 ps) | slew 5-6, load 3-4 | 2.9789 | 0.0465445 | 5% (81.17 ps) | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | -1.15% (-1.48 ps) | load 2-3 at slew 0 | 0.01 | 0.0127446 | 5% (6.45 ps) | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | -1.30% (-1.73 ps) | slew 5-6, load 2-3 | 2.9789 | 0.0127446 | 5% (6.68 ps) | yes |
| ss_125C_1v60 | RESET_B to Q | cell_fall | -1.37% (-21.56 ps) | slew 7-8 at load 1 | 2.29932 | 0.00182605 | 5% (78.94 ps) | yes |
| ss_125C_1v60 | RESET_B to Q | fall_transition | +3.28% (+4.55 ps) | slew 6-7, load 2-3 | 1.55924 | 0.00921914 | 5% (6.95 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -1.86% (-30.62 ps) | slew 5-6, load 2-3 | 2.9789 | 0.0112878 | 5% (82.12 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | -1.77% (-37.92 ps) | slew 5-6, load 4-5 | 2.9789 | 0.136621 | 5% (107.03 ps) | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.61% (+1.61 ps) | slew 4-5, load 3-4 | 1.05737 | 0.0392701 | 5% (13.28 ps) | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +1.11% (+8.76 ps) | slew 2-3, load 5-6 | 0.133221 | 0.475306 | 5% (39.63 ps) | yes |
| ss_n40C_1v60 | RESET_B to Q | cell_fall | -1.11% (-31.59 ps) | slew 8-9 at load 0 | 3.85934 | 0.0005 | 5% (142.63 ps) | yes |
| ss_n40C_1v60 | RESET_B to Q | fall_transition | -4.86% (-13.07 ps) | load 5-6 at slew 9 | 5 | 0.0536323 | 5% (13.45 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -1.55% (-9.96 ps) | slew 5-6, load 3-4 | 0.987985 | 0.0297611 | 5% (32.17 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | -1.68% (-12.14 ps) | slew 5-6, load 3-4 | 0.987985 | 0.0297611 | 5% (36.20 ps) | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | -0.86% (-0.56 ps) | load 2-3 at slew 4 | 0.282311 | 0.00925972 | 5% (3.28 ps) | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | -1.53% (-1.50 ps) | slew 2-3, load 3-4 | 0.0806684 | 0.0297611 | 5% (4.91 ps) | yes |
| tt_025C_1v80 | RESET_B to Q | cell_fall | -2.39% (-17.46 ps) | slew 5-6 at load 0 | 0.987985 | 0.0005 | 5% (36.54 ps) | yes |
| tt_025C_1v80 | RESET_B to Q | fall_transition | -4.26% (-2.99 ps) | slew 5-6 at load 0 | 0.987985 | 0.0005 | 5% (3.51 ps) | yes |

The index points added by refinement are listed per arc.

| corner | arc | index_1 added (ns) | index_2 added (pF) | rounds | kept |
| --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | none | none | 0 | yes |
| ss_125C_1v60 | RESET_B to Q | 1.05737, 1.36989, 2.9789 | 0.169985, 0.0127446, 0.0465445 | 3 | yes |
| ss_n40C_1v60 | CLK to Q | none | none | 0 | yes |
| ss_n40C_1v60 | RESET_B to Q | 2.9789, 2.29932, 2.61714 | 0.0392701, 0.136621, 0.0112878 | 3 | yes |
| tt_025C_1v80 | CLK to Q | none | none | 0 | yes |
| tt_025C_1v80 | RESET_B to Q | none | 0.0297611 | 1 | yes |

### Error of every point

The histograms count the error of the Liberty value against ngspice, in percent, at every point and in every table of every arc of the corner. Each bin holds its lower edge. An error of 5% or more can still be inside the bound where 2 ps is the larger.

```
ss_125C_1v60, 1014 errors
below 0.5%    ########################################  581
0.5 to 1%     ##############                            209
1 to 2%       ############                              172
2 to 3%       ###                                        50
3 to 5%       #                                           2
5% and above                                              0
```

```
ss_n40C_1v60, 1014 errors
below 0.5%    ########################################  638
0.5 to 1%     ##########                                152
1 to 2%       ##########                                161
2 to 3%       ###                                        40
3 to 5%       #                                          23
5% and above                                              0
```

```
tt_025C_1v80, 770 errors
below 0.5%    ########################################  424
0.5 to 1%     ###################                       198
1 to 2%       #########                                  99
2 to 3%       ####                                       44
3 to 5%       #                                           5
5% and above                                              0
```

## Kit median

The median error of the library's delay and slew tables against the kit's own tables at the same corner, as `signoff` gives it in the sign-off report under Sources. Each median is taken over every cell of the merged library at that corner, not over this cell alone, and the cells are listed below the figures. The kit ships no table at ss_125C_1v60, so that corner is not compared. The figures that end in constraints_pct compare the setup, hold and pulse width tables in the same way. `signoff` prints them without a bound, because the kit's constraint criterion is not known.

| figure | value (%) |
| --- | --- |
| kit_median_error_ss_n40C_1v60_constraints_pct | 15.02 |
| kit_median_error_ss_n40C_1v60_extracted_pct | 6.76 |
| kit_median_error_tt_025C_1v80_constraints_pct | 13.95 |
| kit_median_error_tt_025C_1v80_extracted_pct | 3.59 |

The merged library of that sign-off run held these cells.

| corner | cells |
| --- | --- |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4 |

## Constraints

The kit's index points of each constraint table are searched in a deck of its own, and its held-out and added points in later decks. The least and greatest value of each table are given with the index point where they occur, as the slew of the related pin and then that of the constrained pin. A pulse width table has the related slew only. Setup and hold values can be negative. The index gives the points of each slew, the kit's and those that refinement added; the held-out error is that of the worst held-out point, the table read bilinearly less the end of the point's last bracket further from it, against its bound of 5 % or 2 ps.

| corner | pin | related pin | timing type | table | index | least (ns) | at slews (ns) | greatest (ns) | at slews (ns) | held-out error (ps) | bound (ps) | probes | core-seconds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | 21x22 | -0.1695 | 5, 0.01 | 0.862 | 0.01, 5 | +1.97 | 2.00 | 4844 | 2046.7 |
| ss_125C_1v60 | D | CLK | setup_rising | fall_constraint | 21x22 | -0.4554 | 5, 0.01 | 1.838 | 0.01, 5 | +2.00 | 2.00 | 5078 | 1905.7 |
| ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | 16x27 | -0.6704 | 0.01, 5 | 0.1974 | 5, 0.01 | -1.99 | 2.00 | 3653 | 1595.4 |
| ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | 16x27 | -1.2846 | 0.01, 5 | 0.5754 | 5, 0.01 | +1.98 | 2.00 | 3624 | 1661.0 |
| ss_125C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | 23x39, left out | -1.2785 | 5, 0.01 | 1.9522 | 0.01, 5 | +2.84 | 2.00 | 9789 | 3958.5 |
| ss_125C_1v60 | RESET_B | CLK | removal_rising | rise_constraint | 3x3 | 0.507 | 0.01, 0.01 | 2.5484 | 5, 5 | -26.75 | 28.39 | 188 | 73.1 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 6 | 0.3273 | 0.01 | 1.2445 | 5 | -21.78 | 55.54 | 190 | 88.7 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 6 | 0.3836 | 0.01 | 2.1119 | 5 | +7.84 | 25.49 | 208 | 103.9 |
| ss_125C_1v60 | RESET_B | RESET_B | min_pulse_width | fall_constraint | 3 | 0.6018 | 0.01 | 3.7572 | 5 | +13.79 | 35.09 | 316 | 140.2 |
| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | 17x15 | -0.5295 | 5, 0.01 | 1.3768 | 0.01, 5 | +1.98 | 2.00 | 3004 | 1148.9 |
| ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | 17x15 | -0.8446 | 5, 0.01 | 2.9106 | 0.01, 5 | +1.99 | 2.00 | 3023 | 1189.6 |
| ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | 16x27 | -1.1409 | 0.01, 5 | 0.5746 | 5, 0.01 | -1.21 | 2.00 | 4010 | 1738.1 |
| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | 16x27 | -2.1258 | 0.01, 5 | 1.082 | 5, 0.01 | -1.12 | 2.00 | 3720 | 1515.8 |
| ss_n40C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | 12x39, left out | -1.7279 | 5, 0.01 | 2.0701 | 0.01, 5 | +14.19 | 2.00 | 5384 | 2196.2 |
| ss_n40C_1v60 | RESET_B | CLK | removal_rising | rise_constraint | 3x4 | 0.5638 | 0.01, 0.01 | 4.0439 | 5, 5 | -22.50 | 31.56 | 251 | 104.2 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 7 | 0.3129 | 0.01 | 2.0069 | 5 | +10.67 | 20.79 | 232 | 100.2 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 7 | 0.5024 | 0.01 | 4.787 | 5 | +32.85 | 33.77 | 254 | 118.0 |
| ss_n40C_1v60 | RESET_B | RESET_B | min_pulse_width | fall_constraint | 4 | 0.7249 | 0.01 | 5.8607 | 5 | +8.79 | 37.01 | 440 | 210.6 |
| tt_025C_1v80 | D | CLK | setup_rising | rise_constraint | 11x10 | -0.0089 | 1.13975, 0.01 | 0.2627 | 0.01, 1.5 | +2.00 | 2.00 | 1253 | 264.9 |
| tt_025C_1v80 | D | CLK | setup_rising | fall_constraint | 11x10 | -0.0587 | 1.5, 0.01 | 0.6644 | 0.01, 1.5 | +2.00 | 2.00 | 1258 | 253.2 |
| tt_025C_1v80 | D | CLK | hold_rising | rise_constraint | 13x10 | -0.1899 | 0.01, 1.5 | 0.0293 | 1.13975, 0.01 | -1.89 | 2.00 | 1401 | 312.6 |
| tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | 13x10 | -0.4786 | 0.01, 1.5 | 0.1368 | 1.5, 0.01 | +2.00 | 2.00 | 1096 | 260.2 |
| tt_025C_1v80 | RESET_B | CLK | recovery_rising | rise_constraint | 14x12 | -0.4498 | 1.5, 0.01 | 0.3609 | 0.01, 1.5 | +2.00 | 2.00 | 1772 | 359.6 |
| tt_025C_1v80 | RESET_B | CLK | removal_rising | rise_constraint | 3x3 | 0.2857 | 0.01, 0.01 | 0.915 | 1.5, 1.5 | +12.45 | 14.57 | 160 | 33.7 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | rise_constraint | 5 | 0.1861 | 0.01 | 0.3611 | 1.5 | -5.56 | 17.56 | 128 | 37.8 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | fall_constraint | 5 | 0.2224 | 0.01 | 0.9283 | 1.5 | +2.53 | 11.22 | 136 | 39.8 |
| tt_025C_1v80 | RESET_B | RESET_B | min_pulse_width | fall_constraint | 3 | 0.3449 | 0.01 | 1.4138 | 1.5 | +13.80 | 19.11 | 268 | 71.2 |

The constraint tables of each corner add up as follows.

| corner | tables | probes | core-seconds |
| --- | --- | --- | --- |
| ss_125C_1v60 | 9 | 27890 | 11573.2 |
| ss_n40C_1v60 | 9 | 20318 | 8321.6 |
| tt_025C_1v80 | 9 | 7472 | 1633.0 |

The last characterisation of the cell (Sources) ran 224 constraint decks, which took 21528.0 core-seconds when each ran, from the cache or not.

## Constraint search, side by side

The search of commit 9d5539f (old) and the present search ran the constraint decks of dfxtp_1 and dfrtp_4 at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80 in one run (Sources). The decks of the two searches alternated on 8 workers, and those of one table differ only in their control lines. A transient count holds the reference probes. The largest difference is the largest absolute difference between the present and the old value over the points of a deck. A value is inside when it lies in the old search's final bracket widened by 1 ps on each side.

| deck | transients a point, old (mean, largest) | transients a point, present (mean, largest) | core-s, old | core-s, present | largest difference (ps) | all inside |
| --- | --- | --- | --- | --- | --- | --- |
| constraint_hold_rising_D_fall_dfrtp_4_ss_125C_1v60 | 9.22, 14 | 6.33, 9 | 249.3 | 176.3 | 0.70 | yes |
| constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | 8.89, 14 | 7.11, 10 | 223.1 | 173.4 | 0.30 | yes |
| constraint_hold_rising_D_fall_dfrtp_4_tt_025C_1v80 | 9.22, 14 | 5.56, 7 | 47.8 | 28.9 | 0.70 | yes |
| constraint_hold_rising_D_rise_dfrtp_4_ss_125C_1v60 | 10.89, 16 | 6.22, 10 | 306.6 | 179.8 | 0.90 | yes |
| constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | 12.56, 16 | 7.22, 12 | 375.9 | 233.6 | 0.60 | yes |
| constraint_hold_rising_D_rise_dfrtp_4_tt_025C_1v80 | 10.44, 15 | 7.11, 10 | 63.9 | 49.0 | 0.60 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_125C_1v60 | 14.00, 15 | 11.33, 14 | 144.3 | 128.3 | 0.50 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 12.67, 16 | 139.2 | 136.9 | 0.30 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_tt_025C_1v80 | 12.67, 14 | 10.00, 12 | 36.5 | 28.3 | 0.40 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_125C_1v60 | 13.33, 15 | 12.00, 14 | 122.6 | 109.3 | 0.70 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | 13.67, 16 | 13.33, 16 | 121.6 | 131.6 | 0.10 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_tt_025C_1v80 | 12.67, 14 | 8.67, 10 | 28.9 | 22.6 | 0.50 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_125C_1v60 | 12.33, 13 | 10.00, 10 | 104.6 | 80.6 | 0.40 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 12.00, 14 | 100.9 | 88.4 | 0.20 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_tt_025C_1v80 | 12.00, 13 | 8.00, 8 | 22.3 | 18.4 | 0.30 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_125C_1v60 | 12.33, 13 | 10.00, 10 | 86.0 | 69.9 | 0.60 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 12.00, 14 | 104.1 | 93.9 | 0.30 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_tt_025C_1v80 | 11.67, 13 | 9.33, 10 | 23.6 | 18.1 | 0.70 | yes |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_125C_1v60 | 14.33, 15 | 12.00, 14 | 86.4 | 73.2 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 13.33, 16 | 90.6 | 91.6 | 0.50 | yes |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_tt_025C_1v80 | 13.00, 14 | 8.67, 10 | 18.7 | 14.5 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_125C_1v60 | 13.33, 15 | 12.00, 14 | 107.7 | 99.8 | 0.50 | yes |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 12.67, 14 | 115.8 | 108.7 | 0.20 | yes |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_tt_025C_1v80 | 12.67, 14 | 10.00, 12 | 27.0 | 26.2 | 0.40 | yes |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_ss_125C_1v60 | 14.33, 15 | 12.00, 14 | 131.1 | 98.8 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 13.33, 16 | 130.9 | 122.8 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_tt_025C_1v80 | 13.00, 14 | 8.67, 10 | 26.4 | 25.6 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_ss_125C_1v60 | 13.33, 15 | 12.00, 14 | 130.7 | 117.3 | 0.30 | yes |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_ss_n40C_1v60 | 13.33, 15 | 12.67, 14 | 128.4 | 124.0 | 0.70 | yes |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_tt_025C_1v80 | 12.67, 14 | 10.00, 12 | 34.3 | 31.5 | 0.40 | yes |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_125C_1v60 | 8.78, 13 | 8.44, 12 | 235.0 | 231.2 | 0.50 | yes |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | 9.00, 13 | 8.22, 10 | 242.0 | 253.0 | 0.40 | yes |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_tt_025C_1v80 | 8.67, 13 | 6.11, 8 | 44.9 | 39.0 | 0.50 | yes |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_125C_1v60 | 12.00, 15 | 10.00, 12 | 326.4 | 265.9 | 0.80 | yes |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | 12.00, 15 | 10.00, 12 | 337.6 | 286.1 | 0.60 | yes |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_tt_025C_1v80 | 11.22, 14 | 8.22, 10 | 55.5 | 54.1 | 0.40 | yes |
| constraint_setup_rising_D_fall_dfrtp_4_ss_125C_1v60 | 10.89, 15 | 7.00, 10 | 224.1 | 151.3 | 0.80 | yes |
| constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | 11.33, 15 | 7.67, 10 | 252.7 | 174.0 | 0.60 | yes |
| constraint_setup_rising_D_fall_dfrtp_4_tt_025C_1v80 | 10.67, 13 | 5.89, 9 | 44.0 | 28.0 | 0.60 | yes |
| constraint_setup_rising_D_rise_dfrtp_4_ss_125C_1v60 | 10.00, 14 | 6.22, 10 | 236.3 | 160.6 | 0.80 | yes |
| constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | 10.00, 14 | 8.00, 12 | 230.3 | 198.4 | 0.50 | yes |
| constraint_setup_rising_D_rise_dfrtp_4_tt_025C_1v80 | 9.56, 13 | 6.22, 8 | 49.3 | 32.8 | 0.70 | yes |

Every present value of this cell lies inside.

| cells | tables | points | transients a point, old | transients a point, present | core-s, old | core-s, present | saving (core-s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfrtp_4 | 42 | 234 | 11.16 | 8.48 | 5607.3 | 4575.7 | 1031.6 (18.4 %) |
| all | 66 | 378 | 11.15 | 8.20 | 7490.5 | 5981.3 | 1509.2 (20.1 %) |

### Dense check

At ss_n40C_1v60, up to three points of every table (the diagonal of a 3 by 3 table, every point of a pulse width table) were searched alone by the present search to 0.2 ps, starting at the present value with a first step of 1 ps. A point alone has its own reference probe, placed for its own ramps. The 66 decks ran in a second pool after the side-by-side decks and took 1273.0 core-seconds, which the totals above leave out. Each distance is a value minus the dense passing end, and a value found to 1 ps lies -0.2 to +1 ps above it.

| deck | point | dense passing end (ns) | old above (ps) | present above (ps) | both in band | reference alone minus table (ps) | transients |
| --- | --- | --- | --- | --- | --- | --- | --- |
| constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.1844 | -0.30 | +0.00 | **no** | -0.30 | 4 |
| constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | 0.3898 | +0.20 | +0.60 | yes | +0.60 | 7 |
| constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | 0.5695 | +0.00 | -0.20 | yes | -1.50 | 6 |
| constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.2636 | +0.00 | +0.40 | yes | +0.00 | 7 |
| constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c1_1 | 0.9615 | +0.20 | +0.20 | yes | +0.00 | 5 |
| constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c2_2 | 1.7157 | +0.20 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.0763 | +0.10 | +0.70 | yes | +0.00 | 7 |
| constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.3019 | +0.00 | +0.60 | yes | +0.00 | 7 |
| constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | -0.4635 | +0.60 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.0376 | -0.10 | +0.20 | yes | +0.00 | 5 |
| constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.6786 | +0.30 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c2_2 | -1.3758 | +0.40 | +0.20 | yes | +0.00 | 5 |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.3811 | -0.50 | -0.20 | **no** | -0.40 | 6 |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.2530 | +0.30 | +0.40 | yes | +0.10 | 7 |
| constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c2_1 | -0.8371 | -10.10 | -9.80 | **no** | -4.70 | 11 |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.5638 | +0.60 | +0.00 | yes |  | 5 |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | 2.4946 | +0.50 | +0.20 | yes |  | 5 |
| constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | 4.0439 | +0.60 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.3129 | -0.10 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 1.3378 | +0.70 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 2.0066 | +0.20 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.2742 | +0.00 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 1.2840 | +0.30 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 1.9199 | -0.10 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.4221 | +0.00 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 2.8187 | +0.50 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 4.7865 | +0.70 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.5019 | +0.40 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 2.7559 | +0.00 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 4.6822 | +0.20 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.7240 | +0.60 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.4776 | +0.00 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.8605 | +0.60 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.6190 | +0.30 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.0097 | +0.40 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.0888 | +0.10 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.7246 | +0.00 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.4773 | +0.30 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s2_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.8601 | +0.00 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.6205 | +0.70 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.0115 | +0.50 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_RESET_B_fall_s3_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.0909 | +0.90 | +0.50 | yes |  | 5 |

39 of 42 points of this cell have both values in the band. The points outside it are constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 c0_0, constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 c0_0, constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 c2_1.

These points could not be cut out alone: constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 c2_2 (dense_constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60_c2_2 point c0_0: the reference probe needs a 20.567 ns transient, over 20 ns).

## Run cost

The last characterisation of this cell (Sources) ran 354 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 344 of them from the cache, in 372.9 core-seconds on 5 workers.

Those core-seconds (core_seconds) count only the decks that the command simulated. Every deck of the work, cached or not, took 24826.8 core-seconds when it ran (every_deck_core_seconds), which is the cost of the whole work from an empty cache.
