loop: DDA loop gain and unity-gain phase margin in unity feedback, least over VIN 0.35, 0.6 and 0.85 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0
Vramp_standin vramp 0 0

.control
set num_threads=1

* For unity feedback the closed loop is T = L / (1 + L), so the loop gain is L = T / (1 - T).
set gain_least = 1e9
set pm_least = 1e9
foreach tag 035 060 085
  let vin = $tag / 100
  alter vvin dc = $&vin
  ac dec 40 1m 1g
  let t = v(sh) / v(hin)
  let loop = t / (1 - t)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  let gain = loop_db[0]
  meas ac f_unity when loop_db=0 cross=1
  meas ac deg_unity find loop_deg at=$&f_unity
  let pm = 180 + deg_unity
  echo "gain_db_vin$tag = $&gain"
  echo "pm_deg_vin$tag = $&pm"
  echo "f_unity_hz_vin$tag = $&f_unity"
  if gain lt $gain_least
    set gain_least = "$&gain"
  end
  if pm lt $pm_least
    set pm_least = "$&pm"
  end
end

echo "gain_db = $gain_least"
echo "pm_deg = $pm_least"
echo "end of bench"
.endc
.end
