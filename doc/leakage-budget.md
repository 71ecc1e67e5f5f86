# Leakage budget of the hold node

The shielded S/H holds H on C_H while the DDA drives drain, source and body of both hold switches to SH, its own copy of H. Four kinds of terminal touch H: the drains of M1 and M2, the gate of the DDA's H-side sense device and the MIM top plate. This note budgets every current into H at 85 C, at all five locked corners and at VIN 0.35, 0.6 and 0.85 V, and records the decisions that follow. The sizing code reads them from cells/decisions/hold.yaml.

## Decisions

| item | decision | reason |
|---|---|---|
| sense device | bootstrapped lv nmos, 4/1 um, in its own isolated p-well, body on source, drain held 0.15 V above source by a cascode from SH, 0.5 uA | its gate current stays within 0.4 fA over VIN; 4/1 is the smallest of the study's bootstrapped sizes whose source sits at least 0.1 V above VSS at VIN 0.35 V, ss, 85 C |
| M1, M2 | W/L = 1.0/0.13 um (was 0.15/0.13) | the switches' off conductance is the trim's lever; at 0.15 um it cannot absorb the sense device's gate current at the slow corners within the trim range; the pedestal grows to 1.27 mV |
| shield levels | dn = dp = 0.28 V | dp is the most the rails reach at 1.08 V and VIN 0.8 V; lower levels raise the slope and the quantisation residual |
| trim range | +/-11.07 mV | 4 sigma of the main pair's offset, 2.77 mV, from the kit's mismatch parameters |
| trim step | 0.04 mV (555 codes) | half a step leaves at most 4.4 fA at ff, under the 5 fA design target, before the DDA's gain error |
| calibration | one code per part, found by op analyses at VIN 0.6 V and the row's own temperature, then held at every VIN | the moving part is what a per-VIN search would hide |
| halved-input fault | the main-pair device on SH is halved in width | it shifts the offset by 41 mV, beyond the trim range, so every sample saturates |

The trim range, step, dn, dp and calibration VIN reach the benches through benches/trim.inc, written by `python3 -m siklet.sizing.hold` from the decisions file.

## What was run

- Runner: doc/studies/leakage_budget.py. It types one op-sweep deck per corner, temperature and option set into build/studies/leakage_budget, runs them one thread each, in parallel, and writes the tables in doc/studies/leakage_budget/. Each table's first line names the commit that made it.
- Devices are the kit's sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos, typed as instances into the decks (ngspice 45, IHP SG13G2 models as installed). The hold capacitance per corner is an ac of the netlister's hold_cap view (901, 1000 and 1098 fF at bcs, typ and wcs). Extraction adds 4 to 5 %, so the droop figures here are slightly pessimistic.
- Bias: ground sits at H, SH = H + vos, G1 = SH - dn, G2 = SH + dp, VSS = -VIN, VDD = VSS + 1.2 V. SH - H is swept from -40 to +40 mV in 0.1 mV steps at each VIN.
- Sense devices are ideal-current biased at 0.5 uA. A bootstrapped device's drain is an ideal source 0.15 V above its source, and a plain device's drain sits on a 1.05 V fold node.
- Options: gmin = abstol = 1e-15. The benches' pair (1e-18, 1e-20) fails gmin and source stepping on these decks, even with ground at H. Every switch terminal is driven by a source, so the options only decide convergence. Every current was compared with ngspice's defaults (1e-12). The worst difference is 0.64 of a band of 1 % + 0.2 fA (fs, W/L 0.15/1 um, at SH = H).
- The terminal split comes from the PSP model's own operating-point values (ids, igd, igs, ijd, ijs, igidl). The runner checks that the parts add up to the ammeter on H, and that the device's reported drain or source is the terminal on H, because PSP swaps them when Vds changes sign.
- Mismatch: forty main pairs with the kit's mismatch library (mos_tt_mismatch, 85 C, seed 20261224) with the partner whole, and forty with it halved.

