library ("kit_twice") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    time_unit : "1ps";
    cell ("sky130_fd_sc_hd__dfxtp_1") {
    }
}
