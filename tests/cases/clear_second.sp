* dfrtp_4 RESET_B release against a running clock, a second simulation of recovery and removal
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
{{options}}
.param vdd={{vdd}} s=3n tc={{clock_at}} rc={{clock_ramp}} rr={{reset_ramp}}

vdd vpwr 0 {vdd}
* CLK writes Q = 1 at 1 ns, rises again at tc and once more a 4 ns period later; RESET_B clears Q at 4.5 ns with
* CLK low and is released s after the CLK edge at tc, both at their 50 % points
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 {tc - rc/2} 0 {tc + rc/2} {vdd} {tc + 2n} {vdd}
+ {tc + 2.05n} 0 {tc + 4n} 0 {tc + 4.05n} {vdd})
vd d 0 {vdd}
vreset_b reset_b 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0 {tc + s - rr/2} 0 {tc + s + rr/2} {vdd})
xdut clk d reset_b 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_4
cload q 0 {{load}}

.control
set num_threads=1
foreach offset {{offsets}}
  alterparam s = $offset
  reset
  tran 1p {{stop}} 0 {{step}}
  meas tran written find v(q) at=4.4n
  meas tran cleared find v(q) at={{cleared_at}}
  meas tran peak max v(q) from={{cleared_at}} to={{watch_end}}
  meas tran level find v(q) at={{watch_end}}
  meas tran tq when v(q)={{half}} rise=1 td={{cleared_at}}
  meas tran tk when v(clk)={{half}} rise=2
  meas tran tr when v(reset_b)={{half}} rise=1
  let delay = tq - tk
  let placed = tr - tk
  echo "nw $offset written = $&written"
  echo "nw $offset cleared = $&cleared"
  echo "nw $offset peak = $&peak"
  echo "nw $offset level = $&level"
  echo "nw $offset delay = $&delay"
  echo "nw $offset placed = $&placed"
  destroy all
end
.endc
.end
