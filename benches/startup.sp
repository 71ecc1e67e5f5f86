startup: DDA start-up from a supply ramp with SH at 0 V, at both trim ends and VIN 0.35 and 0.85 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0

* VDD rises from 0 to {vdd} in 1 us. SH starts at 0 V with every node, and each case runs 40 us.
.param t_ramp=1u t_end=40u
.csparam t_end={t_end}
.csparam t_max={t_end / 1e4}                  $ 1e4 steps at most
.csparam t_last={t_end - 0.1u}
.csparam trim_pin_end={trim_pin_end}
Vramp_standin vramp 0 PWL(0 {-vdd} {t_ramp} 0)

.control
set num_threads=1

* The case's figure is the last time SH lies more than 1 mV from its value at the end. A DDA that
* never starts would sit still at 0 V, so SH must also end within the trim range of H.
set worst_us = 0
set worst_off_mv = 0
foreach vtag 035 085
  foreach sign -1 1
    if $sign lt 0
      set case = vin{$vtag}_low
    else
      set case = vin{$vtag}_high
    end
    let vin = $vtag / 100
    let half = $sign * trim_pin_end / 2
    let vb = vcm_aux + half
    let vn = vcm_aux - half
    alter vvin dc = $&vin
    alter vvb_standin dc = $&vb
    alter vvn_standin dc = $&vn
    tran $&t_max $&t_end 0 $&t_max
    meas tran sh_end find v(sh) at=$&t_last
    let error_mv = abs(v(sh) - sh_end) * 1e3
    meas tran t_out when error_mv=1 cross=last
    let t_us = t_out * 1e6
    let off_mv = abs(sh_end - vin) * 1e3
    echo "startup_us_$case = $&t_us"
    echo "startup_off_mv_$case = $&off_mv"
    if t_us gt $worst_us
      set worst_us = "$&t_us"
    end
    if off_mv gt $worst_off_mv
      set worst_off_mv = "$&off_mv"
    end
  end
end

echo "startup_us = $worst_us"
echo "startup_off_mv = $worst_off_mv"
echo "end of bench"
.endc
.end
