# Leakage budget of the hold node

The shielded S/H holds H on C_H while the DDA drives drain, source and body of both hold switches to SH, its own copy of H. Four kinds of terminal touch H: the drains of M1 and M2, the gate of the DDA's H-side sense device and the MIM top plate. This note budgets every current into H at 85 C, at all five locked corners and at VIN 0.35, 0.6 and 0.85 V, and records the operating point that the DDA is sized for. The sizing code reads it from cells/decisions/hold.yaml.

The trim cancels whatever is constant, so what counts is every term that moves with VIN once the code found at VIN 0.6 V is held. The droop row allows 20 fA (18 fA at bcs capacitance), and we design for 9 fA, half of it.

## Decisions

| item | decision | reason |
|---|---|---|
| sense device | bootstrapped lv nmos 1/0.5 um in its own isolated p-well, body on source, drain 0.15 V above source, 50 nA | gate current 3.6 (ss) to 12.1 fA (ff) at 85 C, which the trim takes out; 1.25 uS leaves the DDA 2.1 us of settling against the 4 us target; source at least 0.119 V above VSS at VIN 0.35 V at every locked corner |
| M1, M2 | 0.15/0.13 um (was 1.0/0.13) | the small sense device no longer needs a wide switch to absorb its gate current, and each cost below scales with the switch width |
| shield levels | dn = dp = 0.25 V (was 0.28 V) | 0.10 V of headroom for the level generator at both ends: G1 above VSS at VIN 0.35 V, and G2 below VDD at 1.2 V and VIN 0.85 V |
| trim range | +/-34 mV | 4 sigma of the whole DDA's input offset is 33.57 mV (main pair, fold and load of the first sizing pass) |
| trim step | 0.04 mV (1701 codes) | half a step costs 1.67 fA at ff, within the 2 fA allocation |
| DDA first sizing pass | pmos fold sources 1/4 um at 100 nA, nmos load mirror 1/4 um at 50 nA, Miller capacitor 0.2 pF, tail twice the sense current | the plan's feasibility probe; it sets the offset and the settling time |
| allocations | half step 2 fA, tracking 3 fA, sense gate current 1 fA, G2 2 fA, G1 1 fA; 9 fA in all | the plan's split; the sizing code refuses a sum above 9 fA |
| calibration | one code per part, found by op analyses at VIN 0.6 V and the row's own temperature, then held at every VIN. The code is found at the temperature of use. A code found at 27 C and held at 85 C fails the droop row | the moving part is what a per-VIN search would hide |
| halved-input fault | the main-pair partner on SH at half width | it shifts the offset by 26.6 mV, so 6 of 40 samples need a code beyond the range |

The trim range, step, dn, dp and calibration VIN reach the benches through benches/trim.inc, written by `python3 -m siklet.sizing.hold`, which also refuses a range under 4 sigma of the offset it computes.

## Costs that move with VIN

Each cost is read by op at that corner's zero point, with the switch and the sense device on H and SH - H set where the net current is zero. The zero point and the point SH = H give different costs, so the zero is the one that counts. Every cause is moved to either side of the decided value. 85 C, VIN 0.6 V, decided design:

| corner | zero mV | half step fA | tracking fA/uV | sense Vds fA/mV | sense current fA/% | G2 - SH fA/mV | G1 - SH fA/mV |
|---|---|---|---|---|---|---|---|
| ff | -0.421 | -1.674 | 0.0837 | 0.189 | -0.249 | 0.575 | -0.185 |
| tt | -0.558 | 0.153 | 0.0076 | 0.029 | -0.076 | 0.079 | -0.019 |
| ss | 0.319 | -0.026 | 0.0013 | 0.010 | -0.031 | 0.013 | 0.006 |
| sf | -1.745 | -0.273 | 0.0137 | 0.016 | -0.048 | 0.487 | -0.018 |
| fs | 0.695 | 0.278 | 0.0139 | 0.073 | -0.130 | 0.018 | 0.219 |

ff is the worst corner for every cost but G1, where fs is. Each allocation over the worst cost gives the target that the DDA and the gates cell are sized for:

| term | allocation | worst cost | target |
|---|---|---|---|
| half a trim step | 2 fA | 83.7 fA/mV of SH - H (ff) | step at most 0.048 mV; 0.04 mV decided |
| DDA tracking error, SH - H at each VIN minus that at 0.6 V | 3 fA | 0.0837 fA/uV (ff) | 35.9 uV, 76.9 dB of loop gain over 0.25 V |
| sense gate current, half through Vds and half through current | 1 fA | 0.189 fA/mV, 0.249 fA/% (ff) | Vds within 2.65 mV and current within 2.0 % over VIN |
| G2 - SH | 2 fA | 0.575 fA/mV (ff) | 3.48 mV over VIN |
| G1 - SH | 1 fA | 0.219 fA/mV (fs) | 4.57 mV over VIN |

