# dfxtp_1

Written by `python -m nuance report` from the model files and records listed under Sources.

## Sources

The figures of each corner come from its model file, written by the command beside it.

| view | corner | parasitics | made by |
| --- | --- | --- | --- |
| extracted | ss_125C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_125C_1v60 --cell sky130_fd_sc_hd__dfxtp_1` |
| extracted | ss_n40C_1v60 | R and C | `python -m nuance characterise --view extracted --corner ss_n40C_1v60 --cell sky130_fd_sc_hd__dfxtp_1` |
| extracted | tt_025C_1v80 | C only | `python -m nuance characterise --view extracted --corner tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1` |

Each model file records what its numbers were made from.

| corner | ngspice | open_pdks | model library SHA-256 | cell netlist SHA-256 | inv_1 netlist SHA-256 |
| --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | 08d7cb94220c | 8e4de3bcf597 |
| ss_n40C_1v60 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | 08d7cb94220c | 8e4de3bcf597 |
| tt_025C_1v80 | ngspice-45 : Circuit level simulation program | 1.0.493 | ac0b1a249c42 | 934a28e7c3a2 | 8e4de3bcf597 |

Other figures come from these records:

- the sign-off report `build/signoff/extracted/report.json` (signoff 1.6c, configuration extracted, verdict OPEN), for the kit medians
- the run record `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json` of the last characterisation of the cell, `python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --records build/records --jobs 2` (ngspice-45 : Circuit level simulation program), for the run cost and the cost of the constraint decks
- the side-by-side record `reports/constraint_search.json` of `python tools/search_side_by_side.py --old 9d5539f --jobs 8 --keep-new build/cache --dense --out reports/constraint_search.json --work build/side` (ngspice-45 : Circuit level simulation program), for the comparison of the two constraint searches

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
| ss_125C_1v60 | CLK to Q | 2.009 | 1.162 | 15.36 | 0.862 | 16.79 | 1, 2, 4, 6, 8 |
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

## Compact model on the NLDM grid

The compact model writes no table, because the Liberty tables come from the row models. It is set here against the cell_rise and cell_fall tables measured by ngspice, to show how far it carries. The load of each point gives h = load / C_in, and the input slew gives h_in through inv_1's own output slew against effort (slew = intercept + slope * h). A slew at or below the intercept maps to no positive effort, and its row is counted as outside.

| corner | arc | edge | worst error | at slew (ns) | at load (pF) | points judged | points outside | intercept (ps) | slope (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | rise | -42.40% (-577.14 ps) | 5 | 0.00442418 | 42 | 7 | 22.39 | 33.84 |
| ss_125C_1v60 | CLK to Q | fall | +63.77% (+1673.69 ps) | 0.629961 | 0.346384 | 42 | 7 | 22.39 | 33.84 |
| ss_n40C_1v60 | CLK to Q | rise | -48.94% (-892.19 ps) | 5 | 0.00403728 | 35 | 14 | 28.90 | 42.65 |
| ss_n40C_1v60 | CLK to Q | fall | +85.98% (+1760.11 ps) | 0.629961 | 0.263224 | 35 | 14 | 28.90 | 42.65 |
| tt_025C_1v80 | CLK to Q | rise | +26.38% (+445.74 ps) | 1.5 | 0.162058 | 42 | 7 | 15.64 | 25.74 |
| tt_025C_1v80 | CLK to Q | fall | +46.88% (+424.44 ps) | 0.282311 | 0.162058 | 42 | 7 | 15.64 | 25.74 |

## Row-model residuals

Each row of a table (one input slew) is fitted on its own against h = load / C_in, by least squares on relative error, with the row model

    d = tau * (p + g * h + c * sqrt(h) + f / (1 + h / h_s))

h_s is taken from 12 values spaced geometrically between the arc's first and last index load, expressed in h, and the value with the smallest worst residual of the row is kept. A row keeps the three terms p, g and c when four terms fit worse or when it has fewer than five loads. A row of cell_rise or cell_fall also keeps three terms when its four-term slope is zero or negative anywhere between its first and last load.

The worst error is that of the index point nearest its bound, which is 5% of the measured value or 2 ps, whichever is larger. The two residual columns give the largest |relative residual| over the rows of the table, first with three terms in every row and then with the terms that each row keeps, so the difference is what the fourth term gains.

| corner | arc | table | rows with four terms | worst residual, three terms | worst residual, as written | worst error | at slew (ns) | at load (pF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | 7 of 7 | 0.339% | 0.031% | +0.03% (+0.19 ps) | 0.01 | 0.0131603 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | 7 of 7 | 0.602% | 0.062% | +0.06% (+0.46 ps) | 0.01 | 0.0391467 | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | 7 of 7 | 0.450% | 0.262% | -0.26% (-1.60 ps) | 5 | 0.0391467 | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | 7 of 7 | 1.361% | 0.166% | +0.17% (+0.20 ps) | 5 | 0.0131603 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | 7 of 7 | 0.114% | 0.010% | +0.01% (+0.07 ps) | 0.01 | 0.0114722 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | 7 of 7 | 0.600% | 0.033% | -0.03% (-0.20 ps) | 0.01 | 0.00142079 | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | 7 of 7 | 0.196% | 0.101% | -0.10% (-0.07 ps) | 5 | 0.00142079 | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | 7 of 7 | 1.790% | 0.314% | +0.31% (+0.65 ps) | 0.0281727 | 0.0325992 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | 7 of 7 | 0.150% | 0.022% | -0.02% (-0.06 ps) | 0.01 | 0.00131045 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | 7 of 7 | 0.637% | 0.040% | +0.04% (+0.12 ps) | 0.01 | 0.00343455 | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | 7 of 7 | 0.523% | 0.081% | +0.08% (+0.54 ps) | 1.5 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | 7 of 7 | 2.024% | 0.212% | +0.19% (+0.21 ps) | 0.0230506 | 0.0235923 | yes |

No row keeps three terms.

## Slope against load

The wire model reads Rgate from the slope of the written delay against load. Each row of cell_rise and cell_fall therefore records the secant slope of the written table over every index interval whose lower load is at least 6 fF, beside the secant slope that ngspice measured. The table gives the largest difference between the two, as 100 * (fitted / measured - 1), with the slew and the load interval where it occurs. Both slopes are in ps/fF. The bound on this difference comes with the wire checks, so none is applied here.

| corner | arc | table | worst difference | at slew (ns) | between loads (pF) | fitted (ps/fF) | measured (ps/fF) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -0.10% | 0.01 | 0.0131603 to 0.0391467 | 10.492 | 10.503 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | +0.50% | 5 | 0.0131603 to 0.0391467 | 5.538 | 5.511 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -0.05% | 0.01 | 0.0114722 to 0.0325992 | 15.067 | 15.074 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | +0.16% | 5 | 0.0114722 to 0.0325992 | 4.631 | 4.623 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -0.11% | 0.01 | 0.00900162 to 0.0235923 | 7.442 | 7.450 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | +0.17% | 0.01 | 0.0235923 to 0.0618331 | 3.230 | 3.224 | yes |

## Interpolation between index points

Every arc is also simulated at points between its index points: the geometric midpoint of every interval of each axis at every index value of the other, and the centre of every cell. There the bilinear value of the written table is compared with ngspice. The point label names the interval and the index of the other axis, or the intervals of a cell. The bound is 5% of the measured value or 2 ps, whichever is larger. An arc that misses it gains index points in refinement rounds, and is left out of the library when it still misses.

| corner | arc | table | worst error | point | at slew (ns) | at load (pF) | bound | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -2.67% (-29.74 ps) | slew 5-6, load 0-1 | 2.9789 | 0.000862354 | 5% (55.60 ps) | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -2.75% (-31.38 ps) | slew 5-6, load 1-2 | 2.9789 | 0.00256518 | 5% (57.05 ps) | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | +0.45% (+0.32 ps) | slew 5-6, load 1-2 | 2.9789 | 0.00256518 | 5% (3.52 ps) | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | +0.58% (+1.08 ps) | slew 1-2, load 3-4 | 0.0472871 | 0.0226976 | 5% (9.28 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | -1.96% (-27.27 ps) | slew 5-6, load 0-1 | 2.9789 | 0.000842849 | 5% (69.52 ps) | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | -1.91% (-27.98 ps) | slew 5-6, load 1-2 | 2.9789 | 0.00239502 | 5% (73.15 ps) | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.22% (+0.19 ps) | load 1-2 at slew 3 | 0.223607 | 0.00239502 | 5% (4.20 ps) | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +0.70% (+0.93 ps) | slew 1-2, load 3-4 | 0.0472871 | 0.0193387 | 5% (6.65 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | -1.59% (-7.31 ps) | slew 5-6, load 0-1 | 0.987985 | 0.00080946 | 5% (23.01 ps) | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | -1.60% (-7.87 ps) | slew 5-6, load 2-3 | 0.987985 | 0.00556026 | 5% (24.57 ps) | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | +0.40% (+0.30 ps) | slew 2-3, load 2-3 | 0.0806684 | 0.00556026 | 5% (3.77 ps) | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | +0.54% (+0.40 ps) | load 3-4 at slew 6 | 1.5 | 0.0145729 | 5% (3.71 ps) | yes |

The index points added by refinement are listed per arc.

| corner | arc | index_1 added (ns) | index_2 added (pF) | rounds | kept |
| --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | none | none | 0 | yes |
| ss_n40C_1v60 | CLK to Q | none | none | 0 | yes |
| tt_025C_1v80 | CLK to Q | none | none | 0 | yes |

### Error of every point

The histograms count the error of the Liberty value against ngspice, in percent, at every point and in every table of every arc of the corner. Each bin holds its lower edge. An error of 5% or more can still be inside the bound where 2 ps is the larger.

```
ss_125C_1v60, 488 errors
below 0.5%    ########################################  401
0.5 to 1%     ###                                        30
1 to 2%       ####                                       39
2 to 3%       ##                                         18
3 to 5%                                                   0
5% and above                                              0
```

```
ss_n40C_1v60, 488 errors
below 0.5%    ########################################  391
0.5 to 1%     ######                                     54
1 to 2%       ####                                       43
2 to 3%                                                   0
3 to 5%                                                   0
5% and above                                              0
```

```
tt_025C_1v80, 488 errors
below 0.5%    ########################################  410
0.5 to 1%     ####                                       43
1 to 2%       ###                                        35
2 to 3%                                                   0
3 to 5%                                                   0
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
| ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | 23x23 | -0.1796 | 5, 0.01 | 0.8314 | 0.01, 5 | +1.98 | 2.00 | 5530 | 1425.6 |
| ss_125C_1v60 | D | CLK | setup_rising | fall_constraint | 23x23 | -0.4664 | 5, 0.01 | 1.8332 | 0.01, 5 | +1.99 | 2.00 | 5684 | 1477.1 |
| ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | 16x30 | -0.593 | 0.01, 5 | 0.1946 | 5, 0.01 | -2.03 | 2.25 | 4199 | 1243.1 |
| ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | 16x30 | -1.3188 | 0.223276, 5 | 0.5564 | 5, 0.01 | -2.51 | 2.51 | 3943 | 1156.9 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 7 | 0.2736 | 0.01 | 1.2352 | 5 | -22.55 | 55.04 | 216 | 70.5 |
| ss_125C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 7 | 0.3792 | 0.01 | 2.1207 | 5 | +8.42 | 21.98 | 242 | 79.7 |
| ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | 16x14 | -0.5186 | 5, 0.01 | 1.3387 | 0.01, 5 | +2.00 | 2.00 | 2695 | 609.0 |
| ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | 16x14 | -0.8607 | 5, 0.01 | 2.9183 | 0.01, 5 | +1.99 | 2.00 | 2722 | 693.1 |
| ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | 14x26 | -1.0708 | 0.01, 5 | 0.5686 | 5, 0.01 | -1.59 | 2.00 | 3335 | 905.9 |
| ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | 14x26 | -2.2114 | 0.01, 5 | 1.0656 | 5, 0.01 | -1.93 | 2.00 | 3167 | 774.8 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | 7 | 0.2911 | 0.01 | 2.0029 | 5 | -25.59 | 81.80 | 230 | 68.8 |
| ss_n40C_1v60 | CLK | CLK | min_pulse_width | fall_constraint | 7 | 0.4917 | 0.01 | 4.8048 | 5 | +24.93 | 33.83 | 250 | 81.7 |
| tt_025C_1v80 | D | CLK | setup_rising | rise_constraint | 12x10 | -0.0091 | 1.13975, 0.01 | 0.2549 | 0.01, 1.5 | +2.00 | 2.00 | 1333 | 212.3 |
| tt_025C_1v80 | D | CLK | setup_rising | fall_constraint | 12x10 | -0.0616 | 1.5, 0.01 | 0.6676 | 0.01, 1.5 | +2.00 | 2.00 | 1334 | 208.6 |
| tt_025C_1v80 | D | CLK | hold_rising | rise_constraint | 13x10 | -0.1639 | 0.01, 1.5 | 0.0317 | 0.866025, 0.01 | +1.85 | 2.00 | 1407 | 253.5 |
| tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | 13x10 | -0.4964 | 0.01, 1.5 | 0.1291 | 1.5, 0.01 | +1.99 | 2.00 | 1094 | 200.7 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | rise_constraint | 5 | 0.1542 | 0.01 | 0.3525 | 1.5 | -8.07 | 10.16 | 133 | 30.7 |
| tt_025C_1v80 | CLK | CLK | min_pulse_width | fall_constraint | 5 | 0.2217 | 0.01 | 0.9199 | 1.5 | +2.50 | 11.17 | 136 | 32.4 |

