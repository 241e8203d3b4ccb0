import math

import numpy as np
import pytest

from duibias import render, spice
from duibias.sizing import tank
from duibias.studies import common, spiral_q

SHIPPED = tank.design(tank.read_spec())
MODEL = spiral_q.MODEL.read_text()
QS = spiral_q.grid(spiral_q.LOW_Q, SHIPPED.q, spiral_q.RESOLUTION)


# the model at a stated Q

def resistance(model, folder, temp):
    # at 1 MHz the end capacitors are invisible and the real part is the series resistance
    inductance, quality = tank.read_ac(spice.run(tank.ac_deck(model, SHIPPED.spiral, 1e6, temp), folder), 1e6)
    return inductance * 2 * math.pi * 1e6 / quality


def test_resistance_at_a_stated_q_against_the_hand_value(tmp_path):
    model = spiral_q.model_at(9.0, MODEL)
    hand = 2 * math.pi * 7.3e9 * 1.06e-9 / 9.0
    assert hand == pytest.approx(5.402, abs=1e-3)
    assert resistance(model, tmp_path / "27", 27) == pytest.approx(hand, rel=3e-4)
    assert resistance(model, tmp_path / "125", 125) == pytest.approx(hand * (1 + 3.5e-3 * 98), rel=3e-4)


def test_shipped_q_gives_the_shipped_resistance(tmp_path):
    model = spiral_q.model_at(SHIPPED.q, MODEL)
    assert resistance(model, tmp_path, 27) == pytest.approx(SHIPPED.resistance(27), rel=1e-5)


def test_only_the_stated_q_changes():
    before, after = MODEL.splitlines(), spiral_q.model_at(7.5, MODEL).splitlines()
    assert after[1] == "* stated Q held at 7.5 by python3 -m duibias.studies.spiral_q"
    del after[1]
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][0].startswith(".param qstated = { 1/(rmetal/xspiral")
    assert changed[0][1] == ".param qstated = 7.5"
    assert "R1 LA n1 {rseries/2} tc1=0.0035" in after and "L1 n1 n2 {lspiral}" in after


@pytest.mark.parametrize("text, message", [
    (MODEL.replace(".param qstated", "* qstated"), "0 '.param qstated' lines"),
    (MODEL.replace(".param rseries", ".param qstated = 3\n.param rseries"), "2 '.param qstated' lines"),
    (MODEL.replace("{xspiral/qstated}", "{xspiral/14}"), "rseries is not"),
])
def test_a_model_that_can_not_be_set_is_refused(text, message):
    with pytest.raises(spiral_q.ModelError, match=message):
        spiral_q.model_at(9.0, text)


@pytest.mark.parametrize("q", [0, -3.0, math.nan, math.inf, "9", True])
def test_a_garbled_q_is_refused(q):
    with pytest.raises(spiral_q.ModelError, match="must be a positive number"):
        spiral_q.model_at(q, MODEL)


def test_cells_carry_the_model_given():
    cells = common.cells(spiral_q.model_at(8.25, MODEL))
    assert cells.count(".subckt inductor2 ") == 1 and ".param qstated = 8.25\n" in cells


# the search, on a fake check

def fake(threshold):
    tried = []

    def check(q):
        tried.append(q)
        return spiral_q.Step(q, {} if q >= threshold else {"ss": ["``swing_vpp`` is 0.712"]})
    return check, tried


def test_grid_ends_at_the_shipped_q():
    assert QS[0] == 6.0 and QS[-2] == 14.0 and QS[-1] == SHIPPED.q
    assert max(high - low for low, high in zip(QS, QS[1:])) == pytest.approx(0.25)
    assert spiral_q.most_steps(len(QS)) == 8


# on a grid point and just over it, so the last step moves up in one case and down in the other
@pytest.mark.parametrize("threshold", [6.01, 7.3, 9.25, 9.26, 11.0, 13.99, 14.1])
def test_search_brackets_the_threshold(threshold, capsys):
    check, tried = fake(threshold)
    found = spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q)
    assert found.passing.q == min(q for q in QS if q >= threshold)
    assert found.failing.q == max(q for q in QS if q < threshold)
    assert tried[:2] == [SHIPPED.q, 6.0] and len(tried) <= 8
    assert all(step.passed == (step.q >= threshold) for step in found.steps)
    assert capsys.readouterr().err.count("spiral_q: step ") == len(tried)


def test_a_pass_at_the_low_bound_is_reported():
    check, tried = fake(5.0)
    found = spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q)
    assert tried == [SHIPPED.q, 6.0] and found.passing.q == 6.0 and found.failing is None
    text = " ".join(spiral_q.report(found, "commit 0000000", SHIPPED).split())
    assert "Every row holds even at the low bound of 6.00 (8.10 ohm at 27 degC)" in text


