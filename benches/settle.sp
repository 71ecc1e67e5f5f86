settle: DDA settling in sample, SH within 0.5 mV of its settled value after a 0.5 V step of H, both edges
.include $ROOT/benches/trim.inc
.include $ROOT/benches/dda.inc
.include $ROOT/benches/dda_bench.inc
Vramp_standin vramp 0 0

* H steps from 0.35 to 0.85 V and back with 10 ns edges. Each edge has 20 us to settle.
.param t_rise=10u t_fall=30u t_end=50u t_edge=10n
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam t_max={t_end / 1e4}                  $ 1e4 steps at most
Vstep_standin hstep 0 PWL(0 0.35 {t_rise} 0.35 {t_rise + t_edge} 0.85 {t_fall} 0.85 {t_fall + t_edge} 0.35)

.control
set num_threads=1
alter vvin dc = 0

tran $&t_max $&t_end 0 $&t_max
let t_high = t_fall - 0.1u
let t_low = t_end - 0.1u
meas tran sh_high find v(sh) at=$&t_high
meas tran sh_low find v(sh) at=$&t_low
let error_rise = abs(v(sh) - sh_high) * 1e3
let error_fall = abs(v(sh) - sh_low) * 1e3
meas tran t_out_rise when error_rise=0.5 cross=last from=$&t_rise to=$&t_high
meas tran t_out_fall when error_fall=0.5 cross=last from=$&t_fall to=$&t_low
let settle_rise_us = (t_out_rise - t_rise) * 1e6
let settle_fall_us = (t_out_fall - t_fall) * 1e6
let settle_us = (settle_rise_us + settle_fall_us + abs(settle_rise_us - settle_fall_us)) / 2
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "settle_us = $&settle_us"
echo "end of bench"
.endc
.end
