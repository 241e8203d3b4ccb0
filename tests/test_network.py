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


def test_network_without_its_section_fails():
    spec = copy.deepcopy(SPEC)
    del spec["network"]["filter_ohm"]
    with pytest.raises(SpecError, match="network.filter_ohm"):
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


def test_longer_hold_scales_only_the_delay_capacitor():
    text = "XCD ramp vss cap_cmim w=5.35u l=5.35u\nXCCP outp busp cap_cmim w=7.77u l=7.77u m=25\n"
    scaled = varactor_bus.longer_hold(text, 2.0)
    assert "XCD ramp vss cap_cmim w=10.7u l=10.7u" in scaled and "w=7.77u l=7.77u m=25" in scaled
    with pytest.raises(varactor_bus.StudyError, match="no hold delay capacitor"):
        varactor_bus.longer_hold("XCCP outp busp cap_cmim w=7.77u l=7.77u\n", 2.0)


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
    assert network.size_network(SPEC, record["varactor"], peak * 1e9) == record["network"]