The constraint tables of each corner add up as follows.

| corner | tables | probes | core-seconds |
| --- | --- | --- | --- |
| ss_125C_1v60 | 6 | 19814 | 5452.9 |
| ss_n40C_1v60 | 6 | 12399 | 3133.3 |
| tt_025C_1v80 | 6 | 5437 | 938.2 |

The last characterisation of the cell (Sources) ran 148 constraint decks, which took 9524.7 core-seconds when each ran, from the cache or not.

## Constraint search, side by side

The search of commit 9d5539f (old) and the present search ran the constraint decks of dfxtp_1 and dfrtp_4 at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80 in one run (Sources). The decks of the two searches alternated on 8 workers, and those of one table differ only in their control lines. A transient count holds the reference probes. The largest difference is the largest absolute difference between the present and the old value over the points of a deck. A value is inside when it lies in the old search's final bracket widened by 1 ps on each side.

| deck | transients a point, old (mean, largest) | transients a point, present (mean, largest) | core-s, old | core-s, present | largest difference (ps) | all inside |
| --- | --- | --- | --- | --- | --- | --- |
| constraint_hold_rising_D_fall_dfxtp_1_ss_125C_1v60 | 9.44, 14 | 6.78, 11 | 110.5 | 80.4 | 0.80 | yes |
| constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | 9.00, 15 | 6.67, 9 | 108.0 | 82.7 | 0.70 | yes |
| constraint_hold_rising_D_fall_dfxtp_1_tt_025C_1v80 | 9.00, 15 | 5.44, 8 | 36.3 | 32.4 | 0.70 | yes |
| constraint_hold_rising_D_rise_dfxtp_1_ss_125C_1v60 | 11.22, 16 | 6.89, 10 | 185.5 | 114.1 | 0.60 | yes |
| constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | 12.44, 17 | 7.89, 12 | 214.0 | 141.4 | 0.80 | yes |
| constraint_hold_rising_D_rise_dfxtp_1_tt_025C_1v80 | 11.33, 15 | 6.33, 11 | 56.0 | 36.0 | 0.70 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_125C_1v60 | 14.00, 15 | 11.33, 14 | 68.4 | 57.1 | 0.40 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | 13.33, 15 | 12.67, 16 | 61.2 | 67.5 | 0.30 | yes |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_tt_025C_1v80 | 12.67, 14 | 10.00, 12 | 27.8 | 22.3 | 0.60 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_125C_1v60 | 13.33, 15 | 12.00, 14 | 70.2 | 67.5 | 0.30 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | 13.33, 15 | 13.33, 16 | 75.4 | 69.8 | 0.60 | yes |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_tt_025C_1v80 | 13.00, 14 | 8.67, 10 | 22.5 | 16.3 | 0.20 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_125C_1v60 | 12.33, 13 | 9.33, 10 | 48.0 | 38.2 | 0.40 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | 13.33, 15 | 12.00, 14 | 54.3 | 45.5 | 0.20 | yes |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_tt_025C_1v80 | 11.67, 13 | 9.33, 10 | 19.6 | 16.7 | 0.50 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_125C_1v60 | 12.67, 13 | 9.33, 10 | 50.2 | 38.4 | 0.30 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | 13.67, 16 | 12.00, 14 | 60.0 | 54.2 | 0.60 | yes |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_tt_025C_1v80 | 12.00, 13 | 9.33, 10 | 17.7 | 14.3 | 0.50 | yes |
| constraint_setup_rising_D_fall_dfxtp_1_ss_125C_1v60 | 11.67, 15 | 6.22, 9 | 132.2 | 75.1 | 0.90 | yes |
| constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | 12.11, 17 | 7.67, 12 | 149.1 | 99.0 | 0.70 | yes |
| constraint_setup_rising_D_fall_dfxtp_1_tt_025C_1v80 | 10.89, 15 | 5.67, 10 | 37.3 | 23.2 | 0.80 | yes |
| constraint_setup_rising_D_rise_dfxtp_1_ss_125C_1v60 | 10.11, 12 | 7.22, 10 | 126.8 | 89.7 | 0.60 | yes |
| constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | 9.33, 13 | 7.67, 12 | 109.9 | 96.7 | 0.90 | yes |
| constraint_setup_rising_D_rise_dfxtp_1_tt_025C_1v80 | 9.56, 14 | 6.33, 10 | 42.3 | 27.1 | 0.60 | yes |

