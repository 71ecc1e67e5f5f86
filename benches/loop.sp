loop: DDA loop gain and unity-gain phase margin in unity feedback, least over VIN 0.35, 0.6 and 0.85 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0
Vramp_standin vramp 0 0

.control
set num_threads=1

* In unity feedback T = v(sh) / v(hin) and L = T / (1 - T). The cell's partner gate is SH itself, so
* the loop can't be broken outside it. Note that 1 - T also holds the DDA's common-mode error, so where
* the tail has little headroom (VIN 0.35 V) this L reads low and its margin high.
set valid = 1
set why = ""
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

  * DC gain: flat to 0.05 dB over the first decade, phase near 0
  let gain = loop_db[0]
  let flat = abs(loop_db[0] - loop_db[40])
  let deg_dc = abs(loop_deg[0])
  if flat gt 0.05
    set valid = 0
    set why = "$why gain not flat at 1 mHz (VIN $tag)"
  end
  if deg_dc gt 1
    set valid = 0
    set why = "$why phase at 1 mHz off 0 (VIN $tag)"
  end

  * UNITY GAIN: exactly one crossing
  let above = loop_db gt 0
  let points = length(above)
  let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
  if crossings ne 1
    set valid = 0
    set why = "$why $&crossings unity crossings (VIN $tag)"
  end

  * A failed measure keeps the -1, and the run is void.
  let f_unity = -1
  meas ac f_unity when loop_db=0 cross=1
  if f_unity le 0
    set valid = 0
    set why = "$why no unity crossing (VIN $tag)"
    let f_unity = 1
  end
  let deg_unity = 0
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

if $valid eq 1
  echo "gain_db = $gain_least"
  echo "pm_deg = $pm_least"
else
  echo "gain_db = void:$why"
  echo "pm_deg = void:$why"
end
echo "end of bench"
.endc
.end
