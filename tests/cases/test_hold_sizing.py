import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from siklet.sizing import hold

DROP = object()


def edited(tmp_path, changes):
    """The committed decisions with values changed (dotted keys), or dropped with DROP, in tmp_path."""
    data = yaml.safe_load(hold.DEFAULT.read_text())
    for dotted, value in changes.items():
        *outer, key = dotted.split(".")
        block = data
        for name in outer:
            block = block[name]
        if value is DROP:
            del block[key]
        else:
            block[key] = value
    path = tmp_path / "hold.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def refused(path, key):
    with pytest.raises(hold.DecisionError) as caught:
        hold.load(path)
    assert str(path) in str(caught.value)
    assert key in str(caught.value)


def kit_copy(tmp_path, old=None, new=None):
    """A PDK root in tmp_path that holds the kit's mismatch library alone, with one line changed if asked."""
    target = tmp_path / hold.MISMATCH
    target.parent.mkdir(parents=True)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's mismatch library can't be copied"
    shutil.copy(Path(os.environ["PDK_ROOT"]) / hold.MISMATCH, target)
    if old is not None:
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new))
    return tmp_path


# COMMITTED DECISIONS
def test_committed_decisions_load_and_bench_include_is_current(tmp_path):
    decisions = hold.load()
    assert decisions.sense_topology == "bootstrapped_nmos"
    hold.write_bench_include(decisions, tmp_path / "trim.inc")
    assert (hold.ROOT / "benches" / "trim.inc").read_text() == (tmp_path / "trim.inc").read_text()


# OFFSET
FIXED_OP = {"gm_main": 1.25e-6, "gm_fold": 1.5e-6, "gm_load": 1.0e-6}


def test_offset_terms_match_hand_figures(monkeypatch):
    monkeypatch.setattr(hold, "operating_point", lambda decisions, pdk_root=None: dict(FIXED_OP))
    terms = hold.offset_terms(hold.load())

    # 1/0.5 um nmos at 50 nA: sigma_vt = 3.9 mV / sqrt(0.5) = 5.515 mV. sigma_beta = sqrt(0.007071^2
    # + 0.004^2 + 0.004^2) = 0.009055 (factuo 0.005 / sqrt(0.5), dw 4 nm / 1 um, dl 2 nm / 0.5 um).
    assert terms["main_vt"] == pytest.approx(7.800e-3, rel=1e-3)
    assert terms["main_beta"] == pytest.approx(2 ** 0.5 * 0.009055 * 50e-9 / 1.25e-6, rel=1e-3)

    # 1/4 um pmos at 100 nA: sigma_vt = 2.2 mV / 2 = 1.1 mV, sigma_beta = sqrt(0.00165^2 + 0.004^2
    # + 0.0005^2) = 0.004356. The Vt term is scaled by gm_fold / gm_main, the beta term by I_fold / gm_main.
    assert terms["fold_vt"] == pytest.approx(2 ** 0.5 * 1.5 / 1.25 * 1.1e-3, rel=1e-3)
    assert terms["fold_beta"] == pytest.approx(2 ** 0.5 * 100e-9 * 0.004356 / 1.25e-6, rel=1e-3)

    # 1/4 um nmos at 50 nA: sigma_vt = 3.9 mV / 2 = 1.95 mV, sigma_beta = sqrt(0.0025^2 + 0.004^2
    # + 0.0005^2) = 0.004743
    assert terms["load_vt"] == pytest.approx(2 ** 0.5 * 1.0 / 1.25 * 1.95e-3, rel=1e-3)
    assert terms["load_beta"] == pytest.approx(2 ** 0.5 * 50e-9 * 0.004743 / 1.25e-6, rel=1e-3)
    assert hold.offset_sigma(hold.load()) == pytest.approx(sum(t ** 2 for t in terms.values()) ** 0.5)


def test_operating_point_is_weak_inversion_at_the_decided_vds():
    op = hold.operating_point(hold.load())

    # gm/Id at 85 C can't pass 1 / (kT/q) = 32 /V, and weak inversion at these currents sits above 10 /V
    decided = hold.load()
    for name, current in (("gm_main", decided.sense_bias), ("gm_fold", decided.fold.bias),
                          ("gm_load", decided.load.bias)):
        assert 10 < op[name] / current < 32, (name, op[name])
    assert op["vds_main"] == pytest.approx(decided.sense_cascode, abs=1e-3)
    assert op["vds_fold"] == pytest.approx(hold.RAIL_VDS, abs=1e-3)
    assert op["vds_load"] == pytest.approx(hold.RAIL_VDS, abs=1e-3)


