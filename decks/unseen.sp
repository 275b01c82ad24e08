* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

* SUPPLY AND INPUTS
* Each run sets every input: a ramp, or a pulse for a clock's return, on the related pin, a level on the others
Vvpwr vpwr 0 {{VDD}}
{{SOURCES}}
* LOADS AND CELL
{{LOADS}}
{{INSTANCE}}

.control
set num_threads=1
{{RUNS}}
.endc
.end
