"""Tests of the VCO core sizing: its specification, resistors, static stack and band measurement."""

import copy
import json
import math
import subprocess

import numpy as np
import pytest

from duibias import measure, render, spice
from duibias.sizing import core
from duibias.sizing.common import ROOT, SpecError
from duibias.studies import common

SPEC = core.read_spec()
BIAS = render.load_sizing()
SHIPPED = json.loads((ROOT / "netlists" / "vco.json").read_text())


def changed(section, key, value):
    spec = copy.deepcopy(SPEC)
    spec[section][key] = value
    return spec


# specification

def test_shipped_spec_is_valid():
    core.check_spec(copy.deepcopy(SPEC))


@pytest.mark.parametrize("section,key", [("band", "f_low_max_ghz"), ("core", "margin_min"), ("tail", "rt_ohm"),
                                         ("varactor", "group_fingers"), ("tail", "k_start")])
def test_missing_field_is_named(section, key):
    spec = copy.deepcopy(SPEC)
    del spec[section][key]
    with pytest.raises(SpecError, match=f"{section}.{key} is missing"):
        core.check_spec(spec)


def test_field_just_past_its_range_and_garbled():
    core.check_spec(changed("core", "margin_min", 5.0))
    with pytest.raises(SpecError, match="core.margin_min = 5.01"):
        core.check_spec(changed("core", "margin_min", 5.01))
    with pytest.raises(SpecError, match="must be a number"):
        core.check_spec(changed("tail", "rt_ohm", "16 ohm"))


def test_grouping_must_be_that_of_the_tables():
    with pytest.raises(SpecError, match="group_fingers = 4 differs"):
        core.check_spec(changed("varactor", "group_fingers", 4))
    # whole groups of three, the finger width moved to give the width
    size = core.varactor_size(SPEC, 165.2)
    assert (size["devices"], size["fingers"], size["finger_w_um"]) == (28, 84, 1.965)
    assert size["w_um"] == pytest.approx(165.06) and size["device_w_um"] == pytest.approx(5.895)
    with pytest.raises(SpecError, match="must be positive"):
        core.varactor_size(SPEC, 0.0)


def test_band_edges_in_order():
    with pytest.raises(SpecError, match="must lie under"):
        core.check_spec(changed("band", "f_low_max_ghz", 7.6))


def test_command_line_names_a_missing_file(tmp_path, capsys):
    from duibias.sizing.__main__ import main
    assert main([str(tmp_path / "none.toml")]) == 2
    assert "no such specification file" in capsys.readouterr().err


# resistors, held to ngspice

def test_rppd_piece_against_ngspice(tmp_path):
    deck = "\n".join(["* rppd piece", spice.model_lines("tt", "wcs"), "I1 0 a 1m",
                      "XR a 0 0 rppd w=10u l=2.195u", ".temp 125", ".control", "op", 'echo "va = $&v(a)"',
                      ".endc", ".end", ""])
    simulated = spice.values(spice.run(deck, tmp_path))["va"] / 1e-3
    assert core.rppd_ohm(10.0, 2.195, "wcs", 125) == pytest.approx(simulated, rel=0.03)


def test_rppd_length_refuses_less_than_its_heads():
    with pytest.raises(SpecError, match="heads"):
        core.rppd_length(0.5, 100.0)
    assert core.rppd_ohm(0.5, core.rppd_length(0.5, 1000.0)) == pytest.approx(1000.0, rel=0.01)


def test_tail_resistors_keep_the_ratio():
    resistors = core.size_tail_resistors(SPEC, 55)
    assert resistors["rr_ohm"] / resistors["rt_ohm"] == pytest.approx(55, rel=0.02)
    assert resistors["rt_ohm"] == pytest.approx(SPEC["tail"]["rt_ohm"], rel=0.02)


# static stack, the tail_current row's hand side

def test_static_current_against_the_operating_point(tmp_path):
    corner = core.CORNERS["tt"]
    cells = "\n".join([(ROOT / "netlists" / "inductor2.spice").read_text(), render.bias_netlist(BIAS),
                       *render.vco_netlists(SHIPPED).values()])
    mos, res, vdd, temp = corner
    deck = "\n".join(["* static point", spice.model_lines(mos, res, res), cells, f"Vdd vdd 0 {vdd}",
                      f"Vdda vdda 0 {vdd}", f"Ven en 0 {vdd}", "Vctrl vctrl 0 0",
                      *[f"Vo{index} ib{index} 0 {vdd - 0.5}" for index in range(4)],
                      "Xdut vdd vdda 0 en vctrl outp outn ib0 ib1 ib2 ib3 vco_top", f".temp {temp}",
                      ".control", "op", 'echo "idd = $&i(vdd)"', ".endc", ".end", ""])
    simulated = -spice.values(spice.run(deck, tmp_path))["idd"]
    hand = SHIPPED["static_ma"]["tt"] * 1e-3
    print(f"static core current: hand {hand * 1e3:.3f} mA, ngspice {simulated * 1e3:.3f} mA")
    assert hand == pytest.approx(simulated, rel=0.05)


