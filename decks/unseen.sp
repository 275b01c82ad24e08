* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}
.param vdd={{VDD}} ramp=100p load=1f before=0 after=0 back=1{{SIDE_PARAMS}}

* SUPPLY AND INPUTS
Vvpwr vpwr 0 'vdd'
* A return run drives a pulse that falls at back; every other run stays at after
Vdrive {{RELATED}} 0 pwl(0 'before' {{LEAD}} 'before' '{{LEAD}}+ramp' 'after' 'back' 'after' 'back+ramp' 'before')
{{SIDE_SOURCES}}
* LOAD AND CELL
Cload {{OUTPUT}} 0 'load'
{{INSTANCE}}

.control
set num_threads=1
{{RUNS}}
.endc
.end
