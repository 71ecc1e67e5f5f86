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

## Review of main at 4d9df4d: layout and checks

Severity: high where a check passed a real fault or the block could not be composed, medium where a
fault could pass unseen by our own tests, low where only a test or a claim was missing.

| item | failing case | severity | fix, or reason for none | test or run |
|---|---|---|---|---|
| 1 kit-LVS verdict | SH strapped to VSS in hold_switch (deck printed FAIL, merged SH and VSS), and both gate Via1 removed (deck printed "netlists do not match"): both passed; the database of a copy named other than the cell was not found | high | siklet.checks.kitlvs fails on the deck's FAIL summary or error count, on a log with no PASS line, on any unpaired or unmatched circuit, pin, net or device, on a net that joins two labels and on the comparer's errors; the database is looked up under the GDS file's name | tests/cases/test_kit_lvs.py: test_kit_lvs_fails_on_sh_tied_to_vss, test_kit_lvs_fails_without_gate_vias, and the log and database reader cases |
| 1a VDD tied to VSS | a Metal2 strap and two Via2 between the VDD and VSS tracks of hold_switch | medium | none in our check: the kit's deck purges both nets, which reach no device terminal; `signoff lvs` fails it ("the ports VDD and VSS are shorted"), run by hand on a copy | listed miss, test_kit_lvs_fails_on_vdd_tied_to_vss (strict xfail) |
| 2 H can't leave hold_cap | the closed ring of VSS dummy plates on TopMetal1 around the H mesh, and no TopMetal2 in siklet.kit | high | every active plate carries 2 x 2 TopVia2 and a 3.86 um TopMetal2 stripe over each active column runs from the bottom edge of the cell to the top edge; H's pin is the top end of the first stripe; a column with two top nets is refused | test_capacitor.py: test_h_pin_reaches_the_cell_edge_on_topmetal2, test_topmetal2_stripes_keep_the_array_symmetric, test_a_column_of_two_top_nets_is_refused, test_exit_vias_shrink_with_the_plate; kit DRC and LVS of hold_cap in test_kit_drc.py and test_kit_lvs.py |
| 3 TopVia1 off Metal5 | the Metal5 plate's left edge 0.52 um in: 28 of 140 TopVia1 bare (the review counted 30; our copy of the case gives four left ties of seven), passed by LVS, the dummies check, run_drc.py and `signoff run --only drc,lvs` (both rerun here) | medium | a gap of the command's DRC: pending row tool:drc_via_landing; siklet.checks.vias stands in and checks Cont, Via1 to Via4, TopVia1 and TopVia2 against both metals with the kit's enclosure and endcap | tests/cases/test_vias.py on every emitted cell, the Metal5 case, and one via per rule at the limit and one grid step short |
| 4 LU filter in the kit-DRC test | LU.a and LU.b results were dropped, and only hold_cap ran | medium | the filter is gone and the test runs on every cell of cells/*.yaml; neither cell fires any rule | tests/cases/test_kit_drc.py |
| 5 isolated-well claim | an nBuLay 0.25 um short of the ring passed the wells check (the kit's DRC catches it) | low | the check now says what it covers, the body's tie to the shield net, and claims nothing about the well's construction | siklet/checks/wells.py |
| 6 TopMetal2 labels untested | a probe that changed the dummies check's TopMetal2 layer number passed every case | low | hold_cap's H pin is on TopMetal2 alone, so the check must read it; a label moved off the text layer fails | test_capacitor.py: test_h_label_on_topmetal2_alone_names_the_active_units, test_hold_cap_dummies_pass |
| 7 via_stack extend="up" | a pad that grows both ways gave four Metal2 spaces of 0.155 um in hold_switch with every test passing | medium | exact pad extents tested for up, down and both; any other value is refused | tests/cases/test_route.py; the kit DRC of hold_switch in test_kit_drc.py |
| 8 sizing edge cases | cmim_value with a zero side returned 0.51 fF under a probe change; unit_side's one-unit case untested | low | tests for zero and negative sides in both positions and for one unit | test_capacitor.py, sizing section |
| 9 tests wrote into build/ | pytest rebuilt hold_cap into build/, the folder that `signoff run` reads, and the netlist named the recipe by an absolute path | medium | every test builds under its own temporary folder (the extraction runs in a temporary project copy); the netlists name the recipe by its file name only | tests/conftest.py, test_capacitor.py::test_extracted_c_h_against_hand, and test_netlist.py::test_emitted_files_carry_no_machine_path |
| 10 unasserted message | test_two_rings_one_side_short_by_one_fails passed with the unequal-rings branch removed | low | the test asserts the reason and the counts | test_capacitor.py::test_two_rings_one_side_short_by_one_fails |

With the TopMetal2 stripes, C_H from the Magic-extracted netlist is 16 units (999.42 fF) plus 37.97 fF
of wiring between H and VSS, 1037.39 fF in all, +3.8% on the hand value (signoff extract, run by hand
on this change before commit; it was +2.8% without the stripes).