def test_a_wider_main_pair_has_less_offset(tmp_path):
    narrow = hold.offset_sigma(hold.load())
    wide = hold.offset_sigma(hold.load(edited(tmp_path, {"sense.w": 4.0})))
    assert wide < narrow


def ngspice_gives(monkeypatch, stdout, returncode=0):
    """operating_point with ngspice replaced by a run that prints stdout."""
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout, "")
    monkeypatch.setattr(hold.subprocess, "run", run)
    monkeypatch.setattr(hold, "_OP_CACHE", {})


GOOD_LOG = ("op gm_main 1.25E-06\nop gm_fold 1.5E-06\nop gm_load 1.0E-06\n"
            "op vds_main 0.15\nop vds_fold 0.2998\nop vds_load 0.2997\n"
            "op vg_fold 0.82\nop vg_load 0.15\nend of op\n")


@pytest.mark.parametrize("stdout", [GOOD_LOG, GOOD_LOG.replace("vds_fold 0.2998", "vds_fold 0.3009")])
def test_fake_ngspice_log_is_read(monkeypatch, stdout):
    ngspice_gives(monkeypatch, stdout)
    assert hold.operating_point(hold.load())["gm_fold"] == pytest.approx(1.5e-6)


@pytest.mark.parametrize("stdout, returncode", [
    (GOOD_LOG, 1),
    (GOOD_LOG.replace("op gm_load 1.0E-06\n", ""), 0),
    (GOOD_LOG.replace("end of op\n", ""), 0),
    (GOOD_LOG.replace("1.5E-06", "1.5E-06x"), 0),
    (GOOD_LOG.replace("1.5E-06", "-1.5E-06"), 0),
    (GOOD_LOG + "op gm_main 1.3E-06\n", 0),
    (GOOD_LOG + "Error: singular matrix\n", 0),
    (GOOD_LOG.replace("vds_fold 0.2998", "vds_fold 0.3011"), 0),
    (GOOD_LOG.replace("vds_main 0.15", "vds_main 0.1489"), 0),
], ids=["exit", "missing", "cut", "garbled", "negative", "repeated", "error", "fold_loop", "main_drain"])
def test_failed_or_garbled_op_is_an_error(monkeypatch, stdout, returncode):
    ngspice_gives(monkeypatch, stdout, returncode)
    with pytest.raises(RuntimeError):
        hold.operating_point(hold.load())


def test_missing_ngspice_is_an_error(monkeypatch):
    monkeypatch.setattr(hold, "_OP_CACHE", {})
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RuntimeError, match="ngspice did not run"):
        hold.operating_point(hold.load())


# BOUNDS
@pytest.mark.parametrize("key, value", [
    ("shield.dp", 0.28), ("shield.dn", 0.35), ("trim.step", "0.2m"), ("trim.sigmas", 4), ("trim.sigmas", 6),
    ("dda_first_pass.fold.l", 10.0), ("dda_first_pass.load.w", 0.15), ("dda_first_pass.load.l", 0.13),
])
def test_value_on_bound_passes(tmp_path, key, value):
    hold.load(edited(tmp_path, {key: value}))


@pytest.mark.parametrize("key, value", [
    ("shield.dp", 0.281), ("shield.dn", 0.351), ("trim.step", "0.201m"), ("calibration.vin", 0.34),
    ("trim.sigmas", 3.99), ("trim.sigmas", 6.01), ("trim.range", 0),
    ("dda_first_pass.fold.l", 10.01), ("dda_first_pass.load.w", 0.14), ("dda_first_pass.load.l", 0.12),
    ("dda_first_pass.fold.bias", 0), ("dda_first_pass.load.bias", "-50n"), ("dda_first_pass.miller", 0),
    ("allocation.g1", 0), ("allocation.tracking", "-3f"),
])
def test_value_past_bound_fails(tmp_path, key, value):
    refused(edited(tmp_path, {key: value}), key)


# ALLOCATION
@pytest.mark.parametrize("tracking", ["3f", "3.00f", 3e-15])
def test_allocations_of_exactly_the_design_total_pass(tmp_path, tracking):
    decided = hold.load(edited(tmp_path, {"allocation.tracking": tracking}))
    assert decided.allocation.total == pytest.approx(hold.DESIGN_TOTAL)


