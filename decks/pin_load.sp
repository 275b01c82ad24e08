* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
{{DRIVERS}}.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} ramp={{RAMP}} bench=0 pin_rises=1 plain=0{{PARAMS}}

* SUPPLY
Vvpwr vpwr 0 'vdd'

{{BENCHES}}
.control
set num_threads=1

* Every run is its own transient from the DC operating point of its bench and edge, with the
* bench, edge, side levels and plain capacitor set by alterparam before the reset.
{{RUNS}}.endc
.end
