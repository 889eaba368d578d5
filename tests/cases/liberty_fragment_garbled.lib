/* hand-written test input: a fragment whose cell group is not closed */
cell ("sky130_fd_sc_hd__dfxtp_1") {
  area : 20.0192;
  pin ("Q") {
    direction : "output";
    function : "IQ";
