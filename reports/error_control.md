# Error control of the benches

Written by `.venv/bin/python tools/error_control.py report --points-command '.venv/bin/python tools/error_control.py points --jobs 2 --out build/study/pilot.json --variant conv:none:0.5p --variant coarse:none:keep --variant n05:chgtol=1e-17,trtol=0.05:50p --variant h05:chgtol=5e-18,trtol=0.025:25p' '.venv/bin/python tools/error_control.py points --jobs 2 --kind grid heldout tau --out build/study/guard.json --variant conv:none:0.5p --variant g200:chgtol=1e-17,trtol=0.05:200p --variant h200:chgtol=5e-18,trtol=0.025:100p --runs build/study/runs2' --library-command '.venv/bin/python tools/error_control.py library --old 0ee1140 --jobs 4' --constraints-command '.venv/bin/python tools/error_control.py constraints --jobs 4 --out build/study/constraints.json' '.venv/bin/python tools/error_control.py constraints --settings new --jobs 6 --out build/study/constraints_alone.json' --second-command '.venv/bin/python tools/error_control.py second --commit 0ee1140 --out build/study/second_before.json' '.venv/bin/python tools/error_control.py second --out build/study/second_after.json'` from the study runs named below, on ngspice-45. The settings are those of `decks/error_control.toml`.

| bench kind | chgtol (C) | trtol | guard (ps) |
| --- | --- | --- | --- |
| capacitance | 1e-17 | 0.05 | 50 |
| grid | 1e-17 | 0.05 | 50 |
| heldout | 1e-17 | 0.05 | 50 |
| tau | 1e-17 | 0.05 | 50 |
| effort | 1e-17 | 0.05 | 50 |
| mismatch | 1e-17 | 0.05 | 50 |
| constraint | 1e-17 | 0.1 | 50 |

## Against converged runs

Run by `.venv/bin/python tools/error_control.py points --jobs 2 --out build/study/pilot.json --variant conv:none:0.5p --variant coarse:none:keep --variant n05:chgtol=1e-17,trtol=0.05:50p --variant h05:chgtol=5e-18,trtol=0.025:25p` and `.venv/bin/python tools/error_control.py points --jobs 2 --kind grid heldout tau --out build/study/guard.json --variant conv:none:0.5p --variant g200:chgtol=1e-17,trtol=0.05:200p --variant h200:chgtol=5e-18,trtol=0.025:100p --runs build/study/runs2`. Each point was cut from its characterisation deck and run alone with default tolerances and a 0.5 ps step limit (converged). It was also run alone with the new settings (single), with all three settings halved (half), with the default tolerances and the deck's own 50 ps guard (coarse), and with the new tolerances under a 200 ps guard, whole and halved. Today's and the new value are the point's own values in the full decks of the side-by-side run below. Every delay, slew and charge of the point is judged against the converged run, and each column gives the worst signed error in percent. The bound is 0.3 %.

