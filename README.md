# Siklet

Siklet is a Python library of layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos,
cap_cmim, rppd). Each primitive is an array compiler: one YAML description gives a SPICE subcircuit
and a GDS with the same pins. The first block is a shielded sample-and-hold (S/H) for slow sensor and
biopotential front ends, and a transmission-gate S/H from the same tiles is its reference.

## Cells

| cell | contents | pins |
|---|---|---|
| hold_cap | hold capacitor C_H, 1 pF of cap_cmim (4 x 4 units of 6.4 um, one ring of dummies), top plate on H, leaving on TopMetal2 | H VSS |
| hold_switch | M1 lv nmos in an isolated p-well and M2 lv pmos in an n-well, both 0.15/0.13 um between A and H, bodies on the shield net SH, each in a ptap guard ring | A H SH G1 G2 VDD VSS |
| sh_shielded | the shielded S/H's hold core: M1, M2 and C_H composed, 3748 um^2 | A H SH G1 G2 VDD VSS |
| sh_tg_core | the TG reference's core: a 0.15/0.13 um lv TG (the kit's minimum) with bodies on the rails, and C_H | A H G1 G2 VDD VSS |
| pair_n | lv nmos pair, 4/1 um units of two fingers, ABBA/BAAB, one ring of dummies, ptap guard ring | DA DB GA GB S VSS |
| pair_p | lv pmos pair, 4/1 um units, ABBA in one row, one ring of dummies, n-well on VDD, ptap guard ring | DA DB GA GB S VDD VSS |
| mirror_p | lv pmos mirror 1:1:2, 2/2 um units, CABCCBAC, A diode-connected, one ring of dummies | G D1 D2 VDD VSS |
| bias_r | the beta multiplier's bias resistor, one string of six 1 x 35.3 um rppd units (55.17 kohm), one ring of dummies, ptap guard ring as the body; the recipe is written by `python3 -m siklet.sizing.bias` | RP RN VSS |
| rpair | two matched rppd strings of two 1/10 um units each, ABBA, one ring of dummies, ptap guard ring | RA1 RA2 RB1 RB2 VSS |
| dda | folded-cascode DDA with two stages (doc/dda.md): sense device on H and partner on SH in one isolated p-well, auxiliary pair on VB and VN, Miller compensation by rppd and cap_cmim; the layout is wired and passes drc, lvs and pex, but its extracted netlist oscillates in unity feedback (row dda_pm); the recipe and benches/dda.inc are written by `python3 -m siklet.sizing.dda --write` | H SH VB VN IBN IBP VDD VSS |

An rppd array joins each group's units head to head into one string in a single row. Its `value` is
group A's string resistance, from which the unit length is solved with the kit's sheet and head
resistance. A MOS array of more than one unit is a pair (groups of equal unit count) or a mirror (unequal counts
on one gate net). Its units sit on one pitch with their gates along y, dummies of the same unit
ring the pattern, and every unit of a group reaches its nets through straps of the same shape. `w` is
the unit's total width over its `fingers`. A pattern whose groups don't share the array's centre (AB,
ABAB, AABB) is refused, and siklet.checks.centroid measures each group's centroid from the GDS.

A cell of several arrays joins them on one Metal3 track per net below and above the row. Nets listed
under `pins` are the subcircuit's ports and get a pin and a label on their track. Nets listed under
`inner` are joined the same way but are neither ports nor labelled.

The rest of the block (S1, S2, the gates cell, bias, clock generator) is not built yet. Every part not
built and every unmet figure is a row of signoff/pending.

## Benches

The benches in benches/ are plain ngspice decks that `signoff run` simulates on the extracted cells
at every locked corner, at 85 C, 1.2 V and VIN 0.35, 0.6 and 0.85 V. Until the whole block exists,
the hold benches (droop, floor, ratio) drive the hold core with stand-ins that live in the deck: an
ideal follower with an offset for the DDA, one ideal driver for S1 and S2, and ideal clocks and gate
levels. They never put the extracted DDA in the hold loop, where the loop oscillates and the droop
and ratio rows fail.