def test_a_fail_at_the_shipped_q_is_reported():
    check, tried = fake(15.0)
    found = spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q)
    assert tried == [SHIPPED.q] and found.passing is None and found.failing.q == SHIPPED.q
    text = spiral_q.report(found, "commit 0000000", SHIPPED)
    assert "missed already at the shipped Q of 14.18" in " ".join(text.split())
    assert "- ss: ``swing_vpp`` is 0.712." in text


@pytest.mark.parametrize("limit, message", [(1, "step limit of 1 ended the search before a lower Q"),
                                            (4, "step limit of 4 ended the search while the two")])
def test_the_step_limit_is_reported(limit, message):
    check, tried = fake(9.1)
    found = spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q, limit=limit)
    assert len(tried) == limit
    assert message in " ".join(spiral_q.report(found, "commit 0000000", SHIPPED).split())


def test_report_names_the_command_and_the_bracket():
    check, _ = fake(9.1)
    text = spiral_q.report(spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q), "commit 0000000", SHIPPED)
    flat = " ".join(text.split())
    assert "``make spiral-q``) on commit 0000000" in flat
    assert "hold down to a stated Q of 9.25 (5.26 ohm at 27 degC). The first failing Q is 9.00 (5.40 ohm)" in flat
    docutils = pytest.importorskip("docutils.core")
    docutils.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 2})


def corner_figures(swing, rf_dead=()):
    return {"f_low_ghz": 6.95, "f_high_ghz": 7.61, "swing_vpp": swing, "idd_core_ma": 1.6, "dead": [],
            "rf_swing_vpp": 0.0 if rf_dead else 0.9, "rf_band": None if rf_dead else True, "rf_dead": list(rf_dead)}


def test_figures_of_the_bracket_are_tabled():
    def check(q):
        passing = q >= 9.1
        figures = {"tt": corner_figures(1.3), "ss": corner_figures(0.9 if passing else 0.7, [] if passing else [1.2]),
                   "ff": corner_figures(1.4)}
        misses = {corner: common.miss_parts(found, common.misses_of(found, spiral_q.ROWS))
                  for corner, found in figures.items()}
        return spiral_q.Step(q, {corner: parts for corner, parts in misses.items() if parts}, figures)

    text = spiral_q.report(spiral_q.search(check, spiral_q.LOW_Q, SHIPPED.q), "commit 0000000", SHIPPED)
    rows = [line.split() for line in text.splitlines() if line[:4] in ("9.25", "9.00")]
    assert [row[:2] + row[-3:] for row in rows] == [
        ["9.25", "tt", "0.90", "holds", "meets"], ["9.25", "ss", "0.90", "holds", "meets"],
        ["9.25", "ff", "0.90", "holds", "meets"], ["9.00", "tt", "0.90", "holds", "meets"],
        ["9.00", "ss", "dead", "dead", "miss"], ["9.00", "ff", "0.90", "holds", "meets"]]
    assert ("- ss: the core does not oscillate at ``vctrl`` 1.2 V in ``tune_rf``; ``swing_vpp`` is 0.700."
            in text)
    docutils = pytest.importorskip("docutils.core")
    docutils.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 2})


# one step, with the runs replaced

def waveform(path, ghz, amplitude=0.6):
    time = np.arange(0, render.TUNE["stop_ns"] * 1e-9 + 1e-15, 5e-12)
    difference = amplitude * np.sin(2 * np.pi * ghz * 1e9 * time)
    np.savetxt(path, np.column_stack([time, difference, time, np.full_like(time, 1.2e-3)]))
    return path


def test_a_step_judges_each_corner_on_its_own_runs(tmp_path, monkeypatch):
    swings = {"tt": 1.3, "ss": 0.75, "ff": 1.5}

    def run_tune(corner, netlist, deck, folder):
        assert ".param qstated = 9\n" in netlist
        return {"f_low_ghz": 6.95, "f_high_ghz": 7.61, "swing_vpp": swings[corner.name], "idd_core_ma": 1.6,
                "static_ma": 1.2, "dead": []}

    def point(bench, index, scaled):
        scaled.result()
        dead = bench.folder.parent.name == "ff" and index == 4
        return waveform(bench.folder / f"{index}.txt", 7.0 if index in (4, None) else 7.3, 0.1 if dead else 0.6)

    monkeypatch.setattr(common, "cells", lambda inductor: inductor)
    monkeypatch.setattr(common, "run_tune", run_tune)
    monkeypatch.setattr(common.RfBench, "scale", lambda bench: {"XVP": 0.7, "XVN": 0.7})
    monkeypatch.setattr(common.RfBench, "point", point)
    names = ["tune.sp", *(f"tune_rf{index}.sp" for index in range(5)), "tune_rf_ref.sp"]
    step = spiral_q.run_step(9.0, MODEL, {name: "* deck\n" for name in names}, tmp_path, 3)
    assert list(step.figures) == ["tt", "ss", "ff"]
    assert step.misses == {"ss": ["``swing_vpp`` is 0.750"],
                           "ff": ["the core does not oscillate at ``vctrl`` 1.2 V in ``tune_rf``"]}
    assert step.figures["tt"]["rf_band"] is True and not step.passed