Runs behind every figure below: doc/studies/leakage_budget.py at commit 66c7265 on 2026-12-24, all five corners at 85 C and 27 C with two option sets each, 33 s on 8 cores.

## Budget per terminal at the decided design

Currents into H (fA, positive raises H) at 85 C, with the code at the zero-current point found at VIN 0.6 V and held. The channel, gate and junction parts are each device's own, so one device's sum is its drain current.

| corner | VIN V | M1 channel | M1 gate | M1 junction | M2 channel | M2 gate | M2 junction | sense gate | total |
|---|---|---|---|---|---|---|---|---|---|
| ff | 0.35 | -17.25 | -98.01 | -0.07 | -79.24 | 532.62 | -4.54 | -333.37 | 0.148 |
| ff | 0.6 | -17.25 | -98.01 | -0.07 | -79.24 | 532.62 | -4.54 | -333.56 | -0.038 |
| ff | 0.85 | -17.25 | -98.01 | -0.07 | -79.24 | 532.62 | -4.54 | -333.74 | -0.225 |
| tt | 0.35 to 0.85 | 3.65 | -20.84 | 0.08 | 10.29 | 134.74 | 4.82 | -132.68 to -132.81 | 0.064 to -0.067 |
| ss | 0.35 to 0.85 | 0.84 | -4.40 | 0.30 | 2.80 | 34.18 | 17.90 | -51.60 to -51.65 | 0.024 to -0.026 |
| sf | 0.35 to 0.85 | -3.89 | -9.90 | -0.34 | -145.84 | 265.69 | -22.80 | -82.89 to -82.97 | 0.034 to -0.047 |
| fs | 0.35 to 0.85 | 106.21 | -42.90 | 0.97 | 29.32 | 68.99 | 51.00 | -213.49 to -213.71 | 0.109 to -0.110 |

GIDL of M1 and M2 is below 1e-19 A everywhere. The table is doc/studies/leakage_budget/terminals.csv.

- Gate tunnelling is the largest term at every corner, as the plan expected. M2's gate drives current into H and M1's and the sense device's draw it out.
- The switch currents do not depend on VIN, because every switch terminal sits at a fixed offset from SH. Only the sense device's gate current moves, by at most 0.37 fA over the VIN range (ff), and that is the whole VIN dependence of the budget.
- The zero-current codes are -0.49 (ff), +0.56 (tt), +2.28 (ss), -2.52 (sf) and +6.39 mV (fs). The largest, at fs, is 2.3 sigma of the pair's offset and inside the range.

## Droop per corner

With a real 0.04 mV DAC the code lands up to half a step from the zero, and the residual is the slope times 0.02 mV. The table holds the worse side of the two.

| corner | C_H fF | slope fA/mV | residual fA | droop over 100 ms, mV | limit mV |
|---|---|---|---|---|---|
| ff | 901 | 211.2 | 4.41 | 0.489 | 2 |
| tt | 1000 | 33.9 | 0.74 | 0.074 | 2 |
| ss | 1098 | 9.6 | 0.22 | 0.020 | 2 |
| sf | 1000 | 71.5 | 1.47 | 0.147 | 2 |
| fs | 1000 | 30.8 | 0.73 | 0.073 | 2 |

The worst corner is ff at every VIN, and at 0.489 mV it also meets the 5 fA design target. At ff, with the code found at VIN 0.6 V held and set half a step to either side:

| VIN V | current at the zero code, fA | worse half-step residual, fA | droop over 100 ms on 901 fF, mV |
|---|---|---|---|
| 0.35 | +0.187 | +4.407 | 0.489 |
| 0.6 | 0.000 | -4.222 | 0.468 |
| 0.85 | -0.187 | -4.409 | 0.489 | Candidates and corners are in doc/studies/leakage_budget/candidates.csv.

