# DDA

The DDA drives the shield net SH from the hold node H in unity feedback. It is the thesis' folded-cascode DDA (Section 3.2, Figure 3.9) with an nmos main pair, redrawn for lv devices at 1.2 V. The sense device on H is the budget's 1/0.5 um lv nmos at 50 nA, and its partner has its gate on SH. Both sit in one isolated p-well on their common source, and the auxiliary pair takes the trim between VB and VN.

## Topology

We use two stages. The first stage is the folded cascode: the main pair, pmos fold sources, pmos cascodes and a stacked cascode nmos load mirror, with a cascoded tail. Each main device's drain is held by an nmos cascode whose gate is servoed so that the main device keeps 0.15 V across it at every VIN. The cascodes share the main pair's isolated p-well, so their bodies are on the common source too. The second stage is a pmos common-source stage, Miller-compensated through an rppd nulling resistor and a cap_cmim.

### Intrinsic gain

The lv nmos has little intrinsic gain at the DDA's currents. gm/gds and gm/ID below are the model's op values over L from 0.13 to 8 um and |Vds| from 0.15 to 0.6 V, with bodies on the sources. Points below the model's saturation voltage are left out (up to 7 of the 28 points of a row).

| device | gm/gds, ff 85 C | tt 85 C | ss 85 C | tt 27 C | gm/ID, 1/V |
|---|---|---|---|---|---|
| lv nmos, W 1 um, 50 nA | 8.7 to 64 | 8.6 to 61 | 9.3 to 59 | 9.9 to 68 | 19 to 30 |
| lv nmos, W 1 um, 100 nA | 8.5 to 62 | 8.5 to 60 | 9.2 to 58 | 9.7 to 66 | 16 to 30 |
| lv pmos, W 1 um, 100 nA | 24 to 736 | 15 to 728 | 16 to 720 | 18 to 719 | 11 to 27 |
| lv pmos, W 4 um, 2 uA | 14 to 341 | 19 to 337 | 13 to 334 | 14 to 365 | 5.3 to 24 |

- The sense device itself gives 15 (1/0.5 um, 50 nA, Vds 0.15 V, tt 85 C), and the 1/4 um load device 28 at the same Vds.
- A single folded cascode's gain is about the product of its nmos mirror's two factors, because the pmos side is far higher. One stage therefore ends near 60 dB, while the tracking target asks 77 dB and the design target is 80 dB.
- The fold sources (1/4 um pmos at 100 nA) have a saturation voltage of 0.153 to 0.156 V at 85 C. At 0.15 V across them they give 23 to 25, against 259 to 270 at 0.3 V.

### Three first passes

Each pass is the S/H's follower at 85 C and 1.2 V. H is a voltage source at VIN, the partner's gate and the output are SH, and SH carries 1 pF. Bias voltages and currents come from ideal stand-ins and replica devices. The passes share these parts:
- the main pair with bodies on the common source, and 1/4 um nmos cascodes whose gates sit at the common source plus 0.15 V plus a replica's Vgs at 50 nA;
- a cascoded tail of 4/4 um over 1/4 um at 100 nA, its bottom device held at 0.12 V;
- pmos fold sources of 1/4 um at 100 nA with 0.15 V across them, 1/1 um pmos cascodes, and a stacked mirror of 1/1 um over 1/4 um at 50 nA.

They differ as follows:
- single stage: SH is the folded node;
- two stages: a 4/1 um pmos common-source stage at 2.5 uA into a 4/2 um nmos sink, with 0.2 pF in series with 300 kohm from the first stage's output to SH;
- boosted cascodes: the single stage with both pmos cascodes and the mirror's output cascode each boosted by an ideal amplifier of 40 dB;
- two stages with servoed cascodes: the two-stage pass, with each input cascode's gate driven by an ideal amplifier of 40 dB that holds its main device's Vds at 0.15 V.

The ideal amplifiers have one pole, unity gain at 10 MHz and a swing of 0.3 V either side of their bias. At 2 MHz the servo recovered so slowly from its limit after a step that the two-stage pass took 6 us to settle.

