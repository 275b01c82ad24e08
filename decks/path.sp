* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} rising=1
.param before='vdd*(1-rising)' after='vdd*rising'

* SUPPLY AND INPUTS
Vvpwr vpwr 0 'vdd'
Vfrom {{FROM}} 0 pwl(0 'before' {{LEAD}} 'before' '{{LEAD}}+{{RAMP}}' 'after')
{{SOURCES}}
* CHAIN
{{INSTANCES}}
Cload {{TO}} 0 {{LOAD}}

.control
set num_threads=1

* Each edge is a transient of its own from the DC operating point of its input state, because
* stack nodes of addrsel5 left over from an earlier edge creep on subthreshold current for over 100 ns.
* A start that clocks a rising_edge arc runs once, rising, from the operating point with it low.
foreach rising {{EDGES}}
  alterparam rising=$rising
  reset
  tran {{STEP}} {{STOP}} 0 {{STEP}}
  meas tran start when v({{FROM}})={{INPUT_V}} cross=1
{{STAGES}}
  destroy all
end
.endc
.end
