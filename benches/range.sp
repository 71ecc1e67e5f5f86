range: DDA output range over VIN, tail headroom at VIN 0.35 V and supply current, code held
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0
Vramp_standin vramp 0 0
.csparam vdd_range={vdd}

.control
set num_threads=1

* OPS: supply at each VIN, headroom at VIN 0.35 V
set supply_most = 0
foreach tag 035 060 085
  let vin = $tag / 100
  alter vvin dc = $&vin
  op
  let supply_ua = i(vdd_meter) * 1e6
  echo "supply_ua_vin$tag = $&supply_ua"
  if supply_ua gt $supply_most
    set supply_most = "$&supply_ua"
  end
  if $tag eq 035
    let headroom_v = v(xdut.cs) - v(vss)
    let cascode_margin_mv = (@n.xdut.xtailc.nsg13_lv_nmos[vds] - @n.xdut.xtailc.nsg13_lv_nmos[vdss]) * 1e3
    let bottom_margin_mv = (@n.xdut.xnbias_b1.nsg13_lv_nmos[vds] - @n.xdut.xnbias_b1.nsg13_lv_nmos[vdss]) * 1e3
    set headroom_v = "$&headroom_v"
    set cascode_margin_mv = "$&cascode_margin_mv"
    set bottom_margin_mv = "$&bottom_margin_mv"
  end
end

* OUTPUT RANGE
* Each sweep starts at VIN 0.6 V and walks out to a rail, down first. The edge is where SH - H first leaves its
* value at 0.6 V by more than the window, interpolated between the two points around it.
set valid = 1
set why = ""
foreach side 0 1
  if $side eq 0
    dc vvin 0.6 0 -2m
  else
    dc vvin 0.6 $&vdd_range 2m
  end
  let window = 1e-3
  let vin = v(h)
  let error = abs(v(sh) - v(h) - (v(sh)[0] - v(h)[0]))
  let points = length(error)
  let k = 0
  while k lt points
    if error[k] gt window
      break
    end
    let k = k + 1
  end
  if k eq points
    set valid = 0
    set why = "$why a sweep ends within the window"
    let edge = vin[points - 1]
  else
    let edge = vin[k - 1] + (window - error[k - 1]) * (vin[k] - vin[k - 1]) / (error[k] - error[k - 1])
  end
  set edge_$side = "$&edge"
end

if $valid eq 1
  echo "range_low_v = $edge_0"
  echo "range_high_v = $edge_1"
else
  echo "range_low_v = void:$why"
  echo "range_high_v = void:$why"
end
echo "headroom_v = $headroom_v"
echo "tail_cascode_margin_mv = $cascode_margin_mv"
echo "tail_bottom_margin_mv = $bottom_margin_mv"
echo "supply_ua = $supply_most"
echo "end of bench"
.endc
.end