def test_static_current_falls_with_a_doubled_tail_resistor():
    sizing = copy.deepcopy(SHIPPED)
    point = core.Core(SPEC, sizing, core.CORNERS["tt"])
    gate = SHIPPED["corners"]["tt"]["gate_v"]
    normal = point.static_current(gate)
    sizing["tail"]["rt"]["l_um"] = core.rppd_length(sizing["tail"]["rt"]["w_um"],
                                                    2 * core.rppd_ohm(sizing["tail"]["rt"]["w_um"],
                                                                      sizing["tail"]["rt"]["l_um"]))
    assert point.static_current(gate) < 0.97 * normal


def test_no_static_point_is_an_error():
    point = core.Core(SPEC, copy.deepcopy(SHIPPED), core.CORNERS["ss"])
    with pytest.raises(SpecError, match="no static point"):
        point.static_current(0.0)


# band measurement

def sine(tmp_path, frequency, amplitude, cycles=200, points=40):
    time = np.arange(cycles * points) / (frequency * points)
    path = tmp_path / "band.txt"
    np.savetxt(path, np.column_stack([time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)]))
    return path


def test_oscillation_reads_frequency_and_swing(tmp_path):
    frequency, swing = core.oscillation(sine(tmp_path, 7.3e9, 0.6), 1e-9)
    assert frequency == pytest.approx(7.3e9, rel=1e-3)
    assert swing == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("amplitude", [0.19, 0.0])
def test_a_dead_core_is_an_error(tmp_path, amplitude):
    with pytest.raises(SpecError, match="does not oscillate"):
        core.oscillation(sine(tmp_path, 7.3e9, amplitude), 1e-9)


def test_garbled_band_waveform_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("0 0.1\nnot numbers\n")
    with pytest.raises(ValueError):
        core.oscillation(path, 0.0)


# shipped record

def test_record_meets_its_own_targets():
    limit = SPEC["core"]["current_max_ma"] * (1 - SPEC["core"]["current_margin"])
    assert max(SHIPPED["oscillating_ma"].values()) <= limit
    assert set(SHIPPED["oscillating_ma"]) == set(core.CORNERS)
    assert SHIPPED["rf_swing_ss_vpp"] >= SPEC["core"]["rf_swing_min_vpp"]
    assert SHIPPED["varactor"]["devices"] * SHIPPED["varactor"]["group_fingers"] == SHIPPED["varactor"]["fingers"]
    for name, figures in SHIPPED["corners"].items():
        # behind the coupling capacitors the tank sees the varactors' Q raised by the divider
        assert 5 < figures["varactor_q"] < 40, name


def test_record_names_the_binding_edges():
    edges = SHIPPED["band_edges"]
    assert set(edges) == set(core.CORNERS)
    assert all(set(named) == {"top", "bottom"} for named in edges.values())
    band = SPEC["band"]
    rebuilt = core.band_edges(core.edge_frequencies(edges), band["f_high_min_ghz"] + band["edge_margin_ghz"],
                              band["f_low_max_ghz"] - band["edge_margin_ghz"], tops=tuple(core.CORNERS))
    # the record's slack comes from the unrounded frequencies, the rebuilt one from the rounded
    for corner, named in edges.items():
        for edge, entry in named.items():
            again = rebuilt[corner][edge]
            assert (again["card"], again["ghz"], again["cards_ghz"]) == (entry["card"], entry["ghz"], entry["cards_ghz"])
            assert again["slack_mhz"] == pytest.approx(entry["slack_mhz"], abs=0.11)
    assert SHIPPED["band_shortfall"] == core.band_shortfall(edges)
    trimmed = SHIPPED["band_trim"][f"{SHIPPED['varactor']['w_um']:g}"]
    top, bottom = (core.binding(edges, edge)[1]["slack_mhz"] / 1e3 for edge in ("top", "bottom"))
    assert trimmed == [pytest.approx(top, abs=1e-4), pytest.approx(bottom, abs=1e-4)]


def test_record_holds_the_band_on_both_cards():
    trimmed = SHIPPED["band_trim"][f"{SHIPPED['varactor']['w_um']:g}"]
    assert min(trimmed) >= 0
    assert SHIPPED["band_shortfall"] is None


@pytest.mark.xfail(strict=True, reason="the margin with the RF card's varactor Q stays under 1.5 at ss "
                                       "(misses:vco_margin_budget)")
def test_record_reaches_the_margin_budget():
    for name, figures in SHIPPED["corners"].items():
        assert figures["margin"] >= SPEC["core"]["margin_min"], name