| bench kind | corner | points | values | today | new | single | half | coarse | guard 200 ps | guard 200 ps, half | new worst at | new within 0.3 % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cap | ss_n40C_1v60 | 6 | 12 | +0.057 | +0.105 | +0.010 | +0.009 | -3.460 | not run | not run | cap_RESET_B_dfrtp_4_ss_n40C_1v60 c q0 | yes |
| cap | tt_025C_1v80 | 6 | 12 | +0.073 | -0.023 | -0.023 | +0.024 | +3.754 | not run | not run | cap_D_dfxtp_1_tt_025C_1v80 c q0 | yes |
| effort | ss_n40C_1v60 | 6 | 24 | +0.191 | +0.100 | +0.120 | +0.066 | +50.589 | not run | not run | effort_CLK_Q_dfrtp_4_ss_n40C_1v60 h8 s0 | yes |
| effort | tt_025C_1v80 | 6 | 24 | +0.429 | +0.168 | +0.139 | +0.053 | +128.779 | not run | not run | effort_CLK_Q_dfrtp_4_tt_025C_1v80 h8 s0 | yes |
| grid | ss_n40C_1v60 | 12 | 48 | +0.088 | +0.152 | +0.166 | +0.080 | +86.571 | +0.168 | +0.080 | grid_CLK_Q_dfxtp_1_ss_n40C_1v60_0 p6_0 s0 | yes |
| grid | tt_025C_1v80 | 12 | 48 | +0.534 | +0.136 | +0.137 | -0.096 | +212.852 | +0.137 | -0.103 | grid_CLK_Q_dfxtp_1_tt_025C_1v80_0 p0_0 s0 | yes |
| heldout | ss_n40C_1v60 | 6 | 24 | +0.121 | +0.147 | +0.160 | +0.074 | +74.024 | +0.159 | +0.067 | heldout_CLK_Q_dfxtp_1_ss_n40C_1v60_0 u0 s0 | yes |
| heldout | tt_025C_1v80 | 6 | 24 | +0.552 | +0.124 | +0.126 | +0.083 | +193.492 | +0.128 | +0.060 | heldout_CLK_Q_dfxtp_1_tt_025C_1v80_0 u0 s0 | yes |
| mismatch | ss_n40C_1v60 | 6 | 24 | +0.191 | +0.100 | +0.120 | +0.066 | +50.589 | not run | not run | mismatch_CLK_Q_dfrtp_4_ss_n40C_1v60_1 h8_i8 s0 | yes |
| mismatch | tt_025C_1v80 | 6 | 24 | +0.429 | +0.168 | +0.139 | +0.053 | +128.779 | not run | not run | mismatch_CLK_Q_dfrtp_4_tt_025C_1v80_1 h8_i8 s0 | yes |
| tau | ss_n40C_1v60 | 2 | 8 | +0.235 | +0.206 | +0.205 | +0.066 | +69.813 | +0.172 | +0.098 | tau_inv_1_ss_n40C_1v60 h8 s1 | yes |
| tau | tt_025C_1v80 | 2 | 8 | +0.329 | +0.188 | +0.175 | +0.085 | +74.105 | +0.155 | +0.087 | tau_inv_1_tt_025C_1v80 h1 s1 | yes |

Cost of the single-point runs, over the points that each setting shares with the new settings (single):

| setting | points | core-s | core-s at the new settings | ratio |
| --- | --- | --- | --- | --- |
| coarse | 76 | 462.3 | 569.1 | 0.81 |
| converged | 76 | 3183.1 | 569.1 | 5.59 |
| guard 200 ps | 40 | 316.3 | 298.7 | 1.06 |
| half | 76 | 649.5 | 569.1 | 1.14 |
| guard 200 ps, half | 40 | 350.2 | 298.7 | 1.17 |
| single | 76 | 569.1 | 569.1 | 1.00 |

## Cost

Run by `.venv/bin/python tools/error_control.py library --old 0ee1140 --jobs 4`. Both trees started from empty caches at the same time, each on half of the machine's workers, so each deck's core-seconds were taken under the same load.

