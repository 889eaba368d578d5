* {{title}}
.lib "{{models}}" {{process}}
{{includes}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} ramp=10p settle=1n cload=1f

vdd vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output}} 0 {cload}

.control
set num_threads=1
{{control}}
.endc
.end
