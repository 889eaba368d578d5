/* hand-written test input: cells without a library group */
cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.019200000;
}
