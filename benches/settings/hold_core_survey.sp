Hold-core terminal currents at the hold bias, op at 85 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 85

.param vin=0.6
.param vos=-1m   $ A and SH against H
.param voff=0.28 $ gates from SH, both switches off
.param vdd=1.2

* BIAS
Vh   h   0 {vin}
Vsh  sh  0 {vin+vos}
Va   a   0 {vin+vos}
Vg1  g1  0 {vin+vos-voff}
Vg2  g2  0 {vin+vos+voff}
Vdd  vdd 0 {vdd}

* Every terminal is fed through a 0 V source of its own, so i(V...) is the
* current into that terminal and needs no device-internal vector.

* HOLD CORE, M1 AND M2 FROM H TO A, BODIES ON SH
Vm1d h  m1d 0
Vm1g g1 m1g 0
Vm1s a  m1s 0
Vm1b sh m1b 0
XM1 m1d m1g m1s m1b sg13_lv_nmos w=1u l=0.13u

Vm2d h  m2d 0
Vm2g g2 m2g 0
Vm2s a  m2s 0
Vm2b sh m2b 0
XM2 m2d m2g m2s m2b sg13_lv_pmos w=1u l=0.13u

* TG REFERENCE, OFF, BOTH SIDES AT VIN
Vtnd h   tnd 0
Vtng 0   tng 0
Vtns h   tns 0
Vtnb 0   tnb 0
XTN tnd tng tns tnb sg13_lv_nmos w=1u l=0.13u

Vtpd h   tpd 0
Vtpg vdd tpg 0
Vtps h   tps 0
Vtpb vdd tpb 0
XTP tpd tpg tps tpb sg13_lv_pmos w=1u l=0.13u

* HOLD CAPACITOR UNIT
Vcp h cp 0
Vcm 0 cm 0
XC1 cp cm cap_cmim w=6.4u l=6.4u

.control
set num_threads=1
set numdgt=10
op
let m1_d = i(Vm1d)
let m1_g = i(Vm1g)
let m1_s = i(Vm1s)
let m1_b = i(Vm1b)
let m2_d = i(Vm2d)
let m2_g = i(Vm2g)
let m2_s = i(Vm2s)
let m2_b = i(Vm2b)
let tgn_d = i(Vtnd)
let tgn_g = i(Vtng)
let tgn_s = i(Vtns)
let tgn_b = i(Vtnb)
let tgp_d = i(Vtpd)
let tgp_g = i(Vtpg)
let tgp_s = i(Vtps)
let tgp_b = i(Vtpb)
let cap_p = i(Vcp)
let cap_m = i(Vcm)
print m1_d m1_g m1_s m1_b m2_d m2_g m2_s m2_b
print tgn_d tgn_g tgn_s tgn_b tgp_d tgp_g tgp_s tgp_b
print cap_p cap_m
echo "end of bench"
.endc
.end