Tracking is SH - H at VIN 0.35 and 0.85 V less that at 0.6 V, and the worse end is given. Loop gain and phase margin are the least over the three VIN. The sense device's Vds, current and gate current are given as their spread over VIN, the current relative to its value at VIN 0.6 V. Settling is the worse edge of a 0.5 V step of VIN to within 0.5 mV of SH's settled value.

| pass | corner | tracking uV | loop gain dB | margin deg | sense Vds mV | sense current % | sense gate fA | settling us | supply uA |
|---|---|---|---|---|---|---|---|---|---|
| target | | 35.9 | 80 | 60 | 2.65 | 2.0 | 1 | 4 | 6 |
| single stage | ff | 429.0 | 53.3 | 88.1 | 12.20 | 2.15 | 2.92 | 9.0 | 0.20 |
| single stage | tt | 288.6 | 57.3 | 88.1 | 12.00 | 2.34 | 0.54 | 8.9 | 0.20 |
| single stage | ss | 304.6 | 56.8 | 88.1 | 12.46 | 4.11 | 0.24 | 9.0 | 0.19 |
| two stages | ff | 18.9 | 84.7 | 86.3 | 11.89 | 1.36 | 2.69 | 1.9 | 3.41 |
| two stages | tt | 17.6 | 87.5 | 86.0 | 11.78 | 1.79 | 0.49 | 1.9 | 3.36 |
| two stages | ss | 25.6 | 86.8 | 85.8 | 12.22 | 3.52 | 0.22 | 1.9 | 3.30 |
| boosted cascodes | ff | 7.9 | 88.9 | 88.0 | 11.81 | 1.34 | 2.65 | 8.5 | 0.20 |
| boosted cascodes | tt | 4.6 | 93.6 | 88.1 | 11.72 | 1.76 | 0.49 | 8.7 | 0.19 |
| boosted cascodes | ss | 4.5 | 93.6 | 88.1 | 12.16 | 3.49 | 0.22 | 8.7 | 0.19 |
| two stages, servoed cascodes | ff | 19.6 | 85.2 | 85.6 | 0.14 | 1.37 | 0.36 | 2.1 | 3.41 |
| two stages, servoed cascodes | tt | 17.5 | 88.1 | 85.3 | 0.14 | 1.80 | 0.14 | 2.1 | 3.36 |
| two stages, servoed cascodes | ss | 25.0 | 87.4 | 85.2 | 0.14 | 3.57 | 0.11 | 2.1 | 3.30 |

The tracking, sense Vds and sense current targets are the leakage budget's, and the sense gate target is its 1 fA allocation. The supply counts the DDA's branches, not the stand-in bias branches.

### Choice

We take two stages with servoed input cascodes, for these reasons:
- The single stage reaches 53 to 61 dB and misses the tracking target eight to twelve times. It also slews the 1 pF on the tail's 100 nA, so a 0.5 V step takes 9 us.
- Boosting gives the best tracking (4.5 to 7.9 uV) but keeps the single stage's slew limit (8.5 to 8.7 us). A faster single stage needs a larger tail, and so a larger sense current than the budget's 50 nA. It also needs three boosting amplifiers with their bias, and their inputs sit within 0.2 V of a rail.
- Two stages meet tracking (17.5 to 25.6 uV), gain (84.7 dB least), margin (85 deg least), settling (2.1 us at most) and supply (3.4 uA at most) at ff, tt and ss. The figures are close to the plan's feasibility probe.
- With a fixed level shift on the input cascodes, the sense device's Vds moves 12 mV over VIN, because the cascode's Vds swings about 0.5 V and its gm/gds is below 60. Its gate current then moves 2.7 fA at ff, where the allocation is 1 fA. The servo holds the Vds within 0.14 mV, and the gate current moves 0.36 fA at ff and at most 0.14 fA elsewhere.
- By hand, the budget's costs at ff (0.189 fA per mV of Vds, 0.249 fA per 1 % of current) predict both gate current spreads at ff within 4 %.

### What the study left to the sizing

