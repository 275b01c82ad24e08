alterparam side=$state
alterparam slew=$slew
alterparam load=$load

* Step and settling time as in arc_point.sp
let expected = $light_fast + $drive_fast * $load
let tmax = expected / 10
if tmax > {{STEP_CAP}}
  let tmax = {{STEP_CAP}}
end
let ramp = $slew / {{RAMP_SHARE}}
let settle = {{SETTLE}} * ($light_slow + $drive_slow * $load)
let reach = 2 * ($light_late + $drive_late * $load + $light_slow + $drive_slow * $load)
if reach > settle
  let settle = reach
end
* The clock falls once the sampled output has settled, and the run ends once the return has
let rise_end = {{LEAD}} + 2 * ramp + settle + 50e-12
let hold = rise_end - {{LEAD}} - ramp
let fall_end = rise_end + 2 * ramp + settle + 50e-12
let tstop = (floor(fall_end / tmax) + 2) * tmax
set tmax = "$&tmax"
set rise_end = "$&rise_end"
set fall_end = "$&fall_end"
set tstop = "$&tstop"
set hold = "$&hold"
alterparam hold=$hold

reset
tran $tmax $tstop 0 $tmax
* CLOCK RISING
meas tran tin when v({{RELATED}})={{INPUT_V}} cross=1
meas tran tout when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td={{LEAD}}
meas tran lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td={{LEAD}}
meas tran hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td={{LEAD}}
meas tran start find v({{OUTPUT}}) at={{LEAD}}
meas tran end find v({{OUTPUT}}) at=$rise_end
meas tran supply integ i(vvpwr) from={{LEAD}} to=$rise_end
set crossing = "$&tin"
meas tran input integ i(vrel) from={{LEAD}} to=$crossing
{{OTHERS_RISE}}
let delay = tout - tin
let transition = abs(hi - lo)
echo "justa edge $state $slew $load 1 $&delay $&transition $&start $&end $&supply $&input $tmax{{OTHERS_RISE_ECHO}}"
* CLOCK FALLING
meas tran tin_f when v({{RELATED}})={{INPUT_V}} cross=1 td=$rise_end
meas tran tout_f when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td=$rise_end
meas tran lo_f when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td=$rise_end
meas tran hi_f when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td=$rise_end
meas tran start_f find v({{OUTPUT}}) at=$rise_end
meas tran end_f find v({{OUTPUT}}) at=$fall_end
meas tran supply_f integ i(vvpwr) from=$rise_end to=$fall_end
set crossing = "$&tin_f"
meas tran input_f integ i(vrel) from=$rise_end to=$crossing
{{OTHERS_FALL}}
let delay_f = tout_f - tin_f
let transition_f = abs(hi_f - lo_f)
echo "justa edge $state $slew $load 0 $&delay_f $&transition_f $&start_f $&end_f $&supply_f $&input_f $tmax{{OTHERS_FALL_ECHO}}"
rusage time trantime
destroy all
