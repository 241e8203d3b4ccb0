"""Tests of the stable-state search: the classifier, the start grid and the deck."""

import json
import math
from pathlib import Path

import pytest

from duibias.studies import states

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = {"ib": 20e-6, "tail": 22e-6}
SHARE = 1 / 3
CTAT = REFERENCE["ib"] - REFERENCE["tail"] * SHARE


def state(ib, tail, ripple=0.0, early=None, late=None):
    figures = {"ib": ib, "tail": tail, "ripple": ripple, "early": ib if early is None else early,
               "late": ib if late is None else late}
    return states.classify(figures, REFERENCE, SHARE)


# classes and their edges

@pytest.mark.parametrize("ib,tail,expected", [
    (1.019, 1.0, "on"), (1.021, 1.0, "partial"), (0.981, 1.0, "on"), (0.979, 1.0, "partial"),
    (1.0, 1.019, "on"), (1.0, 1.021, "partial"), (1.0, 0.979, "partial"),
])
def test_on_band(ib, tail, expected):
    assert state(ib * REFERENCE["ib"], tail * REFERENCE["tail"]) == expected


def test_off_edge():
    assert state(0.049 * REFERENCE["ib"], 0.049 * REFERENCE["tail"]) == "off"
    assert state(0.051 * REFERENCE["ib"], 0.049 * REFERENCE["tail"]) != "off"
    assert state(0.049 * REFERENCE["ib"], 0.051 * REFERENCE["tail"]) != "off"


@pytest.mark.parametrize("ib,tail", [(1.51, 1.0), (1.0, 1.51)])
def test_high_either_output(ib, tail):
    assert state(ib * REFERENCE["ib"], tail * REFERENCE["tail"]) == "high"


@pytest.mark.parametrize("ib,tail", [(1.49, 1.0), (1.0, 1.49)])
def test_just_under_high(ib, tail):
    assert state(ib * REFERENCE["ib"], tail * REFERENCE["tail"]) == "partial"


def test_ripple_edge_and_priority():
    assert state(REFERENCE["ib"], REFERENCE["tail"], 0.09 * REFERENCE["ib"]) == "on"
    assert state(REFERENCE["ib"], REFERENCE["tail"], 0.11 * REFERENCE["ib"]) == "oscillating"
    # an injector that never lets go rings at a few times the current
    assert state(3 * REFERENCE["ib"], REFERENCE["tail"], 0.5 * REFERENCE["ib"]) == "oscillating"


@pytest.mark.parametrize("early,late", [(0.2, 0.95), (0.95, 0.2)])
def test_a_ramp_is_moving_in_either_direction(early, late):
    ib = REFERENCE["ib"]
    assert state(0.6 * ib, 0.3 * REFERENCE["tail"], 0.8 * ib, early * ib, late * ib) == "moving"
    assert state(0.6 * ib, 0.3 * REFERENCE["tail"], 0.8 * ib, 0.55 * ib, 0.64 * ib) == "oscillating"
    # just either side of half the ripple
    assert state(0.6 * ib, 0.3 * REFERENCE["tail"], 0.8 * ib, 0.5 * ib, 0.91 * ib) == "moving"
    assert state(0.6 * ib, 0.3 * REFERENCE["tail"], 0.8 * ib, 0.5 * ib, 0.89 * ib) == "oscillating"


def test_one_loop_only():
    ptat = REFERENCE["tail"] * SHARE
    assert state(ptat + 0.04 * CTAT, REFERENCE["tail"]) == "ptat only"
    assert state(ptat + 0.06 * CTAT, REFERENCE["tail"]) == "partial"
    assert state(CTAT + 0.04 * ptat, 0.04 * REFERENCE["tail"]) == "ctat only"
    assert state(CTAT + 0.06 * ptat, 0.06 * REFERENCE["tail"]) == "partial"


# bad input

@pytest.mark.parametrize("figures", [
    {"ib": 20e-6, "tail": 22e-6, "early": 20e-6, "late": 20e-6},
    {"ib": 20e-6, "tail": 22e-6, "ripple": None, "early": 20e-6, "late": 20e-6},
    {"ib": math.nan, "tail": 22e-6, "ripple": 0.0, "early": 20e-6, "late": 20e-6},
    {"ib": "20u", "tail": 22e-6, "ripple": 0.0, "early": 20e-6, "late": 20e-6},
    {"ib": 20e-6, "tail": 22e-6, "ripple": 0.0, "early": 20e-6},
])
def test_missing_or_garbled_figure(figures):
    with pytest.raises(ValueError):
        states.classify(figures, REFERENCE, SHARE)


def test_reference_must_be_positive():
    with pytest.raises(ValueError):
        states.classify({"ib": 1e-6, "tail": 1e-6, "ripple": 0.0, "early": 1e-6, "late": 1e-6},
                        {"ib": 0.0, "tail": 22e-6}, SHARE)


# grid and deck

def test_grid_spans_both_gate_lines():
    grid = states.starts(1.2)
    assert len(grid) == states.GATE_STEPS ** 2 * len(states.NMOS_STARTS) ** 2
    assert min(start[0] for start in grid) == 0.0 and max(start[1] for start in grid) == 1.2
    assert len(set(grid)) == len(grid)


def test_deck_holds_one_condition_per_instance():
    sizing = json.loads((ROOT / "netlists" / "bias.json").read_text())
    initial = states.starts(1.14, steps=2)
    text = states.deck(sizing, states.CORNERS["ss"], initial, startup_leg=False)
    assert text.count(".ic ") == len(initial)
    assert text.count("meas tran ripple_") == len(initial)
    assert "XMS6" not in text and " m=" not in text


def test_unknown_corner_and_missing_record(tmp_path, capsys):
    assert states.main(["--corners", "nokit"]) == 2
    assert states.main(["--sizing", str(tmp_path / "none.json"), "--corners", "tt"]) == 2
    assert "no sizing result" in capsys.readouterr().err


def test_summary_counts_slow_starts_apart():
    rows = [((0,), {}, "on", False), ((1,), {}, "on", True), ((2,), {}, "off", False)]
    assert states.summary(rows) == {"on": 1, "slow": 1, "off": 1}
