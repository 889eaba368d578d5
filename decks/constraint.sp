* {{title}}
.lib "{{models}}" {{process}}
{{includes}}
.temp {{temp}}
{{options}}
.param vdd={{vdd}} cload={{cload}} x=1n t1=1n r1=10p r2=10p

vdd vpwr 0 {vdd}
{{sources}}
{{instance}}
cload {{output}} 0 {cload}

.control
set num_threads=1
{{control}}
.endc
.end