def test_margin_uses_the_rf_card_loss():
    # the same core on the quasi-static card's Q has the varactor's loss alone taken out
    tank = core.tank_model.design(SPEC)
    point = core.Core(SPEC, SHIPPED, core.CORNERS["ss"])
    current = point.static_current(SHIPPED["corners"]["ss"]["gate_v"])
    rf = core.tank_at(SPEC, SHIPPED, tank, point, current, 1.2, "ss", rounds=1)
    plain = core.tank_at(SPEC, SHIPPED, tank, point, current, 1.2, "ss", rounds=1, card="qs")
    assert rf["margin"] == pytest.approx(SHIPPED["corners"]["ss"]["margin"], rel=1e-3)
    assert rf["varactor_q"] == pytest.approx(SHIPPED["corners"]["ss"]["varactor_q"], rel=1e-2)
    assert plain["varactor_q"] > 1000
    # parallel losses: 1/Rp = 1/Rp_spiral + 1/Rp_varactor
    assert 1 / rf["rp_ohm"] == pytest.approx(1 / rf["rp_spiral_ohm"] + 1 / rf["rp_varactor_ohm"], rel=1e-9)
    assert rf["rp_spiral_ohm"] == pytest.approx(plain["rp_spiral_ohm"], rel=1e-9)
    assert rf["margin"] < 0.9 * plain["margin"]


# edges on both varactor cards

LOW, HIGH = 7.06, 7.55


def frequencies(bottoms, top=(7.60, 7.61)):
    """Band frequencies (Hz) with the given bottoms (GHz, qs and rf) at every corner and the top at ff."""
    found = {("ff", 0.0, card): value * 1e9 for card, value in zip(core.CARDS, top)}
    for name in core.CORNERS:
        found.update({(name, 1.2, card): value * 1e9 for card, value in zip(core.CARDS, bottoms)})
    return found


@pytest.mark.parametrize("order", [(7.00, 7.05), (7.05, 7.00)])
def test_edges_take_the_higher_bottom_and_the_lower_top(order):
    edges = core.band_edges(frequencies(order, top=(order[0] + 0.58, order[1] + 0.58)), HIGH, LOW)
    higher = core.CARDS[order.index(max(order))]
    lower = core.CARDS[order.index(min(order))]
    for name in core.CORNERS:
        assert edges[name]["bottom"]["card"] == higher
        assert edges[name]["bottom"]["ghz"] == pytest.approx(7.05)
        assert edges[name]["bottom"]["slack_mhz"] == pytest.approx(10.0)
        assert edges[name]["bottom"]["cards_ghz"] == {card: pytest.approx(value) for card, value in zip(core.CARDS, order)}
    assert edges["ff"]["top"]["card"] == lower
    assert edges["ff"]["top"]["slack_mhz"] == pytest.approx(30.0)
    assert "top" not in edges["tt"] and "top" not in edges["ss"]


def test_the_binding_edge_is_the_least_slack_over_the_corners():
    found = frequencies((7.00, 7.01))
    found[("ss", 1.2, "qs")] = 7.03e9
    found[("tt", 1.2, "rf")] = 7.04e9
    edges = core.band_edges(found, HIGH, LOW)
    assert core.binding(edges, "bottom") == ("tt", edges["tt"]["bottom"])
    assert edges["ss"]["bottom"]["card"] == "qs" and edges["tt"]["bottom"]["card"] == "rf"
    found[("ss", 1.2, "qs")] = 7.045e9
    assert core.binding(core.band_edges(found, HIGH, LOW), "bottom")[0] == "ss"


@pytest.mark.parametrize("offset_mhz, holds", [(0.1, False), (-0.1, True)])
def test_a_bottom_just_past_its_target(offset_mhz, holds):
    found = frequencies((7.00, 7.01))
    found["tt", 1.2, "rf"] = (LOW + offset_mhz / 1e3) * 1e9
    edges = core.band_edges(found, HIGH, LOW)
    shortfall = core.band_shortfall(edges)
    assert edges["tt"]["bottom"]["slack_mhz"] == pytest.approx(-offset_mhz)
    if holds:
        assert shortfall is None
    else:
        assert shortfall == {"edge": "bottom", "corner": "tt", "card": "rf", "mhz": pytest.approx(0.1)}


@pytest.mark.parametrize("offset_mhz, holds", [(-0.1, False), (0.1, True)])
def test_a_top_just_past_its_target(offset_mhz, holds):
    edges = core.band_edges(frequencies((7.00, 7.01), top=(HIGH + offset_mhz / 1e3, 7.60)), HIGH, LOW)
    shortfall = core.band_shortfall(edges)
    assert edges["ff"]["top"]["slack_mhz"] == pytest.approx(offset_mhz)
    if holds:
        assert shortfall is None
    else:
        assert shortfall == {"edge": "top", "corner": "ff", "card": "qs", "mhz": pytest.approx(0.1)}


@pytest.mark.parametrize("missing, message", [(("ss", 1.2, "rf"), "no bottom .* at ss on the rf card"),
                                              (("ff", 0.0, "qs"), "no top .* at ff on the qs card")])
def test_edges_with_a_card_missing_fail(missing, message):
    found = frequencies((7.00, 7.01))
    del found[missing]
    with pytest.raises(SpecError, match=message):
        core.band_edges(found, HIGH, LOW)


