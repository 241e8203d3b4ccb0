"""Tests of the VCO core sizing: its specification, resistors, static stack and band measurement."""

import copy
import json
import math
import subprocess

import numpy as np
import pytest

from duibias import crossings, measure, render, spice, vco_crossings
from duibias.sizing import core
from duibias.sizing.common import ROOT, SpecError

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
    trimmed = SHIPPED["band_trim"][f"{SHIPPED['varactor']['w_um']:g}"]
    assert min(trimmed) >= 0
    assert SHIPPED["varactor"]["devices"] * SHIPPED["varactor"]["group_fingers"] == SHIPPED["varactor"]["fingers"]
    for name, figures in SHIPPED["corners"].items():
        assert 5 < figures["varactor_q"] < 20, name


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


# band trim and the choice of k, on fake transients

def fake_band(monkeypatch, top_at_160, bottom_at_160, per_um=(0.0045, 0.0095), current=1.5e-3):
    """Band runs whose edges fall linearly with the varactor's width, as the transients do."""
    calls = []

    def runs(sizing, bias, folder, corners=core.CORNERS, cases=None):
        width = sizing["varactor"]["w_um"]
        calls.append(width)
        top = (top_at_160 - per_um[0] * (width - 160)) * 1e9
        bottom = (bottom_at_160 - per_um[1] * (width - 160)) * 1e9
        return {("ff", 0.0): (top, 1.5, current), **{(name, 1.2): (bottom, 1.2, current) for name in corners}}

    monkeypatch.setattr(core, "band_runs", runs)
    return calls


def test_trim_finds_equal_slack_at_both_edges(monkeypatch):
    calls = fake_band(monkeypatch, 7.62, 7.10)
    tank = core.tank_model.design(SPEC)
    start = core.assemble(SPEC, 32, 160, 85, tank)
    final = core.trim_band(SPEC, start, BIAS, tank, "unused", 7.55, 7.06, progress=lambda text: None)
    top, bottom = final["band_trim"][f"{final['varactor']['w_um']:g}"]
    # equal slack where 0.07 - 0.0045 x = -0.04 + 0.0095 x, x = 7.86 um more
    assert final["varactor"]["w_um"] == pytest.approx(167.86, abs=0.2)
    assert min(top, bottom) > 0.03 and len(calls) <= 3
    assert final["oscillating_ma"] == {name: 1.5 for name in core.CORNERS}


def test_trim_stops_early_on_a_band_it_cannot_meet(monkeypatch):
    # the first secant step undershoots, so the second sees the lines and stops
    calls = fake_band(monkeypatch, 7.50, 7.20, per_um=(0.009, 0.019))
    tank = core.tank_model.design(SPEC)
    start = core.assemble(SPEC, 32, 160, 85, tank)
    with pytest.raises(core.BandError, match="miss both edges by"):
        core.trim_band(SPEC, start, BIAS, tank, "unused", 7.55, 7.06, progress=lambda text: None)
    assert len(calls) == 2


def fake_trim(monkeypatch, holds):
    """A trim in which k holds the band and the current when holds(k) is true."""
    tried = []

    def trim(spec, sizing, bias, tank, folder, high_target, low_target, progress=print):
        k = sizing["tail"]["k"]
        tried.append(k)
        if not holds(k):
            raise core.BandError(f"band: k = {k} misses")
        return dict(sizing, band_trim={f"{sizing['varactor']['w_um']:g}": [0.01, 0.01]},
                    oscillating_ma={name: 1.5 for name in core.CORNERS})

    # the shipped gate voltages stand in for the itail operating points, and the hand varactor is not needed
    gates = {name: (figures["itail_ua"] * 1e-6, figures["gate_v"]) for name, figures in SHIPPED["corners"].items()}
    monkeypatch.setattr(core.Reference, "at", lambda self, name, corner, sizing, scale=1.0: gates.get(name, gates["ff"]))
    monkeypatch.setattr(core, "hand_varactor", lambda *args: 120.0)
    monkeypatch.setattr(core, "trim_band", trim)
    monkeypatch.setattr(core, "band_runs", lambda *args, **kwargs: {("peak", 0.0): (7e9, 1.0, 1.8e-3)})
    return tried