@pytest.mark.parametrize("changes", [{"allocation.tracking": "3.01f"}, {"allocation.g1": "1.01f"},
                                     {"allocation.half_step": "2.5f", "allocation.g2": "1.5f", "allocation.sense": "1.01f"}])
def test_allocations_past_the_design_total_are_refused(tmp_path, changes):
    path = edited(tmp_path, changes)
    with pytest.raises(hold.DecisionError) as caught:
        hold.load(path)
    assert caught.value.key == "allocation"
    assert str(path) in str(caught.value)
    assert "9.01 fA" in str(caught.value)
    assert caught.value.allowed == "at most 9 fA in all"


def test_allocations_are_read_in_amperes():
    allocation = hold.load().allocation
    assert (allocation.half_step, allocation.tracking, allocation.sense, allocation.g2, allocation.g1) == \
        pytest.approx((2e-15, 3e-15, 1e-15, 2e-15, 1e-15), rel=1e-9, abs=0)


# TRIM RANGE AGAINST THE OFFSET
def test_committed_range_is_the_least_range_with_little_margin():
    # A range far past 4 sigma would let the halved-input fault pass, so the margin is held to 2 %.
    decided = hold.load()
    least = decided.trim_sigmas * hold.offset_sigma(decided)
    assert decided.trim_sigmas == 4
    assert hold.trim_range(decided) == decided.trim_range
    assert least <= decided.trim_range <= 1.02 * least


def test_range_at_four_sigma_passes(tmp_path):
    least = 4 * hold.offset_sigma(hold.load())
    decided = hold.load(edited(tmp_path, {"trim.range": least}))
    assert hold.trim_range(decided) == pytest.approx(least)


@pytest.mark.parametrize("below", [40e-6, 10e-6])
def test_range_under_four_sigma_is_refused(tmp_path, below):
    sigma = hold.offset_sigma(hold.load())
    decided = hold.load(edited(tmp_path, {"trim.range": 4 * sigma - below}))
    with pytest.raises(hold.DecisionError) as caught:
        hold.trim_range(decided)
    assert caught.value.key == "trim.range"
    assert str(tmp_path / "hold.yaml") in str(caught.value)
    assert f"sigma {sigma * 1e3:.4g} mV" in str(caught.value)
    assert caught.value.allowed == f"at least {4 * sigma * 1e3:.5g} mV"
    with pytest.raises(hold.DecisionError, match="trim.range"):
        hold.bench_include(decided)


def test_range_is_held_against_the_decided_sigmas(tmp_path):
    sigma = hold.offset_sigma(hold.load())
    decided = hold.load(edited(tmp_path, {"trim.sigmas": 5, "trim.range": 4.99 * sigma}))
    with pytest.raises(hold.DecisionError, match="under 5 sigma"):
        hold.trim_range(decided)


@pytest.mark.parametrize("key, value, allowed", [
    ("shield.dp", 0.281, "above 0 up to 0.28 V"),
    ("trim.step", "0.201m", "above 0 up to 0.0002 V"),
    ("sense.bias", 0, "above 0 A"),
    ("sense.bias", -1e-9, "above 0 A"),
    ("calibration.vin", 0.34, "0.35 to 0.85 V"),
    ("calibration.vin", 0.86, "0.35 to 0.85 V"),
    ("trim.sigmas", 3.99, "4 to 6 sigma"),
    ("dda_first_pass.fold.l", 10.01, "0.13 to 10 um"),
    ("dda_first_pass.miller", 0, "above 0 F"),
    ("allocation.g2", "0f", "above 0 A"),
])
def test_refusal_gives_the_allowed_range(tmp_path, key, value, allowed):
    path = edited(tmp_path, {key: value})
    with pytest.raises(hold.DecisionError) as caught:
        hold.load(path)
    assert caught.value.key == key
    assert caught.value.allowed == allowed
    assert str(caught.value).endswith(f"; allowed: {allowed}")


# BROKEN FILES
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.yaml", "(file)")


@pytest.mark.parametrize("text, key", [("sense: [\n", "line"), ("- sense\n", "(file)")])
def test_garbled_or_non_mapping_file(tmp_path, text, key):
    path = tmp_path / "hold.yaml"
    path.write_text(text)
    refused(path, key)