Every present value of this cell lies inside.

| cells | tables | points | transients a point, old | transients a point, present | core-s, old | core-s, present | saving (core-s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | 24 | 144 | 11.12 | 7.74 | 1883.2 | 1405.6 | 477.6 (25.4 %) |
| all | 66 | 378 | 11.15 | 8.20 | 7490.5 | 5981.3 | 1509.2 (20.1 %) |

### Dense check

At ss_n40C_1v60, up to three points of every table (the diagonal of a 3 by 3 table, every point of a pulse width table) were searched alone by the present search to 0.2 ps, starting at the present value with a first step of 1 ps. A point alone has its own reference probe, placed for its own ramps. The 66 decks ran in a second pool after the side-by-side decks and took 1273.0 core-seconds, which the totals above leave out. Each distance is a value minus the dense passing end, and a value found to 1 ps lies -0.2 to +1 ps above it.

| deck | point | dense passing end (ns) | old above (ps) | present above (ps) | both in band | reference alone minus table (ps) | transients |
| --- | --- | --- | --- | --- | --- | --- | --- |
| constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.1729 | -0.20 | +0.20 | yes | -0.10 | 5 |
| constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c1_1 | 0.3685 | +0.00 | +0.40 | yes | +0.20 | 7 |
| constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c2_2 | 0.5392 | -0.10 | -0.20 | yes | -0.40 | 6 |
| constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2736 | +0.00 | +0.40 | yes | +0.00 | 7 |
| constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c1_1 | 0.9591 | +0.20 | +0.90 | yes | +0.00 | 6 |
| constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c2_2 | 1.7147 | +0.20 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c0_0 | -0.0648 | +0.00 | +0.20 | yes | +0.00 | 5 |
| constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c1_1 | -0.2734 | +0.00 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c2_2 | -0.4241 | -0.10 | +0.20 | yes | +0.00 | 5 |
| constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c0_0 | -0.0466 | +0.30 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c1_1 | -0.7170 | -0.10 | +0.40 | yes | +0.00 | 7 |
| constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c2_2 | -1.4261 | +0.30 | +0.40 | yes | +0.00 | 7 |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2912 | +0.30 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c1_0 | 1.3322 | +0.30 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c2_0 | 2.0027 | +0.30 | +0.50 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2520 | +0.00 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c1_0 | 1.2750 | +0.30 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c2_0 | 1.9093 | +0.60 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.4121 | +0.20 | +0.30 | yes |  | 4 |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c1_0 | 2.8284 | -0.10 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c2_0 | 4.8048 | +0.30 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.4917 | +0.00 | +0.00 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c1_0 | 2.7437 | +0.10 | +0.20 | yes |  | 5 |
| constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c2_0 | 4.6649 | +0.90 | +0.30 | yes |  | 4 |

24 of 24 points of this cell have both values in the band.

## Run cost

The last characterisation of this cell (Sources) ran 202 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 202 of them from the cache, in 0 core-seconds on 2 workers.

Those core-seconds (core_seconds) count only the decks that the command simulated. Every deck of the work, cached or not, took 9925 core-seconds when it ran (every_deck_core_seconds), which is the cost of the whole work from an empty cache.
