track: DDA tracking error and the sense device's drift over VIN, code held, against VIN 0.6 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0
Vramp_standin vramp 0 0

.control
set num_threads=1

* The sense device is XMAIN_A1 and XMAIN_A2 in parallel. Its gate current is the model's ige, because
* an ammeter on H settles only to abstol (1 fA).

* VIN 0.6 V first, the calibration VIN whose figures the others are taken against
foreach tag 060 035 085
  let vin = $tag / 100
  alter vvin dc = $&vin
  op
  let offset_uv = (v(sh) - v(h)) * 1e6
  let gate_fa = (@n.xdut.xmain_a1.nsg13_lv_nmos[ige] + @n.xdut.xmain_a2.nsg13_lv_nmos[ige]) * 1e15
  let drain_na = (@n.xdut.xmain_a1.nsg13_lv_nmos[ids] + @n.xdut.xmain_a2.nsg13_lv_nmos[ids]) * 1e9
  let vds_mv = @n.xdut.xmain_a1.nsg13_lv_nmos[vds] * 1e3
  echo "offset_uv_vin$tag = $&offset_uv"
  echo "sense_gate_fa_vin$tag = $&gate_fa"
  echo "sense_drain_na_vin$tag = $&drain_na"
  echo "sense_vds_mv_vin$tag = $&vds_mv"
  set offset_$tag = "$&offset_uv"
  set gate_$tag = "$&gate_fa"
  set drain_$tag = "$&drain_na"
  set vds_$tag = "$&vds_mv"
end

* TRACKING: the worse end against VIN 0.6 V
let low_uv = $offset_035 - $offset_060
let high_uv = $offset_085 - $offset_060
let track_uv = abs(low_uv)
if abs(high_uv) gt track_uv
  let track_uv = abs(high_uv)
end

* SPREADS over the three VIN, the current's relative to VIN 0.6 V
let gate = vector(3)
let gate[0] = $gate_060
let gate[1] = $gate_035
let gate[2] = $gate_085
let drain = vector(3)
let drain[0] = $drain_060
let drain[1] = $drain_035
let drain[2] = $drain_085
let vds = vector(3)
let vds[0] = $vds_060
let vds[1] = $vds_035
let vds[2] = $vds_085
let sense_drift_fa = vecmax(gate) - vecmin(gate)
let sense_current_pct = (vecmax(drain) - vecmin(drain)) / abs(drain[0]) * 100
let sense_vds_mv = vecmax(vds) - vecmin(vds)

echo "track_low_uv = $&low_uv"
echo "track_high_uv = $&high_uv"
echo "track_uv = $&track_uv"
echo "sense_drift_fa = $&sense_drift_fa"
echo "sense_vds_mv = $&sense_vds_mv"
echo "sense_current_pct = $&sense_current_pct"
echo "end of bench"
.endc
.end