- With every cause at its target the worst corner spends 8.84 fA (ff), 0.98 mV over 100 ms on 901 fF. The allocations add to 9.0 fA.
- The tracking target asks 77 dB where the plan asked 80 dB of loop gain. The DDA keeps its 80 dB design target, which leaves margin for common-mode error.
- At the first budget's design (4/1 um sense at 0.5 uA, 1.0/0.13 um switch, dn = dp = 0.28 V) the same costs at ff were 211 fA per mV of SH - H, 0.97 fA per mV of sense Vds, 3.7 fA per 1 % of its current and 8.1 fA per mV of G2 - SH, so the same allocations asked 14 uV of tracking and 0.25 mV on G2.
- A second deck, typed in tests/cases/test_budget_xcheck.py from the netlister's hold_switch and the decided sense device, reads the G2 cost at the ff zero as 0.575 fA/mV, the table's figure to 5 % and of the same sign.

## Design points

The runner sweeps 750 points: switch widths from 0.15 um, dn and dp from 0.15 to 0.35 V, and eleven bootstrapped sense devices at their own currents. A point passes when its zero lies inside the trim range at every corner, the 0.04 mV step keeps half a step within 2 fA, both levels stay inside the rails, the sense source sits at least 0.1 V above VSS at every locked corner at its own temperature, and the first pass settles within 4 us. Twenty-five points pass, all at 0.15 um, with the 1/0.5 um at 50 nA, 1/1 um at 50 nA or 2/0.5 um at 100 nA sense device, and one with the old 4/1 um at 0.5 uA.

| switch, dn / dp | sense | worst slope fA/mV | step needed mV | tracking uV | G2 headroom at 1.2 / 1.08 V | passes |
|---|---|---|---|---|---|---|
| 0.15 um, 0.28 / 0.28 | 1/0.5 um, 50 nA | 47.4 | 0.084 | 63 | 0.07 / 0.00 V | yes |
| 0.15 um, 0.25 / 0.25 (decided) | 1/0.5 um, 50 nA | 83.7 | 0.048 | 36 | 0.10 / 0.03 V | yes |
| 0.15 um, 0.22 / 0.22 | 1/0.5 um, 50 nA | 149.5 | 0.027 | 20 | 0.13 / 0.06 V | no, step |
| 0.15 um, 0.28 / 0.18 | 1/0.5 um, 50 nA | 206.2 | 0.019 | 15 | 0.17 / 0.10 V | no, step |
| 0.15 um, 0.25 / 0.25 | 0.5/0.5 um, 20 nA | 83.7 | 0.048 | 36 | 0.10 / 0.03 V | no, 5.2 us to settle |
| 0.15 um, 0.25 / 0.25 | 1/0.5 um, 100 nA | 83.6 | 0.048 | 36 | 0.10 / 0.03 V | no, 0.096 V of tail headroom at sf |
| 0.15 um, 0.25 / 0.25 | 4/1 um, 0.5 uA | 82.9 | 0.048 | 36 | 0.10 / 0.03 V | no, zero beyond the range at one corner |
| 1.0 um, 0.28 / 0.28 | 4/1 um, 0.5 uA | 211.2 | 0.019 | 14 | 0.07 / 0.00 V | no, step |

- dp sets most of the slope at ff. A dp that leaves the generator 0.1 V at 1.08 V and VIN 0.8 V (0.18 V) triples the slope and asks a 0.019 mV step. We take dp = 0.25 V and accept that G2 has 0.03 V to VDD in the Monte Carlo row (tt, 1.08 V, VIN 0.8 V), where the G2 cost is 0.079 fA/mV. A generator that clips 70 mV short there costs about 5.5 fA by the tt slope at 1.2 V, 0.55 mV over 100 ms. The gates cell must show its own figure.
- The sense devices' costs per mV of Vds and per 1 % of current at ff are in sense_costs.csv. The 1/0.5 um device at 50 nA costs 0.19 fA/mV and 0.24 fA/%, against 0.97 and 3.7 for the 4/1 um at 0.5 uA.
- Settling is estimated as slewing plus one pole, t = 0.5 V x 0.2 pF / 100 nA + ln(1000) x 0.2 pF / gm, 2.1 us for the decided device. The least gm for 4 us is 0.46 uS.

## Trim range from the DDA's offset

Input-referred sigma by hand, from the kit's mismatch parameters with gm of each device from an op of the kit's models at tt and 85 C (main at its Vds of 0.15 V, fold and load at 0.3 V until the cascodes are sized):

