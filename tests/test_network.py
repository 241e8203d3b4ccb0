import copy
import math

import numpy as np
import pytest

from duibias import render, spice, varactor
from duibias.sizing import core
from duibias.sizing import network
from duibias.sizing.common import SpecError
from duibias.studies import varactor_bus

SPEC = core.read_spec()
GROUP = {"device_w_um": 5.925, "devices": 25}


# rhigh and cap_cmim

def test_rhigh_fit_against_the_kit(tmp_path):
    lines = ["* rhigh against the fit", spice.model_lines("tt", "typ"), ".temp 27"]
    cases = [(0.5, 97.91, 12), (1.0, 1.92, 0), (0.5, 370.5, 0)]
    for index, (width, length, bends) in enumerate(cases):
        lines += [f"v{index} a{index} 0 1", f"x{index} a{index} 0 0 rhigh w={width}u l={length}u b={bends}"]
    lines += [".control", "op"] + [f"let r{index} = -1 / i(v{index})\nprint r{index}" for index in range(3)]
    found = spice.values(spice.run("\n".join(lines + [".endc", ".end", ""]), tmp_path))
    for index, (width, length, bends) in enumerate(cases):
        assert found[f"r{index}"] == pytest.approx(network.rhigh_ohm(width, length, bends=bends), rel=0.01)


def test_rhigh_length_inverts_the_fit():
    length = network.rhigh_length(0.5, 4e6, bends=12)
    assert network.rhigh_ohm(0.5, length, bends=12) == pytest.approx(4e6, rel=1e-4)


@pytest.mark.parametrize("width, ohm, message", [(0.5, 500.0, "under the kit's least"), (0.7, 1e5, "no rhigh fit")])
def test_rhigh_out_of_reach_fails(width, ohm, message):
    with pytest.raises(SpecError, match=message):
        network.rhigh_length(width, ohm)


def test_cmim_side_round_trip():
    side = network.cmim_side(91.8)
    assert network.cmim_ff(side) == pytest.approx(91.8, abs=0.05)


@pytest.mark.parametrize("value, message", [(-5.0, "must be positive"), (float("nan"), "must be positive"),
                                            (20.0, "under 5 um")])
def test_cmim_out_of_reach_fails(value, message):
    with pytest.raises(SpecError, match=message):
        network.cmim_side(value)


# noise of the bus resistor

def test_noise_resistor_just_meets_its_limit():
    ohm = network.noise_ohm(1.5e9, 2.9e-12, 1e6, -110.0)
    assert network.fm_noise_dbc(1.5e9, ohm, 2.9e-12, 1e6) == pytest.approx(-110.0, abs=1e-9)
    assert network.fm_noise_dbc(1.5e9, 0.99 * ohm, 2.9e-12, 1e6) > -110.0
    assert network.fm_noise_dbc(1.5e9, 1.01 * ohm, 2.9e-12, 1e6) < -110.0


def test_noise_goes_as_gain_squared_over_resistance():
    base = network.fm_noise_dbc(1e9, 1e6, 2.9e-12, 1e6)
    assert network.fm_noise_dbc(2e9, 4e6, 2.9e-12, 1e6) == pytest.approx(base, abs=1e-9)
    # the plan's rule, for comparison: a 3.2 pF bus at 1 GHz/V and 1 MOhm lies near -110 dBc/Hz
    assert network.fm_noise_dbc(1e9, network.rule_ohm(1e9), 3.2e-12, 1e6) == pytest.approx(-110.0, abs=0.5)


@pytest.mark.parametrize("row, expect_rule", [(-100.0, False), (-80.0, True)])
def test_bus_resistor_is_the_larger_of_rule_and_estimate(row, expect_rule):
    spec = copy.deepcopy(SPEC)
    spec["network"]["pn_row_dbc"] = row
    record = network.size_network(spec, GROUP, 1.8e9)
    rule = network.rule_ohm(1.8e9)
    estimate = network.noise_ohm(1.8e9, record["bus_pf"] * 1e-12, 1e6, row - spec["network"]["noise_margin_db"])
    assert record["bias"]["ohm"] == pytest.approx(max(rule, estimate), rel=0.01)
    assert (rule > estimate) == expect_rule