def test_edges_with_a_corner_missing_or_garbled_fail():
    found = {case: value for case, value in frequencies((7.00, 7.01)).items() if case[0] != "tt"}
    with pytest.raises(SpecError, match="no bottom .* at tt on the qs card"):
        core.band_edges(found, HIGH, LOW)
    with pytest.raises(SpecError, match="no top .* at tt"):
        core.band_edges(frequencies((7.00, 7.01)), HIGH, LOW, tops=tuple(core.CORNERS))
    for value in (float("nan"), "7.0e9", -7.0e9):
        found = frequencies((7.00, 7.01))
        found[("ss", 1.2, "qs")] = value
        with pytest.raises(SpecError, match="at ss on the qs card is .*, not a frequency"):
            core.band_edges(found, HIGH, LOW)


def test_band_deck_on_the_rf_card():
    sizing = dict(copy.deepcopy(SHIPPED), rp_ohm_hand=300.0)
    plain = core.band_deck(sizing, BIAS, core.CORNERS["tt"], 1.2)
    rf = core.band_deck(sizing, BIAS, core.CORNERS["tt"], 1.2, scales={"XVP": 0.84, "XVN": 0.82})
    lines = [line for line in rf.splitlines() if "rfmode=1" in line]
    devices = SHIPPED["varactor"]["devices"]
    assert [line.split()[0] for line in lines] == ["XVP", "XVN"]
    assert f"m={devices * 0.84:g}" in lines[0] and f"m={devices * 0.82:g}" in lines[1]
    assert "rfmode" not in plain
    assert [line for line in rf.splitlines() if "rfmode" not in line] == \
        [line for line in plain.splitlines() if not line.startswith(("XVP", "XVN"))]


# band trim and the choice of k, on fake transients

# the RF card's bottom over the signed-off card's at the k = 61 record
RF_BOTTOM = {"tt": 1.0140, "ss": 0.9904, "ff": 1.0210}
# the signed-off card's bottom of each corner from the tt bottom (GHz)
QS_BOTTOM = {"tt": 0.0, "ss": 0.04, "ff": -0.06}


def fake_band(monkeypatch, top_at_160, bottom_at_160, per_um=(0.0045, 0.0095), rf_swing=0.9):
    """Band runs whose edges fall linearly with the varactor's width, as the transients do.

    The RF card's top lies 10 MHz over the signed-off card's, and its bottom
    is binding at tt, so a trim that read one card would stop on the wrong edge.
    """
    calls = []

    def runs(sizing, bias, folder, corners=core.CORNERS, cases=None):
        width = sizing["varactor"]["w_um"]
        calls.append(width)
        top = top_at_160 - per_um[0] * (width - 160)
        bottom = bottom_at_160 - per_um[1] * (width - 160)
        found = {("ff", 0.0, "qs"): (top * 1e9, 1.5, 1.5e-3), ("ff", 0.0, "rf"): ((top + 0.01) * 1e9, 1.3, 1.6e-3)}
        for name in corners:
            qs = bottom + QS_BOTTOM[name]
            found[name, 1.2, "qs"] = (qs * 1e9, 1.2, 1.5e-3)
            found[name, 1.2, "rf"] = (qs * RF_BOTTOM[name] * 1e9, rf_swing if name == "ss" else 1.1, 1.6e-3)
        return found

    monkeypatch.setattr(core, "band_runs", runs)
    return calls


def test_trim_finds_equal_slack_at_the_binding_edges_of_both_cards(monkeypatch):
    calls = fake_band(monkeypatch, 7.62, 7.00)
    tank = core.tank_model.design(SPEC)
    start = core.assemble(SPEC, 32, 160, 85, tank)
    final = core.trim_band(SPEC, start, BIAS, tank, "unused", HIGH, LOW, progress=lambda text: None)
    top, bottom = final["band_trim"][f"{final['varactor']['w_um']:g}"]
    # equal slack where 0.07 - 0.0045 x = 7.06 - 1.014 (7.00 - 0.0095 x), x = 7.64 um more
    assert final["varactor"]["w_um"] == pytest.approx(167.64, abs=0.3)
    assert min(top, bottom) > 0.03 and len(calls) <= 3
    assert core.binding(final["band_edges"], "bottom")[0] == "tt"
    assert final["band_edges"]["tt"]["bottom"]["card"] == "rf" and final["band_edges"]["ss"]["bottom"]["card"] == "qs"
    assert final["band_edges"]["ff"]["top"]["card"] == "qs"
    assert final["band_shortfall"] is None and final["rf_swing_ss_vpp"] == 0.9
    # the current is the signed-off card's, as the tune bench reads it
    assert final["oscillating_ma"] == {name: 1.5 for name in core.CORNERS}


