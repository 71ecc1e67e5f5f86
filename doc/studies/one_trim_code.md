# Study: one trim code at every VIN (second review, case 1), hold switch alone

Question: the trim aims at zero hold current, which sits 1 to 3 mV from zero offset. If that
zero-current offset moves with VIN, a part that keeps the code found at VIN 0.6 V misses the droop
row at the other VIN while per-VIN searches pass. Does it move, for the hold switch as built?

Answer: no. For hold_switch as built, the zero-current offset vos0 is the same at VIN 0.35, 0.6 and
0.85 V to five digits, at ff and tt, 85 C. VIN 0.6 V's code leaves under 0.01 fA at every VIN. It
would move if dn or dp changed with VIN: 10 mV less dp costs 7.9 fA at ff.

## What was run

- Deck: doc/studies/one_trim_code.sp, run by doc/studies/run_one_trim_code.sh (one run folder per corner).
- Kit: the runner exports PDK=ihp-sg13g2 itself and copies the kit's .spiceinit into each run folder.
  The machine's environment names another kit in PDK, and that .spiceinit loads the OSDI models from
  $PDK_ROOT/$PDK, so a hand run of the deck must set PDK the same way, as must every later runner.
- Runs: build/studies/one_trim_code/ff_85c and tt_85c; commit 3f20a34, with these three files not yet
  committed; 2026-12-23; ngspice-45, IHP SG13G2 models as installed (cornerMOSlv.lib mos_ff, mos_tt).
  Each run folder's run.txt and figures.txt name the run; the logs stay in build/, never committed.
- Temperature 85 C. VDD 1.2 V. In the spice view, no switch device terminal touches VDD or VSS, so VDD has no effect here.
- Device under study: spice/hold_switch.spice built by `python3 -m siklet build` from
  cells/hold_switch.yaml: XM1 sg13_lv_nmos and XM2 sg13_lv_pmos, 0.15/0.13 um, ng=1, drains on H,
  sources on A, bodies on SH. The deck includes that file. No device is copied by hand.
- Hold bias: A = SH (S2 closed, a wire), G1 = SH - dn, G2 = SH + dp, Vos = SH - H.
- Stand-ins (study only, named *_standin in the deck): Vh_standin holds H at VIN. The current it
  sinks is the net switch current into H, i_h. The cross-check bench adds Sx_standin, Vhx_standin
  (charge H_x, then open at 1 us) and Eshx_standin (an ideal DDA: SH_x = H_x + Vos).
- Sweep: dc of SH, Vos from -5 to +5 mV in 0.1 mV steps, at VIN 0.6 V (the calibration), then 0.35 and 0.85 V.
  The sweep runs for dn, dp each in {0.28, 0.27, 0.15} V.
- Figures: vos0_mv is where i_h crosses zero (linear interpolation). slope_fa_per_mv is taken over
  vos0 +/- 0.5 mV. i_h_fa_at_code is an op with Vos at VIN 0.6 V's vos0 for the same dn, dp.
  droop_mv_at_code = |i_h| x 100 ms / 1 pF. i_h_fa_at_plan_code holds the code of dn = dp = 0.28 V.
- Options: ngspice defaults (gmin 1e-12, abstol 1e-12, reltol 1e-3), written out in the deck. The
  kit's .spiceinit sets none. `set num_threads=1` comes before the first analysis: ngspice's cktsetup reads it and
  overrides OMP_NUM_THREADS, which the script sets to 1 as well. There is no random element, so no seed is needed.
- Checks (run script, exit 1 on any): the log shows 'Transient op started', 'stepping failed',
  'error', 'warning', 'timestep too small' or 'aborted'. Any of the 170 expected figures is missing,
  repeated or unparsed. Temperature or VDD is not the one asked for. The transient droop is more than
  30% plus 0.05 mV from the op figure. The default-option op differs from abstol = gmin = 1e-15 by
  more than 1% plus 0.01 fA. The checks were tested with tampered decks: a figure line removed, a
  planted 'Transient op started' line, and a transient droop doubled. Each one failed the run.

## Figures (dn = dp = 0.28 V, the plan's level; limit: droop_85c, |droop| <= 2 mV over 100 ms, 85 C, 1.2 V)