| device | gm uS | from Vt, mV | from beta, mV |
|---|---|---|---|
| main pair, 1/0.5 um nmos at 50 nA | 1.259 | 7.80 | 0.51 |
| fold sources, 1/4 um pmos at 100 nA | 1.455 | 1.80 | 0.49 |
| load mirror, 1/4 um nmos at 50 nA | 1.099 | 2.41 | 0.27 |
| whole | | 8.39 | |

- A fold or load device's Vt error moves its branch current by gm x dVt, which the main pair refers to its input through its own gm, so each term carries the ratio of the two gm. The beta error of a device at current I refers as I x dbeta / gm_main.
- A 40-sample Monte Carlo of the first stage (tt, mos_tt_mismatch, 85 C, fixed seed, ideal cascodes, tail and bias) gives 8.20 mV, 0.977 of the hand figure.
- 4 sigma is 33.57 mV, and the range is 34 mV. A test holds the range within 2 % of 4 sigma, because a wider range would let the halved-input fault pass.
- 1701 codes take an 11-step bisection.

## Halved-input fault

The partner on SH at half width shifts the mean offset by -26.6 mV (Monte Carlo, same forty samples). With the tt zero point (-0.558 mV) and the 34 mV range, no whole sample saturates and 6 of 40 halved samples do, a yield of 0.85 against the row's 0.95. The fault is caught, with less margin than at the first budget's 4/1 um pair (40 of 40), because the range now covers the fold and load devices too.

## Tail headroom

The sense source above VSS at VIN 0.35 V at its own current, at each locked corner's own temperature and supply:

| case | temperature | VDD | Vgs V | headroom V |
|---|---|---|---|---|
| tt | 27 C | 1.2 V | 0.203 | 0.148 |
| ss_hot | 85 C | 1.08 V | 0.198 | 0.152 |
| ff_cold | -40 C | 1.32 V | 0.215 | 0.135 |
| sf | 27 C | 1.2 V | 0.231 | 0.119 |
| fs | 27 C | 1.2 V | 0.176 | 0.174 |
| ss, -40 C (crossing) | -40 C | 1.08 V | 0.324 | 0.026 |

The least locked case is sf at 27 C. At the ss, -40 C crossing the tail has 26 mV, and a cascoded tail can't stay saturated there. That case is listed for the DDA (DR19).

## Budget per terminal at the decided design

Currents into H (fA, positive raises H) at ff and 85 C, with the code at the zero-current point found at VIN 0.6 V (terminals.csv):

| VIN V | M1 channel | M1 gate | M1 junction | M2 channel | M2 gate | M2 junction | sense gate | total |
|---|---|---|---|---|---|---|---|---|
| 0.35 | -14.95 | -12.71 | -0.02 | -19.65 | 59.92 | -0.49 | -12.12 | -0.008 |
| 0.6 | -14.95 | -12.71 | -0.02 | -19.65 | 59.92 | -0.49 | -12.13 | -0.020 |
| 0.85 | -14.95 | -12.71 | -0.02 | -19.65 | 59.92 | -0.49 | -12.14 | -0.032 |

- Gate tunnelling is still the largest term. M2's gate drives current into H, and M1's and the sense device's draw it out.
- With ideal bias the sense gate current moves by 0.024 fA over VIN at ff. The real DDA's tail and cascode must keep it within the 1 fA allocation.

## The hold core on the benches

The droop bench drives the extracted hold core with stand-ins (an ideal follower, one driver for S1 and S2, ideal clocks and levels) and holds the code found at VIN 0.6 V. The sense device is not on H there. `signoff run` on the decided cells gives:

| corner | zero mV | current at the code, fA | core droop over 100 ms, mV | pedestal mV |
|---|---|---|---|---|
| ff_cold | -0.362 | 1.67 | 0.177 | -0.08 to -0.19 |
| tt | -1.040 | 0.15 | 0.014 | -0.12 to -0.34 |
| ss_hot | -1.544 | 0.03 | 0.003 | -0.07 to -0.29 |
| sf | -1.404 | 0.27 | 0.025 | -0.16 to -0.36 |
| fs | -0.062 | 0.27 | 0.026 | -0.07 to +0.02 |

The droop cross-check reads 0 at every corner and VIN, and the floor bench at most 0.0002 mV. The figures come from `signoff run --only spec,faults` on a clone of commit c684b8e, whose cells, benches and trim.inc are those of the decided point.

## TG reference and the ratio row (DR3)

