# Row terms, before and after

Written by `python tools/row_terms.py --before a8cc841 --models models`. Before is the model files of commit a8cc841, after is `models`. Each worst is the signed error at the point with the largest error over the bound (5% or 2 ps), with that ratio in parentheses. The row model is the fit at the index points, held-out is the written table interpolated at the points that no fit uses.

| cell | corner | arc | table | row model before | after | held-out before | after | rows with four terms | written before | after |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q | cell_rise | +0.11% (0.02) | -0.01% (0.00) | -1.90% (0.38) | -1.96% (0.39) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q | cell_fall | +0.60% (0.12) | -0.03% (0.01) | -2.07% (0.41) | -1.86% (0.37) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q | rise_transition | -0.16% (0.03) | -0.06% (0.01) | +0.27% (0.05) | +0.19% (0.04) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q | fall_transition | +1.80% (0.36) | +0.32% (0.06) | +2.07% (0.41) | +0.70% (0.14) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_125C_1v60 | CLK to Q | cell_rise | -0.34% (0.07) | -0.03% (0.01) | -2.49% (0.50) | -2.66% (0.53) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_125C_1v60 | CLK to Q | cell_fall | -0.60% (0.12) | +0.06% (0.01) | -2.89% (0.58) | -2.75% (0.55) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_125C_1v60 | CLK to Q | rise_transition | -0.45% (0.09) | -0.26% (0.05) | +0.66% (0.13) | +0.43% (0.09) | 7 of 7 | yes | yes |
| dfxtp_1 | ss_125C_1v60 | CLK to Q | fall_transition | +1.34% (0.27) | +0.15% (0.03) | +1.72% (0.34) | +0.55% (0.11) | 7 of 7 | yes | yes |
| dfxtp_1 | tt_025C_1v80 | CLK to Q | cell_rise | +0.15% (0.03) | +0.02% (0.00) | -1.48% (0.30) | -1.58% (0.32) | 7 of 7 | yes | yes |
| dfxtp_1 | tt_025C_1v80 | CLK to Q | cell_fall | +0.64% (0.13) | +0.04% (0.01) | -1.83% (0.37) | -1.57% (0.31) | 7 of 7 | yes | yes |
| dfxtp_1 | tt_025C_1v80 | CLK to Q | rise_transition | -0.52% (0.10) | +0.08% (0.02) | +0.56% (0.11) | +0.38% (0.08) | 7 of 7 | yes | yes |
| dfxtp_1 | tt_025C_1v80 | CLK to Q | fall_transition | +2.02% (0.40) | +0.18% (0.04) | +1.89% (0.38) | +0.51% (0.10) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q | cell_rise | +0.79% (0.16) | -0.11% (0.02) | -2.07% (0.41) | -1.71% (0.34) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q | cell_fall | +0.71% (0.14) | -0.05% (0.01) | -1.68% (0.34) | -1.50% (0.30) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q | rise_transition | +1.59% (0.32) | +0.27% (0.05) | +1.58% (0.32) | +0.59% (0.12) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q | fall_transition | +2.83% (0.57) | -0.39% (0.08) | -2.07% (0.41) | +1.10% (0.22) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q | cell_fall | +1.67% (0.33) | -0.80% (0.16) | -2.48% (0.50) | -1.61% (0.32) | 9 of 9 | left out | yes |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q | fall_transition | +10.40% (2.08) | +3.44% (0.69) | -10.23% (2.05) | -3.92% (0.78) | 9 of 9 | left out | yes |
| dfrtp_4 | ss_125C_1v60 | CLK to Q | cell_rise | +1.52% (0.30) | -0.11% (0.02) | -2.93% (0.59) | -2.31% (0.46) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_125C_1v60 | CLK to Q | cell_fall | +1.22% (0.24) | -0.15% (0.03) | -2.46% (0.49) | -2.08% (0.42) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_125C_1v60 | CLK to Q | rise_transition | +3.17% (0.63) | +0.66% (0.13) | -2.46% (0.49) | -1.13% (0.23) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_125C_1v60 | CLK to Q | fall_transition | +3.12% (0.62) | +0.57% (0.11) | -3.04% (0.61) | -1.29% (0.26) | 7 of 7 | yes | yes |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q | cell_fall | +2.79% (0.56) | +0.50% (0.10) | -3.59% (0.72) | -2.74% (0.55) | 8 of 8 | left out | yes |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q | fall_transition | -11.67% (2.33) | -2.72% (0.54) | +13.94% (2.79) | -4.06% (0.81) | 8 of 8 | left out | yes |
| dfrtp_4 | tt_025C_1v80 | CLK to Q | cell_rise | +1.02% (0.20) | -0.17% (0.03) | -1.79% (0.36) | -1.39% (0.28) | 7 of 7 | yes | yes |
| dfrtp_4 | tt_025C_1v80 | CLK to Q | cell_fall | -0.46% (0.09) | -0.23% (0.05) | -1.37% (0.27) | -1.23% (0.25) | 7 of 7 | yes | yes |
| dfrtp_4 | tt_025C_1v80 | CLK to Q | rise_transition | +2.79% (0.56) | +0.47% (0.09) | +2.42% (0.48) | -0.86% (0.17) | 7 of 7 | yes | yes |
| dfrtp_4 | tt_025C_1v80 | CLK to Q | fall_transition | +3.11% (0.62) | -0.72% (0.14) | -2.45% (0.49) | -1.54% (0.31) | 7 of 7 | yes | yes |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q | cell_fall | -1.46% (0.29) | +0.72% (0.14) | -2.38% (0.48) | -2.04% (0.41) | 7 of 7 | left out | yes |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q | fall_transition | +10.80% (2.16) | +2.53% (0.51) | -9.28% (1.86) | -4.93% (0.99) | 7 of 7 | left out | yes |

30 of 30 tables changed by 0.005 percentage points or more in either worst, and all of them are listed.

Index points added by refinement after the change:

| cell | corner | arc | rounds | index_1 added (ns) | index_2 added (pF) |
| --- | --- | --- | --- | --- | --- |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q | 2 | 2.9789, 2.29932 | 0.0392701 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q | 1 | 1.05737 | 0.169985 |

The measured values at the index points that both files hold differ by at most:

| cell | corner | arc | points | largest relative difference |
| --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q | 196 | 0 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q | 196 | 0 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q | 196 | 0 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q | 196 | 0 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q | 98 | 0.000959 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q | 196 | 0 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q | 98 | 0.00252 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q | 196 | 0 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q | 98 | 0.000431 |