| corner | VIN V | vos0_mv | slope_fa_per_mv | i_h_fa_at_code | droop_mv_at_code | limit mV | meets |
|---|---|---|---|---|---|---|---|
| ff | 0.35 | -1.0509 | 47.42 | -0.0067 | 0.0007 | 2 | yes |
| ff | 0.60 | -1.0509 | 47.42 | -0.0067 | 0.0007 | 2 | yes |
| ff | 0.85 | -1.0509 | 47.42 | -0.0067 | 0.0007 | 2 | yes |
| tt | 0.35 | -2.7800 | 4.722 | +0.0002 | 0.00002 | 2 | yes |
| tt | 0.60 | -2.7800 | 4.722 | +0.0002 | 0.00002 | 2 | yes |
| tt | 0.85 | -2.7800 | 4.722 | +0.0002 | 0.00002 | 2 | yes |

Same sweep, dn = dp = 0.15 V (the level the rails allow at 1.08 V, VIN 0.8 V):

| corner | VIN V | vos0_mv | slope_fa_per_mv | i_h_fa_at_code | droop_mv_at_code | limit mV | meets |
|---|---|---|---|---|---|---|---|
| ff | 0.35, 0.60, 0.85 | -0.0620 | 606.9 | +0.0076 | 0.0008 | 2 | yes |
| tt | 0.35, 0.60, 0.85 | -0.1865 | 50.76 to 50.81 | -0.0260 | 0.0026 | 2 | yes |

The three VIN rows of each level agree to the fifth digit. The residual at the code is the
numerical floor: vos0 is printed with five digits and interpolated on the 0.1 mV grid. It is not a
VIN effect.

The same code with the shield level moved (i_h_fa_at_plan_code, identical at all three VIN):

| dn V | dp V | ff: vos0_mv | ff: i_h fA | ff: droop mV | tt: vos0_mv | tt: i_h fA | tt: droop mV |
|---|---|---|---|---|---|---|---|
| 0.28 | 0.28 | -1.0509 | -0.007 | 0.0007 | -2.780 | +0.0002 | 0.00002 |
| 0.28 | 0.27 | -0.9015 | -7.94 | 0.79 | -2.500 | -1.41 | 0.14 |
| 0.27 | 0.28 | -0.9889 | -3.20 | 0.32 | -2.587 | -1.00 | 0.10 |
| 0.27 | 0.27 | -0.8566 | -11.14 | 1.11 | -2.341 | -2.41 | 0.24 |
| 0.28 | 0.15 | -0.0718 | -358.2 | 35.8 | -0.303 | -58.6 | 5.9 |
| 0.15 | 0.28 | -0.2099 | -243.3 | 24.3 | -0.481 | -72.5 | 7.2 |
| 0.15 | 0.15 | -0.0620 | -601.5 | 60.1 | -0.187 | -131.1 | 13.1 |

Extra corners, run by the same script (build/studies/one_trim_code/{ss,sf,fs}_85c), dn = dp = 0.28 V.
vos0 is again the same at all three VIN:
ss -2.861 mV at 1.22 fA/mV, sf -3.852 mV at 8.55 fA/mV, fs -0.102 mV at 8.04 fA/mV.

## Cross-check by hand

- Two methods at one point (ff, VIN 0.6 V, dn = dp = 0.28 V, Vos = 0, untrimmed). The op on the
  held bench gives i_h = +49.693 fA. Hand: 49.693 fA x (100 ms - 2 us) / 1 pF = +4.969 mV. The
  transient of H_x on a floating 1 pF, SH_x following H_x, gives dV = +4.9692 mV: H rises, as a
  current into H must. Sign and size agree. A factor of 2 or a swapped sign fails the run's check,
  and the doubled-droop tamper test did. tt: 13.147 fA gives 1.3147 mV by hand, 1.3147 mV in the transient.
- Slope against vos0: if i_h is near linear, slope x |vos0| is the current at Vos = 0. ff: 47.42 x
  1.0509 = 49.83 fA against 49.69 fA by op (0.3%). tt: 4.722 x 2.780 = 13.13 fA against 13.15 fA (0.1%).
