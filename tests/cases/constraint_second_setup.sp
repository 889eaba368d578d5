* {{cell}} setup of a D edge, a second simulation of one table point
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
{{options}}
.param vdd={{vdd}} x=4n tc={{clock_at}} rc={{clock_ramp}} rd={{data_ramp}}

vdd vpwr 0 {vdd}
{{held}}
* two clock cycles write the old Q, and x places the D edge before the clock
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 {tc - rc/2} 0 {tc + rc/2} {vdd})
vd d 0 pwl(0 {{old}} {tc - x - rd/2} {{old}} {tc - x + rd/2} {{new}})
{{instance}}
cload q 0 {{load}}

.control
set num_threads=1
foreach offset {{offsets}}
  alterparam x = $offset
  reset
  tran 1p {{stop}} 0 {{step}}
  meas tran before find v(q) at=4.5n
  meas tran level find v(q) at={{end}}
  meas tran clock when v(clk)={{half}} rise=last
  meas tran data when v(d)={{half}} {{edge}}=last
  let placed = clock - data
  echo "nw $offset before = $&before"
  echo "nw $offset level = $&level"
  echo "nw $offset placed = $&placed"
  if level {{beyond}} {{half}}
    meas tran output when v(q)={{half}} {{edge}}=last
    let delay = output - clock
    echo "nw $offset delay = $&delay"
  end
  destroy all
end
.endc
.end
