* {{title}}
.lib "{{models}}" {{process}}
{{includes}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} ramp=10p settle=1n cload=1f cside1=0 cside2=0

vdd vpwr 0 {vdd}
{{sources}}
{{chain}}
{{instance}}
cload {{output}} 0 {cload}

.control
set num_threads=1
{{control}}
.endc
.end
