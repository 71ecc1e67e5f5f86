floor: an ideal 1 pF beside the hold core in the droop bench, far side of its element at the opposite rail
.include $ROOT/benches/trim.inc
.include $ROOT/benches/hold_core.inc

* FLOOR NODE
* F carries an ideal capacitor to VSS, the 1e30 ohm hold path that the droop bench leaves on H,
* and a stand-in sample switch. F is sampled to VIN against ground, as a hold node would be without
* the shifted reference, so a shunt to ground shows. In hold the far side of both elements goes to
* the rail farther from F, so a shunt across either shows. The switch keeps ngspice's own off
* resistance, 1/gmin.
Cfloor f vss 1p
Rfloor_standin f fforce 1e30
Sfloor_standin fforce f clk 0 floor_switch
.model floor_switch sw vt=0.5 vh=0.2 ron=1k
Vfsample_standin fsample 0 {ref + vin}
Vfar_standin far 0 PWL(0 0 {t_sample + t_edge} 0 {t_sample + 2 * t_edge} 1)   $ after the switch opens
Bfforce_standin fforce 0 V = (1 - v(far)) * v(fsample) + v(far) *
+ (abs(v(vdd) - v(fsample)) > abs(v(vss) - v(fsample)) ? v(vdd) : v(vss))

.control
set num_threads=1
.include $ROOT/benches/hold_calibrate.inc

* HOLD
let t_end = t_stop + t_max
tran 1u $&t_end 0 $&t_max
meas tran f_start find v(f) at=$&t_start
meas tran f_end find v(f) at=$&t_stop

let floor_signed_mv = (f_end - f_start) * 1e3
let droop_mv = abs(floor_signed_mv)

echo "floor_signed_mv = $&floor_signed_mv"
echo "droop_mv = $&droop_mv"
echo "end of bench"
.endc
.end