| deck kind | corner | decks today | decks new | today (core-s) | new (core-s) | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| cap | ss_125C_1v60 | 6 | 6 | 57.3 | 41.9 | 1.37 |
| cap | ss_n40C_1v60 | 6 | 6 | 59.8 | 41.9 | 1.43 |
| cap | tt_025C_1v80 | 6 | 6 | 40.9 | 33.4 | 1.23 |
| constraint | ss_125C_1v60 | 20 | 20 | 2663.4 | 1880.5 | 1.42 |
| constraint | ss_n40C_1v60 | 20 | 20 | 2793.7 | 2235.5 | 1.25 |
| constraint | tt_025C_1v80 | 20 | 20 | 534.0 | 604.5 | 0.88 |
| effort | ss_125C_1v60 | 3 | 3 | 98.5 | 83.6 | 1.18 |
| effort | ss_n40C_1v60 | 3 | 3 | 87.9 | 78.9 | 1.11 |
| effort | tt_025C_1v80 | 3 | 3 | 37.5 | 33.0 | 1.13 |
| grid | ss_125C_1v60 | 9 | 9 | 742.8 | 592.4 | 1.25 |
| grid | ss_n40C_1v60 | 9 | 9 | 811.4 | 568.3 | 1.43 |
| grid | tt_025C_1v80 | 9 | 9 | 183.7 | 166.9 | 1.10 |
| heldout | ss_125C_1v60 | 9 | 9 | 619.7 | 470.8 | 1.32 |
| heldout | ss_n40C_1v60 | 9 | 9 | 683.4 | 467.8 | 1.46 |
| heldout | tt_025C_1v80 | 9 | 9 | 159.9 | 140.5 | 1.14 |
| mismatch | ss_125C_1v60 | 6 | 6 | 281.2 | 243.7 | 1.15 |
| mismatch | ss_n40C_1v60 | 6 | 6 | 278.4 | 244.5 | 1.14 |
| mismatch | tt_025C_1v80 | 6 | 6 | 83.2 | 82.0 | 1.02 |
| tau | ss_125C_1v60 | 1 | 1 | 5.1 | 5.4 | 0.94 |
| tau | ss_n40C_1v60 | 1 | 1 | 5.5 | 5.9 | 0.94 |
| tau | tt_025C_1v80 | 1 | 1 | 5.2 | 5.3 | 0.97 |
| all | all | 162 | 162 | 10232.5 | 8026.8 | 1.27 |

Each cell's characterisation record, with every deck counted at the cost of its own run (the inv_1 decks of each corner ran once and count in both cells):

| cell | today: decks, core-s, wall s | new: decks, core-s, wall s |
| --- | --- | --- |
| dfxtp_1 | 63, 2641.5, 901.6 | 63, 2210.0, 775.6 |
| dfrtp_4 | 105, 7622.7, 2341.7 | 105, 5849.1, 1915.7 |

## Delay tables, new against today

The largest change of each table over its index points, and the worst row-model residual and held-out error before and after (percent). A table of an arc left out of the library is marked.