@pytest.mark.parametrize("limit, expected", [(55, [62, 57, 52, 54, 55, 56]), (68, [62, 67, 72, 69, 68])])
def test_k_search_keeps_the_greatest_k_that_holds(monkeypatch, tmp_path, limit, expected):
    tried = fake_trim(monkeypatch, lambda k: k <= limit)
    spec = copy.deepcopy(SPEC)
    spec["tail"].update(k_start=62, k_step=5)
    sizing = core.size_vco(spec, BIAS, tmp_path, progress=lambda text: None)
    assert sizing["tail"]["k"] == limit
    assert tried == expected
    assert [entry["k"] for entry in sizing["k_passes"]] == expected


def test_a_dead_core_makes_its_k_infeasible(monkeypatch, tmp_path):
    tried = []

    def trim(spec, sizing, bias, tank, folder, high_target, low_target, progress=print):
        k = sizing["tail"]["k"]
        tried.append(k)
        if k > 60:
            raise core.DeadCoreError(f"band: the core at k = {k} does not oscillate")
        return dict(sizing, band_trim={f"{sizing['varactor']['w_um']:g}": [0.01, 0.01]},
                    oscillating_ma={name: 1.5 for name in core.CORNERS})

    fake_trim(monkeypatch, lambda k: True)
    monkeypatch.setattr(core, "trim_band", trim)
    spec = copy.deepcopy(SPEC)
    spec["tail"].update(k_start=62, k_step=5)
    sizing = core.size_vco(spec, BIAS, tmp_path, progress=lambda text: None)
    assert sizing["tail"]["k"] == 60 and tried == [62, 57, 59, 60, 61]
    assert "does not oscillate" in sizing["k_passes"][0]["band"]


def test_the_pass_limit_is_reported(monkeypatch, tmp_path):
    said = []
    fake_trim(monkeypatch, lambda k: k <= 80)
    spec = copy.deepcopy(SPEC)
    spec["tail"].update(k_start=40, k_step=5)
    sizing = core.size_vco(spec, BIAS, tmp_path, progress=said.append)
    assert len(sizing["k_passes"]) == core.PASSES and sizing["tail"]["k"] == 75
    assert any("limit of 8 passes ended the search" in line for line in said)


def test_k_search_with_no_k_that_holds_fails(monkeypatch, tmp_path):
    fake_trim(monkeypatch, lambda k: False)
    with pytest.raises(SpecError, match="no k tried meets the band"):
        core.size_vco(SPEC, BIAS, tmp_path, progress=lambda text: None)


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


def test_frequency_from_l_and_c_against_a_transient_at_tt(tmp_path):
    """The hand band at tt, with the pairs' capacitance at the static point, within 10 %."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        paths = list(pool.map(lambda vctrl: edge(tmp_path, "tt", vctrl), (0.0, 1.2)))
    top, bottom = (core.oscillation(path, core.BAND_RUN["from_ns"] * 1e-9)[0] / 1e9 for path in paths)
    hand = SHIPPED["corners"]["tt"]
    print(f"tt band: hand {hand['f_low_ghz']:.3f} to {hand['f_high_ghz']:.3f} GHz, "
          f"transient {bottom:.3f} to {top:.3f} GHz")
    assert hand["f_high_ghz"] == pytest.approx(top, rel=0.10)
    assert hand["f_low_ghz"] == pytest.approx(bottom, rel=0.10)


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
    typical = crossings.Crossing("tt", *core.CORNERS["tt"])
    text = render.startup_bench(SHIPPED, index, run_ns=100, noise_scale=scale)
    run = folder / f"noise_{scale:g}"
    spice.run(crossings.deck(text, vco_crossings.cells(), typical, capacitors=True), run)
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
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="C_diff/G is the energy's time constant, and the delay is about twice C_diff/G ln 2 "
                          "(misses:startup_hand_tau)")
def test_half_the_noise_delays_start_up_by_tau_ln_2(half_noise_delay):
    delay, tau = half_noise_delay
    print(f"delay {delay * 1e12:.0f} ps against tau ln 2 = {tau * math.log(2) * 1e12:.0f} ps")
    assert delay == pytest.approx(tau * math.log(2), rel=0.3)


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
