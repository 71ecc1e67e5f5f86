* The DDA follows H in unity feedback as in hold, with the hold core's switches on SH and 1 pF of output
* load. Stand-ins live here and never in a cell: VIN drives H directly, the bias references are ideal
* currents until beta_bias exists, and the trim pins sit at the middle code.

* vcm_aux (VB and VN at the middle code), trim_pin_end and ibias come from benches/dda.inc.
.csparam vcm_aux={vcm_aux}

* DDA simulator options, surveyed in doc/sim_options.md
.option gmin=1e-15 abstol=1e-15 gminsteps=0 noopiter

* The deck drives vramp: 0 V, or the start-up bench's ramp from -vdd.
Vdd vdd vramp {vdd}
Vss vss 0 0
* The deck drives hstep: 0 V, or the settling bench's steps.
Vvin hin hstep 0.6 ac 1

* The meter carries the current into the DDA's H pin alone; the hold core sits on hin.
Vh_meter hin h 0

* BIAS AND TRIM
Ibn_standin vdd ibn {ibias}
Ibp_standin ibp vss {ibias}
Vvb_standin vb 0 {vcm_aux}
Vvn_standin vn 0 {vcm_aux}

* HOLD-SIDE LOAD: the hold core in hold, A on SH through S2, gates at the shielded levels
Bg1_standin g1 0 V = v(sh) - {dn}
Bg2_standin g2 0 V = v(sh) + {dp}
Xcore sh hin sh g1 g2 vdd vss sh_shielded
Cload_standin sh 0 1p

* The meter carries the DDA's own supply current, the IBN stand-in's left out.
Vdd_meter vdd vdd_dda 0
Xdut h sh vb vn ibn ibp vdd_dda vss dda
