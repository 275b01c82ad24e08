{{SIDE_ALTERS}}alter cload $load

* The step is a tenth of the expected output slew and never above the cap (10 ps), because ngspice
* otherwise steps at the print step and a slow ramp then moves the output slew by over 10%.
let expected = $light_fast + $drive_fast * $load
let tmax = expected / 10
if tmax > {{STEP_CAP}}
  let tmax = {{STEP_CAP}}
end
let ramp = $slew / {{RAMP_SHARE}}
* A cell with an inner stage (fa_1 SUM) can be slow against its own output slew, so the settling time
* is at least twice its probed delay and slew
let settle = {{SETTLE}} * ($light_slow + $drive_slow * $load)
let reach = 2 * ($light_late + $drive_late * $load + $light_slow + $drive_slow * $load)
if reach > settle
  let settle = reach
end
let tend = {{LEAD}} + 2 * ramp + settle + 50e-12
* The stop is a whole number of maximum steps past the end level's time. A stop half a step off that
* grid once ended a221oi_1 edges on a 1e-23 s step, and ngspice aborted them.
let tstop = (floor(tend / tmax) + 2) * tmax
set tmax = "$&tmax"
set tend = "$&tend"
set tstop = "$&tstop"

* Each edge is a transient of its own from the DC operating point of its input state, because
* stack nodes left over from an earlier edge creep on subthreshold current for over 100 ns. The
* sources and the load are altered in place, because alterparam needs a reset, and a reset expands
* the models again (30 ms an edge of clkinv_8).
foreach rising {{RISING}}
  let before = {{VDD}} * (1 - $rising)
  let after = {{VDD}} * $rising
  alter @vrel[pwl] = [ 0 $&before {{LEAD}} $&before $ramp_end $&after ]
  tran $tmax $tstop 0 $tmax
  meas tran tin when v({{RELATED}})={{INPUT_V}} cross=1
  meas tran tout when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td={{LEAD}}
  meas tran lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td={{LEAD}}
  meas tran hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td={{LEAD}}
  meas tran start find v({{OUTPUT}}) at={{LEAD}}
  meas tran end find v({{OUTPUT}}) at=$tend
  meas tran supply integ i(vvpwr) from={{LEAD}} to=$tend
  set crossing = "$&tin"
  meas tran input integ i(vrel) from={{LEAD}} to=$crossing
  let delay = tout - tin
  let transition = abs(hi - lo)
  echo "justa edge $state $slew $load $rising $&delay $&transition $&start $&end $&supply $&input $tmax"
  destroy all
end