| cell | corner | arc | table | largest change (%) | at slew, load (ns, pF) | fit before | fit after | held-out before | held-out after |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | CLK-Q | cell_rise | -0.062 | 1.77477, 0.263224 | +0.12 | +0.11 | -1.90 | -1.90 |
| dfxtp_1 | ss_n40C_1v60 | CLK-Q | cell_fall | -0.189 | 1.77477, 0.263224 | +0.60 | +0.60 | -2.06 | -2.07 |
| dfxtp_1 | ss_n40C_1v60 | CLK-Q | rise_transition | +0.085 | 0.01, 0.00403728 | +0.15 | -0.16 | +0.26 | +0.27 |
| dfxtp_1 | ss_n40C_1v60 | CLK-Q | fall_transition | -0.116 | 0.0793701, 0.00403728 | +1.81 | +1.80 | +2.07 | +2.07 |
| dfxtp_1 | ss_125C_1v60 | CLK-Q | cell_rise | -0.075 | 0.629961, 0.346384 | -0.35 | -0.34 | -2.50 | -2.49 |
| dfxtp_1 | ss_125C_1v60 | CLK-Q | cell_fall | -0.160 | 1.77477, 0.346384 | -0.60 | -0.60 | -2.87 | -2.89 |
| dfxtp_1 | ss_125C_1v60 | CLK-Q | rise_transition | +0.039 | 0.01, 0.346384 | +0.43 | -0.45 | +0.67 | +0.66 |
| dfxtp_1 | ss_125C_1v60 | CLK-Q | fall_transition | -0.095 | 0.223607, 0.0005 | +1.34 | +1.34 | +1.70 | +1.72 |
| dfxtp_1 | tt_025C_1v80 | CLK-Q | cell_rise | -0.363 | 0.650743, 0.162058 | +0.17 | +0.15 | -1.46 | -1.48 |
| dfxtp_1 | tt_025C_1v80 | CLK-Q | cell_fall | -0.721 | 0.650743, 0.162058 | +0.64 | +0.64 | -1.84 | -1.83 |
| dfxtp_1 | tt_025C_1v80 | CLK-Q | rise_transition | -0.130 | 0.282311, 0.0005 | -0.51 | -0.52 | +0.51 | +0.56 |
| dfxtp_1 | tt_025C_1v80 | CLK-Q | fall_transition | -0.358 | 0.0230506, 0.00131045 | +2.04 | +2.02 | +2.00 | +1.89 |
| dfrtp_4 | ss_n40C_1v60 | CLK-Q | cell_rise | -0.049 | 0.629961, 0.886546 | +0.78 | +0.79 | -2.07 | -2.07 |
| dfrtp_4 | ss_n40C_1v60 | CLK-Q | cell_fall | -0.139 | 1.77477, 0.886546 | +0.71 | +0.71 | -1.69 | -1.68 |
| dfrtp_4 | ss_n40C_1v60 | CLK-Q | rise_transition | +0.071 | 5, 0.021054 | +1.63 | +1.59 | +1.58 | +1.58 |
| dfrtp_4 | ss_n40C_1v60 | CLK-Q | fall_transition | +0.084 | 0.01, 0.0732471 | +2.84 | +2.83 | -2.08 | -2.07 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B-Q (left out) | cell_fall | +0.192 | 0.0793701, 0.886546 | +1.68 | +1.67 | -2.48 | -2.48 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B-Q (left out) | fall_transition | -0.147 | 0.629961, 0.254827 | +10.32 | +10.40 | -10.19 | -10.23 |
| dfrtp_4 | ss_125C_1v60 | CLK-Q | cell_rise | +0.041 | 0.0281727, 0.0889487 | +1.52 | +1.52 | -2.93 | -2.93 |
| dfrtp_4 | ss_125C_1v60 | CLK-Q | cell_fall | -0.103 | 1.77477, 1.18638 | +1.22 | +1.22 | -2.46 | -2.46 |
| dfrtp_4 | ss_125C_1v60 | CLK-Q | rise_transition | +0.068 | 0.0793701, 0.00182605 | +3.16 | +3.17 | -2.47 | -2.46 |
| dfrtp_4 | ss_125C_1v60 | CLK-Q | fall_transition | +0.075 | 0.01, 0.0889487 | +3.13 | +3.12 | -3.05 | -3.04 |
| dfrtp_4 | ss_125C_1v60 | RESET_B-Q (left out) | cell_fall | +0.092 | 0.0793701, 1.18638 | +2.79 | +2.79 | -3.59 | -3.59 |
| dfrtp_4 | ss_125C_1v60 | RESET_B-Q (left out) | fall_transition | +0.065 | 5, 0.0005 | -11.64 | -11.67 | +13.86 | +13.94 |
| dfrtp_4 | tt_025C_1v80 | CLK-Q | cell_rise | -0.212 | 0.282311, 0.551157 | +1.02 | +1.02 | -1.80 | -1.79 |
| dfrtp_4 | tt_025C_1v80 | CLK-Q | cell_fall | -0.628 | 0.650743, 0.551157 | -0.47 | -0.46 | -1.36 | -1.37 |
| dfrtp_4 | tt_025C_1v80 | CLK-Q | rise_transition | -0.202 | 0.0230506, 0.0005 | +2.78 | +2.79 | +2.44 | +2.42 |
| dfrtp_4 | tt_025C_1v80 | CLK-Q | fall_transition | -0.187 | 0.122474, 0.551157 | +3.16 | +3.11 | -2.44 | -2.45 |
| dfrtp_4 | tt_025C_1v80 | RESET_B-Q (left out) | cell_fall | +0.121 | 0.0531329, 0.551157 | -1.46 | -1.46 | -2.38 | -2.38 |
| dfrtp_4 | tt_025C_1v80 | RESET_B-Q (left out) | fall_transition | -0.316 | 1.5, 0.551157 | +10.59 | +10.80 | -9.13 | -9.28 |

## Constraint tables, new against today

The largest change of each table (ps) with its point (row, column of the index), the mean change, and the probes (transients) of the whole table before and after.

