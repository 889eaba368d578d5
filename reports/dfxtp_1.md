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

## Row-model residuals

The worst residual of the row model d = tau * (p_s + g_s * h + c_s * sqrt(h)) over every index point of each table. The bound is 5% or 2 ps, whichever is larger.

| corner | arc | table | worst error | at slew (ns) | at load (pF) | kept |
| --- | --- | --- | --- | --- | --- | --- |
| ss_125C_1v60 | CLK to Q | cell_rise | -0.35% (-1.81 ps) | 0.0281727 | 0.00442418 | yes |
| ss_125C_1v60 | CLK to Q | cell_fall | -0.60% (-3.65 ps) | 0.0281727 | 0.0131603 | yes |
| ss_125C_1v60 | CLK to Q | rise_transition | +0.43% (+0.41 ps) | 5.0 | 0.00442418 | yes |
| ss_125C_1v60 | CLK to Q | fall_transition | +1.34% (+1.59 ps) | 0.223607 | 0.0131603 | yes |
| ss_n40C_1v60 | CLK to Q | cell_rise | +0.12% (+2.42 ps) | 0.0793701 | 0.0926331 | yes |
| ss_n40C_1v60 | CLK to Q | cell_fall | +0.60% (+6.16 ps) | 0.01 | 0.0926331 | yes |
| ss_n40C_1v60 | CLK to Q | rise_transition | +0.15% (+0.18 ps) | 1.77477 | 0.00403728 | yes |
| ss_n40C_1v60 | CLK to Q | fall_transition | +1.81% (+3.74 ps) | 0.01 | 0.0325992 | yes |
| tt_025C_1v80 | CLK to Q | cell_rise | +0.17% (+1.28 ps) | 0.122474 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | cell_fall | +0.64% (+3.46 ps) | 0.122474 | 0.0618331 | yes |
| tt_025C_1v80 | CLK to Q | rise_transition | -0.51% (-1.35 ps) | 1.5 | 0.0235923 | yes |
| tt_025C_1v80 | CLK to Q | fall_transition | +2.04% (+2.25 ps) | 0.01 | 0.0235923 | yes |

## Kit median

The median error of the library's delay and slew tables against the kit's own tables at the same corner, as `signoff` reports it over every cell present in the merged library. The kit ships no table at ss_125C_1v60, so that corner is not compared.

| figure | value (%) |
| --- | --- |
| kit_median_error_ss_n40C_1v60_extracted_pct | 9.05 |
| kit_median_error_tt_025C_1v80_extracted_pct | 5.46 |

## Run cost

The last characterisation of this cell (`python -m nuance characterise --view extracted --corner ss_n40C_1v60 ss_125C_1v60 tt_025C_1v80 --cell sky130_fd_sc_hd__dfxtp_1 --models models --cache build/cache --jobs 8`, recorded in `build/records/sky130_fd_sc_hd__dfxtp_1.extracted.json`) ran 24 decks at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80, 0 of them from the cache, in 1063.2 core-seconds on 8 workers (ngspice-45 : Circuit level simulation program).
