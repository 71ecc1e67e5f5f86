import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("choose_options", ROOT / "benches" / "settings" / "choose_options.py")
choose_options = importlib.util.module_from_spec(spec)
spec.loader.exec_module(choose_options)

REFERENCE = {"tt 0.6 V": {"m1_g": -7.0e-15, "m2_g": 3.3e-14, "cap_p": 0.0}}
TRANSIENT_LOG = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
m1_g = -1.07e-10
m2_g = 3.3e-14
cap_p = 0.0e+00
"""


def scaled(figures, **factors):
    return {name: value * factors.get(name, 1.0) for name, value in figures.items()}


def outcome(figures, problem=None):
    return choose_options.judge(REFERENCE, {"tt 0.6 V": (problem, figures)})


# COMPARISON

def test_just_past_one_percent_is_rejected():
    result = outcome(scaled(REFERENCE["tt 0.6 V"], m1_g=1.0101))
    assert result.reason is None
    assert result.worst == pytest.approx(0.0101)
    assert not choose_options.accepted(result)


def test_just_inside_one_percent_passes():
    result = outcome(scaled(REFERENCE["tt 0.6 V"], m2_g=0.9901))
    assert result.worst == pytest.approx(0.0099)
    assert choose_options.accepted(result)


def test_zero_current_is_judged_against_the_floor():
    figures = dict(REFERENCE["tt 0.6 V"])
    assert choose_options.FLOOR_A == 1e-18
    assert choose_options.accepted(outcome(figures | {"cap_p": 0.9e-20}))
    assert not choose_options.accepted(outcome(figures | {"cap_p": 1.1e-20}))


@pytest.mark.parametrize("order", [("m1_g", "m2_g"), ("m2_g", "m1_g")])
def test_the_worst_of_two_disagreements_counts_in_either_order(order):
    off = {"m1_g": 1.004, "m2_g": 1.008}
    reference = {name: REFERENCE["tt 0.6 V"][name] for name in order}
    candidate = {name: value * off[name] for name, value in reference.items()}
    worst, where = choose_options.disagreement(reference, candidate)
    assert where == "m2_g"
    assert worst == pytest.approx(0.008)


@pytest.mark.parametrize("decks", [("tt 0.6 V", "ss 0.85 V"), ("ss 0.85 V", "tt 0.6 V")])
def test_the_worst_deck_counts_in_either_order(decks):
    reference = {deck: REFERENCE["tt 0.6 V"] for deck in decks}
    factors = {"tt 0.6 V": 1.002, "ss 0.85 V": 1.006}
    runs = {deck: (None, scaled(reference[deck], m1_g=factors[deck])) for deck in decks}
    result = choose_options.judge(reference, runs)
    assert result.worst == pytest.approx(0.006)
    assert result.where == "ss 0.85 V m1_g"


def test_missing_figure_is_infinitely_off():
    candidate = {"m1_g": -7.0e-15, "cap_p": 0.0}
    worst, where = choose_options.disagreement(REFERENCE["tt 0.6 V"], candidate)
    assert math.isinf(worst) and where == "m2_g"


# CHOICE

def test_least_abstol_then_least_gmin_is_chosen():
    good = choose_options.Outcome(worst=0.0)
    outcomes = {(1e-12, 1e-18): good, (1e-15, 1e-18): good, (1e-18, 1e-16): good, None: good}
    assert choose_options.choose(outcomes) == (1e-15, 1e-18)


def test_a_rejected_log_is_never_chosen():
    names = list(REFERENCE["tt 0.6 V"])
    problem = choose_options.post.problem(TRANSIENT_LOG, names)
    assert problem and "transient op" in problem

    # the rejected pair is the smallest, and its figures even agree
    rejected = outcome(REFERENCE["tt 0.6 V"], problem)
    assert rejected.reason and not choose_options.accepted(rejected)
    outcomes = {(1e-18, 1e-20): rejected, (1e-12, 1e-15): outcome(REFERENCE["tt 0.6 V"])}
    assert choose_options.choose(outcomes) == (1e-12, 1e-15)
    assert choose_options.choose({(1e-18, 1e-20): rejected}) is None


def test_no_pair_within_one_percent_chooses_none():
    far = outcome(scaled(REFERENCE["tt 0.6 V"], m1_g=1.5))
    assert choose_options.choose({(1e-12, 1e-12): far}) is None


# SURVEY DECK

def test_each_run_gets_its_corner_vin_and_options():
    template = choose_options.DECK.read_text()
    assert len(choose_options.figure_names(template)) == choose_options.FIGURES
    text = choose_options.deck_for(template, "sf", "0.35", (1e-15, 1e-19))
    assert ".lib cornerMOSlv.lib mos_sf\n" in text and "mos_tt" not in text
    assert "\n.param vin=0.35\n" in text
    assert "\n.temp 85\n.option gmin=1e-15 abstol=1e-19\n" in text
    assert ".option" not in choose_options.deck_for(template, "tt", "0.6", None)


# OUTPUT FILES

@pytest.mark.parametrize("status, noted", [("", False), (" M benches/droop.sp", True)])
def test_uncommitted_bench_changes_are_noted(tmp_path, monkeypatch, status, noted):
    answers = {("rev-parse", "--short", "HEAD"): "4af2113", ("status", "--porcelain", "--", "benches"): status}
    monkeypatch.setattr(choose_options, "git", lambda *words: answers[words])
    monkeypatch.setattr(choose_options, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(choose_options, "OPTIONS_FILE", tmp_path / "sim_options.toml")
    monkeypatch.setattr(choose_options, "REPORT", tmp_path / "sim_options.md")

    good = choose_options.Outcome(worst=0.002, where="tt 0.6 V m1_g")
    outcomes = {(gmin, abstol): good for gmin in choose_options.GMINS for abstol in choose_options.ABSTOLS}
    choose_options.write_outputs((1e-18, 1e-20), outcomes, "none", 120.0, 945)

    note = "commit 4af2113 with uncommitted changes under benches/"
    for path in (choose_options.OPTIONS_FILE, choose_options.REPORT):
        text = path.read_text()
        assert "commit 4af2113" in text, path.name
        assert (note in text) == noted, path.name
    assert 'options = "gmin=1e-18 abstol=1e-20"' in choose_options.OPTIONS_FILE.read_text()


def test_the_dda_section_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(choose_options, "git", lambda *words: "")
    monkeypatch.setattr(choose_options, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(choose_options, "OPTIONS_FILE", tmp_path / "sim_options.toml")
    monkeypatch.setattr(choose_options, "REPORT", tmp_path / "sim_options.md")
    choose_options.REPORT.write_text("# old\n\n## DDA benches\nkept text\n")
    good = choose_options.Outcome(worst=0.002, where="tt 0.6 V m1_g")
    outcomes = {(gmin, abstol): good for gmin in choose_options.GMINS for abstol in choose_options.ABSTOLS}
    choose_options.write_outputs((1e-18, 1e-20), outcomes, "none", 120.0, 945)
    text = choose_options.REPORT.read_text()
    assert text.endswith("\n## DDA benches\nkept text\n") and "# old" not in text