# the gate current's bound on the bus resistor

def test_leak_bound_at_its_hand_value():
    # 2 GHz/V between 7.2 and 7.0 GHz, with 1 and 3 nA at the ends: 0.04 % of 7.0 GHz over 2 GHz/V and 2 nA
    bound = network.leak_ohm({0.6: 7.2e9, 0.7: 7.0e9}, {0.6: 1e-9, 0.7: 3e-9}, 0.04)
    assert bound == pytest.approx(0.0004 * 7.0e9 / (2e9 * 2e-9), rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_leak_bound_is_the_least_segment_in_any_order(order):
    # gains of 1, 2 and 4 GHz/V placed in the given order, with 1 nA everywhere
    gains = [(1e9, 2e9, 4e9)[index] for index in order]
    frequencies = {0.0: 7e9}
    for segment, gain in enumerate(gains):
        frequencies[round(0.1 * (segment + 1), 1)] = frequencies[round(0.1 * segment, 1)] - 0.1 * gain
    currents = dict.fromkeys(frequencies, 1e-9)
    steepest = gains.index(4e9)
    expected = 0.0004 * frequencies[round(0.1 * (steepest + 1), 1)] / (4e9 * 1e-9)
    assert network.leak_ohm(frequencies, currents, 0.04) == pytest.approx(expected, rel=1e-12)
    assert expected < min(0.0004 * 6.2e9 / (2e9 * 1e-9), 0.0004 * 6.2e9 / (1e9 * 1e-9))


def test_leak_bound_without_a_current_fails():
    with pytest.raises(SpecError, match="gate current"):
        network.leak_ohm({0.6: 7.2e9, 0.7: 7.0e9}, {0.6: 1e-9}, 0.04)


def test_leak_bound_without_gain_or_current_is_open():
    assert network.leak_ohm({0.0: 7e9, 0.1: 7e9}, {0.0: 1e-9, 0.1: 1e-9}, 0.04) == math.inf
    assert network.leak_ohm({0.0: 7.1e9, 0.1: 7e9}, {0.0: 0.0, 0.1: 0.0}, 0.04) == math.inf


@pytest.mark.parametrize("factor, capped", [(0.99, True), (1.01, False)])
def test_bus_resistor_is_capped_by_the_gate_current_just_under_the_noise_floor(factor, capped):
    free = network.size_network(SPEC, GROUP, 1.8e9)
    floor = free["noise_floor_ohm"]
    record = network.size_network(SPEC, GROUP, 1.8e9, factor * floor)
    assert record["leak_ohm"] == round(factor * floor)
    target = factor * floor if capped else floor
    assert record["bias"]["ohm"] == pytest.approx(target, rel=0.01)
    assert (record["noise_dbc"] > free["noise_dbc"] + 0.01) == capped


def test_gate_current_against_the_bus_level_of_vco_top(tmp_path):
    # second simulation: the current of one side's varactors alone, through the drawn bus resistor at tt,
    # against where the whole cell's bus settles with the core at rest (doc/varactor_bus.rst, 1.80 mV)
    record = render.load_sizing(render.VCO_SIZING)
    currents = network.gate_current(record["varactor"], core.CORNERS["tt"], tmp_path)
    assert currents[0.0] == pytest.approx(0.0, abs=1e-12)
    assert all(currents[round(0.1 * index, 1)] < currents[round(0.1 * (index + 1), 1)] for index in range(12))
    bias = record["network"]["bias"]
    level = currents[0.6] * network.rhigh_ohm(0.5, bias["l_um"], "tt", bias["segments"] - 1)
    assert level == pytest.approx(varactor_bus_level_mv(tmp_path) * 1e-3, rel=0.05)


def varactor_bus_level_mv(folder):
    """The bus level of vco_top at tt, vctrl 0.6 V, en high, from one operating point."""
    from duibias.studies import common
    deck = ("* bus level\nVdd vdd 0 {vdd}\nVdda vdda 0 {vdd}\nVen en 0 {vdd}\nVctrl vctrl 0 0.6\n"
            + "".join(f"Vo{k} ib{k} 0 {{vdd-0.5}}\n" for k in range(4))
            + "Xdut vdd vdda 0 en vctrl outp outn ib0 ib1 ib2 ib3 vco_top\n"
            ".control\nop\nlet level_mv = v(xdut.xvco.busp) * 1e3\nprint level_mv\n.endc\n.end\n")
    typical = common.Crossing("tt", *core.CORNERS["tt"])
    output = spice.run(common.deck(deck, common.cells(), typical, capacitors=True), folder / "level")
    return spice.values(output)["level_mv"]


@pytest.mark.parametrize("output", ["", "Index v-sweep i(vg)\n0\t0.0\tnan-ish\n", "0\t0.0\t1e-12\n",
                                    "".join(f"{index}\t{index / 10:.1f}\t{'nan' if index == 6 else '1e-12'}\n"
                                            for index in range(13))])
def test_garbled_gate_current_fails(tmp_path, monkeypatch, output):
    monkeypatch.setattr(spice, "run", lambda deck, folder: output)
    record = render.load_sizing(render.VCO_SIZING)
    with pytest.raises(SpecError, match="gate current"):
        network.gate_current(record["varactor"], core.CORNERS["tt"], tmp_path)


@pytest.mark.parametrize("field", ["filter_ohm", "gate_offset_pct"])
def test_network_without_its_section_fails(field):
    spec = copy.deepcopy(SPEC)
    del spec["network"][field]
    with pytest.raises(SpecError, match=f"network.{field}"):
        core.check_spec(spec)


@pytest.mark.parametrize("value, fails", [(0.1, False), (0.1001, True), (0.0, True)])
def test_gate_offset_share_inside_the_carrier_row(value, fails):
    spec = copy.deepcopy(SPEC)
    spec["network"]["gate_offset_pct"] = value
    if fails:
        with pytest.raises(SpecError, match="network.gate_offset_pct"):
            core.check_spec(spec)
    else:
        core.check_spec(spec)


# varactors behind the coupling capacitors

def test_coupled_varactor_is_the_series_pair_at_rest():
    table = varactor.load("tt")
    loss = varactor.load("tt", card="rf")
    coupling = 2.3e-12
    node, conductance, bus = core.coupled_mean(table, loss, 0.0, 1.2, 148.1, coupling)
    alone, g_alone = core.varactor_mean(table, 0.0, 0.0, 1.2, 148.1, loss)
    assert node == pytest.approx(coupling * alone / (coupling + alone), rel=1e-9)
    assert conductance == pytest.approx(g_alone * (coupling / (coupling + alone)) ** 2, rel=1e-9)
    assert bus == 0.0
    # the filter resistor loads the node through the same divider
    assert core.filter_conductance(3000.0, node, coupling) == pytest.approx(
        (coupling / (coupling + alone)) ** 2 / 3000.0, rel=1e-9)


def test_pair_capacitance_of_the_drawn_devices_is_less_than_the_tables():
    factors = core.finger_factors("tt", 27, 1.2, 32, 64, 2.0, 0.13, 0.53, 0.51)
    assert set(factors) == {(kind, name) for kind in "np" for name in core.FINGER_QUANTITIES}
    assert all(0.5 < value < 1.0 for value in factors.values())


def test_pair_capacitance_run_without_figures_fails(monkeypatch):
    monkeypatch.setattr(core.spice, "run", lambda deck, folder: "nothing printed")
    with pytest.raises(SpecError, match="printed no positive"):
        core.finger_factors.__wrapped__("tt", 27, 1.2, 30, 60, 2.0, 0.13, 0.5, 0.5)


# the netlist and the tune bench

def network_record():
    record = render.load_sizing(render.VCO_SIZING)
    record = copy.deepcopy(record)
    record["network"] = network.size_network(SPEC, record["varactor"], 1.8e9)
    return record


def test_netlist_puts_the_gates_on_the_buses():
    record = network_record()
    text = render.vco_netlists(record)["vco.spice"]
    assert "XVP vctrl busp vctrl vdd" in text and "XVN vctrl busn vctrl vdd" in text
    assert f"XCCP outp busp cap_cmim" in text and f"m={record['varactor']['devices']}" in text
    assert f"b={record['network']['bias']['segments'] - 1}" in text
    assert "XMHP holdp hold vss vss" in text


def test_tune_bench_probes_the_buses_from_the_enable_edge():
    record = network_record()
    deck = render.vco_benches(record)["tune.sp"]
    assert "v(xdut.xvco.busp)" in deck and "v(xdut.xvco.busn)" in deck
    assert f"pulse(0 {{vdd}} {render.TUNE['edge_ns']}n" in deck
    record.pop("network")
    assert "abs(v(outp) - v(vctrl))" in render.vco_benches(record)["tune.sp"]


# the study's measures

def test_decay_fit_recovers_its_time_constant():
    time = np.linspace(0, 40e-6, 4001)
    voltage = 0.01 + 0.004 * np.exp(-time / 11e-6)
    assert varactor_bus.fit_decay(time, voltage, 0.0, time[-1]) == pytest.approx(11e-6, rel=0.02)


@pytest.mark.parametrize("voltage", [np.full(4001, 0.01), 0.01 + 1e-4 * np.linspace(0, 1, 4001)])
def test_decay_fit_without_a_decay_fails(voltage):
    time = np.linspace(0, 40e-6, 4001)
    with pytest.raises(varactor_bus.StudyError):
        varactor_bus.fit_decay(time, voltage, 0.0, time[-1])


def test_hold_times_after_each_edge():
    time = np.linspace(0, 400e-9, 4001)
    hold = np.where((time < 60e-9) | ((time > 200e-9) & (time < 262e-9)), 1.2, 0.0)
    assert varactor_bus.hold_times(time, hold, 1.2, [1e-9, 202e-9]) == [pytest.approx(59e-9, abs=0.2e-9),
                                                                        pytest.approx(60e-9, abs=0.2e-9)]
    with pytest.raises(varactor_bus.StudyError, match="does not fall"):
        varactor_bus.hold_times(time, hold, 1.2, [300e-9])


def test_off_time_deck_replaces_the_enable_pulse():
    record = render.load_sizing(render.VCO_SIZING)
    corner = varactor_bus.locked_corners()[0]
    text, edge, index = varactor_bus.off_time_deck(record, corner, "* cells\n", 20.0)
    first = render.STARTUP["edge_ns"]
    assert render.STARTUP["vctrl"][index] == varactor_bus.OFF_TIMES["vctrl"]
    assert f"pwl(0 0 {first:g}n 0 " in text and "pulse(" not in text.split("Inoise")[0]
    assert edge == pytest.approx((first + varactor_bus.OFF_TIMES["on_ns"] + 20.0) * 1e-9)
    assert f"tran 3p {first + varactor_bus.OFF_TIMES['on_ns'] + 20.0 + render.STARTUP['run_ns']}n" in text


def test_hand_noise_on_the_bus():
    record = {"bias": {"ohm": 4e6}, "bus_pf": 2.9}
    expected = 4 * 1.380649e-23 * 300.15 / (4e6 * (2 * math.pi * 1e6 * 2.9e-12) ** 2)
    assert varactor_bus.hand_noise(record) == pytest.approx(expected, rel=1e-12)


def test_hand_gain_of_the_record_gives_its_bus_resistor(tmp_path):
    record = render.load_sizing(render.VCO_SIZING)
    tank = core.tank_model.design(SPEC)
    reference = core.Reference(render.load_sizing(), tmp_path)
    gains = core.hand_gain(SPEC, record, tank, reference)
    assert len(gains) == 12 and all(value < 0 for value in gains.values())
    assert gains == record["hand_gain_ghz_per_v"]
    peak = max(abs(value) for value in gains.values())
    assert record["network"]["gain_ghz_per_v"] == pytest.approx(peak, abs=1e-4)
    leak = record["network"]["leak_ohm"]
    assert network.size_network(SPEC, record["varactor"], peak * 1e9, leak) == record["network"]


@pytest.mark.xfail(strict=True, reason="misses:vco_bus_noise_rule: the gate current caps the bus resistor below "
                                       "the noise floor, so its noise lies above the sizing's limit")
def test_bus_resistor_meets_its_noise_limit():
    network_record = render.load_sizing(render.VCO_SIZING)["network"]
    assert network_record["noise_dbc"] <= network_record["noise_limit_dbc"]
