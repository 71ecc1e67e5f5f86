import sys

import pytest

from conftest import ROOT
from siklet.sizing import budget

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
    assert parts["into_h"] == pytest.approx(-op["ide"])
    assert parts["channel"] == pytest.approx(-20.001e-15)
    assert parts["gate"] == pytest.approx(100e-15)
    total = parts["channel"] + parts["gate"] + parts["junction"] + parts["gidl"]
    assert total == pytest.approx(parts["into_h"], rel=1e-9)


def test_pmos_source_on_h():
    op = operating_point(ids=-80e-15, igs=-530e-15, ijs=-4.5e-15, igisl=1e-20, ide=9e-15)
    op["ise"] = -op["ids"] - op["igs"] - op["ijs"] + op["igisl"]
    parts = leakage_budget.mechanisms(op, -op["ise"], True, "m2")
    assert parts["side"] == "s"
    assert parts["into_h"] == pytest.approx(op["ise"])
    total = parts["channel"] + parts["gate"] + parts["junction"] + parts["gidl"]
    assert total == pytest.approx(parts["into_h"], rel=1e-9)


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
    assert leakage_budget.parse_figures(log, ["c_h_f"]) == {"c_h_f": pytest.approx(9.01314e-13)}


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


# BENCH NAMES AND DECK
def test_bench_names_are_unique_and_hold_the_decided_switch():
    names = [leakage_budget.bench_name(*bench) for bench in leakage_budget.switch_benches()]
    assert len(set(names)) == len(names)
    assert leakage_budget.bench_name(1.0, 0.13, 0.28, 0.28) == "w100_l013_dn028_dp028"
    assert "w100_l013_dn028_dp028" in names


def test_sweep_deck_text():
    deck = leakage_budget.sweep_deck("ff_cold", 85, leakage_budget.OPTIONS["tight"]).splitlines()
    assert not deck[0].startswith((".", "*"))
    for line in (".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_bcs", ".temp 85",
                 ".option gmin=1e-15 abstol=1e-15", "Vss vss 0 -0.6", ".end"):
        assert line in deck
    for vin in VINS:
        assert f"alter vss dc = {-vin}" in deck
        assert f"write sweep_vin{leakage_budget.tag(vin)}.raw" in deck
    assert "XN_w100_l013_dn028_dp028 n_w100_l013_dn028_dp028 g1_028 sh sh sg13_lv_nmos w=1.0u l=0.13u ng=1" in deck
    assert "XTP_w100_l013 tp_w100_l013 vdd atg vdd sg13_lv_pmos w=1.0u l=0.13u ng=1" in deck


# COMMITTED TABLES FOLLOW THE DECISIONS
def test_study_tables_were_made_with_the_committed_decisions():
    from siklet.sizing import hold
    decided = hold.load()
    lines = (ROOT / "doc" / "studies" / "leakage_budget" / "summary.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by doc/studies/leakage_budget.py at commit ")
    summary = dict(line.split(",", 1) for line in lines[2:])
    bench = leakage_budget.bench_name(decided.switch_w, decided.switch_l, decided.dn, decided.dp)
    assert summary["decided_switch"] == bench
    assert summary["decided_sense"] == leakage_budget.decided_sense(decided)
    assert float(summary["trim_step_mv"]) == pytest.approx(decided.trim_step * 1e3)
    assert float(summary["trim_range_mv"]) == pytest.approx(hold.trim_range(decided) * 1e3, rel=1e-5)
