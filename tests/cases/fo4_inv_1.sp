* fanout-of-4 chain of inv_1, a second simulation of tau, g and p
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
{{options}}
.param vdd={{vdd}}

vdd vpwr 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0)
x0 in 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_1
x0l1 in 0 0 vpwr vpwr n01 sky130_fd_sc_hd__inv_1
x0l2 in 0 0 vpwr vpwr n02 sky130_fd_sc_hd__inv_1
x0l3 in 0 0 vpwr vpwr n03 sky130_fd_sc_hd__inv_1
x1 a 0 0 vpwr vpwr b sky130_fd_sc_hd__inv_1
x1l1 a 0 0 vpwr vpwr n11 sky130_fd_sc_hd__inv_1
x1l2 a 0 0 vpwr vpwr n12 sky130_fd_sc_hd__inv_1
x1l3 a 0 0 vpwr vpwr n13 sky130_fd_sc_hd__inv_1
x2 b 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
x2l1 b 0 0 vpwr vpwr n21 sky130_fd_sc_hd__inv_1
x2l2 b 0 0 vpwr vpwr n22 sky130_fd_sc_hd__inv_1
x2l3 b 0 0 vpwr vpwr n23 sky130_fd_sc_hd__inv_1
x3 y 0 0 vpwr vpwr n31 sky130_fd_sc_hd__inv_1
x3l1 y 0 0 vpwr vpwr n32 sky130_fd_sc_hd__inv_1
x3l2 y 0 0 vpwr vpwr n33 sky130_fd_sc_hd__inv_1
x3l3 y 0 0 vpwr vpwr n34 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1p 7n 0 2p
meas tran rise trig v(b) val={{half}} fall=1 targ v(y) val={{half}} rise=1
meas tran fall trig v(b) val={{half}} rise=1 targ v(y) val={{half}} fall=1
echo "nw fo4 rise = $&rise"
echo "nw fo4 fall = $&fall"
.endc
.end
