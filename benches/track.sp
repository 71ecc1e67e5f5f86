track: DDA tracking error and the current into its H pin over VIN, code held, against VIN 0.6 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0
Vramp_standin vramp 0 0

.control
set num_threads=1

* VIN 0.6 V first, the calibration VIN whose figures the others are taken against
set track_worst = 0
set drift_worst = 0
foreach tag 060 035 085
  let vin = $tag / 100
  alter vvin dc = $&vin
  op
  let offset_uv = (v(sh) - v(h)) * 1e6
  let i_h_fa = -i(vh_meter) * 1e15
  let supply_ua = -i(vdd) * 1e6
  echo "offset_uv_vin$tag = $&offset_uv"
  echo "i_h_fa_vin$tag = $&i_h_fa"
  echo "supply_ua_vin$tag = $&supply_ua"
  if $tag eq 060
    set offset_cal = "$&offset_uv"
    set i_h_cal = "$&i_h_fa"
  end
  let track = abs(offset_uv - $offset_cal)
  let drift = abs(i_h_fa - $i_h_cal)
  if track gt $track_worst
    set track_worst = "$&track"
  end
  if drift gt $drift_worst
    set drift_worst = "$&drift"
  end
end

echo "track_uv = $track_worst"
echo "sense_drift_fa = $drift_worst"
echo "end of bench"
.endc
.end