The extracted hold core gives the same residual. `signoff sim` of the droop bench (files of commit 66c7265) at ff_cold and VIN 0.6 V prints 4.27 fA and 0.450 mV on the extracted netlist, and on the schematic its zero point is -2.0446 mV, the study's switch-alone figure to five digits. The extracted zero point is -1.32 mV. The extracted netlist gives the devices their drawn diffusion areas (0.34 um^2 and 2.68 um each side) in place of the model's pre-layout values, and we have not traced which term moves the zero. The trim absorbs it.

## Sense-device candidates

Worst droop over the five corners at 85 C with the decided switch, dn, dp and trim, and the tail headroom at VIN 0.35 V (source above VSS at ss, 85 C).

| candidate | form | worst droop mV | codes saturated | headroom V | verdict |
|---|---|---|---|---|---|
| plain nmos 4/1 um, drain on the fold node | gate current moves with Vgd and Vgb | 328.6 (ff) | 1 of 5 | 0.15 | fails droop, moves by 4.1 pA over VIN at ff |
| plain nmos 0.15/0.13 um | as above | 14.1 (ff) | 0 | -0.11 | fails droop and range |
| bootstrapped nmos 4/1 um | decided | 0.489 (ff) | 0 | 0.145 | meets |
| bootstrapped nmos 2/1 um | | 0.488 (ff) | 0 | 0.103 | meets, no headroom margin |
| bootstrapped nmos 1/1 um | | 0.488 (ff) | 0 | 0.06 | fails the common-mode floor |
| bootstrapped nmos 0.15/0.13 um | | 0.481 (ff) | 0 | -0.17 | fails the common-mode floor |
| complementary pair, n and p 4/1 um | gate currents in opposite senses | 315.2 (ff) | 5 of 5 | n 0.145, p -0.03 | the pmos draws 5.3 pA at ff, 16 times the nmos, so the sum never cancels and saturates the trim; the pmos source leaves the rail at VIN 0.85 V |
| thick-oxide nmos 1/1 um (comparison only) | no tunnelling | 0.482 (ff) | 0 | -0.33 | gate current below 1e-18 A, but Vgs of 0.58 to 0.68 V at 85 C misses the 0.35 V end of the input range |

The complementary pair's pmos headroom is VDD - source at VIN 0.85 V, ss, 1.2 V. The 4/1 um device's Vgs at tt and 27 C is 0.210 V, near the plan's 0.2 V for 0.5 uA. The bootstrapped sizes' gate currents at ff and 85 C are -15, -171, -439, -394 and -334 fA for 0.15/0.13, 0.5/0.5, 1/1, 2/1 and 4/1 um (sense.csv). A constant current of that size is trimmed out, while the plain device's current moves with VIN and can't be.

## Switch size and shield levels

Switch alone, dn = dp = 0.28 V, 85 C (switch.csv):

| W/L um | ff zero mV | ff slope fA/mV | tt zero mV | tt slope fA/mV | ss slope fA/mV |
|---|---|---|---|---|---|
| 0.15/0.13 | -1.05 | 47.4 | -2.78 | 4.72 | 1.22 |
| 0.15/0.26 | -0.75 | 65.5 | -1.83 | 7.15 | 1.53 |
| 0.15/1.0 | -0.39 | 82.7 | -1.22 | 9.67 | 1.87 |
| 0.5/0.13 | -1.41 | 149.5 | -2.68 | 20.7 | 5.06 |
| 1.0/0.13 | -2.04 | 217.0 | -3.26 | 35.6 | 10.15 |
| 2.0/0.13 | -2.54 | 357.5 | -3.64 | 64.9 | 20.3 |

- A longer channel raises the slope, so L stays at the minimum.
- The sense device shifts the zero by its gate current over the slope. At 0.15/0.13 um that is 28 mV at tt and 42 mV at ss, far outside +/-11 mV. At 1.0/0.13 um it is 3.7 and 5.1 mV, which keeps the tt code at 0.2 sigma, the Monte Carlo row's corner.
- The price is quantisation at ff: 217 fA/mV needs the 0.04 mV step for 5 fA.

