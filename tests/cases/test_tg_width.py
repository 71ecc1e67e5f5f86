import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "studies"))
import tg_width  # noqa: E402

WIDTHS = tg_width.widths()


def times(value_of):
    return {w: value_of(w) for w in WIDTHS}


# WIDTH FROM THE RULE
def test_every_tg_faster_takes_the_least_width():
    width, how = tg_width.rule_width(times(lambda w: 0.20 + 0.01 * w), 0.30)
    assert width == WIDTHS[0] and how.startswith("least width")


def test_every_tg_slower_fails():
    with pytest.raises(tg_width.StudyError, match="slower"):
        tg_width.rule_width(times(lambda w: 0.40), 0.30)


@pytest.mark.parametrize("target, expected", [(0.2551, 0.16), (0.2549, 0.155)])
def test_crossing_takes_the_nearer_width_either_side(target, expected):
    # 0.25 us at 0.155 um and 0.26 us at 0.16 um, so the target's side of 0.255 us picks the width
    table = times(lambda w: 0.25 if w <= 0.155 else 0.26)
    width, how = tg_width.rule_width(table, target)
    assert (width, how) == (expected, "crossing")


def test_a_time_that_falls_again_is_still_crossed():
    # the lv devices carry less current per um near 0.18 um, so the time peaks there
    table = times(lambda w: 0.30 - abs(w - 0.18))
    width, how = tg_width.rule_width(table, 0.29)
    assert how == "crossing" and width in (0.17, 0.175)


def test_a_crossing_at_the_top_of_the_grid_counts():
    table = times(lambda w: 0.20 if w < tg_width.W_TOP else 0.30)
    width, _ = tg_width.rule_width(table, 0.30)
    assert width == tg_width.W_TOP


# ONE EDGE OF ONE PATH
def figures(step=0.5, left=0.1, t=0.3):
    return {f"{kind}_p_{edge}_{unit}": value for edge in tg_width.EDGES
            for kind, unit, value in (("step", "v", step), ("left", "mv", left), ("t", "us", t))}


def test_acquisition_takes_the_worse_edge():
    fig = figures()
    fig["t_p_fall_us"] = 0.4
    assert tg_width.acquisition(fig, "p", "tt") == {"rise": 0.3, "fall": 0.4, "worse": 0.4}
    fig["t_p_fall_us"], fig["t_p_rise_us"] = 0.3, 0.4
    assert tg_width.acquisition(fig, "p", "tt")["worse"] == 0.4


@pytest.mark.parametrize("change, words", [
    ({"step": 0.45}, "not about 0.5 V"),
    ({"step": 0.55}, "not about 0.5 V"),
    ({"left": 0.5}, "still"),
    ({"t": 0.0}, "outside"),
    ({"t": tg_width.WINDOW * 1e6}, "outside"),
])
def test_a_bad_edge_fails(change, words):
    with pytest.raises(tg_width.StudyError, match=words):
        tg_width.acquisition(figures(**change), "p", "tt")


def test_an_edge_just_inside_passes():
    assert tg_width.acquisition(figures(step=0.4501, left=0.4999), "p", "tt")["worse"] == 0.3


def test_hand_rc_by_hand():
    # 28 kohm and 1 pF settle 0.5 V into 0.5 mV in 28 ns x ln(1000) = 0.193 us
    assert tg_width.hand_rc_us(28.0, 1000.0) == pytest.approx(0.1934, rel=1e-3)
