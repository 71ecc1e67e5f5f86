settle: DDA settling in sample, SH within 0.5 mV of its settled value after a 0.5 V step of H, both edges
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vramp_standin vramp 0 0

* H steps from 0.35 to 0.85 V and back with 10 ns edges, and each edge has 20 us to settle. The
* step source is 0 V in an op, so VVIN alone sets H there.
.param t_rise=10u t_fall=30u t_end=50u t_edge=10n
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam t_max={t_end / 1e4}                  $ 1e4 steps at most
Vstep_standin hstep 0 dc 0 PWL(0 0.35 {t_rise} 0.35 {t_rise + t_edge} 0.85 {t_fall} 0.85 {t_fall + t_edge} 0.35)

.control
set num_threads=1

* SETTLED VALUES
* Each edge settles to the op at its final VIN, middle code. The op must follow H within twice
* the trim range, or the run is void.
let follow = 2 * trim_range * 1e3
set follow_mv = "$&follow"
set settled = 1
foreach tag 085 035
  let vin = $tag / 100
  set vin = "$&vin"
  alter vvin dc = $&vin
  op
  let sh_op = v(sh)
  set sh_vin$tag = "$&sh_op"
  let off = abs(v(sh) - $vin) * 1e3
  set off_mv = "$&off"
  echo "settle_off_mv_vin$tag = $off_mv"
  if $off_mv gt $follow_mv
    echo "settle: at VIN $vin V the op puts SH $off_mv mV off H, beyond $follow_mv mV"
    set settled = 0
  end
end

* STEPS
* An edge's figure is the last time SH lies more than 0.5 mV from its settled value, from the
* edge's start. An edge that ends outside 0.5 mV has no figure, and the run is void.
alter vvin dc = 0
tran $&t_max $&t_end 0 $&t_max
let error_rise = abs(v(sh) - $sh_vin085) * 1e3
let error_fall = abs(v(sh) - $sh_vin035) * 1e3
let t_high = t_fall - t_max
let t_low = t_end - t_max
meas tran end_rise_mv find error_rise at=$&t_high
meas tran end_fall_mv find error_fall at=$&t_low
set worst_us = 0
foreach edge 1 2
  if $edge eq 1
    set name = rise
    let start = t_rise
    let stop = t_high
    let end_mv = end_rise_mv
  else
    set name = fall
    let start = t_fall
    let stop = t_low
    let end_mv = end_fall_mv
  end
  if end_mv gt 0.5
    echo "settle: the $name edge ends $&end_mv mV from its op"
    set settled = 0
  else
    meas tran t_out when error_$name=0.5 cross=last from=$&start to=$&stop
    let t_us = (t_out - start) * 1e6
    echo "settle_{$name}_us = $&t_us"
    if t_us gt $worst_us
      set worst_us = "$&t_us"
    end
  end
end

if $settled eq 1
  echo "settle_us = $worst_us"
end
echo "end of bench"
.endc
.end