Levels at W = 1.0 um, ff slope in fA/mV: dp = 0.20, 0.23 and 0.28 V give 809, 477 and 217 (dn = 0.28 V). dn = 0.35 V gives 192 but puts G1 on VSS at VIN 0.35 V. We keep dn = dp = 0.28 V. The sizing code refuses dp above VDD - VIN at 1.08 V and 0.8 V (0.28 V) and dn above 0.35 V.

Note that dp = 0.28 V leaves G2 exactly at VDD at 1.08 V and VIN 0.8 V, so the gate-level generator must reach the rail there.

What a level that moves costs is read at each corner's zero-current point of the 1.0/0.13 um switch, with dp and dn each moved 5 mV to either side. The run is doc/studies/level_cost.py at commit b4fb67a on 2026-12-24, at 85 C and VIN 0.6 V, with the tight options and ngspice's defaults agreeing on every current within 1 % + 0.2 fA. Its table is leakage_budget/level_cost.csv.

| corner | zero, SH - H mV | SH - H, fA/mV | G2 - SH, fA/mV | G1 - SH, fA/mV |
|---|---|---|---|---|
| ff | -2.045 | 217.0 | 8.10 | -0.63 |
| tt | -3.264 | 35.6 | 1.68 | -0.23 |
| ss | -2.945 | 10.2 | 0.20 | 0.02 |
| sf | -3.669 | 73.4 | 5.03 | -0.04 |
| fs | -0.766 | 29.1 | 0.30 | 0.14 |

- A G2 that falls 10 mV short therefore costs about 81 fA at ff, 9 mV over 100 ms on 901 fF. The figure of about 8 fA per 10 mV that stood here came from the one-trim-code study, which was run on the 0.15/0.13 um switch.
- At ff, dp of 0.275 and 0.285 V give -42.0 and +39.0 fA. The third review round read -31.6 and +47.9 fA (7.95 fA per mV) at SH - H = -2.0 mV. Moving our point by the 0.045 mV between the two zeros at 217 fA/mV shifts both by 9.8 fA, to -32.2 and +48.8 fA, within 2 % of the review's deck.
- The zero and the SH - H slope at ff agree with the budget's switch table (switch.csv, -2.04 mV and 217.0 fA/mV).
- These are costs of the switch alone. The joint rerun of the budget with the DDA reads them again with the sense device on H.

## TG reference and the ratio row (DR3)

The TG reference uses the same switch size and the same DDA, so the sense device sits on its hold node too. TG currents into H at 85 C, W/L = 1.0/0.13 um, VIN 0.35, 0.6 and 0.85 V (tg.csv):

| corner | TG alone, fA | TG and sense device, fA |
|---|---|---|
| ff | 7025 / 4119 / 791 | 6692 / 3786 / 457 |
| tt | 5083 / 3383 / 1584 | 4950 / 3250 / 1451 |
| ss | 4320 / 3010 / 1675 | 4268 / 2959 / 1624 |
| sf | 5867 / 3919 / 2070 | 5784 / 3836 / 1987 |
| fs | 4567 / 2931 / 944 | 4353 / 2717 / 730 |

- At the minimum size the TG alone cancels itself at ff and VIN 0.85 V (8.6 fA), as the plan found.
- At 1.0/0.13 um the same case is 791 fA, because the nmos and pmos terms grow differently with width. With the sense device it is 457 fA.
- These are op currents with the TG's two sides equal. Over a hold, H moves away from VIN, and the droop comes out smaller than I x t / C. We read this as the TG's channel opposing the drift, which we have not separated further. The ratio bench of `signoff run` on the cores (files of commit 66c7265, TG alone, no sense device) gives 45.8 mV at ff and VIN 0.85 V where 791 fA would give 88 mV.
- The least ratio of the cores is at ff and VIN 0.85 V: 101.9 on the extracted cells and 65.6 on the schematic (`signoff sim ... ratio`, stand-in follower, code held). Both sit well above 10.
- The widening was chosen for the trim, not for this row. At 0.15 um the TG alone gives about 2 there, while with the sense device in the reference it would still leak 325 fA.
- Widening costs pedestal. The droop bench now prints -0.06 to -1.27 mV (sf, VIN 0.35 V), against -0.57 to +0.03 mV at 0.15 um. No row gates it.

