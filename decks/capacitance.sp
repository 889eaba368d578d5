* {{title}}
.lib "{{models}}" {{process}}
{{includes}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} ramp=10p settle=1n cload=0

vdd vpwr 0 {vdd}
{{sources}}
{{instance}}

.control
set num_threads=1
{{control}}
.endc
.end