The TG reference keeps the project's unit device. Its width follows a rule set before its droop was read: the width that gives the TG S/H the acquisition time of the shielded S/H at tt (27 C, 1.2 V, a 0.5 V step to within 0.5 mV, the worse edge). doc/studies/tg_width.py finds no such width. Every TG from 0.15 to 0.30 um acquires faster than the shielded path, whose S1 is the same device as the 0.15 um TG with M1 and M2 in series. At 0.15 um the TG takes 0.208 us against 0.299 us (0.70). The time is not monotonic in width, because the lv devices carry less current per um near 0.18 um, and the slowest TG (0.18 um) still reaches only 0.76 of the shielded time. The TG therefore keeps the kit's 0.15 um minimum, the width that leaks least and so makes the ratio row hardest. A hand RC estimate from the op on-resistances agrees with each simulated time within 0.93 to 1.18.

TG currents into H at 85 C, 0.15/0.13 um, VIN 0.35, 0.6 and 0.85 V (tg.csv):

| corner | TG alone, fA | TG with the sense device on its node, fA |
|---|---|---|
| ff | 858.6 / 476.8 / 8.6 | 846.5 / 464.6 / -3.5 |

- At ff and VIN 0.85 V the TG cancels itself, as DR3 found, and with the sense device on its node it leaks -3.5 fA, 0.39 mV over 100 ms. For a ratio of 10 the shielded side would have to droop under 0.039 mV, below the 0.05 mV floor of the ratio's denominator. By op currents the row can reach at most 7.8 there.
- The ratio bench on the cores (TG alone, no sense device) reads 39.6 at ff and VIN 0.85 V on the extracted cells, because over the hold H moves away from VIN and the TG's current grows. That bench does not yet put the sense device on the TG's node, so it is not the row's answer.
- The ratio row stays open. Its risk is the ff, VIN 0.85 V case above.

## Rows out of reach

The 10 s stretch row at 27 C (DR9), second recorded attempt. At 27 C the switch's off conductance falls, and at ss the decided point's zero lies beyond the +/-40 mV sweep, so its code sits at the +34 mV end of the range:

| candidate | worst corner | droop over 10 s, mV |
|---|---|---|
| decided point (0.15 um, 0.25 / 0.25 V, 1/0.5 um at 50 nA) | ss | 13.7 |
| best design point that passes | the decided point | 13.7 |
| best of all points (0.15/0.13 um sense at 0.5 uA, whose source sits below VSS) | ff | 0.59 |

The limit is 1 mV. These figures hold only the half-step residual and the sense drift over VIN, so a real block does worse. The first attempt's best was 845 mV, and the decided design then gave 1826 mV.

## What was run

- doc/studies/leakage_budget.py at commit 060610e on 2026-12-24: all five corners at 85 C and 27 C with two option sets, 71 ngspice runs in 46 s on 6 processes. It types op-sweep decks (ground at H, SH - H swept from -40 to +40 mV in 0.1 mV steps at each VIN), then op decks at each corner's zero for the cost table and terminals, and headroom decks at each locked corner's own temperature and supply. Its tables are in doc/studies/leakage_budget/.
- Options: gmin = abstol = 1e-15 for the figures, checked against ngspice's defaults on every current. The worst difference is 0.84 of a band of 1 % + 0.2 fA (ff, 85 C, 0.15/1.0 um switch at dn = dp = 0.15 V). The benches' pair (1e-18, 1e-20) fails stepping on these decks.
- The terminal split comes from the PSP model's own operating-point values, which must add up to the ammeter on H.
- doc/studies/dda_offset.py at commit 060610e: the hand sigma and 40 plus 40 Monte Carlo stages (seed fixed), with the tt zero of costs.csv.
- doc/studies/tg_width.py at commit 060610e: transients of the sample paths at tt, ff and ss with the netlister's hold_cap (C_H 999.4 fF at typ), tmax 1 ns, and a rerun of tt at half the step.
- The hold capacitance per corner is an ac of the netlister's hold_cap view (901, 1000 and 1098 fF at bcs, typ and wcs). Extraction adds 4 to 5 %, so the droop figures here are slightly pessimistic.

## What this does not cover

- The sense device's bias and cascode are ideal, so its drain follows its source exactly, and its current does not move with VIN. A real cascode from SH and a real tail move both, within the targets above.
- The DDA's own gain error, noise and its leakage into SH are not in the budget. Leakage into SH does not reach H directly.
- The MIM plate's leakage is not in the kit's model, so the budget has no term for it.
- Only schematic devices were swept. The extracted hold core's zero points differ from the schematic's by up to 1 mV, which the trim absorbs.
- The crossings of corner and temperature (ss cold, ff hot at 1.08 V) were run only for the tail headroom.
- The fold and load devices' gm were taken at 0.3 V across them, until the DDA's cascodes are sized.
