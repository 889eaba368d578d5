# Sparse and KLU linear solvers

Both flip-flops (sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dfrtp_4) were characterised at ss_n40C_1v60, ss_125C_1v60 and tt_025C_1v80 by `tools/solver_side_by_side.py run --jobs 4`, once with ngspice's Sparse solver and once with KLU, and the two builds were compared by `tools/solver_side_by_side.py compare --main c983632`. The decks ran on ngspice-45. Both builds ran at the same time on the same 8-core machine with 4 workers each, and the run took 2288 s (38 min) of wall time. The KLU build took 1402 s and the Sparse build 2282 s, so the last decks of the Sparse build ran on a lighter machine, which favours Sparse in the ratios below.

## Cost

Core-seconds are those stored in each build's result cache, which holds one entry for every deck that ran and agrees with the build's records. Decks that name neither cell (the inverter's) are totalled as shared.

| deck kind | corner | decks Sparse | decks KLU | core-s Sparse | core-s KLU | Sparse/KLU |
| --- | --- | --- | --- | --- | --- | --- |
| cap | ss_125C_1v60 | 6 | 6 | 36.8 | 33.0 | 1.115 |
| cap | ss_n40C_1v60 | 6 | 6 | 42.7 | 40.0 | 1.068 |
| cap | tt_025C_1v80 | 6 | 6 | 31.9 | 36.5 | 0.875 |
| constraint | ss_125C_1v60 | 22 | 22 | 1610.6 | 910.8 | 1.768 |
| constraint | ss_n40C_1v60 | 22 | 22 | 1778.1 | 1001.0 | 1.776 |
| constraint | tt_025C_1v80 | 22 | 22 | 439.2 | 456.4 | 0.962 |
| effort | ss_125C_1v60 | 3 | 3 | 103.7 | 63.1 | 1.644 |
| effort | ss_n40C_1v60 | 3 | 3 | 94.1 | 57.4 | 1.641 |
| effort | tt_025C_1v80 | 3 | 3 | 33.9 | 37.0 | 0.917 |
| grid | ss_125C_1v60 | 9 | 9 | 849.0 | 430.6 | 1.971 |
| grid | ss_n40C_1v60 | 9 | 9 | 804.8 | 398.0 | 2.022 |
| grid | tt_025C_1v80 | 9 | 9 | 183.2 | 230.3 | 0.796 |
| heldout | ss_125C_1v60 | 9 | 9 | 676.4 | 332.8 | 2.032 |
| heldout | ss_n40C_1v60 | 9 | 9 | 644.1 | 319.4 | 2.016 |
| heldout | tt_025C_1v80 | 9 | 9 | 152.0 | 185.9 | 0.817 |
| mismatch | ss_125C_1v60 | 6 | 6 | 294.1 | 163.7 | 1.796 |
| mismatch | ss_n40C_1v60 | 6 | 6 | 297.9 | 159.1 | 1.872 |
| mismatch | tt_025C_1v80 | 6 | 6 | 81.6 | 91.4 | 0.892 |
| refine | ss_125C_1v60 | 3 | 3 | 179.7 | 94.8 | 1.895 |
| refine | ss_n40C_1v60 | 6 | 6 | 331.9 | 186.8 | 1.777 |
| tau | ss_125C_1v60 | 1 | 1 | 5.4 | 6.4 | 0.846 |
| tau | ss_n40C_1v60 | 1 | 1 | 6.7 | 5.8 | 1.157 |
| tau | tt_025C_1v80 | 1 | 1 | 5.7 | 5.6 | 1.009 |
| total | all | 177 | 177 | 8683.5 | 5245.9 | 1.655 |

| cell | decks Sparse | decks KLU | core-s Sparse | core-s KLU | Sparse/KLU |
| --- | --- | --- | --- | --- | --- |
| dfxtp_1 | 57 | 57 | 1750.4 | 1222.8 | 1.431 |
| dfrtp_4 | 114 | 114 | 6897.5 | 3987.8 | 1.730 |
| shared | 6 | 6 | 35.6 | 35.2 | 1.010 |

Every deck ran on both sides.

## Accuracy

Each row gives the largest change of a KLU value against the Sparse value, in percent of the Sparse value, and the point where it occurs. Delays and slews are in ns and capacitances in pF. The bound of 0.15 % (the half-tolerance bound of the benches) applies to every delay and slew, which are the delay tables, the held-out points and the inverter's delays and slews. The arcs' effort and compact fits were not compared value by value.

| cell | corner | table | values | largest change (%) | point | Sparse | KLU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q cell_rise | 49 | +0.0030 | index_1 0.01, index_2 0.0325992 | 1.00871 | 1.00874 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q cell_fall | 49 | +0.0026 | index_1 0.0281727, index_2 0.0926331 | 1.03752 | 1.03755 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q rise_transition | 49 | +0.1383 | index_1 0.0793701, index_2 0.00142079 | 0.0647514 | 0.0648409 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q fall_transition | 49 | +0.0208 | index_1 0.629961, index_2 0.0005 | 0.0308206 | 0.030827 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q cell_rise measured | 49 | +0.0069 | index_1 0.01, index_2 0.0325992 | 1.00876 | 1.00883 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q cell_fall measured | 49 | +0.0031 | index_1 5, index_2 0.0926331 | 2.25515 | 2.25522 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q rise_transition measured | 49 | +0.0897 | index_1 0.223607, index_2 0.00142079 | 0.0647793 | 0.0648374 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q fall_transition measured | 49 | +0.0304 | index_1 0.223607, index_2 0.00142079 | 0.0365091 | 0.0365202 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q effort bench rise delay_ns | 5 | +0.0020 | h 4 | 0.7373 | 0.737315 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q effort bench rise slew_ns | 5 | +0.0515 | h 2 | 0.112531 | 0.112589 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q effort bench fall delay_ns | 5 | -0.0012 | h 2 | 0.682959 | 0.682951 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q effort bench fall slew_ns | 5 | +0.0234 | h 1 | 0.0393285 | 0.0393377 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q held-out cell_rise | 38 | -0.0035 | load 4-5 at slew 3, slew 0.223607, load 0.0549524 | 1.44578 | 1.44573 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q held-out cell_fall | 38 | -0.0035 | load 5-6 at slew 3, slew 0.223607, load 0.156151 | 1.41045 | 1.4104 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q held-out rise_transition | 38 | -0.0477 | load 0-1 at slew 3, slew 0.223607, load 0.000842849 | 0.0534881 | 0.0534626 |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q held-out fall_transition | 38 | -0.0326 | load 5-6 at slew 3, slew 0.223607, load 0.156151 | 0.921097 | 0.920797 |
| dfxtp_1 | ss_n40C_1v60 | pin capacitance | 6 | -0.0047 | D rise_capacitance | 0.00173341 | 0.00173333 |
| dfxtp_1 | ss_n40C_1v60 | tau_ns | 1 | -0.0005 | - | 0.0361788 | 0.0361786 |
| dfxtp_1 | ss_n40C_1v60 | inverter fit | 7 | +0.0118 | p_fall | 0.649275 | 0.649352 |
| dfxtp_1 | ss_n40C_1v60 | inverter delay and slew | 20 | -0.0101 | fall_slew_ns, h 2 | 0.0486293 | 0.0486244 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q cell_rise | 49 | -0.0018 | index_1 0.01, index_2 0.00442418 | 0.516931 | 0.516922 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q cell_fall | 49 | -0.0017 | index_1 1.77477, index_2 0.116447 | 1.61135 | 1.61132 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q rise_transition | 49 | -0.0540 | index_1 0.01, index_2 0.0005 | 0.0418229 | 0.0418003 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q fall_transition | 49 | -0.0639 | index_1 5, index_2 0.0005 | 0.0318116 | 0.0317913 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q cell_rise measured | 49 | -0.0036 | index_1 0.01, index_2 0.0131603 | 0.611187 | 0.611165 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q cell_fall measured | 49 | +0.0034 | index_1 0.0793701, index_2 0.116447 | 1.18692 | 1.18696 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q rise_transition measured | 49 | -0.0640 | index_1 0.01, index_2 0.0005 | 0.0418606 | 0.0418338 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q fall_transition measured | 49 | -0.0756 | index_1 0.629961, index_2 0.00148731 | 0.0391531 | 0.0391235 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q effort bench rise delay_ns | 5 | +0.0031 | h 6 | 0.706931 | 0.706953 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q effort bench rise slew_ns | 5 | +0.0339 | h 6 | 0.206752 | 0.206822 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q effort bench fall delay_ns | 5 | -0.0010 | h 2 | 0.585712 | 0.585706 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q effort bench fall slew_ns | 5 | +0.0490 | h 4 | 0.0840273 | 0.0840685 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q held-out cell_rise | 38 | +0.0015 | slew 4-5 at load 0, slew 1.05737, load 0.0005 | 0.802116 | 0.802128 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q held-out cell_fall | 38 | -0.0019 | load 4-5 at slew 3, slew 0.223607, load 0.0675168 | 0.981959 | 0.98194 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q held-out rise_transition | 38 | +0.0556 | slew 2-3 at load 3, slew 0.133221, load 0.0131603 | 0.223059 | 0.223183 |
| dfxtp_1 | ss_125C_1v60 | CLK to Q held-out fall_transition | 38 | -0.0612 | load 1-2 at slew 3, slew 0.223607, load 0.00256518 | 0.0467633 | 0.0467347 |
| dfxtp_1 | ss_125C_1v60 | pin capacitance | 6 | +0.0019 | CLK rise_capacitance | 0.00200854 | 0.00200858 |
| dfxtp_1 | ss_125C_1v60 | tau_ns | 1 | +0.0050 | - | 0.0315698 | 0.0315714 |
| dfxtp_1 | ss_125C_1v60 | inverter fit | 7 | -0.0270 | p_fall | 0.784902 | 0.78469 |
| dfxtp_1 | ss_125C_1v60 | inverter delay and slew | 20 | -0.0551 | fall_slew_ns, h 8 | 0.188688 | 0.188584 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q cell_rise | 49 | -0.0275 | index_1 0.01, index_2 0.00131045 | 0.279216 | 0.27914 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q cell_fall | 49 | -0.0075 | index_1 0.650743, index_2 0.162058 | 0.96543 | 0.965358 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q rise_transition | 49 | -0.0534 | index_1 0.650743, index_2 0.0005 | 0.0256264 | 0.0256128 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q fall_transition | 49 | -0.0353 | index_1 0.0230506, index_2 0.162058 | 0.692916 | 0.692672 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q cell_rise measured | 49 | +0.0117 | index_1 0.650743, index_2 0.0618331 | 0.878898 | 0.879001 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q cell_fall measured | 49 | -0.0075 | index_1 0.650743, index_2 0.162058 | 0.965466 | 0.965394 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q rise_transition measured | 49 | -0.0644 | index_1 0.650743, index_2 0.0005 | 0.025623 | 0.0256065 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q fall_transition measured | 49 | -0.0484 | index_1 0.0230506, index_2 0.162058 | 0.692675 | 0.69234 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q effort bench rise delay_ns | 5 | -0.0074 | h 4 | 0.379771 | 0.379743 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q effort bench rise slew_ns | 5 | -0.0656 | h 4 | 0.102106 | 0.102039 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q effort bench fall delay_ns | 5 | +0.0010 | h 1 | 0.313387 | 0.31339 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q effort bench fall slew_ns | 5 | -0.0069 | h 2 | 0.0332945 | 0.0332922 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q held-out cell_rise | 38 | +0.0078 | load 3-4 at slew 3, slew 0.122474, load 0.0145729 | 0.421411 | 0.421444 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q held-out cell_fall | 38 | +0.0088 | load 5-6 at slew 6, slew 1.5, load 0.100103 | 0.834003 | 0.834076 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q held-out rise_transition | 38 | +0.0896 | slew 3-4 at load 0, slew 0.185946, load 0.0005 | 0.0255556 | 0.0255785 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q held-out fall_transition | 38 | +0.0482 | slew 3-4 at load 3, slew 0.185946, load 0.00900162 | 0.0524798 | 0.0525051 |
| dfxtp_1 | tt_025C_1v80 | pin capacitance | 6 | -0.0101 | CLK rise_capacitance | 0.00203742 | 0.00203721 |
| dfxtp_1 | tt_025C_1v80 | tau_ns | 1 | +0.0015 | - | 0.021609 | 0.0216093 |
| dfxtp_1 | tt_025C_1v80 | inverter fit | 7 | -0.0270 | p_fall | 0.69658 | 0.696392 |
| dfxtp_1 | tt_025C_1v80 | inverter delay and slew | 20 | +0.0262 | fall_slew_ns, h 4 | 0.0674725 | 0.0674902 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q cell_rise | 49 | -0.0015 | index_1 0.0793701, index_2 0.254827 | 1.77487 | 1.77484 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q cell_fall | 49 | +0.0024 | index_1 0.223607, index_2 0.0732471 | 1.28277 | 1.2828 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q rise_transition | 49 | +0.0357 | index_1 0.0793701, index_2 0.021054 | 0.174913 | 0.174975 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q fall_transition | 49 | -0.0398 | index_1 1.77477, index_2 0.254827 | 0.478468 | 0.478277 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q cell_rise measured | 49 | +0.0026 | index_1 0.223607, index_2 0.0732471 | 1.13508 | 1.13511 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q cell_fall measured | 49 | +0.0026 | index_1 0.223607, index_2 0.021054 | 1.16747 | 1.1675 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q rise_transition measured | 49 | +0.0606 | index_1 0.0793701, index_2 0.021054 | 0.174814 | 0.17492 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q fall_transition measured | 49 | -0.0375 | index_1 1.77477, index_2 0.0732471 | 0.226402 | 0.226317 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q effort bench rise delay_ns | 5 | -0.0006 | h 2 | 0.792015 | 0.79201 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q effort bench rise slew_ns | 5 | -0.0250 | h 8 | 0.147709 | 0.147672 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q effort bench fall delay_ns | 5 | +0.0000 | h 1 | 1.02354 | 1.02354 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q effort bench fall slew_ns | 5 | +0.0081 | h 1 | 0.111165 | 0.111174 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q held-out cell_rise | 38 | +0.0047 | load 4-5 at slew 0, slew 0.01, load 0.136621 | 1.28269 | 1.28275 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q held-out cell_fall | 38 | +0.0045 | load 3-4 at slew 0, slew 0.01, load 0.0392701 | 1.11551 | 1.11556 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q held-out rise_transition | 38 | -0.0470 | slew 3-4 at load 0, slew 0.375318, load 0.0005 | 0.0689492 | 0.0689168 |
| dfrtp_4 | ss_n40C_1v60 | CLK to Q held-out fall_transition | 38 | +0.0340 | load 1-2 at slew 6, slew 5, load 0.00324453 | 0.114639 | 0.114678 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q cell_fall | 72 | -0.0018 | index_1 0.0281727, index_2 0.886546 | 1.77934 | 1.77931 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | 72 | +5.2766 | index_1 0.0281727, index_2 0.00605174 | 0.123772 | 0.130303 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q cell_fall measured | 72 | -0.0031 | index_1 0.01, index_2 0.00605174 | 0.606355 | 0.606336 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q cell_fall measured in every side state | 288 | +0.0040 | state 3, index_1 0.0281727, index_2 0.021054 | 0.675687 | 0.675714 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition measured | 72 | +0.0407 | index_1 5, index_2 0.0005 | 0.17202 | 0.17209 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition measured in every side state | 288 | +0.0525 | state 3, index_1 5, index_2 0.0017395 | 0.175104 | 0.175196 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q effort bench fall delay_ns | 4 | -0.0056 | h 4 | 0.690135 | 0.690096 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q effort bench fall slew_ns | 4 | -0.0195 | h 8 | 0.174459 | 0.174425 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q held-out cell_fall | 47 | -0.0026 | load 3/4 of 6-7 at slew 4, slew 0.629961, load 0.728616 | 1.94899 | 1.94894 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q held-out fall_transition | 47 | +0.0313 | slew 2-3 at load 0, slew 0.133221, load 0.0005 | 0.111806 | 0.111841 |
| dfrtp_4 | ss_n40C_1v60 | pin capacitance | 9 | -0.1008 | RESET_B fall_capacitance | 0.00358287 | 0.00357926 |
| dfrtp_4 | ss_n40C_1v60 | tau_ns | 1 | -0.0005 | - | 0.0361788 | 0.0361786 |
| dfrtp_4 | ss_n40C_1v60 | inverter fit | 7 | +0.0118 | p_fall | 0.649275 | 0.649352 |
| dfrtp_4 | ss_n40C_1v60 | inverter delay and slew | 20 | -0.0101 | fall_slew_ns, h 2 | 0.0486293 | 0.0486244 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q cell_rise | 49 | -0.0040 | index_1 0.01, index_2 0.324849 | 1.64105 | 1.64098 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q cell_fall | 49 | -0.0020 | index_1 0.0793701, index_2 0.0889487 | 1.12526 | 1.12523 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | 49 | +1.3632 | index_1 0.01, index_2 0.00182605 | 0.0823904 | 0.0835135 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q fall_transition | 49 | +0.0312 | index_1 1.77477, index_2 0.324849 | 0.694368 | 0.694585 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q cell_rise measured | 49 | -0.0049 | index_1 0.01, index_2 0.324849 | 1.63989 | 1.63981 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q cell_fall measured | 49 | -0.0058 | index_1 0.223607, index_2 0.0243555 | 1.03296 | 1.0329 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition measured | 49 | +0.0638 | index_1 0.629961, index_2 0.00666891 | 0.104963 | 0.10503 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q fall_transition measured | 49 | -0.0440 | index_1 0.01, index_2 0.00182605 | 0.102335 | 0.10229 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q effort bench rise delay_ns | 5 | +0.0003 | h 1 | 0.709481 | 0.709483 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q effort bench rise slew_ns | 5 | -0.0225 | h 4 | 0.11117 | 0.111145 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q effort bench fall delay_ns | 5 | +0.0019 | h 8 | 1.04794 | 1.04796 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q effort bench fall slew_ns | 5 | -0.0128 | h 6 | 0.1325 | 0.132483 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q held-out cell_rise | 38 | +0.0012 | load 5-6 at slew 6, slew 5, load 0.620801 | 3.28235 | 3.28239 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q held-out cell_fall | 38 | -0.0071 | slew 1-2 at load 3, slew 0.0472871, load 0.0243555 | 0.959921 | 0.959853 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q held-out rise_transition | 38 | +0.0489 | load 0-1 at slew 3, slew 0.223607, load 0.000955523 | 0.0783444 | 0.0783827 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q held-out fall_transition | 38 | -0.0440 | load 3-4 at slew 0, slew 0.01, load 0.0465445 | 0.202223 | 0.202134 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q cell_fall | 64 | -0.0014 | index_1 1.05737, index_2 0.324849 | 1.61959 | 1.61956 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q fall_transition | 64 | +0.0299 | index_1 1.05737, index_2 0.324849 | 0.658939 | 0.659136 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q cell_fall measured | 64 | +0.0029 | index_1 1.77477, index_2 0.00666891 | 1.39067 | 1.39071 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q cell_fall measured in every side state | 256 | +0.0029 | state 2, index_1 1.77477, index_2 0.00666891 | 1.39067 | 1.39071 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q fall_transition measured | 64 | +0.0401 | index_1 5, index_2 0.324849 | 0.6755 | 0.675771 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q fall_transition measured in every side state | 256 | +0.0507 | state 2, index_1 5, index_2 0.0005 | 0.078325 | 0.0783647 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q effort bench fall delay_ns | 4 | -0.0103 | h 6 | 0.661999 | 0.661931 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q effort bench fall slew_ns | 4 | -0.0212 | h 6 | 0.164993 | 0.164958 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q held-out cell_fall | 44 | -0.0025 | load 0-1 at slew 0, slew 0.01, load 0.000955523 | 0.481073 | 0.481061 |
| dfrtp_4 | ss_125C_1v60 | RESET_B to Q held-out fall_transition | 44 | -0.0413 | load 5-6 at slew 7, slew 5, load 0.234988 | 0.52358 | 0.523364 |
| dfrtp_4 | ss_125C_1v60 | pin capacitance | 9 | -0.1997 | RESET_B fall_capacitance | 0.00369938 | 0.00369199 |
| dfrtp_4 | ss_125C_1v60 | tau_ns | 1 | +0.0050 | - | 0.0315698 | 0.0315714 |
| dfrtp_4 | ss_125C_1v60 | inverter fit | 7 | -0.0270 | p_fall | 0.784902 | 0.78469 |
| dfrtp_4 | ss_125C_1v60 | inverter delay and slew | 20 | -0.0551 | fall_slew_ns, h 8 | 0.188688 | 0.188584 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q cell_rise | 49 | -0.0046 | index_1 0.282311, index_2 0.171484 | 0.816448 | 0.81641 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q cell_fall | 49 | +0.0040 | index_1 0.122474, index_2 0.0533548 | 0.619893 | 0.619917 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | 49 | -0.9719 | index_1 0.122474, index_2 0.00160702 | 0.0443262 | 0.0438954 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q fall_transition | 49 | -0.0330 | index_1 0.0230506, index_2 0.551157 | 0.612994 | 0.612792 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q cell_rise measured | 49 | -0.0045 | index_1 0.282311, index_2 0.171484 | 0.815879 | 0.815842 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q cell_fall measured | 49 | +0.0060 | index_1 0.01, index_2 0.0533548 | 0.579782 | 0.579817 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition measured | 49 | -0.0705 | index_1 0.122474, index_2 0.00160702 | 0.0441311 | 0.0441 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q fall_transition measured | 49 | -0.0499 | index_1 0.0230506, index_2 0.0005 | 0.0533241 | 0.0532975 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q effort bench rise delay_ns | 5 | +0.0014 | h 2 | 0.415403 | 0.415409 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q effort bench rise slew_ns | 5 | -0.0332 | h 2 | 0.051827 | 0.0518098 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q effort bench fall delay_ns | 5 | -0.0015 | h 8 | 0.592398 | 0.592389 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q effort bench fall slew_ns | 5 | +0.0106 | h 8 | 0.0820054 | 0.0820141 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q held-out cell_rise | 38 | -0.0089 | load 5-6 at slew 0, slew 0.01, load 0.307432 | 0.979585 | 0.979498 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q held-out cell_fall | 38 | +0.0044 | load 4-5 at slew 0, slew 0.01, load 0.095653 | 0.63129 | 0.631318 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q held-out rise_transition | 38 | -0.0684 | slew 3-4 at load 3, slew 0.185946, load 0.0166006 | 0.0839211 | 0.0838637 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q held-out fall_transition | 38 | -0.0544 | slew 1-2 at load 0, slew 0.0349964, load 0.0005 | 0.0533238 | 0.0532948 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q cell_fall | 49 | +0.0028 | index_1 0.282311, index_2 0.551157 | 0.944859 | 0.944886 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q fall_transition | 49 | +0.0225 | index_1 1.5, index_2 0.551157 | 0.594861 | 0.594995 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q cell_fall measured | 49 | +0.0029 | index_1 0.282311, index_2 0.551157 | 0.944426 | 0.944453 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q cell_fall measured in every side state | 196 | -0.0062 | state 3, index_1 0.0230506, index_2 0.551157 | 0.825139 | 0.825088 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q fall_transition measured | 49 | -0.0311 | index_1 1.5, index_2 0.0166006 | 0.115801 | 0.115765 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q fall_transition measured in every side state | 196 | +0.0409 | state 3, index_1 0.0230506, index_2 0.551157 | 0.597004 | 0.597248 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q effort bench fall delay_ns | 4 | +0.0015 | h 6 | 0.386767 | 0.386773 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q effort bench fall slew_ns | 4 | +0.0067 | h 8 | 0.104526 | 0.104533 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q held-out cell_fall | 38 | +0.0032 | slew 0-1 at load 6, slew 0.0151824, load 0.551157 | 0.824409 | 0.824435 |
| dfrtp_4 | tt_025C_1v80 | RESET_B to Q held-out fall_transition | 38 | -0.0362 | load 4-5 at slew 6, slew 1.5, load 0.095653 | 0.168516 | 0.168455 |
| dfrtp_4 | tt_025C_1v80 | pin capacitance | 9 | +0.0225 | D rise_capacitance | 0.00215233 | 0.00215282 |
| dfrtp_4 | tt_025C_1v80 | tau_ns | 1 | +0.0015 | - | 0.021609 | 0.0216093 |
| dfrtp_4 | tt_025C_1v80 | inverter fit | 7 | -0.0270 | p_fall | 0.69658 | 0.696392 |
| dfrtp_4 | tt_025C_1v80 | inverter delay and slew | 20 | +0.0262 | fall_slew_ns, h 4 | 0.0674725 | 0.0674902 |

### Simulated values past the bound

No simulated delay or slew (grid, side states, held-out points, effort bench and inverter) changed by more than 0.15 %. The largest change is 0.0897 %.

### Written values past the bound

35 written values moved by more than 0.15 %. Each lies in a row whose row model took another h_s or number of terms on the two sides (table below), while the row's measured values moved far less.

| cell | corner | table | point | Sparse | KLU | change (%) |
| --- | --- | --- | --- | --- | --- | --- |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.0005 | 0.114367 | 0.108925 | -4.7582 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.0017395 | 0.113736 | 0.11598 | +1.9736 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.00605174 | 0.123772 | 0.130303 | +5.2766 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.021054 | 0.160697 | 0.161343 | +0.4020 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.0392701 | 0.193656 | 0.190287 | -1.7400 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.0732471 | 0.24173 | 0.23738 | -1.7994 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.254827 | 0.471309 | 0.470527 | -0.1658 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | index_1 0.0281727, index_2 0.886546 | 1.3603 | 1.37524 | +1.0979 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.01, index_2 0.0005 | 0.0762756 | 0.0755642 | -0.9327 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.01, index_2 0.00182605 | 0.0823904 | 0.0835135 | +1.3632 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.01, index_2 0.0243555 | 0.171975 | 0.170752 | -0.7114 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.01, index_2 0.324849 | 1.28986 | 1.29853 | +0.6721 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.01, index_2 1.18638 | 4.63403 | 4.61634 | -0.3817 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.0281727, index_2 0.0005 | 0.0762769 | 0.0755425 | -0.9629 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.0281727, index_2 0.00182605 | 0.0823928 | 0.0835 | +1.3438 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.0281727, index_2 0.0243555 | 0.171983 | 0.170766 | -0.7077 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.0281727, index_2 0.324849 | 1.28986 | 1.29859 | +0.6772 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.0281727, index_2 1.18638 | 4.6343 | 4.61646 | -0.3849 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.223607, index_2 0.0005 | 0.0755568 | 0.0762927 | +0.9741 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.223607, index_2 0.00182605 | 0.0835071 | 0.0824026 | -1.3226 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.223607, index_2 0.0243555 | 0.170763 | 0.171968 | +0.7059 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.223607, index_2 0.324849 | 1.29853 | 1.28991 | -0.6634 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.223607, index_2 1.18638 | 4.61601 | 4.63417 | +0.3933 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.629961, index_2 0.0005 | 0.0755887 | 0.076311 | +0.9555 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.629961, index_2 0.00182605 | 0.0835226 | 0.0824257 | -1.3133 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.629961, index_2 0.0243555 | 0.170746 | 0.172005 | +0.7378 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.629961, index_2 0.324849 | 1.29859 | 1.28975 | -0.6806 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | index_1 0.629961, index_2 1.18638 | 4.61627 | 4.63444 | +0.3937 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.0230506, index_2 0.0005 | 0.0402477 | 0.0405033 | +0.6352 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.0230506, index_2 0.00160702 | 0.0443098 | 0.0438995 | -0.9260 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.0230506, index_2 0.00516502 | 0.0546582 | 0.0547594 | +0.1852 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.0230506, index_2 0.0166006 | 0.0836146 | 0.0839079 | +0.3508 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.122474, index_2 0.0005 | 0.0402561 | 0.0404975 | +0.5996 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.122474, index_2 0.00160702 | 0.0443262 | 0.0438954 | -0.9719 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | index_1 0.122474, index_2 0.0166006 | 0.0836517 | 0.0839115 | +0.3106 |

Rows whose fitted row model changed between the sides:

| cell | corner | table | slew (ns) | Sparse terms, h_s | KLU terms, h_s | largest measured change (%) | largest written change (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | CLK to Q rise_transition | 0.0793701 | 4, 1.44527 | 4, 2.55473 | +0.0857 | +0.1383 |
| dfxtp_1 | tt_025C_1v80 | CLK to Q cell_rise | 0.01 | 4, 0.702088 | 4, 1.1876 | -0.0056 | -0.0275 |
| dfrtp_4 | ss_n40C_1v60 | RESET_B to Q fall_transition | 0.0281727 | 4, 8.25896 | 4, 247.669 | +0.0315 | +5.2766 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | 0.01 | 4, 4.13252 | 4, 69.7549 | +0.0465 | +1.3632 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | 0.0281727 | 4, 4.13252 | 4, 69.7549 | -0.0253 | +1.3438 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | 0.223607 | 4, 69.7557 | 4, 4.13247 | -0.0216 | -1.3226 |
| dfrtp_4 | ss_125C_1v60 | CLK to Q rise_transition | 0.629961 | 4, 69.7557 | 4, 4.13247 | +0.0638 | -1.3133 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | 0.0230506 | 4, 74.4593 | 4, 3.08365 | +0.0315 | -0.9260 |
| dfrtp_4 | tt_025C_1v80 | CLK to Q rise_transition | 0.122474 | 4, 74.4593 | 4, 3.08365 | -0.0705 | -0.9719 |

## Constraints

36 of 315 constraint values moved, and 0 of them by more than the search's 1 ps resolution. A change is the KLU value less the Sparse value.

| cell | corner | pin | related pin | timing_type | table | point | Sparse (ns) | KLU (ns) | change (ps) | past 1 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| dfrtp_4 | ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | index_1 2.5, index_2 5 | 2.1606 | 2.1616 | +1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 5, index_2 2.5 | 0.2180 | 0.2189 | +0.9 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 0.01, index_2 5 | -1.3172 | -1.3181 | -0.9 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 5, index_2 0.01 | -0.1794 | -0.1802 | -0.8 | no |
| dfxtp_1 | ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | index_1 0.01 | 0.2917 | 0.2911 | -0.6 | no |
| dfrtp_4 | tt_025C_1v80 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 0.5, index_2 1.5 | 0.1593 | 0.1588 | -0.5 | no |
| dfxtp_1 | ss_n40C_1v60 | CLK | CLK | min_pulse_width | rise_constraint | index_1 5 | 2.0032 | 2.0029 | -0.3 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 0.01, index_2 0.01 | 0.1527 | 0.1524 | -0.3 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 2.5, index_2 0.01 | -0.1120 | -0.1123 | -0.3 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 5, index_2 5 | 0.3512 | 0.3509 | -0.3 | no |
| dfrtp_4 | ss_n40C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 0.01, index_2 5 | -2.1256 | -2.1258 | -0.2 | no |
| dfrtp_4 | tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | index_1 0.01, index_2 0.5 | -0.2289 | -0.2291 | -0.2 | no |
| dfrtp_4 | tt_025C_1v80 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 0.5, index_2 0.01 | -0.3463 | -0.3465 | -0.2 | no |
| dfxtp_1 | ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | index_1 2.5, index_2 2.5 | 0.9600 | 0.9599 | -0.1 | no |
| dfxtp_1 | ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | index_1 2.5, index_2 5 | 2.1640 | 2.1639 | -0.1 | no |
| dfxtp_1 | ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | index_1 2.5, index_2 2.5 | -0.2730 | -0.2731 | -0.1 | no |
| dfxtp_1 | ss_n40C_1v60 | D | CLK | hold_rising | rise_constraint | index_1 5, index_2 5 | -0.4239 | -0.4238 | +0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 0.01, index_2 5 | 0.8308 | 0.8309 | +0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | index_1 5, index_2 2.5 | -0.1911 | -0.1910 | +0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | rise_constraint | index_1 5, index_2 5 | -0.3100 | -0.3099 | +0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 2.5, index_2 0.01 | 0.3856 | 0.3857 | +0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 2.5, index_2 2.5 | -0.4947 | -0.4948 | -0.1 | no |
| dfxtp_1 | ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 5, index_2 0.01 | 0.5565 | 0.5564 | -0.1 | no |
| dfrtp_4 | ss_n40C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 5, index_2 5 | 0.5693 | 0.5692 | -0.1 | no |
| dfrtp_4 | ss_n40C_1v60 | D | CLK | setup_rising | fall_constraint | index_1 2.5, index_2 2.5 | 0.9617 | 0.9618 | +0.1 | no |
| dfrtp_4 | ss_n40C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 2.5, index_2 0.01 | -1.2039 | -1.2038 | +0.1 | no |
| dfrtp_4 | ss_n40C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 5, index_2 0.01 | -1.7281 | -1.7282 | -0.1 | no |
| dfrtp_4 | ss_125C_1v60 | D | CLK | setup_rising | rise_constraint | index_1 5, index_2 2.5 | 0.2629 | 0.2630 | +0.1 | no |
| dfrtp_4 | ss_125C_1v60 | D | CLK | hold_rising | fall_constraint | index_1 2.5, index_2 2.5 | -0.4533 | -0.4534 | -0.1 | no |
| dfrtp_4 | ss_125C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 5, index_2 0.01 | -1.2787 | -1.2786 | +0.1 | no |
| dfrtp_4 | ss_125C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 5, index_2 2.5 | -0.4612 | -0.4611 | +0.1 | no |
| dfrtp_4 | ss_125C_1v60 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 5, index_2 5 | 0.4375 | 0.4376 | +0.1 | no |
| dfrtp_4 | tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | index_1 0.01, index_2 1.5 | -0.4785 | -0.4786 | -0.1 | no |
| dfrtp_4 | tt_025C_1v80 | D | CLK | hold_rising | fall_constraint | index_1 0.5, index_2 0.5 | -0.1276 | -0.1275 | +0.1 | no |
| dfrtp_4 | tt_025C_1v80 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 0.5, index_2 0.5 | -0.2095 | -0.2096 | -0.1 | no |
| dfrtp_4 | tt_025C_1v80 | RESET_B | CLK | recovery_rising | rise_constraint | index_1 1.5, index_2 1.5 | 0.0204 | 0.0205 | +0.1 | no |

Transient runs of the constraint searches (probes):

| cell | corner | Sparse | KLU |
| --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | 419 | 419 |
| dfxtp_1 | ss_125C_1v60 | 370 | 370 |
| dfxtp_1 | tt_025C_1v80 | 326 | 326 |
| dfrtp_4 | ss_n40C_1v60 | 740 | 740 |
| dfrtp_4 | ss_125C_1v60 | 672 | 672 |
| dfrtp_4 | tt_025C_1v80 | 572 | 572 |
| total | all | 3099 | 3099 |

## Against the committed model files

The Sparse build's model files differ from those committed at c983632 in these keys, by the numbers and the largest relative change given. The rebuilt_by note is the one that the committed files carried from their last partial rebuild.

| cell | corner | keys | numbers moved | measured values moved | largest relative change | at |
| --- | --- | --- | --- | --- | --- | --- |
| dfxtp_1 | ss_n40C_1v60 | arcs, inverter, rebuilt_by | 531 | 0 | 1e-10 | arcs 0 fit tables cell_rise slopes rows 6 intervals 2 difference_pct |
| dfxtp_1 | ss_125C_1v60 | arcs, inverter, rebuilt_by | 567 | 0 | 5.67e-11 | arcs 0 compact rise bench worst_pct |
| dfxtp_1 | tt_025C_1v80 | arcs, inverter, rebuilt_by | 555 | 0 | 2.37e-11 | arcs 0 compact fall bench worst_pct |
| dfrtp_4 | ss_n40C_1v60 | arcs, inverter, rebuilt_by | 956 | 0 | 6.62e-11 | arcs 0 fit tables cell_fall slopes rows 6 intervals 3 difference_pct |
| dfrtp_4 | ss_125C_1v60 | arcs, inverter, rebuilt_by | 958 | 0 | 5.36e-11 | arcs 1 compact fall alpha |
| dfrtp_4 | tt_025C_1v80 | arcs, inverter, rebuilt_by | 861 | 0 | 2.14e-11 | arcs 0 compact fall bench worst_pct |

## Playback

`tools/solver_side_by_side.py playback --jobs 4` ran every playback deck of the KLU build's model files with both solvers in one pool of 4 workers. 9 decks took 3.6 core-seconds with Sparse and 9 took 3.2 with KLU (1.125). The largest change of a played value is 0.0000 % (playback_dfxtp_1_CLK_Q_rising_edge_extracted_tt_025C_1v80 p37 ifall).