| cell | corner | timing type | pin | table | values | largest change (ps) | at | mean (ps) | probes today | probes new |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | setup_rising | D | rise_constraint | 9 | +0.6 | 1, 2 | +0.02 | 83 | 84 |
| dfxtp_1 | ss_n40C_1v60 | setup_rising | D | fall_constraint | 9 | +0.7 | 1, 0 | +0.11 | 110 | 109 |
| dfxtp_1 | ss_n40C_1v60 | hold_rising | D | rise_constraint | 9 | +0.5 | 0, 1 | +0.02 | 113 | 112 |
| dfxtp_1 | ss_n40C_1v60 | hold_rising | D | fall_constraint | 9 | -1.0 | 2, 0 | -0.12 | 82 | 81 |
| dfxtp_1 | ss_n40C_1v60 | min_pulse_width | CLK | rise_constraint | 3 | -1.0 | 2, 0 | -0.33 | 81 | 81 |
| dfxtp_1 | ss_n40C_1v60 | min_pulse_width | CLK | fall_constraint | 3 | -1.0 | 1, 0 | -0.33 | 80 | 80 |
| dfxtp_1 | ss_125C_1v60 | setup_rising | D | rise_constraint | 9 | +0.5 | 2, 0 | +0.03 | 92 | 91 |
| dfxtp_1 | ss_125C_1v60 | setup_rising | D | fall_constraint | 9 | +0.8 | 2, 0 | +0.10 | 105 | 105 |
| dfxtp_1 | ss_125C_1v60 | hold_rising | D | rise_constraint | 9 | +0.3 | 0, 1 | +0.03 | 104 | 101 |
| dfxtp_1 | ss_125C_1v60 | hold_rising | D | fall_constraint | 9 | +0.8 | 0, 1 | +0.01 | 83 | 85 |
| dfxtp_1 | ss_125C_1v60 | min_pulse_width | CLK | rise_constraint | 3 | +0.0 | 2, 0 | +0.00 | 74 | 75 |
| dfxtp_1 | ss_125C_1v60 | min_pulse_width | CLK | fall_constraint | 3 | -0.8 | 2, 0 | -0.27 | 82 | 82 |
| dfxtp_1 | tt_025C_1v80 | setup_rising | D | rise_constraint | 9 | +0.5 | 0, 0 | +0.09 | 85 | 86 |
| dfxtp_1 | tt_025C_1v80 | setup_rising | D | fall_constraint | 9 | -0.3 | 0, 1 | -0.06 | 98 | 98 |
| dfxtp_1 | tt_025C_1v80 | hold_rising | D | rise_constraint | 9 | +0.4 | 2, 1 | +0.06 | 98 | 102 |
| dfxtp_1 | tt_025C_1v80 | hold_rising | D | fall_constraint | 9 | +1.0 | 1, 0 | +0.24 | 82 | 81 |
| dfxtp_1 | tt_025C_1v80 | min_pulse_width | CLK | rise_constraint | 3 | -1.0 | 2, 0 | -0.33 | 71 | 71 |
| dfxtp_1 | tt_025C_1v80 | min_pulse_width | CLK | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 77 | 77 |
| dfrtp_4 | ss_n40C_1v60 | setup_rising | D | rise_constraint | 9 | +0.3 | 1, 0 | +0.01 | 91 | 90 |
| dfrtp_4 | ss_n40C_1v60 | setup_rising | D | fall_constraint | 9 | +0.6 | 2, 0 | +0.08 | 102 | 102 |
| dfrtp_4 | ss_n40C_1v60 | hold_rising | D | rise_constraint | 9 | -0.4 | 2, 0 | +0.00 | 113 | 113 |
| dfrtp_4 | ss_n40C_1v60 | hold_rising | D | fall_constraint | 9 | +0.5 | 0, 1 | -0.01 | 80 | 80 |
| dfrtp_4 | ss_n40C_1v60 | recovery_rising | RESET_B | rise_constraint | 9 | -0.7 | 0, 2 | -0.08 | 81 | 81 |
| dfrtp_4 | ss_n40C_1v60 | removal_rising | RESET_B | rise_constraint | 9 | -0.6 | 2, 0 | -0.02 | 108 | 108 |
| dfrtp_4 | ss_n40C_1v60 | min_pulse_width | CLK | rise_constraint | 3 | -1.0 | 0, 0 | -0.50 | 81 | 80 |
| dfrtp_4 | ss_n40C_1v60 | min_pulse_width | CLK | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 80 | 81 |
| dfrtp_4 | ss_n40C_1v60 | min_pulse_width | RESET_B | fall_constraint | 3 | -1.1 | 1, 0 | -0.07 | 80 | 80 |
| dfrtp_4 | ss_125C_1v60 | setup_rising | D | rise_constraint | 9 | -0.6 | 0, 2 | -0.06 | 92 | 90 |
| dfrtp_4 | ss_125C_1v60 | setup_rising | D | fall_constraint | 9 | -1.0 | 0, 0 | -0.11 | 99 | 98 |
| dfrtp_4 | ss_125C_1v60 | hold_rising | D | rise_constraint | 9 | -0.9 | 1, 0 | -0.07 | 98 | 98 |
| dfrtp_4 | ss_125C_1v60 | hold_rising | D | fall_constraint | 9 | +0.7 | 0, 1 | +0.08 | 84 | 83 |
| dfrtp_4 | ss_125C_1v60 | recovery_rising | RESET_B | rise_constraint | 9 | -1.6 | 0, 2 | -0.09 | 76 | 79 |
| dfrtp_4 | ss_125C_1v60 | removal_rising | RESET_B | rise_constraint | 9 | +0.6 | 0, 1 | +0.09 | 108 | 108 |
| dfrtp_4 | ss_125C_1v60 | min_pulse_width | CLK | rise_constraint | 3 | +0.0 | 2, 0 | +0.00 | 74 | 74 |
| dfrtp_4 | ss_125C_1v60 | min_pulse_width | CLK | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 82 | 82 |
| dfrtp_4 | ss_125C_1v60 | min_pulse_width | RESET_B | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 83 | 83 |
| dfrtp_4 | tt_025C_1v80 | setup_rising | D | rise_constraint | 9 | -0.7 | 1, 2 | -0.01 | 88 | 86 |
| dfrtp_4 | tt_025C_1v80 | setup_rising | D | fall_constraint | 9 | -0.6 | 1, 2 | -0.08 | 95 | 96 |
| dfrtp_4 | tt_025C_1v80 | hold_rising | D | rise_constraint | 9 | -0.3 | 2, 1 | +0.01 | 98 | 94 |
| dfrtp_4 | tt_025C_1v80 | hold_rising | D | fall_constraint | 9 | +1.2 | 1, 2 | +0.37 | 83 | 83 |
| dfrtp_4 | tt_025C_1v80 | recovery_rising | RESET_B | rise_constraint | 9 | +0.6 | 1, 2 | +0.10 | 78 | 78 |
| dfrtp_4 | tt_025C_1v80 | removal_rising | RESET_B | rise_constraint | 9 | -0.7 | 2, 0 | -0.06 | 101 | 101 |
| dfrtp_4 | tt_025C_1v80 | min_pulse_width | CLK | rise_constraint | 3 | +0.0 | 2, 0 | +0.00 | 71 | 71 |
| dfrtp_4 | tt_025C_1v80 | min_pulse_width | CLK | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 76 | 76 |
| dfrtp_4 | tt_025C_1v80 | min_pulse_width | RESET_B | fall_constraint | 3 | +0.0 | 2, 0 | +0.00 | 77 | 77 |

