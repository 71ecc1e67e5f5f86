import os
import shutil
from pathlib import Path

import pytest
import yaml

from siklet.sizing import hold

DROP = object()


def edited(tmp_path, changes):
    """The committed decisions with values changed (dotted keys), or dropped with DROP, in tmp_path."""
    data = yaml.safe_load(hold.DEFAULT.read_text())
    for dotted, value in changes.items():
        section, key = dotted.split(".")
        if value is DROP:
            del data[section][key]
        else:
            data[section][key] = value
    path = tmp_path / "hold.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def refused(path, key):
    with pytest.raises(hold.DecisionError) as caught:
        hold.load(path)
    assert str(path) in str(caught.value)
    assert key in str(caught.value)


def kit_copy(tmp_path, old, new):
    """A PDK root in tmp_path whose mismatch library has one line changed."""
    target = tmp_path / hold.MISMATCH
    target.parent.mkdir(parents=True)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's mismatch library can't be copied"
    shutil.copy(Path(os.environ["PDK_ROOT"]) / hold.MISMATCH, target)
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


def test_pair_sigma_matches_hand_figure():
    # 4 x 1 um nmos: sigma_vt = 3.9 mV / sqrt(4) = 1.95 mV. sigma_beta = sqrt(0.0025^2 + 0.001^2 + 0.002^2)
    # = 0.0034 (factuo 0.005 / 2, dw 4 nm / 4 um, dl 2 nm / 1 um), over gm/Id 20 gives 0.17 mV.
    # sigma_vos = sqrt(2) * sqrt(1.95^2 + 0.17^2) mV = 2.768 mV.
    assert hold.pair_sigma(hold.load()) == pytest.approx(2.768e-3, rel=0.01)


# BOUNDS
@pytest.mark.parametrize("key, value", [("shield.dp", 0.28), ("shield.dn", 0.35), ("trim.step", "0.2m")])
def test_value_on_bound_passes(tmp_path, key, value):
    hold.load(edited(tmp_path, {key: value}))


@pytest.mark.parametrize("key, value", [("shield.dp", 0.281), ("shield.dn", 0.351), ("trim.step", "0.201m"),
                                        ("calibration.vin", 0.34)])
def test_value_past_bound_fails(tmp_path, key, value):
    refused(edited(tmp_path, {key: value}), key)


@pytest.mark.parametrize("key, value, allowed", [
    ("shield.dp", 0.281, "above 0 up to 0.28 V"),
    ("trim.step", "0.201m", "above 0 up to 0.0002 V"),
    ("sense.bias", 0, "above 0 A"),
    ("sense.bias", -1e-9, "above 0 A"),
    ("calibration.vin", 0.34, "0.35 to 0.85 V"),
    ("calibration.vin", 0.86, "0.35 to 0.85 V"),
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
                                        ("shield.dn", -0.1)])
def test_bad_key_or_value(tmp_path, key, value):
    refused(edited(tmp_path, {key: value}), key)


# TOPOLOGY AND FAULT
def test_thick_nmos_loads_but_is_not_sized(tmp_path):
    decisions = hold.load(edited(tmp_path, {"sense.topology": "thick_nmos"}))
    with pytest.raises(hold.DecisionError, match="sense.topology"):
        hold.pair_sigma(decisions)


def test_halving_the_sense_device_is_refused(tmp_path):
    refused(edited(tmp_path, {"fault.halved": "sense"}), "fault.halved")


# KIT MISMATCH LIBRARY
def test_missing_mismatch_library(tmp_path):
    with pytest.raises(hold.DecisionError) as caught:
        hold.pair_sigma(hold.load(), pdk_root=tmp_path)
    assert str(tmp_path / hold.MISMATCH) in str(caught.value)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(hold.DecisionError, match="PDK_ROOT: is not set"):
        hold.pair_sigma(hold.load())


def test_garbled_mismatch_parameter(tmp_path):
    root = kit_copy(tmp_path, "sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.0039x")
    with pytest.raises(hold.DecisionError, match="sg13g2_lv_nmos_delvto_mm"):
        hold.pair_sigma(hold.load(), pdk_root=root)


# RECIPES FOLLOW THE DECISIONS
@pytest.mark.parametrize("recipe", ["hold_switch", "sh_shielded", "sh_tg_core"])
def test_switch_recipes_take_the_decided_size(recipe):
    decided = hold.load()
    arrays = yaml.safe_load((hold.ROOT / "cells" / f"{recipe}.yaml").read_text())["arrays"]
    switches = [a for a in arrays if a["unit"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    assert len(switches) == 2, recipe
    for array in switches:
        assert (array["w"], array["l"]) == pytest.approx((decided.switch_w, decided.switch_l)), (recipe, array["name"])