def test_trim_ships_the_least_miss_on_a_band_it_cannot_meet(monkeypatch):
    # the first secant step undershoots, the second sees the lines, and the third goes to equal slack
    calls = fake_band(monkeypatch, 7.50, 7.20, per_um=(0.009, 0.019))
    tank = core.tank_model.design(SPEC)
    start = core.assemble(SPEC, 32, 160, 85, tank)
    said = []
    final = core.trim_band(SPEC, start, BIAS, tank, "unused", HIGH, LOW, progress=said.append)
    # -0.05 - 0.009 x = 7.06 - 1.014 (7.20 - 0.019 x) at x = 6.75 um, a miss of 111 MHz at both edges
    assert len(calls) == 3
    assert final["varactor"]["w_um"] == pytest.approx(166.75, abs=0.5)
    assert final["band_shortfall"]["mhz"] == pytest.approx(111, abs=3)
    assert (final["band_shortfall"]["corner"], final["band_shortfall"]["card"]) in (("ff", "qs"), ("tt", "rf"))
    assert any("cannot be held" in line for line in said)


def fake_trim(monkeypatch, shortfall=lambda k: 0.0, swing=lambda k: 1.0, current=lambda k: 1.5):
    """A trim whose band misses by shortfall(k) MHz at the tt bottom on the RF card (none at or under 0),
    with the RF swing at ss and the oscillating current of every corner given per k."""
    tried = []

    def trim(spec, sizing, bias, tank, folder, high_target, low_target, progress=print):
        k = sizing["tail"]["k"]
        tried.append(k)
        found = frequencies((7.00, 7.01))
        found["tt", 1.2, "rf"] = (low_target + shortfall(k) / 1e3) * 1e9
        edges = core.band_edges(found, high_target, low_target)
        return dict(sizing, band_trim={f"{sizing['varactor']['w_um']:g}": [0.01, 0.01]}, band_edges=edges,
                    band_shortfall=core.band_shortfall(edges), rf_swing_ss_vpp=swing(k),
                    oscillating_ma={name: current(k) for name in core.CORNERS})

    def runs(sizing, bias, folder, corners=core.CORNERS, cases=None):
        return {case: (7.7e9, 1.0, 1.8e-3) for case in cases}

    # the shipped gate voltages stand in for the itail operating points, and the hand varactor is not needed
    gates = {name: (figures["itail_ua"] * 1e-6, figures["gate_v"]) for name, figures in SHIPPED["corners"].items()}
    monkeypatch.setattr(core.Reference, "at", lambda self, name, corner, sizing, scale=1.0: gates.get(name, gates["ff"]))
    monkeypatch.setattr(core, "hand_varactor", lambda *args: 120.0)
    monkeypatch.setattr(core, "trim_band", trim)
    monkeypatch.setattr(core, "band_runs", runs)
    return tried


def search(tmp_path, k_start, k_step, said=None):
    spec = copy.deepcopy(SPEC)
    spec["tail"].update(k_start=k_start, k_step=k_step)
    return core.size_vco(spec, BIAS, tmp_path, progress=(said.append if said is not None else lambda text: None))


@pytest.mark.parametrize("limit, expected", [(55, [62, 57, 52, 54, 55, 56]), (68, [62, 67, 72, 69, 68])])
def test_k_search_keeps_the_greatest_k_that_holds(monkeypatch, tmp_path, limit, expected):
    tried = fake_trim(monkeypatch, shortfall=lambda k: 3.0 * (k - limit))
    sizing = search(tmp_path, 62, 5)
    assert sizing["tail"]["k"] == limit and sizing["band_shortfall"] is None
    assert tried == expected
    assert [entry["k"] for entry in sizing["k_passes"]] == expected
    # the tops at tt and ss join the record from the final runs
    assert set(sizing["band_edges"]["tt"]) == {"top", "bottom"} and sizing["band_edges"]["ss"]["top"]["ghz"] == 7.7


def test_k_search_with_the_rf_swing_failing_at_low_k(monkeypatch, tmp_path):
    # 0.79 Vpp at k = 59 lies just under the 0.8 Vpp floor, 0.80 at k = 60 on it
    tried = fake_trim(monkeypatch, shortfall=lambda k: 3.0 * (k - 64), swing=lambda k: round(0.8 + 0.01 * (k - 60), 3))
    sizing = search(tmp_path, 57, 5)
    assert tried == [57, 62, 67, 64, 65] and sizing["tail"]["k"] == 64
    assert [entry["outcome"] for entry in sizing["k_passes"]] == ["swing", "holds", "band", "holds", "band"]


def test_k_search_where_no_k_holds_ships_the_least_shortfall(monkeypatch, tmp_path):
    said = []
    tried = fake_trim(monkeypatch, shortfall=lambda k: 5.0 + 2.0 * abs(k - 61))
    sizing = search(tmp_path, 61, 1, said)
    assert tried == [61, 60, 62] and sizing["tail"]["k"] == 61
    assert sizing["band_shortfall"] == {"edge": "bottom", "corner": "tt", "card": "rf", "mhz": 5.0}
    assert sizing["band_edges"]["tt"]["bottom"]["slack_mhz"] == -5.0
    assert any("k = 61 is shipped, band short by 5.0 MHz at the bottom at tt on the rf card" in line for line in said)
    assert [entry["band_shortfall"]["mhz"] for entry in sizing["k_passes"]] == [5.0, 7.0, 7.0]


