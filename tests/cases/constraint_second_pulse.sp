* {{cell}} low CLK pulse, a second simulation of one table point
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temp}}
{{options}}
.param vdd={{vdd}} x=3n tc=8n rc={{clock_ramp}}

vdd vpwr 0 {vdd}
{{held}}
* two clock cycles write the old Q, CLK rises again and D changes while it is high, then the low pulse lasts x
* at half swing; a pulse narrower than its ramp is a triangle that stops short of the rail
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd}
+ {tc - rc/2} {vdd} {tc + min(x, rc)/2} {vdd*(0.5 - min(x, rc)/(2*rc))}
+ {max(tc + x - min(x, rc)/2, tc + min(x, rc)/2 + 0.1p)} {vdd*(0.5 - min(x, rc)/(2*rc))} {tc + x + rc/2} {vdd})
vd d 0 pwl(0 {{old}} 6n {{old}} 6.05n {{new}})
{{instance}}
cload q 0 {{load}}

.control
set num_threads=1
foreach offset {{offsets}}
  alterparam x = $offset
  reset
  tran 1p 13n 0 {{step}}
  meas tran before find v(q) at=7.5n
  meas tran level find v(q) at=12.99n
  meas tran opened when v(clk)={{half}} fall=last
  meas tran closed when v(clk)={{half}} rise=last
  let placed = closed - opened
  echo "nw $offset before = $&before"
  echo "nw $offset level = $&level"
  echo "nw $offset placed = $&placed"
  destroy all
end
.endc
.end
