* DRIVE PROBE
* Output slews and delays of both edges at the lightest and heaviest load set the time step and the
* stop time of every point below.
set heavy_fast = 1
set heavy_slow = 0
set heavy_late = 0
foreach rising 1 0
  alterparam rising=$rising
  reset
  tran 10p {{PROBE_STOP}} 0 10p
  meas tran heavy_lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td={{LEAD}}
  meas tran heavy_hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td={{LEAD}}
  meas tran heavy_in when v({{RELATED}})={{INPUT_V}} cross=1
  meas tran heavy_out when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td={{LEAD}}
  let heavy = abs(heavy_hi - heavy_lo)
  let fast = min(heavy, $heavy_fast)
  let slow = max(heavy, $heavy_slow)
  let late = max(heavy_out - heavy_in, $heavy_late)
  set heavy_fast = "$&fast"
  set heavy_slow = "$&slow"
  set heavy_late = "$&late"
  destroy all
end

alterparam load={{PROBE_LOAD_MIN}}
set light_fast = 1
set light_slow = 0
set light_late = 0
foreach rising 1 0
  alterparam rising=$rising
  reset
  tran 1p {{PROBE_STOP}} 0 1p
  meas tran light_lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td={{LEAD}}
  meas tran light_hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td={{LEAD}}
  meas tran light_in when v({{RELATED}})={{INPUT_V}} cross=1
  meas tran light_out when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td={{LEAD}}
  let light = abs(light_hi - light_lo)
  let fast = min(light, $light_fast)
  let slow = max(light, $light_slow)
  let late = max(light_out - light_in, $light_late)
  set light_fast = "$&fast"
  set light_slow = "$&slow"
  set light_late = "$&late"
  destroy all
end
let drive_fast = ($heavy_fast - $light_fast) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
let drive_slow = ($heavy_slow - $light_slow) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
let drive_late = ($heavy_late - $light_late) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
set drive_fast = "$&drive_fast"
set drive_slow = "$&drive_slow"
set drive_late = "$&drive_late"
echo "justa probe $light_fast $light_slow $drive_fast $drive_slow $light_late $drive_late"
* A reset, so that the analysis times printed at the end count the sweeps alone
reset