def test_k_search_walks_down_until_the_rf_swing_fails(monkeypatch, tmp_path):
    tried = fake_trim(monkeypatch, shortfall=lambda k: 5.0 + 2.0 * (k - 57), swing=lambda k: 0.79 if k < 58 else 0.85)
    sizing = search(tmp_path, 61, 1)
    assert tried == [61, 60, 59, 58, 57] and sizing["tail"]["k"] == 58
    assert sizing["band_shortfall"]["mhz"] == 7.0 and sizing["k_passes"][-1]["outcome"] == "swing"


@pytest.mark.parametrize("lower, expected", [(4.0, 60), (5.0, 61), (6.0, 61)])
def test_k_search_breaks_a_tie_towards_the_greater_k(monkeypatch, tmp_path, lower, expected):
    tried = fake_trim(monkeypatch, shortfall=lambda k: {61: 5.0, 60: lower}.get(k, 9.0))
    sizing = search(tmp_path, 61, 1)
    assert sizing["tail"]["k"] == expected
    assert tried == ([61, 60, 59] if lower < 5.0 else [61, 60, 62])


def test_a_dead_core_makes_its_k_infeasible(monkeypatch, tmp_path):
    tried = fake_trim(monkeypatch)
    trim = core.trim_band

    def dying(spec, sizing, *args, **kwargs):
        if sizing["tail"]["k"] > 60:
            tried.append(sizing["tail"]["k"])
            raise core.DeadCoreError(f"band: the core at k = {sizing['tail']['k']} does not oscillate")
        return trim(spec, sizing, *args, **kwargs)

    monkeypatch.setattr(core, "trim_band", dying)
    sizing = search(tmp_path, 62, 5)
    assert sizing["tail"]["k"] == 60 and tried == [62, 57, 59, 60, 61]
    assert "does not oscillate" in sizing["k_passes"][0]["band"]


def test_a_core_dead_on_the_rf_card_at_ss_has_too_little_current(monkeypatch, tmp_path):
    tried = fake_trim(monkeypatch, shortfall=lambda k: 3.0 * (k - 62))
    trim = core.trim_band

    def dying(spec, sizing, *args, **kwargs):
        if sizing["tail"]["k"] < 60:
            tried.append(sizing["tail"]["k"])
            raise core.DeadCoreError("band: the core does not oscillate", core.RF_SWING_CASE)
        return trim(spec, sizing, *args, **kwargs)

    monkeypatch.setattr(core, "trim_band", dying)
    sizing = search(tmp_path, 57, 5)
    assert tried == [57, 62, 67, 64, 63] and sizing["tail"]["k"] == 62
    assert sizing["k_passes"][0]["outcome"] == "swing"


def test_the_pass_limit_is_reported(monkeypatch, tmp_path):
    said = []
    fake_trim(monkeypatch, shortfall=lambda k: k - 80.0)
    sizing = search(tmp_path, 40, 5, said)
    assert len(sizing["k_passes"]) == core.PASSES and sizing["tail"]["k"] == 75
    assert any("limit of 8 passes ended the search" in line for line in said)


@pytest.mark.parametrize("current, swing", [(1.95, 1.0), (1.5, 0.5)])
def test_k_search_with_no_k_that_holds_the_swing_and_current_fails(monkeypatch, tmp_path, current, swing):
    # the limit is 2.0 mA less 5 %, 1.9 mA
    fake_trim(monkeypatch, shortfall=lambda k: 5.0, swing=lambda k: swing, current=lambda k: current)
    with pytest.raises(SpecError, match="no k tried holds the RF swing at ss and the current"):
        search(tmp_path, 61, 1)


def test_a_current_just_under_its_limit_holds(monkeypatch, tmp_path):
    fake_trim(monkeypatch, shortfall=lambda k: 3.0 * (k - 61), current=lambda k: 1.9 if k <= 61 else 1.91)
    assert search(tmp_path, 61, 1)["tail"]["k"] == 61


# confirmation of the committed record, on fake transients

def fake_runs(monkeypatch):
    """Band runs whose frequencies move with k and the varactor, for the search and the confirmation alike."""
    def runs(sizing, bias, folder, corners=core.CORNERS, cases=None):
        width, k = sizing["varactor"]["w_um"], sizing["tail"]["k"]
        if cases is None:
            cases = [("ff", 0.0, card) for card in core.CARDS] + [(name, 1.2, card) for name in corners
                                                                  for card in core.CARDS]
        found = {}
        for name, vctrl, card in cases:
            ghz = (7.62 if vctrl == 0.0 else 7.10) - 0.009 * (width - 160) - 0.002 * (k - 60)
            found[name, vctrl, card] = (ghz * (1.01 if card == "rf" and vctrl else 1.0) * 1e9, 0.9 + 0.01 * k,
                                        1e-3 + 1e-5 * k)
        return found

    gates = {name: (figures["itail_ua"] * 1e-6, figures["gate_v"]) for name, figures in SHIPPED["corners"].items()}
    monkeypatch.setattr(core.Reference, "at", lambda self, name, corner, sizing, scale=1.0: gates.get(name, gates["ff"]))
    monkeypatch.setattr(core, "hand_varactor", lambda *args: 120.0)
    monkeypatch.setattr(core, "band_runs", runs)


