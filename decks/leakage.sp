* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} vector=0

* SUPPLY AND INPUTS
Vvpwr vpwr 0 'vdd'
{{INPUT_SOURCES}}
* CELL
{{INSTANCE}}

.control
set num_threads=1
foreach vector {{VECTORS}}
  alterparam vector=$vector
  reset
  op
  let power = -{{VDD}} * i(vvpwr)
  echo "justa leakage $vector $&power"
end
* CPU mark for make bench
rusage totalcputime
.endc
.end
