* {{title}}
.param vdd={{vdd}} tau={{tau}} cin={{c_in}}
.param input_rise={{input_rise}} input_fall={{input_fall}} output_rise={{output_rise}} output_fall={{output_fall}}
.param lower={{lower}} upper={{upper}} start={{start}}
.param rise_input_rises={{rise_input_rises}} fall_input_rises={{fall_input_rises}}

* point and the two index_1 rows around its slew
.param slew=10p cload=1f slew0=10p slew1=10p
.param cell_rise_p0=0 cell_rise_g0=0 cell_rise_c0=0 cell_rise_p1=0 cell_rise_g1=0 cell_rise_c1=0
.param cell_fall_p0=0 cell_fall_g0=0 cell_fall_c0=0 cell_fall_p1=0 cell_fall_g1=0 cell_fall_c1=0
.param rise_transition_p0=0 rise_transition_g0=0 rise_transition_c0=0
.param rise_transition_p1=0 rise_transition_g1=0 rise_transition_c1=0
.param fall_transition_p0=0 fall_transition_g0=0 fall_transition_c0=0
.param fall_transition_p1=0 fall_transition_g1=0 fall_transition_c1=0

* row model, linear in slew between the rows
.func row(p, g, c) {tau*(p + g*h + c*sqrt(h))}
.func between(p0, g0, c0, p1, g1, c1) {(1 - weight)*row(p0, g0, c0) + weight*row(p1, g1, c1)}
.param h={cload/cin}
.param weight={slew1 > slew0 ? (slew - slew0)/(slew1 - slew0) : 0}
.param cell_rise={between(cell_rise_p0, cell_rise_g0, cell_rise_c0, cell_rise_p1, cell_rise_g1, cell_rise_c1)}
.param cell_fall={between(cell_fall_p0, cell_fall_g0, cell_fall_c0, cell_fall_p1, cell_fall_g1, cell_fall_c1)}
.param rise_transition={between(rise_transition_p0, rise_transition_g0, rise_transition_c0, rise_transition_p1, rise_transition_g1, rise_transition_c1)}
.param fall_transition={between(fall_transition_p0, fall_transition_g0, fall_transition_c0, fall_transition_p1, fall_transition_g1, fall_transition_c1)}

* input ramps
.param ramp={slew/(upper - lower)}
.param rise_cross={start + ramp*(rise_input_rises ? input_rise : 1 - input_fall)}
.param fall_cross={start + ramp*(fall_input_rises ? input_rise : 1 - input_fall)}
vin_rise in_rise 0 pwl(0 {vdd*(1 - rise_input_rises)} {start} {vdd*(1 - rise_input_rises)} {start + ramp} {vdd*rise_input_rises})
vin_fall in_fall 0 pwl(0 {vdd*(1 - fall_input_rises)} {start} {vdd*(1 - fall_input_rises)} {start + ramp} {vdd*fall_input_rises})

* driver outputs, placed from the input crossing by the model delay
.param rise_ramp={rise_transition/(upper - lower)}
.param fall_ramp={fall_transition/(upper - lower)}
.param rise_begin={rise_cross + cell_rise - output_rise*rise_ramp}
.param fall_begin={fall_cross + cell_fall - (1 - output_fall)*fall_ramp}
vout_rise out_rise 0 pwl(0 0 {rise_begin} 0 {rise_begin + rise_ramp} {vdd})
vout_fall out_fall 0 pwl(0 {vdd} {fall_begin} {vdd} {fall_begin + fall_ramp} 0)
cload_rise out_rise 0 {cload}
cload_fall out_fall 0 {cload}

.control
set num_threads=1
{{control}}
.endc
.end