@pytest.mark.parametrize("key, value", [("sense.ww", 4.0), ("shield.dp", DROP), ("sense.w", "nan"),
                                        ("sense.bias", float("inf")), ("trim.sigmas", True),
                                        ("shield.dn", -0.1), ("trim.range", DROP), ("trim.gm_over_id", 20),
                                        ("dda_first_pass.fold.bias", DROP), ("dda_first_pass.load.m", 2),
                                        ("dda_first_pass.fold", [1.0, 4.0]), ("dda_first_pass.load", None),
                                        ("dda_first_pass.miller", "0.2pF"), ("allocation.g1", DROP),
                                        ("allocation.g3", "1f"), ("allocation.sense", "1 fA")])
def test_bad_key_or_value(tmp_path, key, value):
    refused(edited(tmp_path, {key: value}), key)


def test_missing_section(tmp_path):
    data = yaml.safe_load(hold.DEFAULT.read_text())
    del data["allocation"]
    path = tmp_path / "hold.yaml"
    path.write_text(yaml.safe_dump(data))
    refused(path, "allocation")


# TOPOLOGY AND FAULT
def test_thick_nmos_loads_but_is_not_sized(tmp_path):
    decisions = hold.load(edited(tmp_path, {"sense.topology": "thick_nmos"}))
    with pytest.raises(hold.DecisionError, match="sense.topology"):
        hold.offset_sigma(decisions)


def test_halving_the_sense_device_is_refused(tmp_path):
    refused(edited(tmp_path, {"fault.halved": "sense"}), "fault.halved")


