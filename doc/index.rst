nuance-wire
===========

nuance-wire characterises the output stages of the sky130_fd_sc_hd flip-flops, latches and clock gates. The arcs are simulated in ngspice on extracted netlists, fitted with a logical-effort model and written as NLDM Liberty. OpenSTA, Yosys and ``signoff`` read the libraries.

The sign-off limits name six cells at three corners. The library now contains dfxtp_1 with its CLK to Q arc, setup, hold and pulse widths, and dfrtp_4 with its CLK to Q arc, setup, hold, recovery, removal and pulse widths, at the three corners and from the extracted view. The clear arc of dfrtp_4 is left out because its fall transition misses the fit bound, and it and the other parts are listed in ``signoff/pending``.

.. list-table:: State of the library
   :header-rows: 1

   * - Cell
     - ss_n40C_1v60
     - ss_125C_1v60
     - tt_025C_1v80
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK to Q, constraints
     - CLK to Q, constraints
     - CLK to Q, constraints
   * - sky130_fd_sc_hd__dfrtp_4
     - CLK to Q, constraints
     - CLK to Q, constraints
     - CLK to Q, constraints
   * - sky130_fd_sc_hd__sdfxtp_2
     - pending
     - pending
     - pending
   * - sky130_fd_sc_hd__edfxtp_1
     - pending
     - pending
     - pending
   * - sky130_fd_sc_hd__dlxtn_1
     - pending
     - pending
     - pending
   * - sky130_fd_sc_hd__dlclkp_4
     - pending
     - pending
     - pending

.. toctree::
   :maxdepth: 2

   flow
   design_review