@pytest.fixture
def searched(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    spec = copy.deepcopy(SPEC)
    spec["tail"].update(k_start=60, k_step=1)
    return spec, json.loads(json.dumps(core.size_vco(spec, BIAS, tmp_path / "search", progress=lambda text: None)))


def test_confirmation_gives_the_searched_record(searched, tmp_path):
    spec, record = searched
    assert len(record["k_passes"]) > 1
    confirmed = core.confirm_vco(spec, BIAS, tmp_path / "confirm", copy.deepcopy(record), progress=lambda text: None)
    assert json.loads(json.dumps(confirmed)) == record


def test_confirmation_of_another_trim_fails(searched, tmp_path):
    spec, record = searched
    entry = f"{record['varactor']['w_um']:g}"
    record["band_trim"][entry] = [record["band_trim"][entry][0] + 0.001, record["band_trim"][entry][1]]
    with pytest.raises(SpecError, match="the committed trim holds"):
        core.confirm_vco(spec, BIAS, tmp_path / "confirm", record, progress=lambda text: None)


def test_confirmation_of_other_pairs_fails(searched, tmp_path):
    spec, record = searched
    record["pair"]["nmos"]["fingers"] += 2
    with pytest.raises(SpecError, match="the pairs come out at"):
        core.confirm_vco(spec, BIAS, tmp_path / "confirm", record, progress=lambda text: None)


@pytest.mark.parametrize("key", ["tail", "band_trim", "k_passes"])
def test_confirmation_of_a_record_without_its_search_fails(searched, tmp_path, key):
    spec, record = searched
    del record[key]
    with pytest.raises(SpecError, match="lacks what a confirmation needs"):
        core.confirm_vco(spec, BIAS, tmp_path / "confirm", record, progress=lambda text: None)


def test_confirmation_of_the_bias_is_refused(tmp_path, capsys):
    from duibias.sizing.__main__ import main
    assert main([str(ROOT / "specs" / "bias.toml"), "--confirm", str(ROOT / "netlists" / "vco.json"),
                 "--output", str(tmp_path / "bias.json")]) == 2
    assert "--confirm derives a VCO record again" in capsys.readouterr().err


def test_mean_current_of_a_band_run(tmp_path):
    path = tmp_path / "band.txt"
    time = np.linspace(0, 40e-9, 401)
    np.savetxt(path, np.column_stack([time, np.sin(time * 4e10), time, 1.5e-3 + 1e-4 * np.sin(time * 4e10)]))
    assert core.mean_current(path, 25e-9) == pytest.approx(1.5e-3, rel=2e-3)
    np.savetxt(path, np.column_stack([time, np.sin(time * 4e10)]))
    with pytest.raises(SpecError, match="no supply current"):
        core.mean_current(path, 25e-9)
    np.savetxt(path, np.column_stack([time, time, time, time]))
    with pytest.raises(SpecError, match="no current after"):
        core.mean_current(path, 50e-9)


# hand checks against transients

def edge(tmp_path, name, vctrl, extra=()):
    sizing = copy.deepcopy(SHIPPED)
    sizing["rp_ohm_hand"] = SHIPPED["rp_ohm"]
    folder = tmp_path / "_".join([name, f"{vctrl:g}", *(line.split()[-1] for line in extra)])
    spice.run(core.band_deck(sizing, BIAS, core.CORNERS[name], vctrl, extra=extra), folder)
    return folder / "band.txt"


@pytest.mark.xfail(strict=True, reason="at k = 99 the hand varactor is 150 um against the trimmed 226.3 um "
                                       "(misses:vco_hand_varactor)")
def test_hand_varactor_lands_near_the_trimmed_one():
    assert SHIPPED["hand_varactor_w_um"] == pytest.approx(SHIPPED["varactor"]["w_um"], rel=0.20)


def test_frequency_from_l_and_c_against_a_transient_at_tt(tmp_path):
    """The hand band at tt, with the drawn pairs' capacitance averaged over the swing, within 3 %."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        paths = list(pool.map(lambda vctrl: edge(tmp_path, "tt", vctrl), (0.0, 1.2)))
    top, bottom = (core.oscillation(path, core.BAND_RUN["from_ns"] * 1e-9)[0] / 1e9 for path in paths)
    hand = SHIPPED["corners"]["tt"]
    print(f"tt band: hand {hand['f_low_ghz']:.3f} to {hand['f_high_ghz']:.3f} GHz, "
          f"transient {bottom:.3f} to {top:.3f} GHz")
    assert hand["f_high_ghz"] == pytest.approx(top, rel=0.03)
    assert hand["f_low_ghz"] == pytest.approx(bottom, rel=0.03)


def test_start_up_margin_against_the_resistance_that_stops_the_core(tmp_path):
    """A tank resistor 20 % under the hand hold resistance kills the core at ss, 20 % over it does not.

    Just over the hold resistance the core settles at a small swing, so any
    swing over 0.1 Vpp counts, far above the noise the source drives.
    """
    from concurrent.futures import ThreadPoolExecutor
    hold = SHIPPED["hold_ohm"]["ss"]

    def run(scale):
        path = edge(tmp_path, "ss", 1.2, (f"Rhold outp outn {hold * scale:.1f}",))
        try:
            core.oscillation(path, core.BAND_RUN["from_ns"] * 1e-9, floor=0.1)
            return True
        except SpecError:
            return False

    with ThreadPoolExecutor(2) as pool:
        under, over = pool.map(run, (0.8, 1.2))
    assert (under, over) == (False, True)


def test_a_lower_floor_takes_a_small_swing(tmp_path):
    path = sine(tmp_path, 7.0e9, 0.06)
    with pytest.raises(SpecError):
        core.oscillation(path, 1e-9)
    assert core.oscillation(path, 1e-9, floor=0.1)[1] == pytest.approx(0.12, rel=0.01)
    with pytest.raises(SpecError):
        core.oscillation(path, 1e-9, floor=0.13)


# start-up delay from half the noise current

def startup_settle(folder, scale):
    """t_settle (s) of the startup bench at tt with vctrl at 1.2 V, 100 ns after the edge, the noise scaled."""
    index = render.STARTUP["vctrl"].index(1.2)
    typical = common.Crossing("tt", *core.CORNERS["tt"])
    text = render.startup_bench(SHIPPED, index, run_ns=100, noise_scale=scale)
    run = folder / f"noise_{scale:g}"
    spice.run(common.deck(text, common.cells(), typical, capacitors=True), run)
    time, difference = measure.read_waveform(run / f"startup{index}.txt")
    return measure.settle_from_edge(time, difference, render.STARTUP["edge_ns"] * 1e-9)


@pytest.fixture(scope="module")
def half_noise_delay(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    folder = tmp_path_factory.mktemp("startup")
    with ThreadPoolExecutor(2) as pool:
        full, half = pool.map(lambda scale: startup_settle(folder, scale), (1.0, 0.5))
    tau, parts = core.growth_constant(SPEC, SHIPPED, "tt", 1.2)
    print(f"start-up at tt, vctrl 1.2 V: t_settle {full * 1e9:.3f} ns, {half * 1e9:.3f} ns with half the noise; "
          f"C_diff {parts['c_diff_ff']:.0f} fF, Rp {parts['rp_ohm']:.0f} ohm, margin {parts['margin']:.2f}, "
          f"C_diff/G {tau * 1e12:.0f} ps")
    return half - full, tau


# The amplitude grows as exp(t G / 2 C_diff), so its growth time constant is
# 2 C_diff/G and half the seed current costs 2 C_diff/G ln 2. The first test was
# written with tau = C_diff/G, the stored energy's time constant, and fails by
# that factor; it stays as a listed miss.
# both tests of the pair of start-up runs on one worker, so the runs are made once
@pytest.mark.xdist_group("half_noise")
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="C_diff/G is the energy's time constant, and the delay is about twice C_diff/G ln 2 "
                          "(misses:startup_hand_tau)")
def test_half_the_noise_delays_start_up_by_tau_ln_2(half_noise_delay):
    delay, tau = half_noise_delay
    print(f"delay {delay * 1e12:.0f} ps against tau ln 2 = {tau * math.log(2) * 1e12:.0f} ps")
    assert delay == pytest.approx(tau * math.log(2), rel=0.3)


@pytest.mark.xdist_group("half_noise")
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="on the k = 99 record with the varactor network, half the noise moves t_settle by -126 ps "
                          "against 2 tau ln 2 = 156 ps (misses:startup_noise_delay)")
def test_half_the_noise_delays_start_up_by_the_envelope_constant(half_noise_delay):
    delay, tau = half_noise_delay
    print(f"delay {delay * 1e12:.0f} ps against 2 tau ln 2 = {2 * tau * math.log(2) * 1e12:.0f} ps")
    assert delay == pytest.approx(2 * tau * math.log(2), rel=0.3)


# planted fault

def test_doubled_tail_patch_doubles_every_segment(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "vco.json").write_text((ROOT / "netlists" / "vco.json").read_text())
    patch = ROOT / "tests" / "faults" / "tail_resistor_doubled.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    planted = json.loads((tmp_path / "netlists" / "vco.json").read_text())["tail"]["rt"]
    shipped = SHIPPED["tail"]["rt"]
    assert planted["count"] == shipped["count"] and planted["w_um"] == shipped["w_um"]
    for res, temp in (("typ", 27), ("wcs", 125), ("bcs", -40)):
        ratio = core.rppd_ohm(planted["w_um"], planted["l_um"], res, temp) / core.rppd_ohm(
            shipped["w_um"], shipped["l_um"], res, temp)
        assert ratio == pytest.approx(2.0, rel=0.015), res
