droop: shielded hold core, sample then a 100 ms hold at vin, stand-in DDA and clocks
.include $ROOT/benches/trim.inc
.include $ROOT/benches/hold_core.inc

.control
set num_threads=1
.include $ROOT/benches/hold_calibrate.inc

* HOLD
let t_end = t_stop + t_max
tran 1u $&t_end 0 $&t_max
meas tran v_before find v(h) at=$&t_sample
meas tran v_start find v(h) at=$&t_start
meas tran v_end find v(h) at=$&t_stop

let pedestal_mv = (v_start - v_before) * 1e3
let droop_signed_mv = (v_end - v_start) * 1e3
let core_droop_mv = abs(droop_signed_mv)
let predicted_mv = $i_h_fa * t_window / $c_h_ff * 1e3
let xcheck_raw = abs(droop_signed_mv - predicted_mv) - 0.3 * abs(predicted_mv)
let xcheck_err_mv = (xcheck_raw + abs(xcheck_raw)) / 2

echo "vos0_mv = $vos0_mv"
echo "vos_mv = $vos_mv"
echo "trim_saturated = $trim_saturated"
echo "i_h_fa = $i_h_fa"
echo "c_h_ff = $c_h_ff"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_signed_mv = $&droop_signed_mv"
echo "core_droop_mv = $&core_droop_mv"
echo "predicted_mv = $&predicted_mv"
echo "xcheck_err_mv = $&xcheck_err_mv"
echo "end of bench"
.endc
.end