| bench | what it prints | row |
|---|---|---|
| droop | the offset code, op current into H, C_H, pedestal, core droop over 100 ms (signed and magnitude), the op prediction and the cross-check | droop_xcheck |
| floor | the droop of an ideal 1 pF beside the hold core | sim_floor |
| ratio | the TG core's droop over the hold core's, the latter floored at 0.05 mV | none yet |
| rstring | the resistance of bias_r and of both rpair strings | none; tests/cases/test_resistor.py compares it with the hand figure |
| loop | the DDA's DC loop gain and phase margin from the closed loop, T/(1-T), least over VIN | dda_gain, dda_pm |
| track | SH - H and the sense device's gate current, Vds and current over VIN against VIN 0.6 V | none; doc/dda.md |
| range | the DDA's output range, tail headroom and margins at VIN 0.35 V, supply current | none; doc/dda.md |
| startup | the DDA from a supply ramp with SH at 0 V, both trim ends, VIN 0.35 and 0.85 V | none; test_dda_startup.py |
| settle | SH after a 0.5 V step of VIN, both edges | none; doc/dda.md |

- The calibration finds the zero-current offset at VIN 0.6 V by a dc sweep with H held, puts the
  stand-in half a trim step (0.02 mV) off it, and holds that code at every VIN. The trim range
  (+/-34 mV), its step (0.04 mV), dn, dp and the calibration VIN come from benches/trim.inc, which
  `python3 -m siklet.sizing.hold` writes from cells/decisions/hold.yaml. The code is found at the
  temperature of use. A code found at 27 C and held at 85 C fails the droop row.
- Ground sits at the held value. The kit's cap_cmim has a 55 mohm series resistor, and at 0.35 to
  0.85 V against ground its rounding gives 1 to 5 mV of false drift per 100 ms on C_H.
- The DDA's benches (benches/dda_bench.inc) add their own option line, which converges on the DDA
  where the hold options do not (doc/sim_options.md, section DDA benches).
- Every bench runs with gmin=1e-18 abstol=1e-20 (signoff/sim_options.toml, written by
  benches/settings/choose_options.py, report in doc/sim_options.md). benches/post.py voids a run
  whose log shows a transient op, failed stepping, a singular matrix, an iteration limit, a failed
  measure or any ngspice error, or a figure that is missing, repeated or followed by anything but
  meas's own window. Every deck prints `end of bench` last, and a log that does not end on it is cut
  and void.
- The hold core's droop and ratio print as core_droop_mv and core_droop_ratio, because the droop and
  ratio rows are about the whole block.
- A bench runs at the conditions of the rows that name it. A bench that no row names (rstring, or a
  copy of a hold bench under a new name) runs at each corner's own temperature and supply, and needs
  VIN given, so a hand rerun of such a copy at the rows' conditions takes
  `--at vin=0.6 --at temp=85 --at vdd=1.2`. At ff_cold's own -40 C and 1.32 V the hold core's zero
  point lies outside the trim range: a copy of the droop bench run there saturates the code at
  -34 mV and reads 0.99 mV (signoff sim on commit 242d735, VIN 0.6 V).

## Leakage budget

doc/leakage-budget.md budgets every current into H at 85 C, per corner and VIN, reads what each term
that moves with VIN costs at the zero point, and fixes the sense device, the switch size, dn, dp, the
trim and the targets of the DDA and the gates cell. `python3 doc/studies/leakage_budget.py` reruns it
(46 s on 6 processes) and rewrites the tables in doc/studies/leakage_budget/.
`python3 doc/studies/dda_offset.py` checks the trim range's sigma with a Monte Carlo of the DDA's first
sizing pass, and `python3 doc/studies/tg_width.py` applies the TG reference's width rule. CI runs none
of the three; tests read their committed tables.

## Set-up and test

On a fresh machine, from the repository's root:

    make
    make test

