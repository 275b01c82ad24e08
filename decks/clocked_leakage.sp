* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} vector=0

* SUPPLY AND INPUTS
* A clock that is high in a state rises at the lead, so that the state holds what it sampled; a DC
* operating point with the clock high would leave a latch undecided.
Vvpwr vpwr 0 'vdd'
{{INPUT_SOURCES}}
* CELL
{{INSTANCE}}

.control
set num_threads=1
foreach vector {{VECTORS}}
  alterparam vector=$vector
  reset
  tran 10p {{STOP}} 0 10p
  meas tran current avg i(vvpwr) from={{FROM}} to={{STOP}}
  let power = -{{VDD}} * current
  echo "justa leakage $vector $&power"
  destroy all
end
* CPU mark for make bench
rusage totalcputime
.endc
.end
