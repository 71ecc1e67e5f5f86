Design review table
===================

We keep one row per finding: the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A finding stays open until that test or run exists. "make test" means the
run on the commit that changed the row, and "signoff run" means ``signoff run signoff/shielded_sh.toml``.

Severity is high where the block would miss a row of the specification or a check would pass a real
fault, medium where a fault could pass our own tests unseen or a figure would be misread, and low where
only a test or a claim was missing.

Plan review, DR1 to DR16
------------------------

DR1 to DR15 are the findings of the document "Design review of the Siklet plan" (sections Findings
and Second round). Cases are stated there in full, and we give them here in short. DR16 was found
while the hold benches were built.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR1 DDA input on H leaks through its drain overlap
     - a 4/1 um input on H with its drain on a 1.05 V fold node puts 905 fA into H at VIN 0.35 V, tt
     - high
     - the H-side input is a bootstrapped lv nmos of 4/1 um in its own isolated p-well, body on source, drain 0.15 V above source. Its gate current is -334 fA at ff and moves by 0.37 fA over VIN, so the trim takes it out; the plain 4/1 um device moves by 4.1 pA. The complementary pair saturates the trim at every corner, and thick oxide misses VIN 0.35 V. The DDA itself is not built, so the row closes with cell:dda. Joint rerun (doc/studies/leakage_budget.py at commit 060610e): the sense device is now 1/0.5 um at 50 nA, whose gate current is -3.6 to -12.1 fA over the corners and moves 0.024 fA over VIN at ff with ideal bias.
     - leakage-budget study, commit 66c7265, and its joint rerun at 060610e (doc/leakage-budget.md, sections "Decisions" and "Design points"); cells/decisions/hold.yaml
   * - DR2 the shielded switches alone miss 5 fA at ff
     - minimum M1 and M2 with gates at SH -/+ 0.28 V draw 50 to 144 fA at ff
     - high
     - M1 and M2 are widened to 1.0/0.13 um and trimmed for zero current at 85 C, with dn = dp = 0.28 V, the most the rails reach at 1.08 V and VIN 0.8 V. With a 0.04 mV step the worst residual is 4.4 fA at ff (0.489 mV). The sizing code refuses dp above 0.28 V and dn above 0.35 V. Joint rerun (doc/studies/leakage_budget.py at commit 060610e): with the small sense device the switches return to 0.15/0.13 um at dn = dp = 0.25 V. The slope at ff is 83.7 fA/mV, half a 0.04 mV step leaves 1.67 fA (2 fA allocated), and the extracted core's worst droop is 0.177 mV.
     - leakage-budget study, commit 66c7265, and its joint rerun at 060610e; test_hold_sizing.py (bounds); signoff run droop on the extracted core
   * - DR3 the TG reference cancels itself at VIN 0.85 V, ff
     - the TG's net current is 8.6 fA at ff, VIN 0.85 V, so the ratio row asks under 0.86 fA of the shielded core
     - high
     - worked first in the study: at the minimum size the TG alone leaks 8.6 fA there, ratio about 2. The TG reference takes the same 1.0/0.13 um switches and the same DDA, whose sense device sits on its hold node, so it leaks 457 fA at ff and VIN 0.85 V by op. The ratio bench on the cores (TG alone) gives a least ratio of 101.9 extracted and 65.6 on the schematic, at ff and VIN 0.85 V. The widening was chosen for the trim. Joint rerun (doc/studies/leakage_budget.py at commit 060610e): the TG reference keeps the kit's 0.15 um minimum, because no width gives it the shielded S/H's acquisition time at tt (every TG is faster). At ff and VIN 0.85 V it leaks -3.5 fA with the sense device on its node, 0.39 mV over 100 ms, so by op currents the row can reach at most 7.8 there against the 0.05 mV floor of the denominator. The core bench (TG alone) reads 39.6. The row stays open until cell:sh_tg exists, with this case as its risk.
     - leakage-budget study, section "TG reference and the ratio row", commits 66c7265 and 060610e; doc/studies/tg_width.py; ratio bench core_droop_ratio; pending row shielded_sh:spec:droop_ratio_85c
   * - DR4 hold current may flow into H, and the body-on-VSS fault
     - with M1's body on VSS the net current falls, so that fault can't fail the droop row
     - medium
     - part: the droop bench prints the signed droop beside its magnitude. The body fault is caught by the isolated-body check and by LVS of the patched layout, but not by the droop row: on a patched copy with the droop bench and stand-ins the worst droop is 1.824 mV (fs, VIN 0.35 V) with the 1.0/0.13 um switches, as the finding expected (0.751 mV at 0.15/0.13 um). Back at 0.15/0.13 um with dn = dp = 0.25 V it is 0.907 mV (fs, VIN 0.35 V, signoff sim of a patched clone of commit c684b8e). That miss is listed.
     - test_rings_wells.py::test_body_on_vss_fails_the_wells_check; signoff fault hold_body_on_vss_lvs; signoff sim droop on the patched copy, run by hand; pending fault:hold_body_on_vss
   * - DR5 the simulator trap is abstol, not gmin
     - abstol 1e-20 makes stepping fail and the fallback transient op prints 107 pA for a 2.89 pA gate current
     - high
     - benches/settings/choose_options.py keeps the lowest pair that agrees with the default options on every terminal current of its survey within 1 % (gmin 1e-18, abstol 1e-20), and every bench uses it. benches/post.py voids a run whose log shows a transient op, failed stepping or a missing or garbled figure. The survey holds every node by a source, so it can't see the trap itself (see DR16).
     - doc/sim_options.md; tests/cases/test_post.py, test_choose_options.py; test_benches.py::test_missing_figure_voids_run
   * - DR6 the halved-input fault may not fire
     - a halved small partner shifts 7.6 mV, inside a 4-sigma trim of about 110 mV
     - medium
     - the halved device is the main-pair partner on SH. Catch condition: a shift above 4 - 1.645 = 2.36 sigma (6.5 mV) fails the yield row. Forty Monte Carlo pairs at tt and 85 C shift by 41.3 mV halved, and every one needs a code outside +/-11.07 mV (yield 0.0, against 1.0 whole). At the joint rerun's point the range covers the whole first stage (4 sigma of 8.39 mV, +/-34 mV), and forty Monte Carlo first stages shift by -26.6 mV halved: 6 of 40 saturate (yield 0.85), none whole. The catch holds with less margin. The fault entry waits for the DDA and the yield bench.
     - leakage-budget study, section "Halved-input fault", commit 66c7265; doc/studies/dda_offset.py at commit 060610e; pending row fault:dda_input_halved
   * - DR7 re-searching the trim at each VIN hides a residual
     - 0.35 to 0.85 mV of follower error across VIN at 11 to 32 fA/mV is up to 8 fA
     - medium
     - the benches find one code at VIN 0.6 V by op analyses and hold it. In the budget the held code leaves at most 0.23 fA, from the sense device. The DDA's finite gain is the larger term: at 66 dB it moves SH - H by 0.125 mV between VIN 0.6 V and either end, 26 fA at ff (2.9 mV), so the loop gain must reach about 81 dB at ff and 85 C. At the joint rerun's point the tracking allocation (3 fA at 0.0837 fA/uV) asks 35.9 uV over VIN, 76.9 dB. Open until the DDA exists.
     - leakage-budget study, section "Trim range, step and calibration", commit 66c7265; pending rows shielded_sh:spec:droop_85c and cell:dda
   * - DR8 CI time and the 10 s row
     - about 190 hold runs take 24 to 47 min on 8 cores and 95 to 185 min on 2
     - medium
     - each hold has 1e4 steps at most (tmax = 10 us for 100 ms) with breakpoints at the clock edges. One droop run takes about 2 s in signoff sim on the extracted hold core and 0.5 s of that in ngspice. The 10 s bench is not written yet.
     - README, CI budget
   * - DR9 the 10 s, 27 C stretch row may be out of reach
     - about 9 fA of gate tunnelling at 27 C, where 1 mV in 10 s needs 0.1 fA
     - low
     - out of reach for every candidate by analysis: at 27 C the zero-current point lies beyond the trim range at four of five corners, and the best worst-corner figure over 10 s is 845 mV (bootstrapped 0.5/0.5 um); the decided design gives 1826 mV (fs). First of three recorded attempts. The second, at the joint rerun's point, gives 13.7 mV at ss, where the zero lies beyond the trim range, and no design point that passes the budget's checks does better. No droop10 bench yet.
     - leakage-budget study, section "Rows out of reach", commits 66c7265 and 060610e; pending row stretch:droop_10s_27c
   * - DR10 kit issues that touch the first cells
     - public reports of KLayout LVS failing on nBuLay-isolated NMOS, a cap_cmim counted twice by Magic, cap_cmim ignoring m=
     - medium
     - handled for hold_cap and hold_switch: both pass signoff drc, lvs and pex and the kit's LVS deck. One cap_cmim line per unit.
     - signoff run; test_kit_lvs.py; test_capacitor.py::test_extracted_c_h_against_hand
   * - DR11 the floor bench can't fail as written
     - an ideal 1 pF charged by .ic with nothing else on H reads 0.000 mV at every corner
     - high
     - benches/floor.sp keeps the droop bench whole and adds an ideal 1 pF node sampled to VIN against ground through a stand-in switch, beside a copy of the hold path. In hold the far side of both goes to the rail farther from the node. Every corner and VIN reads at most 0.0002 mV. 20 fA reads 2.0 mV, rshunt=1e12 reads 31 to 79 mV, and default gmin makes the switch's off resistance 1e12 ohm, which reads about 70 mV.
     - signoff run (sim_floor); signoff fault floor_sees_20fa; test_benches.py floor cases
   * - DR12 an agreeing cross-check prints a negative figure
     - \|d - p\| - 0.3 \|p\| is -0.394 mV for d = 1.3147 mV and p = 1.3146 mV
     - medium
     - xcheck_err_mv = max(0, \|d - p\| - 0.3 \|p\|). Every corner and VIN prints 0 on the hold core.
     - signoff run (droop_xcheck); test_benches.py::test_droop_matches_hand_calculation
   * - DR13 the ratio measures the stand-in's offset
     - the ratio runs from 1.6 to 184 on a 0.02 mV choice of stand-in offset at ff, VIN 0.85 V
     - high
     - the ratio bench floors the denominator at 0.05 mV, and the calibration puts the stand-in half a trim step (0.02 mV of a 0.04 mV step) off the zero-current point found at VIN 0.6 V. On the hold core the least ratio was 101.9 (ff_cold, VIN 0.85 V) with the 1.0/0.13 um switches and is 39.6 at the joint rerun's 0.15/0.13 um and dn = dp = 0.25 V (signoff run on a clone of commit c684b8e). The row stays open until the whole block exists.
     - test_benches.py::test_ratio_at_fast_corner, test_ratio_floors_small_droop; pending row shielded_sh:spec:droop_ratio_85c
   * - DR14 the hold pedestal is larger than the cross-check band
     - a pedestal of -0.0795 mV counted in the droop gives 0.079 mV of error beyond 30 %
     - medium
     - the window starts 50 us after the hold edge, and the step across the edge prints as pedestal_mv. On the extracted hold core with the 1.0/0.13 um switches it was -0.06 (fs, VIN 0.85 V) to -1.27 mV (sf, VIN 0.35 V), every corner and VIN negative (signoff run of commit 4af2113). Back at 0.15/0.13 um with dn = dp = 0.25 V it is -0.36 (sf, VIN 0.35 V) to +0.02 mV (fs, VIN 0.85 V) (signoff run on a clone of commit c684b8e). Moving the edge by three steps leaves the droop unchanged to five digits. No row gates the pedestal.
     - test_benches.py::test_droop_ignores_hold_edge_time; pedestal figures from signoff run
   * - DR15 the 20 fA line and the prediction's C ignore the capacitor corners
     - 20 fA droops 2.219 mV at bcs, so the line is 18.0 fA there
     - low
     - predicted_mv divides by C_H read by an ac analysis of the extracted hold core at the hold bias: 944 fF at bcs, 1043 fF at typ, 1141 fF at wcs.
     - signoff sim droop; test_benches.py::test_droop_matches_hand_calculation

   * - DR16 the kit's cap_cmim drifts in transient and misreads in op
     - the 16 cap_cmim units of C_H, alone on a node at 0.6 V, drift 1 to 5 mV in 100 ms in ngspice, and the op current read at H is 33 fA off, at any abstol or reltol. The sign and size change with the step and the method. An ideal capacitor does not drift, so an ideal-capacitor floor can't see it. With abstol 1e-20 the op of such a node does not converge at all.
     - high
     - the benches put ground at the held value (VSS at -VIN), so H and the cap's inner nodes sit near 0 V and the rounding across each unit's 55 mohm series resistor is gone (0.000 mV of drift). The droop cross-check is what found it: before the change it read 2.18 mV.
     - benches/hold_core.inc; test_benches.py::test_droop_matches_hand_calculation (cross-check 0)

