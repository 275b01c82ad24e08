* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} slew={{PROBE_SLEW}} load={{PROBE_LOAD_MAX}} side={{PROBE_STATE}} rising=1
.param ramp='slew/{{RAMP_SHARE}}' before='vdd*(1-rising)' after='vdd*rising'

* SUPPLY AND INPUTS
Vvpwr vpwr 0 'vdd'
Vrel {{RELATED}} 0 pwl(0 'before' {{LEAD}} 'before' '{{LEAD}}+ramp' 'after')
{{SIDE_SOURCES}}
* LOAD AND CELL
{{LOADS}}
{{INSTANCE}}

.control
set num_threads=1
* CPU marks for make bench: after loading, after the probe and at the end
rusage totalcputime

{{PROBE}}
rusage totalcputime

* SWEEPS
{{SWEEPS}}
rusage time trantime
rusage totalcputime
.endc
.end
