nuance-wire
===========

nuance-wire characterises the output stages of the sky130_fd_sc_hd flip-flops, latches and clock gates. The arcs are simulated in ngspice on extracted netlists, fitted with a logical-effort model and written as NLDM Liberty. OpenSTA, Yosys and ``signoff`` read the libraries.

The sign-off limits name six cells at three corners. The library holds sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dfrtp_4 from the extracted view at ss_n40C_1v60, ss_125C_1v60 and tt_025C_1v80. The other four cells are not characterised yet, and the plain view, the wire checks and the timed paths are not built. ``signoff/pending`` lists each of them with its reason.

.. list-table:: State of the library
   :header-rows: 1

   * - Cell
     - ss_n40C_1v60
     - ss_125C_1v60
     - tt_025C_1v80
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK to Q, setup, hold, pulse widths
     - CLK to Q, setup, hold, pulse widths
     - CLK to Q, setup, hold, pulse widths
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK to Q, clear, setup, hold, recovery left out (misses), removal, pulse widths
     - CLK to Q, clear, setup, hold, recovery left out (misses), removal, pulse widths
     - CLK to Q, clear, setup, hold, recovery, removal, pulse widths
   * - sky130_fd_sc_hd__sdfxtp_2
     - not characterised
     - not characterised
     - not characterised
   * - sky130_fd_sc_hd__edfxtp_1
     - not characterised
     - not characterised
     - not characterised
   * - sky130_fd_sc_hd__dlxtn_1
     - not characterised
     - not characterised
     - not characterised
   * - sky130_fd_sc_hd__dlclkp_4
     - not characterised
     - not characterised
     - not characterised

Each built cell carries the timing groups below at every corner, except dfrtp_4's recovery_rising, which is written at tt_025C_1v80 only.

.. list-table:: Timing groups of the built cells
   :header-rows: 1

   * - Cell
     - Pin
     - Related pin
     - timing_type
     - Tables
   * - sky130_fd_sc_hd__dfxtp_1
     - Q
     - CLK
     - rising_edge
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - sky130_fd_sc_hd__dfxtp_1
     - D
     - CLK
     - setup_rising, hold_rising
     - rise_constraint, fall_constraint
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK
     - CLK
     - min_pulse_width
     - rise_constraint (high pulse), fall_constraint (low pulse)
   * - sky130_fd_sc_hd__dfrtp_4
     - Q
     - CLK
     - rising_edge
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - sky130_fd_sc_hd__dfrtp_4
     - Q
     - RESET_B
     - clear
     - cell_fall, fall_transition
   * - sky130_fd_sc_hd__dfrtp_4
     - D
     - CLK
     - setup_rising, hold_rising
     - rise_constraint, fall_constraint
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B
     - CLK
     - recovery_rising, removal_rising
     - rise_constraint
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK
     - CLK
     - min_pulse_width
     - rise_constraint (high pulse), fall_constraint (low pulse)
   * - sky130_fd_sc_hd__dfrtp_4
     - RESET_B
     - RESET_B
     - min_pulse_width
     - fall_constraint (low pulse)

The clear only pulls Q low, so it has fall tables alone, each holding the slowest of six side states at every point. No delay arc of either cell is left out, and the top-level ``left_out`` list of every committed model file, which holds left-out arcs, is empty. The delay tables use the kit's 7 by 7 index, except the clear, where refinement added index points between the kit's (10 slews by 10 loads at both ss corners, 7 by 8 at tt_025C_1v80). Held-out points lie on every line and in every cell of a delay table, and on the first and last lines and in every cell of a constraint table. Every constraint table holds the kit's index points (3 by 3, and 3 slews for a pulse width) and the points that refinement added between them where a held-out point missed, up to 23 by 23 (setup of dfxtp_1 at ss_125C_1v60) and 23 by 39 (recovery of dfrtp_4 there). Only dfrtp_4's removal and RESET_B low pulse at ss_125C_1v60 and tt_025C_1v80 kept the kit's index. dfrtp_4's recovery at both ss corners still misses after four rounds and is left out of the library, listed in ``signoff/pending`` with its error. The Held-out points section of the flow manual gives every index.

.. toctree::
   :maxdepth: 2

   flow
   design_review
