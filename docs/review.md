# Review table

Each finding of the plan's design review ("Design review of the Siklet plan", section Findings) and each
case of the second review of the plan, with the test or run that shows it handled, or why it is open
and which part of the work takes it. Runs named here are `make test` on the commit that changed this
table; `signoff run` means `signoff run signoff/shielded_sh.toml`.

## Design review, findings DR1 to DR10

| finding | status | shown by, or open reason |
|---|---|---|
| DR1 DDA input on H leaks through its drain overlap | open | no DDA yet; the leakage study (sense-device topology per terminal, every corner and VIN) takes it, then cell:dda |
| DR2 shielded switches alone miss the 5 fA target at ff | open | the switch is drawn (hold_switch, 0.15/0.13 um from cells/hold_switch.yaml); sizing against ff, dn/dp reachable at 1.08 V and the zero-current trim are the leakage study's; the study 'One trim code at every VIN' measures the switch's zero-current offset (-1.05 mV at ff, -2.78 mV at tt, 85 C; slope 47 and 4.7 fA/mV) and its dependence on dn and dp |
| DR3 the TG reference cancels itself at VIN 0.85 V, ff | open | no TG reference (cell:sh_tg) or ratio bench yet; pending row shielded_sh:spec:droop_ratio_85c |
| DR4 hold current may flow into H; the body-on-VSS fault | part | the body fault is caught by the isolated-well body check (tests/cases/test_rings_wells.py, patch tests/faults/hold_body_on_vss.patch) and by LVS of the patched layout (signoff [[fault]] hold_body_on_vss_lvs); the signed droop figure and the droop row's part wait for the droop bench (pending fault:hold_body_on_vss) |
| DR5 the simulator trap is abstol, not gmin | open | no bench yet; the leakage study picks gmin and abstol and writes the post script |
| DR6 the halved-input fault may not fire | open | no DDA or Monte Carlo bench yet; pending fault:dda_input_halved |
| DR7 re-searching the trim at each VIN hides a residual | open | no trim search yet; rule written into the pending rows of droop_85c and droop_ratio_85c (one code per corner at VIN 0.6 V, 85 C) |
| DR8 CI time and the 10 s row | open | no droop bench yet; README's CI budget states the measured `make test` time of what exists now |
| DR9 the 10 s, 27 C stretch row may be out of reach | open | no droop10 bench yet; pending stretch:droop_10s_27c |
| DR10 kit issues that touch the first cells | handled for hold_cap and hold_switch | signoff drc, lvs, pex pass on both (`signoff run`); the kit's KLayout LVS deck (run_lvs.py, deep) matches both against their CDL view (tests/cases/test_kit_lvs.py), the isolated NMOS of hold_switch with its body on SH; C_H from the Magic-extracted netlist against area x 1.5 fF/um^2 plus 40 aF/um of perimeter (tests/cases/test_capacitor.py, test_extracted_c_h_against_hand); one cap_cmim instance per unit, since the kit's cap_cmim ignores m= |

What DR10's runs showed:
- The kit's KLayout LVS deck takes an X line of a kit device for a call of an undefined subcircuit, so
  it can't read the SPICE view that ngspice and signoff need; Siklet writes a CDL view (M and C
  elements) for it. tests/cases/test_kit_lvs.py keeps the X-line case as a failing comparison.
- The same deck drops every net that reaches no device terminal: hold_switch's VDD (the isolation
  ring) and VSS (the guard rings) are purged on both sides, so that deck does not compare those two
  ports. signoff lvs (Magic and netgen) compares all seven ports of hold_switch.
- Magic extracted hold_cap's 36 cap_cmim units once each (16 on H, 20 dummies on VSS). C_H from that
  netlist: 16 units, 999.42 fF, plus 27.81 fF of wiring between H and VSS, 1027.24 fF in all, against
  999.42 fF by hand (+2.8%; the test's bound is 10%, and a doubled value fails it). Run: signoff extract
  in tests/cases/test_capacitor.py, commit 3f20a34.
- Part of the 27.81 fF may count the same fringe field as the model's 40 aF/um perimeter term; this is
  not settled.

## Second review of the plan, cases 1 to 3

| case | status | shown by, or open reason |
|---|---|---|
| 1 corner droop rows may use a different trim code for each VIN | not built yet | no droop or ratio bench; the rule (one code per corner or sample, found at VIN 0.6 V and 85 C, held at every VIN and temperature) is in the pending rows of droop_85c and droop_ratio_85c. For the switch alone the case does not arise: the study 'One trim code at every VIN' (docs/studies/one_trim_code.md, ff and tt at 85 C, commit 3f20a34) finds the zero-current offset the same at VIN 0.35, 0.6 and 0.85 V (-1.05 mV at ff, -2.78 mV at tt), but 10 mV less dp moves the current by 7.9 fA at ff, so the shield levels must not move with VIN; the DDA's input on H is not in that study |
| 2 the SH-biased sense cascode can lock SH at 0 V after power-up | not built yet | no DDA; the start-up rule and the supply-ramp bench (SH = 0 V, both trim ends, VIN 0.35 and 0.85 V) are in the pending row cell:dda |
| 3 loop gain and phase margin signed off at mid-range input only | not built yet | no DDA or loop bench; the rule (VIN 0.35, 0.6 and 0.85 V at each corner, least gain and least phase margin printed) is in the pending rows dda_gain and dda_pm |