- `make` makes build/venv over the system's Python (which carries klayout and PyYAML), installs
  siklet and pytest into it, and builds every cell of cells/*.yaml into build/spice, build/cdl and
  build/gds.
- `make test` runs pytest on tests/cases, then `signoff run signoff/shielded_sh.toml`. It fails on a
  failing test, on pytest collecting no test, and on a sign-off that ends SIGNOFF FAIL or SIGNOFF ERROR.
  The tests build into temporary folders of their own and never into build/.
- Our own rule script, `python3 -m siklet.checks.rules build/gds/*.gds`, measures LU.b and the
  wide-metal spacing rules beside the kit's deck, which misses some of them (pending rows tool:drc_*).
  `make test` runs it on every emitted GDS, and `python3 -m siklet.checks.centroid GDS RECIPE` measures
  the group centroids and dummies of a pair or mirror.
- `make clean` removes build/.
- CI runs `.ci/run`, which installs the Debian packages it calls where missing, runs `make test` and
  prints signoff/pending.

## Tools the project needs

- `signoff`, the machine's sign-off command. Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that all that fails is on signoff/pending. `signoff run` also compares the locked
  limits and pending list with the project's copies.
- The kit ihp-sg13g2 under `$PDK_ROOT`, with its PCells (SG13_dev), KLayout DRC and LVS decks and
  ngspice models.
- KLayout's Python module (`klayout.db`) and PyYAML. The tilers draw through klayout.db.
- Magic and netgen, which signoff uses for extraction and LVS.
- ngspice, which signoff runs for the benches.
- Python 3.11 or newer with venv, and pytest (make installs it into build/venv).

## CI budget

Limits are by count (steps, samples), never by seconds. The times below are measured runs.

| run | time | conditions |
|---|---|---|
| .ci/run | 299 s on 8 cores | commit 4572f97, a fresh clone with an empty HOME and an empty build/: 1075 tests (and 23 listed misses) in 276 s, then signoff run (lock, drc, lvs, pex of nine cells, the spec rows, four faults); study runs shared the cores |
| .ci/run | 674 s and 745 s on 8 cores | commits 14a5399 and 6d48500, fresh clones with empty HOMEs, run at the same time: 1295 and 1296 tests (and 26 listed misses) in 646 and 700 s; the DDA's start-up, bench and loop cross-check tests run signoff sim in copies and take most of the increase |
| .ci/run on 2 cores | 388 s | commit 813059d, the same, under `taskset -c 0,1`: 1075 tests in 342 s; study runs shared the two cores |
| leakage-budget study | 46 s on 6 processes | `python3 doc/studies/leakage_budget.py --jobs 6`, commit 060610e: 71 ngspice runs (sweeps, cost and terminal ops, headroom), not part of CI |
| one droop run, extracted hold core | 1.6 to 1.8 s | `signoff sim signoff/shielded_sh.toml droop --corner tt --at vin=0.6`, 1e4 steps in the hold, commit 8faca1d, three runs; ngspice itself takes about 0.5 s of it, signoff's extraction the most of the rest |
| one droop run, hold core schematic | 1.3 to 1.4 s | the same with --schematic |

- The budget is 60 minutes on 8 cores and 120 on 2. The three benches run at five corners and three
  VIN each. No Monte Carlo run is in CI yet. CI will run 40 samples, and the 500-sample run stays out of it.
- Not measured: a machine that has only 2 cores; the 2-core row pins the run to two cores of an 8-core machine.

## Layout of the repository

    siklet/           spec, kit, units, route, rings, netlist, blocks, cli
      arrays/         cap_cmim, single MOS, pair, mirror and rppd string compilers
      checks/         own layout checks: dummies, rings, wells, vias, group centroids, C_H by hand, the kit's LVS deck
      sizing/         cap_cmim unit, rppd length, the beta multiplier's resistor, the hold decisions and the trim range
                      from the DDA's offset, the leakage-budget arithmetic, gm/ID tables, the DDA's sizing
    cells/            array descriptions and block recipes; decisions/ holds the leakage budget's and the DDA's choices
    benches/          ngspice decks, their shared stimulus and calibration, the post script, settings/
    signoff/          shielded_sh.toml; shielded_sh.limits.toml and pending come from the lock
    tests/cases/      pytest cases and the inputs we write for them
    tests/faults/     planted faults, as patches applied to a copy
    doc/              design_review.rst (the review table), leakage-budget.md and studies/
    Makefile, pyproject.toml, .ci/run
