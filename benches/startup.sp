startup: DDA start-up from a supply ramp with SH at 0 V, at both trim ends and VIN 0.35 and 0.85 V
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vstep_standin hstep 0 0

* SUPPLY RAMP
* VDD and both references rise from 0 in 1 us, and SH starts at 0 V. An op takes the dc values,
* which are the full supply and references. The references are ideal, so each has a ramp in
* parallel that cancels it at t = 0, to keep IBN and IBP from being forced past the rails while
* VDD is still low.
.param t_ramp=1u t_end=40u
.csparam t_end={t_end}
.csparam t_max={t_end / 1e4}                  $ 1e4 steps at most
.csparam trim_pin_end={trim_pin_end}
Vramp_standin vramp 0 dc 0 PWL(0 {-vdd} {t_ramp} 0)
Ibn_ramp_standin vdd ibn dc 0 PWL(0 {-ibias} {t_ramp} 0)
Ibp_ramp_standin ibp vss dc 0 PWL(0 {-ibias} {t_ramp} 0)
.ic v(sh)=0

.control
set num_threads=1

* A case's settled value is the op at full supply with the same VIN and code. The op must follow
* H within twice the trim range (the trim and a native offset as large), and the transient must
* end within 1 mV of it. Its figure is the last time SH lies more than 1 mV from it. A case that
* fails either test has no figure, so the run is void.
let follow = 2 * trim_range * 1e3
set follow_mv = "$&follow"
set worst_us = 0
set started = 1
foreach vtag 035 085
  foreach sign -1 1
    if $sign lt 0
      set case = vin{$vtag}_low
    else
      set case = vin{$vtag}_high
    end
    let vin = $vtag / 100
    set vin = "$&vin"
    let half = $sign * trim_pin_end / 2
    let vb = vcm_aux + half
    let vn = vcm_aux - half
    alter vvin dc = $&vin
    alter vvb_standin dc = $&vb
    alter vvn_standin dc = $&vn

    op
    let sh_settled = v(sh)
    set sh_settled = "$&sh_settled"
    let off = abs($sh_settled - $vin) * 1e3
    set off_mv = "$&off"
    echo "startup_off_mv_$case = $off_mv"

    tran $&t_max $&t_end 0 $&t_max
    let error_mv = abs(v(sh) - $sh_settled) * 1e3
    let end_mv = error_mv[length(error_mv) - 1]
    echo "startup_end_mv_$case = $&end_mv"
    if $off_mv gt $follow_mv
      echo "startup: at $case the op puts SH $off_mv mV off H, beyond $follow_mv mV"
      set started = 0
    else
      if end_mv gt 1
        echo "startup: at $case SH ends $&end_mv mV from its op, so it has not started"
        set started = 0
      else
        meas tran t_out when error_mv=1 cross=last
        let t_us = t_out * 1e6
        echo "startup_us_$case = $&t_us"
        if t_us gt $worst_us
          set worst_us = "$&t_us"
        end
      end
    end
  end
end

if $started eq 1
  echo "startup_us = $worst_us"
end
echo "end of bench"
.endc
.end