# KIT MISMATCH LIBRARY
def test_missing_mismatch_library(tmp_path):
    with pytest.raises(hold.DecisionError) as caught:
        hold.offset_sigma(hold.load(), pdk_root=tmp_path)
    assert str(tmp_path / hold.MISMATCH) in str(caught.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(hold.DecisionError, match="PDK_ROOT: is not set"):
        hold.offset_sigma(hold.load())


def test_garbled_mismatch_parameter(tmp_path):
    root = kit_copy(tmp_path, "sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.0039x")
    with pytest.raises(hold.DecisionError, match="sg13g2_lv_nmos_delvto_mm"):
        hold.offset_sigma(hold.load(), pdk_root=root)


def test_garbled_pmos_mismatch_parameter(tmp_path):
    root = kit_copy(tmp_path, "sg13g2_lv_pmos_factuo_mm  = 0.0033", "sg13g2_lv_pmos_factuo_mm  = ")
    with pytest.raises(hold.DecisionError, match="sg13g2_lv_pmos_factuo_mm"):
        hold.offset_sigma(hold.load(), pdk_root=root)


def test_kit_without_spiceinit(tmp_path):
    root = kit_copy(tmp_path)
    with pytest.raises(hold.DecisionError) as caught:
        hold.operating_point(hold.load(), pdk_root=root)
    assert ".spiceinit" in str(caught.value)


# RECIPES FOLLOW THE DECISIONS
@pytest.mark.parametrize("recipe", ["hold_switch", "sh_shielded", "sh_tg_core"])
def test_switch_recipes_take_the_decided_size(recipe):
    decided = hold.load()
    arrays = yaml.safe_load((hold.ROOT / "cells" / f"{recipe}.yaml").read_text())["arrays"]
    switches = [a for a in arrays if a["unit"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    assert len(switches) == 2, recipe
    for array in switches:
        assert (array["w"], array["l"]) == pytest.approx((decided.switch_w, decided.switch_l)), (recipe, array["name"])


# DDA OFFSET STUDY
def study():
    sys.path.insert(0, str(hold.ROOT / "doc" / "studies"))
    try:
        import dda_offset
    finally:
        sys.path.pop(0)
    return dda_offset


@pytest.mark.parametrize("offset, zero, expected", [
    (-33.58e-3, 0.0, True), (-33.56e-3, 0.0, False), (33.58e-3, 0.0, True), (33.56e-3, 0.0, False),
    (-30.0e-3, 3.58e-3, True), (-30.0e-3, -3.58e-3, False), (30.0e-3, -3.58e-3, True), (30.0e-3, 3.58e-3, False),
])
def test_code_saturates_just_past_the_range(offset, zero, expected):
    assert study().saturates(offset, zero, 33.57e-3) is expected


@pytest.mark.parametrize("saturated, expected", [(2, False), (3, True), (0, False), (40, True)])
def test_halved_fault_is_caught_past_five_percent(saturated, expected):
    assert study().caught(saturated, 40) is expected


def test_study_deck_halves_only_the_partner():
    text = study().deck(hold.load())
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text.splitlines()
    assert "XM_whole0_h dm_whole0_h vin t_whole0 t_whole0 sg13_lv_nmos w=1u l=0.5u ng=1" in text
    assert "XM_whole0_p dm_whole0_p gp_whole0 t_whole0 t_whole0 sg13_lv_nmos w=1u l=0.5u ng=1" in text
    assert "XM_halved0_h dm_halved0_h vin t_halved0 t_halved0 sg13_lv_nmos w=1u l=0.5u ng=1" in text
    assert "XM_halved0_p dm_halved0_p gp_halved0 t_halved0 t_halved0 sg13_lv_nmos w=0.5u l=0.5u ng=1" in text
    assert "IT_whole0 t_whole0 0 1e-07" in text
    assert text.count("meas dc null_") == 2 * study().SAMPLES
    assert text.rstrip().splitlines()[-3] == "echo end of bench"


def study_run(monkeypatch, tmp_path, deck_text):
    dda_offset = study()
    monkeypatch.setattr(dda_offset, "SAMPLES", 1)
    return dda_offset.run(tmp_path / "run", deck_text(dda_offset))


def test_study_without_mismatch_finds_no_offset_and_the_halved_shift(monkeypatch, tmp_path):
    # With the nominal models the whole stage nulls at zero. The halved partner needs its gate
    # n UT ln 2 higher in weak inversion, about 1.3 x 30.9 mV x 0.69 = 28 mV at 85 C.
    figures = study_run(monkeypatch, tmp_path, lambda module: module.deck(hold.load()).replace(
        "mos_tt_mismatch", "mos_tt"))
    assert abs(figures["null_whole0"]) < 5e-6
    assert 20e-3 < figures["null_halved0"] < 35e-3


def widened(text, instance):
    """A deck with one instance's width raised from 1 to 1.1 um."""
    lines = text.splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith(f"{instance} "))
    assert " w=1u " in lines[at], lines[at]
    lines[at] = lines[at].replace(" w=1u ", " w=1.1u ")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("instance, current", [("XF_whole0_h", 100e-9), ("XL_whole0_h", -50e-9)])
def test_study_refers_a_wider_fold_or_load_to_the_input(monkeypatch, tmp_path, instance, current):
    # A fold 10 % wider on the H side gives that branch 10 nA more, which the H-side device must take,
    # so the offset is +10 nA / gm_main, about +7.9 mV. A wider load takes 5 nA from the branch.
    gm = hold.operating_point(hold.load())["gm_main"]
    figures = study_run(monkeypatch, tmp_path, lambda module: widened(
        module.deck(hold.load()).replace("mos_tt_mismatch", "mos_tt"), instance))
    assert -figures["null_whole0"] == pytest.approx(0.1 * current / gm, rel=0.2)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("echo end of bench\n", ""), "stops before the line 'end of bench'"),
    (lambda text: text.replace("meas dc null_halved0 when", "meas dc null_halved0 when v(vin)=5 $"),
     "a measure failed"),
    (lambda text: text.replace("dc Vsweep -0.12 0.12", "dc Vsweep 0.05 0.12"), "a measure failed"),
    (lambda text: text.replace("meas dc null_whole0 when v(imb_whole0)=0", "echo null_whole0 = 1.2x"),
     "null_whole0 is garbled"),
    (lambda text: text.replace("echo end of bench", "echo null_whole0 = 1\necho end of bench"),
     "null_whole0 is printed 2 times"),
], ids=["cut", "measure_fails", "no_crossing", "garbled", "repeated"])
def test_study_run_with_a_bad_log_fails(monkeypatch, tmp_path, change, reason):
    with pytest.raises(study().StudyError, match=reason):
        study_run(monkeypatch, tmp_path, lambda module: change(module.deck(hold.load())))


def test_study_table_was_made_with_the_committed_decisions():
    decided = hold.load()
    lines = (hold.ROOT / "doc" / "studies" / "dda_offset" / "summary.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by doc/studies/dda_offset.py at commit ")
    summary = dict(line.split(",", 1) for line in lines[2:])
    assert float(summary["sigma_hand_mv"]) == pytest.approx(hold.offset_sigma(decided) * 1e3, rel=1e-4)
    assert float(summary["trim_range_mv"]) == pytest.approx(hold.trim_range(decided) * 1e3, rel=1e-5)
    assert 0.7 < float(summary["mc_over_hand"]) < 1.3
    assert summary["halved_caught"] == "yes"
