* one_trim_code: does one trim code, found at VIN 0.6 V, keep the hold switch's current into H at zero at every VIN?

* CORNER AND PARAMETERS
* run_one_trim_code.sh rewrites the next two lines in its copy of this deck, so keep them as written.
.lib cornerMOSlv.lib mos_ff
.param temp_c = 85
.param vdd = 1.2
.param vin_cal = 0.6
.param d_plan = 0.28
.param c_h = 1e-12
.param t_hold = 0.1
.param vos_span = 5e-3
.param vos_step = 1e-4
.temp {temp_c}
.csparam temp_c = {temp_c}
.csparam vdd = {vdd}
.csparam c_h = {c_h}
.csparam t_hold = {t_hold}
.csparam vos_span = {vos_span}
.csparam vos_step = {vos_step}
.csparam d_plan = {d_plan}
.csparam vin_cal = {vin_cal}
* The kit's .spiceinit sets no option. These are ngspice's defaults, written out so that the run states them.
.option gmin=1e-12 abstol=1e-12 reltol=1e-3 vntol=1e-6

.include spice/hold_switch.spice

Vdd vdd 0 {vdd}

* HELD BENCH
* A stand-in ideal source holds H at VIN, and the current it sinks is the net switch current into H.
* A is on SH (S2 closed), G1 = SH - dn, G2 = SH + dp and Vos = SH - H.
Vh_standin h 0 {vin_cal}
Vsh sh 0 {vin_cal}
Vdn sh g1 {d_plan}
Vdp g2 sh {d_plan}
Xsw sh h sh g1 g2 vdd 0 hold_switch

* CROSS-CHECK BENCH
* H_x is on an ideal 1 pF, charged to VIN by the stand-ins Vhx_standin and Sx_standin through a switch that
* opens after 1 us. Eshx_standin is an ideal DDA, so SH_x = H_x + vos_x.
Vhx_standin hx_src 0 {vin_cal}
Sx_standin hx_src hx ctl_x 0 sw_standin
.model sw_standin sw vt=0.5 vh=0 ron=1 roff=1e18
Vctl_x ctl_x 0 pwl(0 1 1u 1 2u 0)
Ch_x hx 0 {c_h}
Eshx_standin shx vosx hx 0 1
Vvosx vosx 0 0
Vdnx shx g1x {d_plan}
Vdpx g2x shx {d_plan}
Xswx shx hx shx g1x g2x vdd 0 hold_switch

.control
* One thread, set here because cktsetup reads num_threads at the first analysis and overrides OMP_NUM_THREADS.
set num_threads=1
* Figures print as 'name = number' (mV, fA, fA/mV) for the run script.
echo temp_c = $&temp_c
echo vdd_v = $&vdd

* SHIELD LEVELS AND VIN
* The levels are 0.28 V, 10 mV below it, and 0.15 V (the level the rails allow at 1.08 V, VIN 0.8 V).
* Each level runs VIN 0.6 V first, for the calibration, then 0.35 and 0.85 V.
foreach dnt 028 027 015
  foreach dpt 028 027 015
    let dn = $dnt / 100
    let dp = $dpt / 100
    alter Vdn dc = $&dn
    alter Vdp dc = $&dp
    set tag = dn{$dnt}_dp{$dpt}
    foreach vt 060 035 085
      let vin = $vt / 100
      alter Vh_standin dc = $&vin
      let lo = vin - vos_span
      let hi = vin + vos_span
      dc Vsh $&lo $&hi $&vos_step
      * vos0 where the current into H crosses zero, and the slope over +/-0.5 mV around it
      meas dc vsh0 when i(vh_standin)=0
      let xa = vsh0 - 0.5e-3
      let xb = vsh0 + 0.5e-3
      meas dc i_a find i(vh_standin) at=$&xa
      meas dc i_b find i(vh_standin) at=$&xb
      let vos0_mv = (vsh0 - vin) * 1e3
      let slope = (i_b - i_a) * 1e15
      if $vt = 060
        set vos_code = "$&vos0_mv"
      end
      echo vos0_mv_{$tag}_vin{$vt} = $&vos0_mv
      echo slope_fa_per_mv_{$tag}_vin{$vt} = $&slope
      * The part keeps the code found at VIN 0.6 V, so Vos is held at vos_code for the op.
      let vcode = vin + $vos_code * 1e-3
      alter Vsh dc = $&vcode
      op
      let ih = i(vh_standin) * 1e15
      let droop = abs(i(vh_standin)) * t_hold / c_h * 1e3
      let droop_signed = i(vh_standin) * t_hold / c_h * 1e3
      echo i_h_fa_at_code_{$tag}_vin{$vt} = $&ih
      echo droop_mv_at_code_{$tag}_vin{$vt} = $&droop
      echo droop_signed_mv_at_code_{$tag}_vin{$vt} = $&droop_signed
      if $dnt = 028
        if $dpt = 028
          set vos_code_plan = "$vos_code"
        end
      end
      * shield level moved off 0.28 V while the part keeps the 0.28 V code
      let vplan = vin + $vos_code_plan * 1e-3
      alter Vsh dc = $&vplan
      op
      let ihp = i(vh_standin) * 1e15
      echo i_h_fa_at_plan_code_{$tag}_vin{$vt} = $&ihp
    end
  end
end

* UNTRIMMED POINT
* Vos = 0, dn = dp = 0.28 V and VIN 0.6 V, as an op on the held bench and then a transient of the floating 1 pF.
alter Vdn dc = $&d_plan
alter Vdp dc = $&d_plan
alter Vh_standin dc = $&vin_cal
alter Vsh dc = $&vin_cal
op
let ih0 = i(vh_standin) * 1e15
let dv_op = i(vh_standin) * (t_hold - 2e-6) / c_h * 1e3
echo xcheck_i_h_fa_op = $&ih0
echo xcheck_dv_op_mv = $&dv_op
* Vectors stay in their analysis' plot; a variable carries the op figure into the transient's.
set dv_op_mv = "$&dv_op"

* steps by count, tmax = t_hold / 1e4
let tmax = t_hold / 1e4
tran $&tmax $&t_hold 0 $&tmax
meas tran vx_start find v(hx) at=2e-6
meas tran vx_end find v(hx) at=$&t_hold
let dv_tran = (vx_end - vx_start) * 1e3
let i_tran = (vx_end - vx_start) * c_h / (t_hold - 2e-6) * 1e15
echo xcheck_dv_tran_mv = $&dv_tran
echo xcheck_i_h_fa_tran = $&i_tran
let err = abs(dv_tran - $dv_op_mv)
echo xcheck_err_mv = $&err

* OPTION CHECK (DR5)
* Tighter abstol and gmin at the untrimmed point. The run script greps the log for failed stepping.
option abstol=1e-15 gmin=1e-15
op
let ih0t = i(vh_standin) * 1e15
echo xcheck_i_h_fa_op_abstol1e15 = $&ih0t
.endc
.end
