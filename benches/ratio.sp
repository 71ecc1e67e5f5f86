ratio: TG reference core beside the shielded hold core, the same bench and VIN
.include $ROOT/benches/trim.inc
.include $ROOT/benches/hold_core.inc

* TG REFERENCE
* A stays at VIN. The gates are on in sample and at the rails in hold, bodies on the rails. They
* follow clk, not phase, so the TG is on through the op analyses: its hold node would float there.
Btg1_standin g1tg 0 V = v(clk) * v(vdd) + (1 - v(clk)) * v(vss)
Btg2_standin g2tg 0 V = v(clk) * v(vss) + (1 - v(clk)) * v(vdd)
Xtg vin htg g1tg g2tg vdd vss sh_tg_core

.control
set num_threads=1
.include $ROOT/benches/hold_calibrate.inc

* HOLD
let t_end = t_stop + t_max
tran 1u $&t_end 0 $&t_max
meas tran sh_start find v(h) at=$&t_start
meas tran sh_end find v(h) at=$&t_stop
meas tran tg_start find v(htg) at=$&t_start
meas tran tg_end find v(htg) at=$&t_stop

* the shielded droop is floored at 0.05 mV, so the ratio can only understate
let dv_sh_mv = (sh_end - sh_start) * 1e3
let dv_tg_mv = (tg_end - tg_start) * 1e3
let floor_mv = 0.05
let denominator = (abs(dv_sh_mv) + floor_mv + abs(abs(dv_sh_mv) - floor_mv)) / 2
let core_droop_ratio = abs(dv_tg_mv) / denominator

echo "dv_sh_mv = $&dv_sh_mv"
echo "dv_tg_mv = $&dv_tg_mv"
echo "core_droop_ratio = $&core_droop_ratio"
echo "trim_saturated = $trim_saturated"
echo "end of bench"
.endc
.end
