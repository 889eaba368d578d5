* {{title}}
{{options}}
.param vdd={{vdd}} tau={{tau}} cin={{c_in}}
.param input_rise={{input_rise}} input_fall={{input_fall}} output_rise={{output_rise}} output_fall={{output_fall}}
.param lower={{lower}} upper={{upper}} start={{start}}

* point and the two index_1 rows around its slew
.param slew=10p cload=1f slew0=10p slew1=10p

* row model, linear in slew between the rows
.func row(p, g, c, f, s) {tau*(p + g*h + c*sqrt(h) + f/(1 + h/s))}
.func between(p0, g0, c0, f0, s0, p1, g1, c1, f1, s1) {(1 - weight)*row(p0, g0, c0, f0, s0) + weight*row(p1, g1, c1, f1, s1)}
.param h={cload/cin}
.param weight={slew1 > slew0 ? (slew - slew0)/(slew1 - slew0) : 0}
.param ramp={slew/(upper - lower)}

* each output edge of the arc: its input ramp, and the driver output placed from the input crossing
* by the model delay
{{edges}}

.control
set num_threads=1
{{control}}
.endc
.end
