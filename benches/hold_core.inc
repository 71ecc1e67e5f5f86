* Stand-ins live here and never in a cell: the DDA is an ideal follower with offset vos, S1 and S2
* are one ideal driver of A, the clocks and the shielded gate levels are ideal sources.

.param t_sample=10u t_edge=100n t_settle=50u t_window=100m
.param t_start={t_sample + t_edge + t_settle}
.param t_stop={t_start + t_window}
.csparam t_sample={t_sample}
.csparam t_start={t_start}
.csparam t_stop={t_stop}
.csparam t_window={t_window}
.csparam t_max={t_window / 1e4}               $ 1e4 steps at most in the hold

* Ground is at the held value, so H sits near 0 V. Each cap_cmim's 55 mohm series resistor turns
* rounding at 0.35 to 0.85 V into 1 to 5 mV of false drift per 100 ms on C_H, and into tens of fA
* of false op current at H. Near 0 V both are gone.
.param ref=0                                  $ potential of the held value against ground
Vss vss 0 {ref - vin}
Vdd vdd vss {vdd}
Vvin vin 0 {ref}

* CLOCKS: clk is 1 in sample; mode 1 forces the hold state for the op analyses
Vclk_standin clk 0 PWL(0 1 {t_sample} 1 {t_sample + t_edge} 0)
Vmode_standin mode 0 0
Bphase_standin phase 0 V = v(clk) * (1 - v(mode))

* DDA: SH follows H with the trimmed offset
Vvos_standin vos 0 0
Bdda_standin sh 0 V = v(h) + v(vos)

* S1 closed in sample (A = VIN), S2 closed in hold (A = SH)
Bs12_standin a 0 V = v(phase) * v(vin) + (1 - v(phase)) * v(sh)

* switch gates: on in sample, shielded in hold
Bg1_standin g1 0 V = v(phase) * v(vdd) + (1 - v(phase)) * (v(sh) - {dn})
Bg2_standin g2 0 V = v(phase) * v(vss) + (1 - v(phase)) * (v(sh) + {dp})

* H held for the op analyses, open in the transient (the floor bench carries the same element)
Rhold_standin h hforce 1e30
Vhold_standin hforce vin 0 ac 1

Xdut a h sh g1 g2 vdd vss sh_shielded
