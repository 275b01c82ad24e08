* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} slew={{PROBE_SLEW}} load={{PROBE_LOAD_MAX}} side={{PROBE_STATE}} hold={{PROBE_HOLD}}
.param ramp='slew/{{RAMP_SHARE}}'

* SUPPLY AND INPUTS
* The clock rises at the lead and falls after hold, so its return starts from the state that the rise sampled;
* a DC operating point with the clock high would leave the latch undecided.
Vvpwr vpwr 0 'vdd'
Vrel {{RELATED}} 0 pwl(0 0 {{LEAD}} 0 '{{LEAD}}+ramp' 'vdd' '{{LEAD}}+ramp+hold' 'vdd' '{{LEAD}}+2*ramp+hold' 0)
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
rusage totalcputime
.endc
.end