- Shield-level row, ff, dp 0.27 V: vos0 moved by +0.149 mV at about 50 fA/mV, which gives -7.5 fA by
  hand against -7.94 fA by op. The sign is right: the code now sits below the new zero.
- Options: abstol = gmin = 1e-15 gives 49.693 fA (ff) and 13.1469 fA (tt), the same as the defaults.
  Every node of the held bench is driven by a source, so the op is a direct model evaluation.

## What this shows and what it does not

Shows:
- For the switch alone, vos0 does not depend on VIN. Every terminal sits at a fixed offset from SH,
  and the kit's PSP models see only terminal differences, so moving VIN changes nothing. The
  floating transient shows the same: H_x drifts 5 mV and i_h stays at 49.69 fA.
- A per-VIN search and the one code found at 0.6 V give the same code for the switch. Case 1 can't
  arise from the switch.
- The offset does move with the shield levels: about -15 mV of vos0 per V of dp and -6 mV per V of
  dn at ff, near 0.28 V. If the gate-level generator lets dn or dp change with VIN, the one code misses.

Does not show:
- The DDA's H-side sense device is not in the deck, and nor is anything else whose current into H is set by a
  fixed rail rather than SH (fold node, cascode bias, the MIM plate's leakage, if the kit models any).
  Those terms can move with VIN. The block-level droop bench with the code held is where case 1 is decided.
- The DDA's own Vos change with VIN (finite gain, DR7) is not simulated. By arithmetic from the
  slopes: 60 dB leaves 0.35 to 0.85 mV, so +/-0.25 mV around the code at 47.4 fA/mV is +/-11.9 fA at
  ff (1.19 mV), and +/-152 fA at dn = dp = 0.15 V.
- Only the switch is real. H is held by an ideal source. S2 is a wire. The gate levels and the
  follower are ideal. The netlist is the pre-layout spice view, not the Magic-extracted one.
  Extraction here adds R and C only, which carry no DC current.
- The isolation junctions of the wells (p-well to nBuLay, n-well to substrate) are not in the spice
  view. They load SH, not H, so they are outside i_h.
- Only 85 C, 1.2 V and nominal corners were run, with no mismatch. The temperature dependence of the
  code is not studied.

## Conclusion for the rule

Rule: 'find one code per corner at VIN 0.6 V and 85 C, then hold it at every VIN'. Keep it. It is
exact for the switch, so it costs the switch nothing. It is the only form that shows VIN-dependent
terms of the DDA. Three conditions follow from the figures:
- dn and dp must not change with VIN. At ff, 10 mV less dp costs 7.9 fA (0.79 mV), and 10 mV less of
  both costs 11.1 fA (1.11 mV). For the 5 fA target, hold dp within about 6 mV across VIN.
  A level that clips at high VIN (dp 0.28 to 0.15 V) costs 358 fA (36 mV).
- The trim step of at most 0.2 mV holds only at dn = dp = 0.28 V. There, a half step costs
  0.1 mV x 47.4 fA/mV = 4.7 fA at ff. At 0.15 V it costs 61 fA. There the step must be 0.066 mV or
  less for 20 fA, and 0.016 mV or less for the 5 fA target.
- The trim range must cover vos0 at every corner: -0.10 mV (fs) to -3.85 mV (sf). That is beyond the plan's
  '1 to 3 mV', and still small against the mismatch range.

Doubts in the plan's numbers:
- The budget table gives '50 to 144 fA' at ff for the shielded pair with SH = H. This deck gives
  49.7 fA at every VIN with SH = H. 144 fA is the current at Vos = +2 mV (49.7 + 2 x 47.4), so the
  range looks like a spread in Vos, not in VIN.
- DR7's '11 to 32 fA/mV, up to 8 fA': ff at 0.28 V gives 47.4 fA/mV, so the residual is about 12 fA.
  That is over the 5 fA target and under the 20 fA limit.
- DR2's -2.8 mV (tt) and -1.0 mV (ff), and slopes of 5 and 47 fA/mV, agree with this deck: -2.78 and
  -1.05 mV, 4.7 and 47.4 fA/mV.
