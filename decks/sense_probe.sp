* DRIVE PROBE
* Output slews and delays of both edges at the lightest and heaviest load set the time step and the
* stop time of every point below.
set fall_at = {{PROBE_FALL}}
foreach heavy 1 0
  if $heavy = 1
    alterparam load={{PROBE_LOAD_MAX}}
  else
    alterparam load={{PROBE_LOAD_MIN}}
  end
  reset
  tran 2p {{PROBE_STOP}} 0 2p
  meas tran probe_up_lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td={{LEAD}}
  meas tran probe_up_hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td={{LEAD}}
  meas tran probe_up_in when v({{RELATED}})={{INPUT_V}} cross=1
  meas tran probe_up_out when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td={{LEAD}}
  meas tran probe_down_lo when v({{OUTPUT}})={{SLEW_LO_V}} cross=1 td=$fall_at
  meas tran probe_down_hi when v({{OUTPUT}})={{SLEW_HI_V}} cross=1 td=$fall_at
  meas tran probe_down_in when v({{RELATED}})={{INPUT_V}} cross=1 td=$fall_at
  meas tran probe_down_out when v({{OUTPUT}})={{OUTPUT_V}} cross=1 td=$fall_at
  let first = abs(probe_up_hi - probe_up_lo)
  let second = abs(probe_down_hi - probe_down_lo)
  let fast = min(first, second)
  let slow = max(first, second)
  let late = max(probe_up_out - probe_up_in, probe_down_out - probe_down_in)
  if $heavy = 1
    set heavy_fast = "$&fast"
    set heavy_slow = "$&slow"
    set heavy_late = "$&late"
  else
    set light_fast = "$&fast"
    set light_slow = "$&slow"
    set light_late = "$&late"
  end
  destroy all
end
let drive_fast = ($heavy_fast - $light_fast) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
let drive_slow = ($heavy_slow - $light_slow) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
let drive_late = ($heavy_late - $light_late) / ({{PROBE_LOAD_MAX}} - {{PROBE_LOAD_MIN}})
set drive_fast = "$&drive_fast"
set drive_slow = "$&drive_slow"
set drive_late = "$&drive_late"
echo "justa probe $light_fast $light_slow $drive_fast $drive_slow $light_late $drive_late"