What the DR10 runs showed:

- The kit's KLayout LVS deck takes an X line of a kit device for a call of an undefined subcircuit.
  We write a CDL view (M and C elements) for that deck, and the X-line case stays as a failing
  comparison in test_kit_lvs.py.
- The same deck drops every net that reaches no device terminal. In hold_switch that is VDD (the
  isolation ring) and VSS (the guard rings), so the deck does not compare those two ports. signoff lvs
  does, and it fails a VDD-to-VSS short (row 1a below).
- Magic extracts hold_cap's 36 cap_cmim once each, 16 on H and 20 dummies on VSS. With the TopMetal2
  exit, C_H is 999.42 fF of units plus 37.97 fF of wiring between H and VSS, 1037.39 fF in all, +3.8 %
  on the hand value (signoff extract on commit f862dfa, run by hand; the test's bound is 10 %). It was
  1027.24 fF before the exit.
- Part of the wiring capacitance may count the same fringe field as the model's 40 aF/um perimeter
  term. This is not settled.

Plan review, third round, DR17 to DR21
--------------------------------------

DR17 to DR21 are the third round of the document "Design review of the Siklet plan" (section Third
round), read before the DDA work. The joint rerun of the hold budget (doc/leakage-budget.md) moved the
operating point to a 1/0.5 um sense device at 50 nA, 0.15/0.13 um switches and dn = dp = 0.25 V, and
turned the allocations into targets for the DDA and the gates cell. The gates cell is not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR17 the sense device's gate current moves with VIN
     - ff, 85 C, a plain mirror tail: the 4/1 um sense current goes 0.492 to 0.542 uA over VIN and its gate current 327.0 to 364.9 fA, so the code found at VIN 0.6 V leaves 21.2 fA at VIN 0.35 V
     - high
     - part: the budget's cost table reads the sense gate current's cost at each corner's zero point, 0.189 fA per mV of Vds and 0.249 fA per 1 % of current at ff for the new 1/0.5 um device at 50 nA (0.97 and 3.7 for the old one). The 1 fA allocation asks Vds within 2.65 mV and current within 2.0 % over VIN, which is now in cell:dda. The DDA's track bench reads it from the model: the gate current moves 0.05 to 0.46 fA over VIN where the bench converges (doc/dda.md), but the Vds and current proxies miss at ss_hot 1.08 V and sf 27 C, and fs 27 C and ff_cold -40 C are void.
     - doc/studies/leakage_budget.py at commit 060610e (costs.csv, sense_costs.csv); track bench (doc/dda/track.csv); pending row cell:dda
   * - DR18 the G2 level costs ten times the budget note's figure
     - switches alone at the ff zero: dp 0.275 and 0.285 V give -31.6 and +47.9 fA, 7.95 fA per mV, where the leakage budget note said about 8 fA per 10 mV
     - high
     - part: the note was corrected first from a run of the 1.0/0.13 um switch (8.10 fA per mV, commit b4fb67a). At the new point the cost table gives 0.575 fA per mV of G2 - SH at ff and 0.219 fA per mV of G1 - SH at fs, read at the zero with the sense device, so G2 and G1 take separate allocations (2 and 1 fA) and targets (3.48 and 4.57 mV over VIN). A second deck reads the G2 cost to 5 %. dp = 0.25 V leaves G2 0.10 V below VDD at 1.2 V and VIN 0.85 V and 0.03 V at 1.08 V and VIN 0.8 V. Open until the gates cell meets the targets.
     - doc/studies/leakage_budget.py at commit 060610e; test_budget_xcheck.py::test_g2_cost_at_ff_against_a_second_deck; pending row cell:gates
   * - DR19 tail headroom is smallest cold
     - the sense source at VIN 0.35 V sits 0.145 V above VSS at ss, 85 C but 0.041 V at ss, -40 C, where the tail sink leaves saturation
     - high
     - part: the headroom is read at every locked corner at its own temperature and supply. The new sense device keeps 0.119 V at least (sf, 27 C), and 0.026 V at the ss, -40 C, 1.08 V crossing, where no cascoded tail stays saturated. The crossing is listed for the DDA. The range bench reads 0.123 V least (sf, 27 C) on the DDA's schematic, but the tail cascode is below its saturation voltage at VIN 0.35 V at most corners.
     - doc/studies/leakage_budget.py at commit 060610e (headroom.csv); range bench (doc/dda/range.csv); pending rows cell:dda and study:crossings
   * - DR20 the start-up target can't be met at the trim ends
     - at a range-end code the DDA sets SH - H near the range end by design, so "SH within 1 mV of H" fails every good part
     - medium
     - the target is SH within 1 mV of its settled value at the same code, within 20 us of a supply ramp from 0 V with SH at 0 V. The start-up bench measures it on the schematic: 12.0 us worst at tt and 6.98 us at ss_hot; the other corners were not run.
     - startup bench (doc/dda/startup.csv); test_dda_startup.py; pending row cell:dda
   * - DR21 the plan's allocations already fill the limit
     - at ff, 85 C the half step, 25 uV of tracking, two levels at 5 mV and the sense drift add to 17.9 fA against 18.0 fA at bcs
     - high
     - part: one table of VIN-dependent costs at each corner's zero, and allocations of 2, 3, 1, 2 and 1 fA that the sizing code refuses past 9 fA in all. With every cause at its target the worst corner spends 8.84 fA (ff), 0.98 mV. Open until the DDA and the gates cell meet their targets.
     - doc/studies/leakage_budget.py at commit 060610e; test_hold_sizing.py (9.00 fA passes, 9.01 fA refused)

Second review of the plan, cases 1 to 3
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 one trim code per VIN
     - a bench that searches the trim at each VIN passes a part whose zero-current offset moves with VIN
     - medium
     - the hold benches find one code at VIN 0.6 V by op analyses and hold it at every VIN. On the extracted hold core the zero-current offset is the same at all three VIN, and the code saturates at the stand-in's range end where no zero lies inside it (trim_saturated). The shield levels do not move with VIN. The real DDA's input on H is not built.
     - study "One trim code at every VIN", ff and tt at 85 C, commit 3f20a34; benches/hold_calibrate.inc; signoff sim droop
   * - 2 the SH-biased sense cascode can lock SH at 0 V
     - power-up with SH at 0 V leaves the cascode off
     - high
     - open: no DDA. The start-up rule and the supply-ramp bench are in the pending row.
     - pending row cell:dda
   * - 3 loop gain and phase margin at mid-range only
     - a DDA signed off at VIN 0.6 V alone
     - medium
     - open: no DDA or loop bench. Gain and margin are to be the least over VIN 0.35, 0.6 and 0.85 V.
     - pending rows dda_gain and dda_pm

Review of main at 4d9df4d: layout and checks
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 kit-LVS verdict
     - SH strapped to VSS in hold_switch (the deck printed FAIL and merged SH and VSS), and both gate Via1 removed (the deck printed "netlists do not match"), both passed; a copy named other than its cell had no database
     - high
     - siklet.checks.kitlvs fails on the deck's FAIL summary or error count, on a log with no PASS line, on any unpaired or unmatched circuit, pin, net or device, on a net that joins two labels and on the comparer's errors. The database is looked up under the GDS file's name.
     - test_kit_lvs.py::test_kit_lvs_fails_on_sh_tied_to_vss, test_kit_lvs_fails_without_gate_vias, and the log and database reader cases
   * - 1a VDD tied to VSS
     - a Metal2 strap and two Via2 between the VDD and VSS tracks of hold_switch
     - medium
     - none in our check, because the kit's deck purges both nets. signoff lvs fails it ("the ports VDD and VSS are shorted"), run by hand on a copy.
     - listed miss: test_kit_lvs.py::test_kit_lvs_fails_on_vdd_tied_to_vss (strict xfail)
   * - 2 H can't leave hold_cap
     - a closed ring of VSS dummy plates on TopMetal1 around the H mesh, and no TopMetal2 in siklet.kit
     - high
     - every active plate carries 2 x 2 TopVia2, and a 3.86 um TopMetal2 stripe over each active column runs from the bottom edge of the cell to the top edge. H's pin is the top end of the first stripe. A column with two top nets is refused.
     - test_capacitor.py::test_h_pin_reaches_the_cell_edge_on_topmetal2, test_topmetal2_stripes_keep_the_array_symmetric, test_a_column_of_two_top_nets_is_refused, test_exit_vias_shrink_with_the_plate; test_kit_drc.py and test_kit_lvs.py on hold_cap; signoff run
   * - 3 TopVia1 off Metal5
     - the Metal5 plate's left edge 0.52 um in leaves 28 of 140 TopVia1 bare (the review counted 30; the four left ties of seven vias give 28 on our copy), and LVS, the dummies check, run_drc.py and signoff drc and lvs all pass it (rerun here on a copy)
     - medium
     - a gap of the command's DRC, so the pending row tool:drc_via_landing stands. siklet.checks.vias stands in. It checks Cont, Via1 to Via4, TopVia1 and TopVia2 against both metals with the kit's enclosure and endcap.
     - test_vias.py on every emitted cell, the Metal5 case, and one via per rule at the limit and one grid step short
   * - 4 LU filter in the kit-DRC test
     - LU.a and LU.b results were dropped, and only hold_cap ran
     - medium
     - the filter is gone and the test runs on every cell of cells/\*.yaml. Neither cell fires any rule.
     - test_kit_drc.py
   * - 5 isolated-well claim
     - an nBuLay 0.25 um short of the ring passed the wells check
     - low
     - the check now claims only the body's tie to the named net. The kit's DRC judges the well and fires nmosi.b on that case.
     - siklet/checks/wells.py; test_kit_drc.py::test_kit_drc_fails_an_nbulay_short_of_the_ring
   * - 6 TopMetal2 labels untested
     - a probe that changed the dummies check's TopMetal2 layer number passed every case
     - low
     - hold_cap's H pin is on TopMetal2 alone, so the check must read it. A label moved off the text layer fails.
     - test_capacitor.py::test_h_label_on_topmetal2_alone_names_the_active_units, test_hold_cap_dummies_pass
   * - 7 via_stack extend="up"
     - a pad that grew both ways gave four Metal2 spaces of 0.155 um in hold_switch with every test passing
     - medium
     - the pad extents are tested for up, down and both. A bad extend, an upside-down stack and a pad under the via's enclosure are refused.
     - test_route.py; test_kit_drc.py on hold_switch
   * - 8 sizing edge cases
     - cmim_value with a zero side returned 0.51 fF under a probe change, and unit_side's one-unit case was untested
     - low
     - tests for zero and negative sides in both positions and for one unit
     - test_capacitor.py::test_unit_value_refuses_a_side_not_over_zero, test_unit_side_of_one_unit_gives_its_value
   * - 9 tests wrote into build/
     - pytest rebuilt hold_cap into build/, the folder that signoff run reads, and the netlist named the recipe by an absolute path
     - medium
     - every test builds under its own temporary folder, and the extraction runs in a temporary project copy. Netlists name the recipe by its file name only.
     - tests/conftest.py; test_capacitor.py::test_extracted_c_h_against_hand; test_netlist.py::test_emitted_files_carry_no_machine_path
   * - 10 unasserted message
     - test_two_rings_one_side_short_by_one_fails passed with the unequal-rings branch removed
     - low
     - the test asserts the reason and the counts
     - test_capacitor.py::test_two_rings_one_side_short_by_one_fails

Review of main at 4d9df4d: review table, bad input, tests and style
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 tests of the command's own checks
     - test_repo.py ran ``signoff lock`` and ``signoff validate``, which ``signoff run`` already does, and a test restated the configuration
     - low
     - both tests are gone. The remaining test checks that every cell of cells/\*.yaml is in the configuration with its recipe's pins in order.
     - test_repo.py::test_every_cell_is_signed_off_with_its_pins
   * - 2 bad input
     - non-finite numbers (.nan, .inf, '1e400'), zero, sizes far beyond the kit's range (w: 1e6, value: 1, rows: 100000) and files that are not text ended in tracebacks or in messages that misstated the value. ``w: 1e6`` was read as metres and the build ran out of memory. ``value: 0`` was reported as missing.
     - medium
     - siklet.spec refuses each class with the file, the key and the value as written, and a zero value and a missing key now differ. Upper bounds: MOS w and l 10 um and rppd 1000 um (the kit PCells' limits), a cap_cmim side of 75 um (MIM.g), a cap value that the group's units can reach, and 64 rows, columns, fingers or dummies. Only a string with an SI suffix is in metres.
     - test_spec.py: a case per class, one grid step past each bound, and one ``siklet build`` of 14 bad recipes with hold_switch that writes only hold_switch and prints no traceback
   * - 3 review table and studies under docs/
     - the review table was docs/review.md, with no severity, and the specification names doc/design_review.rst
     - low
     - this table, with a severity and a test or run for each finding of both repairs. The studies moved to doc/studies and their links followed.
     - this file
   * - 4 the study runner's kit
     - the machine's environment names another kit in PDK, so a hand run of the study deck loads that kit's .spiceinit paths
     - medium
     - the runner sets PDK=ihp-sg13g2 itself, and the study's run notes say so and ask the same of every later runner
     - doc/studies/one_trim_code.md, section "What was run"
   * - 5 README out of date
     - the layout listed benches/, which does not exist, and the CI time came from an older commit
     - low
     - the README lists what exists and gives the measured CI time of a named commit
     - README
   * - 6 house style
     - header summaries of inputs, outputs, invariants and cases at the top of modules, tests, decks, the Makefile and .ci/run
     - low
     - the landed files were reworded: no header summaries, mostly short label comments, and explanations kept only where a number or a kit quirk needs one. No behaviour changed (the same tests pass).
     - make test
   * - 7 locked pending rows missing
     - signoff/pending lacked check:own_rules, run:mc500 and study:crossings, which the locked list had gained
     - medium
     - the three rows are in, with the locked reasons
     - signoff run (lock)

Review of main at 4af2113: input clashes, partial views, the post script, stale figures and rows
------------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - item
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 a key given twice
     - pair_p.yaml with a second ``dummies: 2`` line built with exit 0 and 36 dummies; a repeated key in a decisions file was taken too, the last value winning
     - medium
     - the YAML loader refuses a key given twice in any mapping, at any depth, naming the file, the dotted key and both lines. Recipes and both decision files read through it.
     - test_spec.py::test_repeated_dummies_are_refused, test_a_key_given_twice_is_named, test_a_decision_given_twice_is_named, test_a_bias_decision_given_twice_is_named
   * - 2 cell names that clash
     - pair_n with its array named pair_n wrote ``pair_n$1``, hold_switch with an array named M1_unit wrote ``M1_unit$1``, and two arrays of one device wrote ``nmos$2``
     - medium
     - the spec lists every cell that a tiler or the composer makes and refuses a clash before anything is drawn; each PCell copy is named after its unit; compose checks that no cell name is repeated or holds a ``$``
     - test_build.py::test_no_cell_name_is_renamed, test_an_array_name_that_would_clash_is_refused, test_arrays_of_one_device_get_cells_of_their_own; test_compose.py::test_two_cells_of_one_name_are_refused
   * - 3 views replaced one at a time
     - with the GDS target made a folder, the build exited 1 and left the new .spice and .cdl beside the old GDS, and a .tmp file
     - medium
     - the old views are copied aside, the three new ones moved in, and on any failure the old ones are put back and no .tmp is left
     - test_build.py::test_a_gds_target_that_is_a_folder_keeps_the_old_views, test_a_failed_replace_puts_back_every_view
   * - 4 the same recipe, other bytes
     - pair_n built with the other cells differed from a lone build from byte 293 on, with the same geometry; six of nine cells did
     - low
     - the GDS writer emits a cell's shapes in the layout's layer order, which the first PCell of the process set. The layers are now sorted before writing, so the comment is true.
     - test_build.py::test_a_cell_built_with_the_others_matches_a_lone_build
   * - 5 the post script passed bad logs
     - ``core_droop_mv = 0.44986 garbage nan`` read as 0.44986; a log cut inside its last figure; a singular matrix, a failed measure and an iteration limit all passed
     - high
     - every deck prints ``end of bench`` last and the post script requires it as the last line. A figure line takes only meas's own window after the number. The singular matrix, iteration limit, failed measure, missing vector and any ngspice error void the run, in the wordings of real ngspice 45 logs.
     - test_post.py (synthetic and real ngspice logs, a log cut at every character); test_benches.py::test_deck_without_end_line_voids_run, test_every_deck_prints_the_end_line_last
   * - 6 fault patches applied with fuzz
     - floor_20fa.patch applied only with fuzz 2 and described the old deck; hold_body_on_vss.patch applied 13 lines off its place
     - medium
     - both regenerated against the current files
     - test_faults.py (git apply --check and patch -F0 on every patch); test_benches.py::test_floor_fault_patch_fails_the_floor_row; signoff faults
   * - 7 G2 level cost ten times low
     - doc/leakage-budget.md gave about 8 fA per 10 mV of G2 at ff; the review's deck gives 7.95 fA per mV
     - high
     - corrected from a run at each corner's zero point (8.10 fA per mV at ff); see DR18
     - doc/studies/level_cost.py at commit b4fb67a
   * - 8 stale pedestal and missing rows
     - DR14 gave the pedestal of the 0.15 um switches; DR17 to DR21 had no rows
     - low
     - DR14 gives the 1.0 um core's -0.06 to -1.27 mV, and DR17 to DR21 stand open with their reasons
     - this table
   * - 9 two 'tool:' rows held false sentences
     - the kit's deck flags Cont and Via1 to Via4 with no metal above (M1.c1 to M5.c1, in its extra rules), and Metal2 0.5 um lines 0.2 um apart raise M2.b
     - medium
     - both rows rewritten from runs of the deck on the smallest cases (signoff's three KLayout runs, run_drc.py with and without its tables, and signoff drc on a scratch copy of hold_cap). A table run of run_drc.py leaves the extra rules out, which is likely where the old sentence came from.
     - test_vias.py (the deck on 23 planted vias, 8 listed misses); test_rules.py::test_deck_raises and the 0.20 and 0.22 um Metal2 cases
   * - 10 cell:gates missing from pending
     - the locked list holds cell:gates and the project's copy did not
     - low
     - the row is in, with the level costs
     - signoff run (lock)
   * - 11 to 14 tests the mutation run showed missing
     - the --check of both sizing mains inverted, unit_count's floor raised to 2, the allowed-range text of hold errors inverted, and the options writer's note inverted each survived
     - medium
     - a test for each, shown to fail on its mutant in a scratch copy
     - test_sizing_main.py; test_resistor.py::test_unit_count_around_one_unit; test_hold_sizing.py::test_refusal_gives_the_allowed_range; test_choose_options.py::test_uncommitted_bench_changes_are_noted
   * - 15 the rstring fixture copied into itself
     - with pytest's temporary folder inside the checkout, the whole-project copy nested until the path limit (one run filled about 45 GB)
     - high
     - the fixture copies siklet/, cells/, benches/ and the sign-off configuration with its includes, never its own temporary root
     - test_resistor.py::test_project_copy_never_copies_into_itself; the rstring tests with a temporary root inside a scratch checkout
   * - 16 the kit-LVS wrapper reads swapped resistor ends as a mismatch
     - while item 4 was mended, a copy of the layout into a fresh one changed the instance order, the kit's deck then numbered the rppd ends of bias_r and rpair the other way round, and siklet.checks.kitlvs reported a symmetric resistor's swapped terminals as devices only in the schematic or the layout, although the deck printed a match
     - low
     - open: the build keeps the instance order, so no emitted cell shows it, but the wrapper's verdict on a resistor still depends on the drawing order
     - none yet; found in a scratch build

Joint rerun of the hold budget
------------------------------

What the joint rerun of the hold budget with the DDA's first sizing pass showed (doc/leakage-budget.md).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 fA comparisons that could not fail
     - pytest.approx keeps an absolute tolerance of 1e-12 even when rel is given, so every comparison of a current in A or a capacitance in F passed whatever the value: the terminal cross-check passed 29.8 fA against 12.1 fA, and a probe bug in the budget's figures passed too
     - high
     - every such comparison now sets abs=0 with its relative band, in test_budget.py, test_budget_xcheck.py, test_capacitor.py and test_hold_sizing.py
     - the same tests, shown to fail on planted errors in a scratch copy
   * - 2 the TG width rule gives no width
     - every TG from 0.15 to 0.30 um acquires faster than the shielded S/H at tt, whose S1 is the 0.15 um TG itself with M1 and M2 in series (0.208 against 0.299 us)
     - medium
     - the TG keeps the kit's 0.15 um minimum, the width that leaks least and so makes the ratio row hardest. The rule's search and its edge checks have tests.
     - doc/studies/tg_width.py at commit 060610e; test_tg_width.py
   * - 3 the ratio row at ff, VIN 0.85 V
     - with the sense device on its node the 0.15 um TG leaks -3.5 fA there, 0.39 mV over 100 ms, under ten times the 0.05 mV floor of the ratio's denominator
     - high
     - open: by op currents the row can reach at most 7.8 at that point. The core bench (TG alone, no sense device) reads 39.6, and the ratio bench must gain the sense device on the TG's node before the row means anything. Recorded as the row's risk.
     - doc/studies/leakage_budget.py at commit 060610e (tg.csv); pending row shielded_sh:spec:droop_ratio_85c
   * - 4 a trim range at 4 sigma to the microvolt
     - the sizing code refuses a range under 4 sigma, and a range set to 4 sigma rounded up to 0.01 mV sat 2 uV above it, so any drift of the kit or simulator would refuse the decisions file
     - low
     - the range is 34 mV, 1.3 % above 4 sigma, and a test holds it within 2 % so that it can't widen to hide the halved-input fault
     - test_hold_sizing.py::test_committed_range_is_the_least_range_with_little_margin
   * - 5 the halved-input catch narrows
     - with the whole first stage in the range, 6 of 40 halved samples saturate (yield 0.85 against 0.95)
     - medium
     - open: the catch holds, with less margin than the pair alone gave. 40 samples put the true fraction between about 7 % and 29 % (95 %, Wilson), so the 500-sample run decides it.
     - doc/studies/dda_offset.py at commit 060610e; pending rows fault:dda_input_halved and run:mc500

DDA, first steps
----------------

What the DDA's topology study and first sizing showed.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 a fixed cascode gate lets the sense Vds follow VIN
     - two stages with the input cascodes' gates a fixed shift above the common source: the sense device's Vds moves 12 mV over VIN and its gate current 2.7 fA at ff, 85 C, against the 1 fA allocation
     - high
     - the input cascodes' gates are servoed, which holds the Vds within 0.14 mV and the gate current within 0.36 fA at ff (ideal servo). The cell has a servo of its own (doc/dda.md, section Cell).
     - doc/studies/dda_topology.py at commit 352a766 (summary.csv)
   * - 2 sense-current drift at ss
     - no cascoded tail of the sweep keeps the sense current within 2.0 % over VIN at ss, 85 C (2.8 % at best), because the tail cascode has 46 mV at VIN 0.35 V
     - medium
     - open: the cell's tail servo regulates the bottom device, but its cascode is below saturation at VIN 0.35 V at most corners, and the sense current moves 7.30 % at sf 27 C and 4.96 % at ss_hot 1.08 V. The gate current, which the 2.0 % stands for, moves 0.46 and 0.26 fA there, inside its 1 fA allocation.
     - doc/studies/dda_topology.py at commit 352a766 (tail.csv); track and range benches (doc/dda.md); pending row cell:dda
   * - 3 the benches' options on the DDA
     - with gmin 1e-18 and abstol 1e-20 the op of a first DDA netlist fails gmin and source stepping, and with the default options gmin stepping fails before source stepping converges; post.py voids both
     - high
     - the DDA's decks set gmin 1e-15, abstol 1e-15, gminsteps 0 and noopiter, which agree with the kit's defaults within 0.001 uV on SH - H and 0.0005 % on every branch current where both converge; gate currents are read from the model, not from a meter. fs at 27 C and ff_cold at -40 C still void some benches.
     - benches/settings/dda_options.py (doc/sim_options.md, section DDA benches); doc/dda.md results

DDA netlist and first layout
----------------------------

What the DDA's recipe, its first build and the checks on it showed.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 every net of a recipe was a port
     - the recipe format took only pins, so the DDA's sixteen inner nets were ports of a 24-pin subcircuit and its benches had to name them
     - medium
     - a recipe's `inner` list names nets that are joined on channel tracks like pins but have no pin, label or port. The DDA has its eight ports.
     - test_spec.py (inner net cases); test_compose.py::test_inner_nets_have_no_pin_or_port, test_inner_net_that_no_array_lands_on_is_refused
   * - 2 a net on both edges of a row had two unjoined tracks
     - in the DDA, DS, PC, TX, TC and OS land below the row on some arrays and above it on others, and no array joins the two, so the kit's LVS found the gates of SERVO, TSERVO, TAILC, STAGE2 and FGATE and one end of the nulling resistor on separate nets
     - high
     - compose joins such a net's two tracks by a Metal4 strap right of the row. signoff drc, lvs and pex pass on the DDA.
     - test_kit_lvs.py::test_kit_lvs_matches_own_netlist[dda] (failed before, passes after); signoff run --only drc,lvs,pex
   * - 3 the kit LVS wrapper failed a resistor matched end for end
     - the comparer matched the DDA's nulling resistor with its ends swapped and the deck printed its pass line, but the wrapper paired terminals by name and listed both ends as unmatched
     - medium
     - where a matched resistor's two lone ends sit on one matched net, they count as one match. Any other lone terminal still fails.
     - test_kit_lvs.py (swapped ends in either order pass; the same end twice, a MOS and a resistor of another pair fail)
   * - 4 the centroid check can't see inner nets
     - it names nets by their labels, and the DDA's inner nets carry none, so every group on an inner net reads as an unlabelled net and matches no group
     - medium
     - open: listed miss until the layout step gives the check a way to name inner nets that the kit's LVS does not read as ports.
     - test_centroid.py::test_every_group_measured_and_centred[dda], test_dummies_equal_on_every_side[dda] (strict xfail)
   * - 5 the DDA's first layout is large and slow
     - fifteen arrays in one row take 46392 um^2, against the stretch bound of 20000 um^2 for the whole block, and its 400 um tracks load the first stage's output: on the extracted netlist the loop bench at tt gives 74.3 dB but a phase margin of -41 deg and a unity gain of 0.28 to 0.37 MHz, where the schematic gives 75 deg and 1.0 to 1.2 MHz
     - high
     - open: the layout step places the arrays in rows and keeps the high-impedance nets short. Rows dda_pm and stretch:area stay pending.
     - signoff sim loop --corner tt on the extracted netlist, commit 2f962bb; pending rows shielded_sh:spec:dda_pm and stretch:area
   * - 6 the loop bench counts the common-mode gain
     - T/(1-T) from the closed loop equals the loop gain only for an ideal differential input; against a loop broken at the partner's gate it reads 2.0 dB low at VIN 0.6 V and 20 to 32 dB low at VIN 0.35 V (common-mode gain -33), and its margin 2 to 5 deg high
     - medium
     - open: an exact bench needs the partner's gate on a pin of its own. Both methods keep every margin above 60 deg on the schematic.
     - test_dda_loop_xcheck.py (gain comparison a strict xfail; margin and the closed-loop formula pass)
   * - 7 settling misses 4 us
     - the rising edge of a 0.5 V step takes 5.1 to 7.8 us to 0.5 mV, the falling edge 3.1 to 4.5 us
     - medium
     - open: not yet traced; the input servo's slow recovery seen in the topology study is the first suspect.
     - settle bench, doc/dda.md; pending row cell:dda
   * - 8 the DDA starts only through its servo feeds
     - there is no start-up path apart from the 25 nA feed of the input servo, which pulls the cascodes' gate up while the servo is off; without it the DDA has no working operating point
     - medium
     - the feed is the start-up path, and the start-up bench meets 20 us on the schematic at tt (12.0 us) and ss_hot. A planted fault removes it.
     - test_dda_startup.py (clean copy within 20 us, patched copy void); tests/faults/dda_no_startup.patch
   * - 9 the extracted DDA oscillates in the hold loop
     - SH never settles after start-up or a step, so the droop and ratio rows fail
     - high
     - open: a compact layout (row dda_pm)
     - extracted startup and settle runs, in 6083d0a's message

Pair and mirror tilers
----------------------

What the pair and mirror tilers (siklet/arrays/pair.py, mirror.py) and their checks showed while they
were built. The cells pair_n, pair_p and mirror_p pass signoff drc, lvs with pins and sizes, and pex.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 patterns whose groups can't share a centroid
     - AABB, AB and ABAB (and AABB/BBAA/AABB in 2-D) leave each group's centroid off the array's centre, by up to one unit pitch, so a linear gradient parts the groups
     - medium
     - siklet.spec refuses them with the offset of each group in unit pitches. Every emitted group then sits on the array's origin, measured from the GDS at 0.000 um.
     - test_pair.py::test_pattern_that_cannot_be_centred; test_centroid.py::test_every_group_measured_and_centred
   * - 2 the finger-shift fault
     - one unit of group A drawn a pitch off its slot with its straps left in place
     - high
     - caught twice: signoff lvs of pair_n (A is 12 um wide in the layout against 16 um) and siklet.checks.centroid (A one unit short, centroid at (p/6, q/6), 0.610 and 1.628 um, as worked by hand)
     - signoff faults pair_finger_shifted_lvs and pair_finger_shifted_centroid; test_centroid.py::test_patched_copy_fails_by_the_hand_offset
   * - 3 track area
     - every unit row, dummy rows too, carries a Metal3 track for every net, so that rows share one pitch. pair_p spends 11.9 um of row pitch on 4 um units and is about 25 x 44 um for four active units.
     - low
     - kept: an uneven row pitch would move a group's centroid with the rows it sits in. A denser router is later work.
     - none
   * - 4 dummies with their own body
     - a dummy ring on another body net than the units would need a second well
     - medium
     - the tiler refuses an array whose units and dummies name more than one body net
     - test_pair.py::test_dummies_on_another_body

rppd strings
------------

What the rppd string tiler (siklet/arrays/resistor.py) and its sizing showed while they were built.
bias_r and rpair pass signoff drc, lvs with pins and sizes, and pex.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 the kit's rppd carries a third terminal
     - the CDL view wrote rppd as a two-terminal R, which the netlister refused; the kit's model and its LVS deck take both ends and the body
     - low
     - every rppd line names the guard ring's net as its body, in the SPICE and CDL views
     - test_kit_lvs.py on bias_r and rpair
   * - 2 head resistance in the target
     - a string sized from the sheet alone would read 2 x 35 ohm per unit high
     - low
     - siklet.sizing.resistor reads rsh_rppd (cornerRES.lib) and rzspec (the rppd model) from the kit and solves the unit length with both. The 20/1 um unit gives 5239 ohm, the value the kit's own IO netlist carries. The extracted bias string reads 54.84 kohm against 55.17 kohm by hand.
     - test_resistor.py::test_unit_resistance_against_the_kit_netlist, test_bias_string_against_squares_and_heads
   * - 3 strings in one row only
     - a 2-D pattern (AB/BA) would need links between rows that the serpentine does not draw
     - low
     - refused with a named error; the matched pair is ABBA in one row
     - test_resistor.py::test_strings_in_two_rows
   * - 4 unit bodies on a half grid step
     - a solved length odd in grid steps put row centres 5 nm apart in turn
     - low
     - each body's centre is placed by a snapped half length, so every row sits on one pitch
     - test_resistor.py::test_dummies_equal_on_every_side
   * - 5 links of interleaved strings cross
     - in ABBA the A link spans both B units, so head-to-head links drawn on Metal1 alone would short the strings
     - medium
     - each link rises on Metal1 from its heads to a Metal2 track of its own group above or below the row, so only the track is on Metal2
     - signoff lvs of rpair; test_resistor.py::test_pair_strings_by_hand_and_equal
   * - 6 the square-law relation in moderate inversion
     - R = 2 (1 - 1/sqrt(K)) / gm, with gm of M1 from the kit's models at 1 uA, tt and 27 C, gives 55.17 kohm; a transistor-level beta multiplier (M2 four times M1, a 1:1 pmos mirror of 4/2 um) with that R settles at 1.27 uA
     - medium
     - open: the relation is the one the cell is sized by, and its error at gm/ID of 18 /V is 27 %. The bias cell's issue must set R by simulation of the cell, with the relation as its start.
     - test_resistor.py::test_beta_multiplier_runs_near_its_current (within 30 %); pending row cell:beta_bias

Own rule script
---------------

siklet.checks.rules measures LU.b and the wide-metal spacing rules on every emitted GDS in `make test`,
beside the kit's deck. Its planted cases run through the kit's deck too (run_drc.py, the latchup,
metal1, metaln and topmetal2 tables).

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 the deck misses spaces between two wide lines
     - Metal1 12 um lines 0.4 um apart over 20 um; Metal3 20 um lines 0.4 um apart; Metal1 0.5 um lines 0.2 um apart; Metal2 0.5 um lines 0.22 um apart; TopMetal2 6 um lines 4.995 um apart; a notch inside one Metal2 shape. signoff drc passed a copy of rpair with the first of these drawn in. At 0.2 um the Metal2 pair raises M2.b (0.21 um) and not Mn.e; the row said it raised nothing until the review of 4af2113.
     - high
     - none in the deck, which we don't edit. Our script finds each, and it runs on every emitted GDS. Pending row tool:drc_wide_between_wide.
     - test_rules.py (the deck's cases are listed misses); signoff drc on the planted copy, run by hand
   * - 2 the deck's LU.b reads whole areas and one PWell
     - an N+ area from 19.005 to 21.005 um of its only tie passes, as does one tie outside an isolated well serving N+ inside it
     - high
     - our script measures every portion of N+ to a tie of its own well, and stands in. Pending row tool:drc_lub_whole_area.
     - test_rules.py; signoff drc on the planted copy, run by hand
   * - 3 no emitted cell comes near either rule
     - worst LU.b is 13.59 um (pair_n); no line is wider than 10 um; the widest-line spaces sit at 0.3 to 0.55 um where the limit is 0.22 or 0.24 um
     - low
     - none needed
     - test_rules.py::test_emitted_cell_passes

Builds at once
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 the kit's PCell library collides with itself
     - it writes preprocessed modules under fixed names in the temporary folder and deletes them, so two builds at once break each other (No such file ... pnpMPA_code_pre.py). signoff builds its faults' copies at the same time, and two fault builds failed that way in CI on e798f41.
     - high
     - siklet.units gives each load of the library a temporary folder of its own
     - test_compose.py::test_builds_at_once_do_not_collide (fails three runs in three without the fix); signoff faults

Kit tools under load
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 30 22

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1 the kit's DRC deck crashes and hangs with several threads
     - CI of 8a6aee4 failed: test_kit_drc on sh_shielded, a clean cell, ended with KLayout 0.30.8 exiting 11 from its signal handler in sg13g2_maximal.drc, which runs with as many threads as there are cores. Rerun by hand on sh_shielded at 8 threads, two runs at a time: of 18 runs that ended, one segfaulted and one stopped on std::bad_alloc, and two more hung at the start of the deep-mode tables for over 14 minutes. The same cell at 1 thread: 30 of 30 clean, and faster (15 s against 21 s alone).
     - high
     - every test that runs the kit's deck passes --density_thr=1 (the deck's thread count for all tables) through one runner in tests/conftest.py, which also fails a run whose output shows a crash, whatever reports it left. signoff drc already runs the deck on one thread.
     - test_kit_drc.py::test_kit_drc_fails_a_crashed_deck, test_kit_drc_fails_a_missing_gds; make test
