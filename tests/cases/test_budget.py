import dataclasses
import math
import sys

import pytest

from conftest import ROOT
from siklet.sizing import budget, hold

sys.path.insert(0, str(ROOT / "doc" / "studies"))
import leakage_budget  # noqa: E402

VINS = leakage_budget.VINS
CALIBRATION = VINS[0]

RAW = """Title: t
Date: x
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(vn_x)\tcurrent
Values:
 0\t-1.0e-03
\t2.0e-15
 1\t0.0e+00
\t1.0e-15
 2\t1.0e-03
\t-1.0e-15
"""


def write_raw(tmp_path, text):
    path = tmp_path / "sweep.raw"
    path.write_text(text)
    return path


# NGSPICE ASCII RAW
def test_raw_parses_to_vectors(tmp_path):
    data = budget.read_raw(write_raw(tmp_path, RAW))
    assert data == {"v(v-sweep)": [-1e-3, 0.0, 1e-3], "i(vn_x)": [2e-15, 1e-15, -1e-15]}


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new", [
    ("No. Points: 3\n", ""),
    ("\t-1.0e-15\n", ""),
    ("\t1.0e-15", "\tabc"),
    (" 1\t0.0e+00", " 2\t0.0e+00"),
    ("\t1.0e-15", "\tnan"),
    ("Flags: real", "Flags: complex"),
], ids=["no_points_line", "one_value_short", "not_a_number", "misnumbered_point", "nan", "complex"])
def test_raw_garbled_fails(tmp_path, old, new):
    assert old in RAW
    path = write_raw(tmp_path, RAW.replace(old, new))
    with pytest.raises(budget.BudgetError, match="sweep.raw"):
        budget.read_raw(path)


def test_raw_reads_first_of_two_plots(tmp_path):
    second = RAW.replace("2.0e-15", "7.0e-15")
    data = budget.read_raw(write_raw(tmp_path, RAW + "\n" + second))
    assert data["i(vn_x)"] == [2e-15, 1e-15, -1e-15]


# SWEEP ARITHMETIC
def test_zero_in_last_interval_is_found():
    assert budget.zero_crossing([0, 1, 2, 3], [3, 2, 1, -1]) == pytest.approx(2.5)


def test_sweep_one_step_short_of_zero_has_no_crossing():
    with pytest.raises(budget.NoCrossing):
        budget.zero_crossing([0, 1, 2, 3], [4, 3, 2, 1])


def test_two_crossings_raise():
    with pytest.raises(budget.ManyCrossings):
        budget.zero_crossing([0, 1, 2], [1, -1, 1])


def test_rising_and_falling_sweeps_agree():
    # Between x = 1 (y = -1) and x = 2 (y = 3) the zero is a quarter of the way along, at 1.25.
    rising = budget.zero_crossing([0, 1, 2], [-3, -1, 3])
    falling = budget.zero_crossing([0, 1, 2], [3, 1, -3])
    assert rising == pytest.approx(1.25)
    assert falling == pytest.approx(1.25)


def test_exact_zero_at_a_point_counts_once():
    assert budget.zero_crossing([0, 1, 2], [1, 0, -1]) == 1


def test_interpolate_just_inside_each_end():
    xs, ys = [0.0, 1.0, 2.0], [0.0, 10.0, 30.0]
    assert budget.interpolate(xs, ys, 1e-9) == pytest.approx(1e-8)
    assert budget.interpolate(xs, ys, 2.0 - 1e-9) == pytest.approx(30.0 - 2e-8)


@pytest.mark.parametrize("x", [-1e-9, 2.0 + 1e-9])
def test_interpolate_just_outside_fails(x):
    with pytest.raises(budget.BudgetError):
        budget.interpolate([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], x)


@pytest.mark.parametrize("items", [[1, -3], [-3, 1]])
def test_worst_picks_greatest_magnitude(items):
    assert budget.worst(items, key=lambda i: i) == -3


def test_worst_of_equals_is_first():
    assert budget.worst([3, -3], key=lambda i: i) == 3
    assert budget.worst([-3, 3], key=lambda i: i) == -3


def test_worst_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst([], key=lambda i: i)


def test_droop_matches_hand_figure():
    # 20 fA x 0.1 s / 1 pF = 2.0 mV
    assert budget.droop_mv(20e-15, 0.1, 1e-12) == pytest.approx(2.0)
    assert budget.droop_mv(-20e-15, 0.1, 1e-12) == pytest.approx(-2.0)


def test_droop_without_capacitance_fails():
    with pytest.raises(budget.BudgetError):
        budget.droop_mv(20e-15, 0.1, 0.0)


# TOTAL BUDGET
GRID = [k * 1e-3 for k in range(-10, 11)]     # SH - H, -10 to 10 mV
SLOPE = 2e-10                                 # A/V, 200 fA/mV
V0 = 1.25e-3
STEP = 0.04e-3