## Trim range, step and calibration (DR7, DR13)

- Sigma of the main pair's offset: 2.77 mV by hand from the kit's mismatch parameters (delvto 3.9 mV um, factuo 0.5 % um, dw 4 nm, dl 2 nm, gm/ID 20 /V). The 40-sample Monte Carlo gives 2.34 mV. The hand figure is the larger, so we size the range on it.
- Range +/-11.07 mV (4 sigma) and step 0.04 mV give 555 codes. The step is set by ff, where 0.02 mV times 217 fA/mV is 4.4 fA.
- The budget holds one code found at VIN 0.6 V at every VIN. Nothing but the sense device's 0.37 fA moves with VIN, so the held code leaves at most 0.23 fA at the zero (ff, VIN 0.85 V). A per-VIN search would hide no more than that.
- The DDA's finite gain is not in these figures (DR7), and it matters. A follower of loop gain A moves SH - H by 0.25 V / A between VIN 0.6 V and either end. At the 66 dB design target that is 0.125 mV, or 26 fA at ff (2.9 mV over 100 ms, over the limit). For 5 fA the loop gain must reach about 81 dB at ff and 85 C. The DDA issue must meet that or cancel the gain error some other way.

## Halved-input fault (DR6)

- The fault halves the width of the main-pair device on SH. The device on H is not halved, because that would change the gate current the budget trims.
- Catch condition: the fault fails the yield row (at least 0.95) when more than 5 % of samples saturate the code. With the range at 4 sigma that needs a shift above 4 - 1.645 = 2.36 sigma, 6.5 mV.
- The Monte Carlo run fires it. The halved partner shifts the offset by 41.3 mV. No whole pair of the forty needs a code outside +/-11.07 mV (yield 1.0), and every halved pair does (yield 0.0). mismatch.csv holds the samples.
- By hand, weak inversion gives the least shift for a halved width, n Ut ln 2 = 1.3 x 30.9 mV x 0.69 = 28 mV at 85 C. The simulated 41.3 mV lies above it, as it must in moderate inversion.
- This is a run of the pair alone with stand-in bias. The fault entry itself waits for the DDA and the yield bench.

## Rows out of reach

The 10 s stretch row at 27 C (DR9) is out of reach for every candidate. At 27 C the switch's off conductance falls to 1.0 to 9.7 fA/mV, and the zero-current point lies beyond the trim range at four of five corners for the decided design. Best figures over 10 s with the code at the range end:

| candidate | worst corner | droop over 10 s, mV |
|---|---|---|
| bootstrapped nmos 4/1 um (decided) | fs | 1826 |
| bootstrapped nmos 0.5/0.5 um (least worst) | fs | 845 |
| switch alone, no sense device | ff | 1887 |

The limit is 1 mV, which needs 0.1 fA. This is the first of three recorded attempts on that row.

Every 85 C row that this study touches is reachable. The droop and ratio rows stay open until the whole block exists.

## What this does not cover

- Stand-ins carry the sense device's bias and cascode, so the sense device's drain follows its source exactly. A real cascode from SH moves Vgd a little with VIN.
- The DDA's gain error, noise and its own leakage into SH are not in the budget. Leakage into SH does not reach H directly.
- The MIM plate's leakage is not in the kit's model, so the budget has no term for it.
- Only the schematic devices were swept. The droop bench shows the extracted zero point 0.7 mV away at ff.
- The crossings of corner and temperature (ss cold, ff hot at 1.08 V) are not run.