## Constraint points against converged runs

Run by `.venv/bin/python tools/error_control.py constraints --jobs 4 --out build/study/constraints.json` and `.venv/bin/python tools/error_control.py constraints --settings new --jobs 6 --out build/study/constraints_alone.json`. Each point was searched alone (a table of one point, with its own reference probe) with default tolerances and a 0.5 ps step limit, from a 1 ps bracket whose passing end is the value that the new settings wrote. A bracket whose ends agree widens as in the characterisation. The same search was run alone with the new settings, to tell the settings from the arrangement of the table. Each difference is the passing end of that search minus the written value. A difference of 0 means that the search passes at the written value and fails 1 ps below it, and a positive one that the written value lies on the failing side by up to that much.

| cell | deck | point | written (ns) | converged (ns) | difference (ps) | alone, new settings: difference (ps) | within 1 ps of converged | transients |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfrtp_4 | constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.0377 | -0.0377 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.6783 | -0.6783 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_hold_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c2_2 | -1.3754 | -1.3754 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c0_0 | -0.0463 | -0.0463 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c1_1 | -0.7171 | -0.7166 | +0.5 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_hold_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c2_2 | -1.4258 | -1.4258 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.0762 | -0.0762 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.3019 | -0.3019 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_hold_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | -0.4629 | -0.4629 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c0_0 | -0.0648 | -0.0648 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c1_1 | -0.2734 | -0.2734 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_hold_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c2_2 | -0.4242 | -0.4237 | +0.5 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.4221 | 0.4221 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 2.8192 | 2.8192 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 4.7872 | 4.7872 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.4123 | 0.4123 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c1_0 | 2.8283 | 2.8293 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s0_dfxtp_1_ss_n40C_1v60 | c2_0 | 4.8051 | 4.8051 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.5023 | 0.5023 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 2.7559 | 2.7569 | +1.0 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_min_pulse_width_CLK_fall_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 4.6824 | 4.6834 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.4917 | 0.4927 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c1_0 | 2.7438 | 2.7448 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_fall_s1_dfxtp_1_ss_n40C_1v60 | c2_0 | 4.6658 | 4.6658 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.3128 | 0.3138 | +1.0 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 1.3385 | 1.3385 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 2.0068 | 2.0078 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2915 | 0.2915 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c1_0 | 1.3325 | 1.3325 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s0_dfxtp_1_ss_n40C_1v60 | c2_0 | 2.0030 | 2.0040 | +1.0 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.2742 | 0.2742 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 1.2843 | 1.2843 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_CLK_rise_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 1.9198 | 1.9208 | +1.0 | +0.0 | yes | 5 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2520 | 0.2520 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c1_0 | 1.2753 | 1.2753 | +0.0 | +0.0 | yes | 2 |
| dfxtp_1 | constraint_min_pulse_width_CLK_rise_s1_dfxtp_1_ss_n40C_1v60 | c2_0 | 1.9099 | 1.9099 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.7246 | 0.7246 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.4776 | 3.4786 | +1.0 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s0_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.8611 | 5.8611 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.6193 | 0.6193 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c1_0 | 3.0101 | 3.0101 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_min_pulse_width_RESET_B_fall_s1_dfrtp_4_ss_n40C_1v60 | c2_0 | 5.0889 | 5.0899 | +1.0 | +0.0 | yes | 5 |
| dfrtp_4 | constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | -0.3816 | -0.3811 | +0.5 | +0.5 | yes | 5 |
| dfrtp_4 | constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | -0.2527 | -0.2527 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c2_1 | -0.8472 | -0.8370 | +10.2 | +10.1 | **no** | 7 |
| dfrtp_4 | constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.5644 | 0.5644 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | 2.4951 | 2.4951 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_removal_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | 4.0445 | 4.0445 | +0.0 | +0.0 | yes | 2 |
| dfrtp_4 | constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.2636 | 0.2636 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c1_1 | 0.9617 | 0.9617 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_setup_rising_D_fall_dfrtp_4_ss_n40C_1v60 | c2_2 | 1.7159 | 1.7159 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.2736 | 0.2736 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c1_1 | 0.9593 | 0.9593 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_fall_dfxtp_1_ss_n40C_1v60 | c2_2 | 1.7149 | 1.7149 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c0_0 | 0.1841 | 0.1846 | +0.5 | +0.5 | yes | 5 |
| dfrtp_4 | constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c1_1 | 0.3900 | 0.3900 | +0.0 | +0.0 | yes | 3 |
| dfrtp_4 | constraint_setup_rising_D_rise_dfrtp_4_ss_n40C_1v60 | c2_2 | 0.5695 | 0.5695 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c0_0 | 0.1727 | 0.1727 | +0.0 | +0.5 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c1_1 | 0.3685 | 0.3685 | +0.0 | +0.0 | yes | 3 |
| dfxtp_1 | constraint_setup_rising_D_rise_dfxtp_1_ss_n40C_1v60 | c2_2 | 0.5391 | 0.5396 | +0.5 | +0.5 | yes | 5 |