- The servo amplifier. The stand-in had 40 dB of gain and a unity gain of 10 MHz, and its output reached 1.05 V (0.15 V under VDD) at ff and VIN 0.85 V (follower.csv).
- The tail. The sense current moves 3.6 % over VIN at ss, against the 2.0 % target, because at VIN 0.35 V the tail's cascode has only 46 mV. The 2.0 % is derived from the ff cost, and at ss the same spread moves the gate current by 0.11 fA. Either the target is read per corner through that corner's cost, or the tail is regulated. Rerunning the chosen pass with other tails gives at best 2.8 % at ss (tail.csv):

| tail, cascode over bottom | bottom Vds V | sense current %, ff / tt / ss | tail cascode at ss, VIN 0.35 V, mV |
|---|---|---|---|
| 4/4 over 1/4 um (first pass) | 0.12 | 1.37 / 1.80 / 3.57 | 46 |
| 4/4 over 1/4 um | 0.10 | 2.15 / 2.65 / 4.37 | 61 |
| 4/4 over 1/4 um | 0.14 | 0.97 / 1.38 / 3.22 | 33 |
| 8/4 over 2/8 um | 0.14 | 0.78 / 1.15 / 2.79 | 31 |
| 8/4 over 2/8 um | 0.16 | 0.71 / 1.10 / 2.82 | 21 |

- The top of the range. With 0.15 V across the fold sources they sit at their saturation voltage, and the input cascode has 0.136 V at ff and VIN 0.85 V. A larger fold voltage takes room from that cascode.
- The auxiliary pair, which is in none of these passes. Its drain currents and conductance load the fold nodes.
- The compensation and second stage with the real SH load of sh_shielded. The margin of 85 deg with 1 pF leaves room to reduce the 0.2 pF.
- The locked corners at their own temperature and supply, sf and fs, and the tail at sf, 27 C, which is the tightest locked case. This study runs ff, tt and ss at 85 C and 1.2 V only.

### Run

The figures come from `python3 doc/studies/dda_topology.py` on commit 352a766, where the script is committed; other work under cells/ and siklet/ was not, so its tables are stamped 352a766+uncommitted. A first run on ca81192 gave the same tables. It made 76 ngspice runs in 26 s on 2 processes and wrote intrinsic_gain.csv, intrinsic_ranges.csv, follower.csv, summary.csv and tail.csv in doc/studies/dda_topology/.

- The intrinsic gain is a dc sweep of a shared gate voltage with each drain held by a source, read where each device's current crosses the wanted one. Its options are `abstol=1e-12 reltol=1e-5`, because its first op fails stepping at abstol 1e-15 on the 1/8 um pmos at ff.
- The DDA decks use `gminsteps=0 gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-10` (reltol 1e-5 and vntol 1e-8 in the transients). Gmin stepping fails on the servoed cascodes, and going straight to source stepping gave the same op to a few nV on the other passes at tt.
- The loop is broken at SH by a 1e21 H inductor to the partner's gate and a 1e21 F capacitor to an ac source. The DC loop gain is read at 1e-5 Hz and must agree within 0.05 dB a decade above. The phase margin is 180 deg plus the phase of -v(SH)/v(partner gate) at unity gain.
- The sense gate current is the model's value (ige), because the ammeter on H converges only to abstol. Both must agree within 2 fA, or the run fails.
- Every log passes benches/post.py's problem(), and a failed run fails the study.

## Sizing

siklet/sizing/dda.py sizes every device from cells/decisions/dda.yaml and cells/decisions/hold.yaml at
tt, 85 C. Each group's length and gm/ID are decisions, its current follows from the sense device's 50 nA
and the decided branch currents, and its width comes from the committed gm/ID table of the kit's models
(siklet/sizing/gm_id.csv). The op column is the kit model's own gm/gds at the sized point.