def synthetic(switch, sense, xs=GRID):
    """Currents of one switch bench and one sense device, the same at every VIN."""
    return {"vos": xs,
            "switch": {"sw": {vin: [switch(x) for x in xs] for vin in VINS}},
            "sense": {"dev": {vin: sense for vin in VINS}}}


def linear(sense):
    return synthetic(lambda x: SLOPE * (x - V0), sense)


def test_code_is_zero_of_switch_plus_sense():
    # The total is zero where 200 fA/mV x (vos - 1.25 mV) = 100 fA, at vos = 1.75 mV. Half a step
    # (0.02 mV) away it is 200 fA/mV x 0.02 mV = 4 fA, which droops 1 pF by 0.4 mV in 0.1 s.
    row = leakage_budget.total_budget(linear(-100e-15), 1e-12, "sw", ["dev"], STEP, 5e-3, 0.1)
    assert (row["found"], row["saturated"]) == (1, 0)
    assert row["code_mv"] == pytest.approx(1.75, abs=1e-9)
    assert row["slope_fa_per_mv"] == pytest.approx(200, rel=1e-6)
    assert row[f"i_code_fa_vin{leakage_budget.tag(CALIBRATION)}"] == pytest.approx(0, abs=1e-6)
    for vin in VINS:
        assert abs(row[f"i_half_step_fa_vin{leakage_budget.tag(vin)}"]) == pytest.approx(4.0, rel=1e-6)
    assert row["droop_worst_mv"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("sense, zero", [(-100e-15, 1.75e-3), (600e-15, -1.75e-3)], ids=["positive", "negative"])
@pytest.mark.parametrize("limit, saturated", [(1.74e-3, 1), (1.76e-3, 0)], ids=["past_limit", "inside_limit"])
def test_code_clips_at_trim_limit(sense, zero, limit, saturated):
    row = leakage_budget.total_budget(linear(sense), 1e-12, "sw", ["dev"], STEP, limit, 0.1)
    assert row["found"] == 1
    assert row["saturated"] == saturated
    assert row["vos0_mv"] == pytest.approx(zero * 1e3, abs=1e-9)
    expected = zero if not saturated else (limit if zero > 0 else -limit)
    assert row["code_mv"] == pytest.approx(expected * 1e3, abs=1e-9)


@pytest.mark.parametrize("sense, end", [(-5000e-15, 1), (5000e-15, -1)], ids=["positive", "negative"])
def test_no_zero_in_sweep(sense, end):
    # The zeros lie at 26.25 and -23.75 mV, off the 10 mV sweep, and each end nearer them has less current.
    row = leakage_budget.total_budget(linear(sense), 1e-12, "sw", ["dev"], STEP, 5e-3, 0.1)
    assert (row["found"], row["saturated"]) == (0, 1)
    assert row["vos0_mv"] == pytest.approx(end * 10.0)
    assert row["code_mv"] == pytest.approx(end * 5.0)


@pytest.mark.parametrize("left, right, expected", [(1e-10, 3e-10, 6.0), (3e-10, 1e-10, -6.0)])
def test_half_step_takes_worse_side(left, right, expected):
    # A kink at the zero: 0.02 mV at 100 fA/mV gives 2 fA, at 300 fA/mV 6 fA.
    cur = synthetic(lambda x: left * x if x < 0 else right * x, 0.0, [k * 1e-3 for k in range(-2, 3)])
    row = leakage_budget.total_budget(cur, 1e-12, "sw", [], STEP, 1e-3, 0.1)
    assert row["code_mv"] == 0
    assert row[f"i_half_step_fa_vin{leakage_budget.tag(CALIBRATION)}"] == pytest.approx(expected, rel=1e-6)


# TERMINAL MECHANISMS
def operating_point(**values):
    op = dict.fromkeys(leakage_budget.OPVARS, 0.0)
    op.update(values)
    return op


def test_nmos_drain_on_h():
    op = operating_point(ids=20e-15, iavl=1e-18, igidl=2e-18, igd=100e-15, ijd=0.1e-15, ise=-7e-15)
    op["ide"] = op["ids"] + op["iavl"] + op["igidl"] - op["igd"] - op["ijd"]
    parts = leakage_budget.mechanisms(op, op["ide"], False, "m1")
    assert parts["side"] == "d"
    assert parts["into_h"] == pytest.approx(-op["ide"], rel=1e-6, abs=0)
    assert parts["channel"] == pytest.approx(-20.001e-15, rel=1e-6, abs=0)
    assert parts["gate"] == pytest.approx(100e-15, rel=1e-6, abs=0)
    total = parts["channel"] + parts["gate"] + parts["junction"] + parts["gidl"]
    assert total == pytest.approx(parts["into_h"], rel=1e-9, abs=0)


def test_pmos_source_on_h():
    op = operating_point(ids=-80e-15, igs=-530e-15, ijs=-4.5e-15, igisl=1e-20, ide=9e-15)
    op["ise"] = -op["ids"] - op["igs"] - op["ijs"] + op["igisl"]
    parts = leakage_budget.mechanisms(op, -op["ise"], True, "m2")
    assert parts["side"] == "s"
    assert parts["into_h"] == pytest.approx(op["ise"], rel=1e-6, abs=0)
    total = parts["channel"] + parts["gate"] + parts["junction"] + parts["gidl"]
    assert total == pytest.approx(parts["into_h"], rel=1e-9, abs=0)


def test_meter_matching_neither_side_fails():
    op = operating_point(ids=20e-15, igd=100e-15, ide=-80e-15, ise=-20e-15)
    with pytest.raises(budget.BudgetError, match="m1"):
        leakage_budget.mechanisms(op, -400e-15, False, "m1")


# OPTION AGREEMENT
BAND = 0.01 * 100e-15 + 0.2e-15     # at 100 fA


def result(switch):
    return {"cur": {"switch": {name: {CALIBRATION: [50e-15, current]} for name, current in switch.items()},
                    "sense": {"dev": {CALIBRATION: -50e-15}},
                    "tg": {"tg": {CALIBRATION: 10e-15}}}}


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_agreement_band_edge(share):
    worst = leakage_budget.agreement(result({"sw": 100e-15}), result({"sw": 100e-15 + share * BAND}))
    assert worst[0] == pytest.approx(share, rel=1e-6)
    assert "sw" in worst[1]


@pytest.mark.parametrize("order", [("sw_a", "sw_b"), ("sw_b", "sw_a")])
def test_agreement_picks_worse_bench(order):
    tight = result({name: 100e-15 for name in order})
    default = result({name: 100e-15 + (0.9 if name == "sw_b" else 0.5) * BAND for name in order})
    worst = leakage_budget.agreement(tight, default)
    assert worst[0] == pytest.approx(0.9, rel=1e-6)
    assert "sw_b" in worst[1]


# NGSPICE LOGS
CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: leakage budget

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 1
c_h_f = 9.01314E-13
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Warning: Dynamic gmin stepping failed",
    "Error: unknown subckt: x1 a h sh g1 g2 vdd vss hold_switch",
], ids=["transient_op", "stepping", "error"])
def test_log_voided(tmp_path, line):
    log = tmp_path / "sweep.log"
    log.write_text(CLEAN_LOG + line + "\n")
    assert leakage_budget.check_log(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text(CLEAN_LOG)
    assert leakage_budget.check_log(log) == []


def test_missing_log_fails(tmp_path):
    with pytest.raises(leakage_budget.budget.BudgetError, match="sweep.log"):
        leakage_budget.check_log(tmp_path / "sweep.log")


def test_figure_parsed(tmp_path):
    log = tmp_path / "sweep.log"
    log.write_text(CLEAN_LOG)
    assert leakage_budget.parse_figures(log, ["c_h_f"]) == {"c_h_f": pytest.approx(9.01314e-13, rel=1e-6, abs=0)}


@pytest.mark.parametrize("text", [
    CLEAN_LOG.replace("c_h_f", "c_h"),
    CLEAN_LOG + "c_h_f = 9.01314E-13\n",
    CLEAN_LOG.replace("9.01314E-13", "9.01314E-13x"),
    CLEAN_LOG.replace("9.01314E-13", "nan"),
], ids=["missing", "repeated", "garbled", "nan"])
def test_bad_figure_fails(tmp_path, text):
    log = tmp_path / "sweep.log"
    log.write_text(text)
    with pytest.raises(budget.BudgetError, match="c_h_f"):
        leakage_budget.parse_figures(log, ["c_h_f"])


# BENCH NAMES AND DECKS
def test_bench_names_are_unique_and_hold_the_decided_switch():
    names = [leakage_budget.bench_name(*bench) for bench in leakage_budget.switch_benches()]
    assert len(set(names)) == len(names)
    assert leakage_budget.bench_name(0.15, 0.13, 0.25, 0.25) == "w015_l013_dn025_dp025"
    assert "w015_l013_dn025_dp025" in names
    assert "w100_l013_dn028_dp028" in names


def test_parts_split_the_grid():
    parts = [leakage_budget.part_benches(part) for part in leakage_budget.PARTS]
    assert sorted(parts[0] + parts[1]) == sorted(leakage_budget.switch_benches())
    assert not set(parts[0]) & set(parts[1])
    assert all(w == 0.15 for w, *_ in parts[0])
    with pytest.raises(budget.BudgetError, match="middle"):
        leakage_budget.part_benches("middle")


def test_sweep_deck_text():
    deck = leakage_budget.sweep_deck("ff_cold", 85, leakage_budget.OPTIONS["tight"]).splitlines()
    assert not deck[0].startswith((".", "*"))
    for line in (".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".temp 85",
                 ".option gmin=1e-15 abstol=1e-15", "Vss vss 0 -0.6", "XCH ch 0 hold_cap", ".end"):
        assert line in deck
    for vin in VINS:
        assert f"alter vss dc = {-vin}" in deck
        assert f"write sweep_narrow_vin{leakage_budget.tag(vin)}.raw" in deck
    assert "XN_w015_l013_dn025_dp025 n_w015_l013_dn025_dp025 g1_025 sh sh sg13_lv_nmos w=0.15u l=0.13u ng=1" in deck
    assert "XTP_w100_l013 tp_w100_l013 vdd atg vdd sg13_lv_pmos w=1.0u l=0.13u ng=1" in deck
    name = "boot_n_1_05_50n"
    for line in (f"X_{name} d_{name} g_{name} s_{name} s_{name} sg13_lv_nmos w=1.0u l=0.5u ng=1",
                 f"B_{name} d_{name} 0 V = v(s_{name}) + 0.15",
                 f"I_{name} s_{name} vss 5e-08",
                 f"R_{name} s_{name} vss 1e+10"):
        assert line in deck
    save = next(line for line in deck if line.startswith(".save "))
    assert f"@n.x_{name}.nsg13_lv_nmos[gm]" in save.split()
    assert "@n.x_thick_n_1_1_500n.nsg13_hv_nmos[gm]" in save.split()


def test_wide_deck_holds_only_the_wide_switches():
    text = leakage_budget.sweep_deck("tt", 27, leakage_budget.OPTIONS["tight"], "wide")
    deck = text.splitlines()
    assert "XN_w100_l013_dn028_dp028 n_w100_l013_dn028_dp028 g1_028 sh sh sg13_lv_nmos w=1.0u l=0.13u ng=1" in deck
    assert "write sweep_wide_vin085.raw" in deck
    assert not [line for line in deck if line.startswith(("X_", "XTN", "XCH", "ac ", "XN_w015"))]
    assert deck[-2:] == [".endc", ".end"] and text.endswith("\n")


def test_source_path_takes_a_thousandth_of_every_bias():
    for bias in (20e-9, 50e-9, 500e-9):
        assert 0.5 / leakage_budget.source_path(bias) == pytest.approx(1e-3 * bias, rel=1e-12, abs=0)


# SWEEP RESULTS
def fake_sweeps(gm=1e-6, source=0.2, xs=(-1e-3, 0.0, 1e-3)):
    """Vectors of both sweep parts at every VIN for every bench, sense device and TG."""
    data = {}
    for part in leakage_budget.PARTS:
        per_vin = {}
        for vin in VINS:
            d = {"v(v-sweep)": list(xs)}
            for bench in leakage_budget.part_benches(part):
                k = leakage_budget.bench_name(*bench)
                d[f"i(vn_{k})"], d[f"i(vp_{k})"] = [1e-15] * len(xs), [-3e-15] * len(xs)
            if part == "narrow":
                for name, form, *_ in leakage_budget.SENSE:
                    d[f"i(vg_{name})"] = [5e-15] * len(xs)
                    d[f"v(s_{name})"] = [source if form == "boot_p" else -source] * len(xs)
                    d[f"@{leakage_budget.sense_path(name, form)}[gm]"] = [gm] * len(xs)
                for w, l in leakage_budget.tg_sizes():
                    k = f"w{leakage_budget.tag(w)}_l{leakage_budget.tag(l)}"
                    d[f"i(vtn_{k})"], d[f"i(vtp_{k})"] = [2e-15] * len(xs), [1e-15] * len(xs)
            per_vin[vin] = d
        data[part] = {"sweeps": per_vin, "run": part, "c_h": 1e-12}
    return data


def test_parts_merge_into_one_result():
    merged = leakage_budget.merge_parts(fake_sweeps())
    cur = leakage_budget.currents(merged)
    assert merged["c_h"] == 1e-12
    assert cur["switch"]["w200_l013_dn022_dp022"][0.6] == pytest.approx([2e-15] * 3, rel=1e-6, abs=0)
    assert cur["sense"]["boot_n_1_05_50n"][0.35] == pytest.approx(-5e-15, rel=1e-6, abs=0)
    assert cur["vgs"]["boot_n_1_05_50n"][0.85] == pytest.approx(0.2)
    assert cur["gm"]["boot_n_1_05_50n"][0.6] == pytest.approx(1e-6, rel=1e-6, abs=0)


def test_parts_with_different_sweeps_fail():
    parts = fake_sweeps()
    parts["wide"]["sweeps"][0.35]["v(v-sweep)"] = [-1e-3, 0.0, 1.1e-3]
    with pytest.raises(budget.BudgetError, match="wide"):
        leakage_budget.merge_parts(parts)


@pytest.mark.parametrize("gm", [0.0, -1e-9])
def test_sense_gm_not_above_zero_fails(gm):
    with pytest.raises(budget.BudgetError, match="gm"):
        leakage_budget.currents(leakage_budget.merge_parts(fake_sweeps(gm=gm)))


# COSTS AT THE ZERO
def cost_figures(step_low, step_high):
    values = {"zero": 0.1, "step_low": 0.1 + step_low, "step_high": 0.1 + step_high, "vos_low": -8.0, "vos_high": 10.0,
              "vds_low": 1.0, "vds_high": 3.0, "bias_low": 2.0, "bias_high": 1.5, "dp_low": -5.0, "dp_high": 7.0,
              "dn_low": 4.0, "dn_high": 2.0}
    return {f"cost_{k}_fa": v for k, v in values.items()}


@pytest.mark.parametrize("low, high, expected", [(-2.0, 1.5, -2.0), (-1.5, 2.0, 2.0)])
def test_costs_at_the_zero(low, high, expected):
    # 18 fA over 0.2 mV, 2 fA over 10 mV of Vds, -0.5 fA over 2 % of current, 12 fA over 10 mV of dp; G1 - SH
    # is -dn, so dn 5 mV low (G1 higher) giving 2 fA more is +0.2 fA per mV of G1 - SH.
    c = leakage_budget.costs(cost_figures(low, high))
    assert c["i_zero_fa"] == pytest.approx(0.1)
    assert c["half_step_fa"] == pytest.approx(expected)
    assert c["tracking_fa_per_uv"] == pytest.approx(0.09)
    assert c["sense_vds_fa_per_mv"] == pytest.approx(0.2)
    assert c["sense_current_fa_per_pct"] == pytest.approx(-0.25)
    assert c["g2_fa_per_mv"] == pytest.approx(1.2)
    assert c["g1_fa_per_mv"] == pytest.approx(0.2)


def test_cost_with_a_figure_missing_fails():
    figures = cost_figures(-2.0, 1.5)
    del figures["cost_dp_high_fa"]
    with pytest.raises(KeyError):
        leakage_budget.costs(figures)


def decisions(**changes):
    values = dict(sense_topology="bootstrapped_nmos", sense_w=1.0, sense_l=0.5, sense_bias=50e-9, sense_cascode=0.15,
                  switch_w=0.15, switch_l=0.13, dn=0.25, dp=0.25, trim_step=0.04e-3, trim_range=34e-3)
    values.update(changes)
    return dataclasses.replace(hold.load(), **values)


def test_cost_deck_text():
    deck = leakage_budget.cost_deck("ss_hot", decisions(), -1.1e-3, "default").splitlines()
    assert not deck[0].startswith((".", "*"))
    for line in (".lib cornerMOSlv.lib mos_ss", ".temp 85", ".option gmin=1e-12 abstol=1e-12", "Vm h hn 0",
                 "Vss vss 0 -0.6", "Vos sh h -0.0011", "XM1 hn g1 sh sh sg13_lv_nmos w=0.15u l=0.13u ng=1",
                 "XS ds hn ss ss sg13_lv_nmos w=1.0u l=0.5u ng=1", "Ecas dx 0 ss 0 1", "Vcas ds dx 0.15",
                 "alter vos dc = -0.00112", "alter vos dc = -0.00108", "alter vcas dc = 0.155",
                 "alter is dc = 4.95e-08", "alter vdp dc = 0.245", "alter vdn dc = 0.255",
                 "echo cost_dn_high_fa = $&i_fa", ".end"):
        assert line in deck
    assert deck.count("op") == len(leakage_budget.cost_points(decisions()))


ALLOCATION = hold.Allocation(half_step=2e-15, tracking=3e-15, sense=1e-15, g2=2e-15, g1=1e-15)
SMALLER = {"half_step_fa": -1.0, "tracking_fa_per_uv": 0.05, "sense_vds_fa_per_mv": 0.1,
           "sense_current_fa_per_pct": -0.25, "g2_fa_per_mv": 0.5, "g1_fa_per_mv": -0.1}
LARGER = {k: 2 * v for k, v in SMALLER.items()}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_targets_from_the_worst_corner(order):
    # Corner b costs twice a's on every term, so b sets each target and spends the whole 9 fA; a spends half.
    per_corner = {name: (LARGER if name == "b" else SMALLER) for name in order}
    target, worst, spent = leakage_budget.targets(per_corner, ALLOCATION, 0.04e-3)
    assert {corner for corner, _ in worst.values()} == {"b"}
    assert worst["half_step_fa"][1] == -2.0
    assert target["step_mv"] == pytest.approx(0.04)
    assert target["tracking_uv"] == pytest.approx(30.0)
    assert target["tracking_db"] == pytest.approx(20 * math.log10(0.25 / 30e-6))
    assert target["sense_vds_mv"] == pytest.approx(2.5)
    assert target["sense_current_pct"] == pytest.approx(1.0)
    assert target["g2_mv"] == pytest.approx(2.0)
    assert target["g1_mv"] == pytest.approx(5.0)
    assert spent["b"] == pytest.approx(9.0)
    assert spent["a"] == pytest.approx(4.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_targets_take_each_term_from_its_own_worst_corner(order):
    # G1 costs most at a, every other term at b.
    a = dict(SMALLER, g1_fa_per_mv=0.4)
    per_corner = {name: (LARGER if name == "b" else a) for name in order}
    target, worst, spent = leakage_budget.targets(per_corner, ALLOCATION, 0.04e-3)
    assert worst["g1_fa_per_mv"] == ("a", 0.4)
    assert worst["g2_fa_per_mv"] == ("b", 1.0)
    assert target["g1_mv"] == pytest.approx(2.5)
    assert spent["a"] == pytest.approx(4.0 + 1.0)
    assert spent["b"] == pytest.approx(8.0 + 0.5)


def test_target_of_a_cost_that_is_zero_everywhere_fails():
    with pytest.raises(budget.BudgetError, match="g2_fa_per_mv"):
        leakage_budget.targets({"a": dict(SMALLER, g2_fa_per_mv=0.0)}, ALLOCATION, 0.04e-3)


def test_sense_costs_of_a_candidate():
    fig = {"sense_dev_nominal_fa": -12.0, "sense_dev_vds_low_fa": -13.0, "sense_dev_vds_high_fa": -11.1,
           "sense_dev_bias_low_fa": -11.75, "sense_dev_bias_high_fa": -12.25}
    c = leakage_budget.sense_costs(fig, "dev")
    assert c["vds_fa_per_mv"] == pytest.approx(0.19)
    assert c["current_fa_per_pct"] == pytest.approx(-0.25)


def test_sense_cost_deck_has_five_copies_of_each_point_device():
    deck = leakage_budget.sense_cost_deck("ff_cold", "tight").splitlines()
    name = "boot_n_1_05_50n"
    for line in (f"B_{name}_vds_low d_{name}_vds_low 0 V = v(s_{name}_vds_low) + 0.145",
                 f"I_{name}_bias_high s_{name}_bias_high vss 5.05e-08",
                 f"R_{name}_bias_high s_{name}_bias_high vss 1e+10",
                 f"echo sense_{name}_nominal_fa = $&x"):
        assert line in deck
    names = leakage_budget.sense_cost_names()
    assert len(names) == 5 * len(leakage_budget.point_sense()) == len(set(names))


# TAIL HEADROOM
def test_headroom_cases_of_the_locked_corners():
    cases = leakage_budget.headroom_cases()
    assert cases["tt"] == ("tt", 1.2, 27.0)
    assert cases["ss_hot"] == ("ss", 1.08, 85.0)
    assert cases["ff_cold"] == ("ff", 1.32, -40.0)
    assert cases["ss_cold_crossing"] == ("ss", 1.08, -40.0)
    assert len(cases) == 6


@pytest.mark.parametrize("old, new, key", [
    ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', 'name = "tt"\nprocess = "tt"\nvdd = 1.2\n', "temp"),
    ('name = "sf"\nprocess = "sf"', 'name = "sf"\nprocess = "xx"', "process"),
    ('name = "fs"\nprocess = "fs"', 'name = "fs"\nprocess = "ss"', "process"),
    ('name = "fs"', 'name = "fs2"', "corner"),
    ('vdd = 1.08\ntemp = 85', 'vdd = true\ntemp = 85', "vdd"),
    ('kind = "analog"', 'kind = "analog', "TOML"),
], ids=["no_temp", "unknown_process", "wrong_process", "unknown_corner", "vdd_not_a_number", "garbled"])
def test_headroom_cases_from_a_bad_limits_file_fail(tmp_path, old, new, key):
    text = (ROOT / "signoff" / "shielded_sh.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(budget.BudgetError, match=rf"limits\.toml.*{key}"):
        leakage_budget.headroom_cases(path)


def test_headroom_cases_from_a_missing_file_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="absent.toml"):
        leakage_budget.headroom_cases(tmp_path / "absent.toml")


DEVICE = [("dev", 1.0, 0.5, 50e-9)]


@pytest.mark.parametrize("share, fails", [(1.0099, False), (1.0101, True), (0.9899, True), (0.0, True)])
def test_headroom_needs_the_device_at_its_own_current(share, fails):
    fig = {"headroom_dev_v": 0.12, "vgs_dev_v": 0.23, "ids_dev_a": 50e-9 * share}
    if fails:
        with pytest.raises(budget.BudgetError, match="dev carries"):
            leakage_budget.headroom_figures(fig, DEVICE, "tt")
    else:
        assert leakage_budget.headroom_figures(fig, DEVICE, "tt") == {"dev": (0.12, 0.23, 50e-9 * share)}


def test_headroom_deck_text():
    deck = leakage_budget.headroom_deck("ss", -40.0, DEVICE).splitlines()
    for line in (".lib cornerMOSlv.lib mos_ss", ".temp -40", "Vss vss 0 -0.35",
                 "X_dev d_dev h s_dev s_dev sg13_lv_nmos w=1.0u l=0.5u ng=1", "B_dev d_dev 0 V = v(s_dev) + 0.15",
                 "I_dev s_dev vss 5e-08", ".nodeset v(s_dev)=-0.5", "echo headroom_dev_v = $&x"):
        assert line in deck
    assert leakage_budget.headroom_names(DEVICE) == ["headroom_dev_v", "vgs_dev_v", "ids_dev_a"]


def test_headroom_devices_hold_the_decided_one():
    names = [name for name, *_ in leakage_budget.headroom_devices("boot_n_1_05_50n")]
    assert names == [name for name, *_ in leakage_budget.point_sense()]
    with pytest.raises(budget.BudgetError, match="plain_n_1_1_500n"):
        leakage_budget.headroom_devices("plain_n_1_1_500n")


@pytest.mark.parametrize("items", [["a", "b"], ["b", "a"]])
def test_least_picks_the_smallest(items):
    values = {"a": 0.12, "b": 0.03}
    assert leakage_budget.least(items, key=values.get) == "b"


def test_least_of_equals_is_first_and_of_nothing_fails():
    assert leakage_budget.least(["a", "b"], key=lambda x: 1.0) == "a"
    with pytest.raises(budget.BudgetError):
        leakage_budget.least([], key=lambda x: x)


# DESIGN POINTS
def test_settling_hand_figure():
    # 0.5 V x 0.2 pF / 100 nA = 1.0 us of slewing, then ln(1000) x 0.2 pF / 1.27 uS = 1.088 us.
    assert leakage_budget.settling_s(0.2e-12, 50e-9, 1.27e-6) == pytest.approx(2.0878e-6, rel=1e-4, abs=0)
    gm = leakage_budget.gm_needed(0.2e-12, 50e-9)
    assert gm == pytest.approx(math.log(1000) * 0.2e-12 / 3e-6, rel=1e-6, abs=0)
    assert leakage_budget.settling_s(0.2e-12, 50e-9, gm) == pytest.approx(4e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("bias, finite", [(12.5e-9, False), (12.6e-9, True)])
def test_no_gm_settles_when_slewing_takes_the_whole_time(bias, finite):
    # 0.5 V x 0.2 pF / (2 x 12.5 nA) is exactly 4 us.
    assert math.isfinite(leakage_budget.gm_needed(0.2e-12, bias)) == finite


@pytest.mark.parametrize("order", [("ff_cold", "tt"), ("tt", "ff_cold")])
def test_least_gm_over_corners_and_vin(order):
    gm = {"ff_cold": {0.6: 1.3e-6, 0.35: 1.25e-6, 0.85: 1.3e-6}, "tt": {0.6: 1.4e-6, 0.35: 1.4e-6, 0.85: 1.35e-6}}
    cur = {corner: {"gm": {"dev": gm[corner]}} for corner in order}
    assert leakage_budget.least_gm(cur, "dev") == (1.25e-6, "ff_cold")


def test_gate_level_headroom():
    assert leakage_budget.headrooms(0.25, 0.25) == [0.1, 0.03, 0.1]
    assert leakage_budget.headrooms(0.35, 0.28) == [0.07, 0.0, 0.0]


SENSE_COST = {"ff_cold": {"vds_fa_per_mv": 0.2, "current_fa_per_pct": -0.25},
              "tt": {"vds_fa_per_mv": 0.05, "current_fa_per_pct": -0.5}}


def point(slope=100.0, saturated=0, dn=0.25, dp=0.25, gm_share=1.01, room=0.12, order=("ff_cold", "tt")):
    slopes = {"ff_cold": slope, "tt": slope / 2}
    per_corner = {c: {"slope_fa_per_mv": slopes[c], "saturated": saturated if c == "tt" else 0} for c in order}
    gm = gm_share * leakage_budget.gm_needed(0.2e-12, 50e-9)
    return leakage_budget.point_figures(per_corner, ALLOCATION, 0.04e-3, dn, dp, 0.2e-12, 50e-9, gm, room,
                                        SENSE_COST)


@pytest.mark.parametrize("order", [("ff_cold", "tt"), ("tt", "ff_cold")])
def test_point_figures_hand_values(order):
    # 100 fA/mV: 2 x 2 fA / 100 = 0.04 mV of step, 3 fA / 100 = 30 uV of tracking; the sense halves of 1 fA over
    # 0.2 fA/mV (ff) and 0.5 fA/% (tt) give 2.5 mV and 1 %.
    fig = point(order=order)
    assert fig["worst_slope_corner"] == "ff_cold"
    assert fig["worst_slope_fa_per_mv"] == 100.0
    assert fig["step_needed_mv"] == pytest.approx(0.04)
    assert fig["tracking_uv"] == pytest.approx(30.0)
    assert fig["loop_gain_db"] == pytest.approx(78.416, abs=1e-3)
    assert fig["sense_vds_mv"] == pytest.approx(2.5)
    assert fig["sense_current_pct"] == pytest.approx(1.0)
    assert fig["g2_headroom_v"] == [0.1, 0.03]
    assert fig["meets"] == 1


@pytest.mark.parametrize("changes", [
    {"slope": 100.1}, {"saturated": 1}, {"dp": 0.281}, {"dn": 0.351}, {"room": 0.0999}, {"gm_share": 0.999},
], ids=["step", "saturated", "g2_headroom", "g1_headroom", "sense_headroom", "settling"])
def test_point_just_past_each_limit_fails(changes):
    assert point(**changes)["meets"] == 0


@pytest.mark.parametrize("changes", [{"dp": 0.28}, {"dn": 0.35}, {"room": 0.1}, {"gm_share": 1.0}],
                         ids=["g2_headroom", "g1_headroom", "sense_headroom", "settling"])
def test_point_at_each_limit_meets(changes):
    assert point(**changes)["meets"] == 1


@pytest.mark.parametrize("order", [("ff_cold", "tt"), ("tt", "ff_cold")])
def test_worst_droop_over_corners(order):
    rows = {"ff_cold": {"droop_worst_mv": 0.7}, "tt": {"droop_worst_mv": 13.7}}
    assert leakage_budget.worst_droop({c: rows[c] for c in order}) == ("tt", 13.7)


# DECIDED POINT
def test_decided_sense_carries_its_current():
    assert leakage_budget.decided_sense(decisions()) == "boot_n_1_05_50n"
    assert leakage_budget.decided_sense(decisions(sense_bias=100e-9)) == "boot_n_1_05_100n"
    with pytest.raises(budget.BudgetError, match="60n|6e-08"):
        leakage_budget.decided_sense(decisions(sense_bias=60e-9))


@pytest.mark.parametrize("limit, fails", [(40e-3, False), (40.001e-3, True)])
def test_trim_range_past_the_sweep_fails(limit, fails):
    if fails:
        with pytest.raises(budget.BudgetError, match="trim range"):
            leakage_budget.check_decided(decisions(), limit)
    else:
        assert leakage_budget.check_decided(decisions(), limit) == ("w015_l013_dn025_dp025", "boot_n_1_05_50n")


@pytest.mark.parametrize("changes, match", [({"switch_w": 0.2}, "grid"), ({"sense_cascode": 0.16}, "cascode"),
                                            ({"dp": 0.24}, "grid")])
def test_decided_point_off_the_study_fails(changes, match):
    with pytest.raises(budget.BudgetError, match=match):
        leakage_budget.check_decided(decisions(**changes), 34e-3)


# COMMITTED TABLES FOLLOW THE DECISIONS
def committed(name):
    lines = (ROOT / "doc" / "studies" / "leakage_budget" / name).read_text().splitlines()
    assert lines[0].startswith("# generated by doc/studies/leakage_budget.py at commit ")
    return lines[1:]


def test_study_tables_were_made_with_the_committed_decisions():
    decided = hold.load()
    summary = dict(line.split(",", 1) for line in committed("summary.csv")[1:])
    bench = leakage_budget.bench_name(decided.switch_w, decided.switch_l, decided.dn, decided.dp)
    assert summary["decided_switch"] == bench
    assert summary["decided_sense"] == leakage_budget.decided_sense(decided)
    assert float(summary["trim_step_mv"]) == pytest.approx(decided.trim_step * 1e3)
    assert float(summary["trim_range_mv"]) == pytest.approx(decided.trim_range * 1e3, rel=1e-5)
    assert float(summary["allocation_sum_fa"]) == pytest.approx(decided.allocation.total * 1e15)
    assert float(summary["spent_at_targets_worst_fa"]) <= decided.allocation.total * 1e15 * (1 + 1e-6)


def test_cost_table_has_every_corner_once():
    corners = [line.split(",")[0] for line in committed("costs.csv")[1:]]
    assert sorted(corners) == sorted(leakage_budget.CORNERS)


def test_bad_decisions_file_stops_the_runner_naming_file_and_key(tmp_path, monkeypatch):
    path = tmp_path / "hold.yaml"
    path.write_text((ROOT / "cells" / "decisions" / "hold.yaml").read_text().replace("dp: 0.25", "dp: 0.4"))
    monkeypatch.setenv("PDK_ROOT", "nokit")
    with pytest.raises(SystemExit) as stop:
        leakage_budget.cli(["--root", str(tmp_path / "runs"), "--decisions", str(path)])
    assert str(path) in str(stop.value) and "shield.dp" in str(stop.value)
    assert not (tmp_path / "runs").exists()
