* {{TITLE}}
.lib "{{MODELS}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}
.option reltol={{RELTOL}}

.param vdd={{VDD}} from={{HIGH}} to={{HIGH}}

* SUPPLY AND INPUTS
Vvpwr vpwr 0 'vdd'
Vpin {{PIN}} 0 pwl(0 'from' {{LEAD}} 'from' '{{LEAD}}+{{RAMP}}' 'to')
{{HELD}}
* CELL
{{INSTANCE}}

.control
set num_threads=1
* The pin's charge up to the midpoint of its swing, rising then falling, on a ramp as slow as a bitline's
* read. The latch node behind the pass device lags a fast ramp: at 0.1 ns the pin took 2.3 fF against 3.2 fF.
foreach rising 1 0
  if $rising = 1
    alterparam from={{LOW}}
    alterparam to={{HIGH}}
  else
    alterparam from={{HIGH}}
    alterparam to={{LOW}}
  end
  reset
  tran 1p {{STOP}} 0 1p
  meas tran crossing when v({{PIN}})={{MID}} cross=1
  set crossing = "$&crossing"
  meas tran charge integ i(vpin) from={{LEAD}} to=$crossing
  echo "justa pin $rising $&charge"
  destroy all
end
* CPU mark for make bench
rusage totalcputime
.endc
.end