| group | kind | W/L um | current nA | gm/ID 1/V | gm/gds | op gm/gds |
|---|---|---|---|---|---|---|
| main pair | nmos | 1.0/0.5 | 50 | 25.3 | 19.8 | 19.8 |
| input cascode | nmos | 2.52/1 | 50 | 25.8 | 25.3 | 24.3 |
| tail bottom | nmos | 4.16/4 | 100 | 24 | 36.9 | 35.5 |
| tail cascode | nmos | 3.74/2 | 100 | 25 | 30.5 | 29.4 |
| auxiliary pair | nmos | 1.10/4 | 26.4 | 24 | 36.9 | 36.5 |
| auxiliary tail | nmos | 0.62/4 | 52.8 | 20 | 35.6 | 38.3 |
| fold source | pmos | 3.37/4 | 100 | 20 | 498 | 450 |
| fold cascode | pmos | 0.77/1 | 23.6 | 24 | 427 | 446 |
| load bottom and cascode | nmos | 0.98/4 | 23.6 | 24 | 36.9 | 36.9 |
| second-stage source | pmos | 3.63/1 | 2500 | 12 | 81.2 | 73.3 |
| second-stage sink | nmos | 2.85/4 | 2500 | 10 | 33.4 | 32.1 |

- The sizing estimates 68.6 dB for the first stage and 28.6 dB for the second, 97.1 dB of loop gain
  at tt, 85 C and VIN 0.6 V, and a unity gain of 1.0 MHz from gm1 over 2 pi Cc.
- The input offset by Pelgrom's relation is 8.14 mV (sigma), so 4 sigma is 32.6 mV inside the
  +/-34 mV trim. The main pair gives 7.8 mV of it.
- The supply estimate is 3.2 uA against the 6 uA bound, and 3.3 uA with both references.
- At VIN 0.35 V the sense source sits 0.147 V above VSS at 27 C, and the tail's two V* add to
  0.137 V, so the tail keeps 11 mV of margin there. The sizing refuses a decision that leaves less
  than the bounds of the decisions file (headroom 0.1 V, output range 0.33 to 0.87 V at 1.2 V).

The figures are printed by `python3 -m siklet.sizing.dda` on commit 68cb0a1.

## Cell

The same command with `--write` turns the sizing into cells/dda.yaml, a recipe of fifteen arrays, and
writes the benches' parameters to benches/dda.inc. Currents are set by mirror ratios of a 25 nA unit
from IBN and IBP. Inside the cell three levels are made from those references:
- the input servo, an nmos of 0.48/4 um at 25 nA on the common source, whose gate is the sense drain,
  holds the sense device's Vds at its own Vgs (0.15 V at tt, 85 C) and drives the input cascodes' gates;
- the tail servo, 1.95/1 um at 50 nA, holds the tail bottom's drain at 0.1 V through the tail cascode's gate;
- a pmos diode of 0.48/4 um at 100 nA sets the fold cascodes' gate.

| port | use |
|---|---|
| H | sense device's gate, the hold node |
| SH | output and the partner's gate |
| VB, VN | auxiliary pair, the trim |
| IBN | nmos reference, 100 nA into the cell |
| IBP | pmos reference, 100 nA out of the cell |
| VDD, VSS | supplies; VDD also biases the isolated p-well's n-ring |

