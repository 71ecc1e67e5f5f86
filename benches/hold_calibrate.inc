* hold state, H held by a 1 ohm path
alter vmode_standin dc = 1
alter rhold_standin resistance = 1

* ZERO-CURRENT POINT AT THE CALIBRATION VIN
op
let vss_run = v(vss)
set vss_run = "$&vss_run"
let vss_cal = v(vin) - vin_cal
alter vss dc = $&vss_cal
let trim_low = -trim_range
dc vvos_standin $&trim_low $&trim_range 0.05m
let i_sweep = i(vhold_standin)
let i_low = i_sweep[0]
let i_high = i_sweep[length(i_sweep) - 1]

* A zero point outside the range saturates the code at the end with less current.
if i_low * i_high gt 0
  let vos0 = trim_range - 2 * trim_range * (abs(i_low) lt abs(i_high))
  let vos_code = vos0
  let trim_saturated = 1
else
  meas dc vos0 when i(vhold_standin)=0 cross=1
  let vos_code = vos0 + trim_step / 2
  let trim_saturated = 0
end
let vos_mv = vos_code * 1e3
let vos0_mv = vos0 * 1e3
set vos_mv = "$&vos_mv"
set vos0_mv = "$&vos0_mv"
set trim_saturated = "$&trim_saturated"
alter vvos_standin dc = $&vos_code

* OP CURRENT AND C_H AT THIS VIN
alter vss dc = $vss_run
op
let i_h_fa = i(vhold_standin) * 1e15
set i_h_fa = "$&i_h_fa"
ac lin 1 1k 1k
let c_h_ff = -imag(i(vhold_standin)) / (2 * pi * 1k) * 1e15
set c_h_ff = "$&c_h_ff"

* RELEASE H FOR THE HOLD
alter rhold_standin resistance = 1e30
alter vmode_standin dc = 0