The largest difference is 10.2 ps over 60 points, and 1 point lie more than 1 ps from the converged search: constraint_recovery_rising_RESET_B_rise_dfrtp_4_ss_n40C_1v60 c2_1.

## Second simulation at the written values

Run by `.venv/bin/python tools/error_control.py second --commit 0ee1140 --out build/study/second_before.json` and `.venv/bin/python tools/error_control.py second --out build/study/second_after.json`. The decks of `tests/test_constraint_second.py` (their own stimulus, the bench's 0.5 fF load, the constraint settings halved) at the points where an independent bench had found the written values short. Each run gives the verdict at the written value and the first step of 0.25 ps above it that passes. The second simulation was the same in both runs, so a change of verdict comes from the written value.

| cell | corner | table | CLK, D slew (ns) | before (ns) | passes | first pass above (ps) | after (ns) | passes | first pass above (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | setup_rising fall_constraint | 2.5, 5 | 2.1636 | no | 0.5 | 2.1635 | no | 0.5 |
| dfxtp_1 | ss_n40C_1v60 | setup_rising fall_constraint | 5, 2.5 | 0.5211 | no | 0.25 | 0.5211 | no | 0.25 |
| dfxtp_1 | tt_025C_1v80 | setup_rising fall_constraint | 0.5, 1.5 | 0.5519 | yes | 0.25 | 0.5518 | yes | 0.25 |
| dfxtp_1 | tt_025C_1v80 | setup_rising fall_constraint | 1.5, 0.5 | 0.1529 | yes | 0.25 | 0.1528 | no | 0.25 |
| dfxtp_1 | tt_025C_1v80 | min_pulse_width fall_constraint | 0.5 | 0.5042 | yes | 0.25 | 0.5042 | yes | 0.25 |
| dfxtp_1 | ss_125C_1v60 | setup_rising fall_constraint | 0.01, 2.5 | 1.2006 | no | 0.25 | 1.2003 | no | 0.5 |
| dfxtp_1 | ss_125C_1v60 | hold_rising fall_constraint | 0.01, 2.5 | -0.8692 | no | 0.25 | -0.8684 | yes | 0.25 |
| dfxtp_1 | ss_n40C_1v60 | setup_rising fall_constraint | 5, 0.01 | -0.8617 | no | 0.75 | -0.8611 | no | 0.25 |
| dfxtp_1 | ss_n40C_1v60 | hold_rising fall_constraint | 0.01, 2.5 | -1.2705 | no | 0.5 | -1.2702 | no | 0.25 |
| dfrtp_4 | tt_025C_1v80 | setup_rising fall_constraint | 0.5, 0.5 | 0.2224 | no | 0.25 | 0.2223 | no | 0.25 |
| dfrtp_4 | ss_125C_1v60 | setup_rising fall_constraint | 2.5, 2.5 | 0.6680 | no | 0.5 | 0.6680 | no | 0.5 |
| dfrtp_4 | ss_n40C_1v60 | setup_rising fall_constraint | 2.5, 2.5 | 0.9617 | no | 0.25 | 0.9617 | no | 0.25 |
| dfrtp_4 | ss_n40C_1v60 | hold_rising rise_constraint | 0.01, 2.5 | -0.7410 | no | 0.25 | -0.7407 | yes | 0.25 |