The main pair and the input cascodes share one isolated p-well on the common source CS. The nulling
resistor is twelve rppd units of 25 kohm in series, and the Miller capacitor one 0.2 pF cap_cmim. The
netlist has no m= on any instance, and each unit is its own line. The layout is wired and passes
signoff drc, lvs and pex, but its extracted netlist oscillates in unity feedback (section "On the
extracted netlist").

## Results on the schematic

Every bench runs with `signoff sim signoff/shielded_sh.toml BENCH --corner C --schematic`, at each
locked corner's own temperature and again with `--at temp=85`. The loop bench runs at 1.2 V, as its
rows ask; track and range run at the corner's own supply. The per-VIN tables are in doc/dda/
(loop.csv, track.csv and range.csv from doc/dda/collect.py, startup.csv and settle.csv), each stamped
with the commit it ran on (2f962bb with the benches uncommitted). Least or worst over VIN 0.35, 0.6 and
0.85 V:

| corner, temp C, vdd V | gain dB | PM deg | track uV | sense gate fA | sense Vds mV | sense current % | headroom V | supply uA | start-up us | settling us |
|---|---|---|---|---|---|---|---|---|---|---|
| target | 80 | 60 | 35.9 | 1 | 2.65 | 2.0 | 0.1 | 6 | 20 | 4 |
| tt 27 1.2 | 74.3 | 75.0 | 3.07 | 0.14 | 1.07 | 1.34 | 0.151 | 3.54 | 12.0 | 6.21 |
| tt 85 1.2 | 98.4 | 75.0 | 3.70 | 0.08 | 1.09 | 0.58 | 0.213 | 3.54 | 6.56 | 5.48 |
| ss_hot 85 1.08 | 77.9 | 78.4 | 6.44 | 0.26 | 8.99 | 4.96 | 0.150 | 3.47 | 6.98 | 6.54 |
| ff_cold -40 1.32 | 69.2 | 73.4 | void | void | void | void | 0.146 | 3.63 | not run | void |
| ff_cold 85 1.32 | 87.6 (1.2 V) | 74.2 (1.2 V) | 9.32 | 0.38 | 0.91 | 1.00 | 0.274 | 3.61 | not run | void |
| sf 27 1.2 | 71.9 | 76.6 | 15.6 | 0.46 | 1.19 | 7.30 | 0.123 | 3.52 | not run | 7.83 |
| sf 85 1.2 | 95.7 | 74.7 | 2.82 | 0.05 | 1.13 | 0.55 | 0.181 | 3.52 | not run | 5.49 |
| fs 27 1.2 | void | void | void | void | void | void | void | void | not run | 5.95 |
| fs 85 1.2 | 95.5 | 75.9 | 3.70 | 0.17 | 1.06 | 0.69 | void | void | not run | 5.12 |

- The locked rows (gain at least 60 dB, margin at least 60 deg) hold on the schematic wherever the
  loop bench converges. fs at 27 C does not: source stepping fails at VIN 0.6 V and ngspice falls back to
  a transient op, which the post script voids.
- Tracking and the sense device's gate current drift, the budget's own figures, meet their targets at
  every corner that converged. The Vds and current targets are the ff proxies of the 1 fA allocation,
  and they miss at ss_hot (1.08 V) and sf 27 C, where the gate current still moves by 0.26 and 0.46 fA.
- The tail cascode is below its saturation voltage at VIN 0.35 V at most corners (tail_cascode_margin_mv
  in range.csv, -206 mV at tt 27 C). The tail servo keeps the bottom device's current, but the sense
  current drift at sf follows from it.
- Settling misses the 4 us target at every corner: the rising edge takes 5.1 to 7.8 us, the falling edge
  3.1 to 4.5 us.
- Start-up meets 20 us where it ran on the schematic. On the extracted netlist SH does not settle after
  start-up or after a step but oscillates. The DDA has no start-up path apart from its servos' feeds: the
  input servo's 25 nA feed pulls the cascodes' gate GC up while the servo is off. With that feed removed
  (tests/faults/dda_no_startup.patch) there is no working operating point and the bench is void.

### What the loop bench reads

The loop bench reads L = T/(1 - T) from the closed loop, because the partner's gate and the output are
one net inside the cell. This counts the DDA's common-mode gain as loop gain. A second deck that breaks
the loop at the partner's gate in a copy of the netlist (tests/cases/test_dda_loop_xcheck.py) gives at
tt, 27 C, VIN 0.6 V 106.7 dB and 75.75 deg against the bench's 104.7 dB and 76.23 deg. The margin agrees,
the gain reads 2.0 dB low, and the test keeps the gain comparison as a listed miss. At VIN 0.35 V, where
the common-mode gain is -33, scratch runs of the broken loop give 105.0 dB and 70.5 deg against the
bench's 74.3 dB and 75.0 deg. The bench's least margin is thus 2 to 5 deg optimistic, and its least gain
20 to 32 dB pessimistic. An exact bench needs the partner's gate on a pin of its own.

A hand estimate from the op's gm and gds gives 109.9 dB at the same point, 3.2 dB above the broken loop,
because the second stage's gate tunnelling current, multiplied by that stage's gain, loads OS and has
no conductance in the op.

### On the extracted netlist

The layout is drawn in one row of 46392 um^2. At tt the loop bench gives 74.3 dB and a phase margin of
-41 deg on the extracted netlist, with the unity gain at 0.28 to 0.37 MHz, because the long tracks load
the first stage's output. SH does not settle after start-up or after a step but oscillates. At sf the
extracted loop bench meets a singular matrix. The layout step must shorten those nets.
