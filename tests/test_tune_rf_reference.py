"""Tests of tune_rf's reference point: the varactors' loss as one resistor across the tank."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from duibias import measure, render, tune_rf, varactor
from duibias.sizing.core import coupled_mean, filter_conductance
from duibias.studies.common import Crossing, cells, corner_lines

ROOT = Path(__file__).resolve().parents[1]
RECORD = render.load_sizing(render.VCO_SIZING)
WIDTH = RECORD["varactor"]["w_um"]
DEVICES = RECORD["varactor"]["devices"]
# the gate network of the first AC-coupled sizing
NETWORK = {"coupling": {"w_um": 7.77, "l_um": 7.77, "c_ff": 91.8}, "filter": {"r": {"ohm": 2998.8}}}


def fake_reference(amplitude=0.6, ghz=7.0, common=0.6):
    """A reference deck that writes a sine whatever rloss is, with its common mode."""
    stop = render.TUNE["stop_ns"]
    return (f"* fake reference\n"
            f"Vp outp 0 sin({common} {amplitude} {ghz}G)\n"
            f"Vn outn 0 {common}\n"
            f"Rloss outp outn {{rloss}}\n"
            f"Vdd vdd 0 1.2\nRdd vdd 0 1k\n"
            f".control\ntran 5p {stop}n 0 5p\n"
            f"let vdiff = v(outp) - v(outn)\nlet idd = -i(vdd)\nlet vcm = (v(outp) + v(outn)) / 2\n"
            f"wrdata tune_rf_ref.txt vdiff idd vcm\n.endc\n.end\n")


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    deck = tmp_path / "tune_rf_ref.sp"
    deck.write_text(fake_reference())
    return deck, header, netlist, tmp_path / "run"


# the resistor from the tables

def test_static_resistor_against_the_tables_by_hand():
    signed_off, rf = varactor.load("tt"), varactor.load("tt", card="rf")
    capacitance = signed_off.capacitance(0.6, 1.2, WIDTH)
    conductance = 2 * math.pi * signed_off.frequency * capacitance / rf.quality(0.6, 1.2)
    # at the table's own frequency and no swing, 2/G of one side's conductance
    assert tune_rf.loss_resistance("tt", WIDTH, 1e-9, 0.6, signed_off.frequency / 1e9, network=None) == pytest.approx(
        2 / conductance, rel=1e-3)
    # a channel's loss goes as omega squared, so 10 % lower in frequency is 1.21 times the resistor
    lower = tune_rf.loss_resistance("tt", WIDTH, 1e-9, 0.6, 0.9 * signed_off.frequency / 1e9, network=None)
    assert lower == pytest.approx(2 / conductance / 0.81, rel=1e-3)


def test_resistor_halves_with_twice_the_varactor():
    assert tune_rf.loss_resistance("ss", 2 * WIDTH, 0.8, 0.6, 7.0, network=None) == pytest.approx(
        tune_rf.loss_resistance("ss", WIDTH, 0.8, 0.6, 7.0, network=None) / 2, rel=1e-9)


@pytest.mark.parametrize("corner, width, swing, ghz, message", [
    ("nokit", WIDTH, 0.8, 7.0, "no varactor tables for corner 'nokit'"),
    ("tt", 0.0, 0.8, 7.0, "width 0.0"),
    ("tt", WIDTH, float("nan"), 7.0, "swing nan"),
    ("tt", WIDTH, 0.8, -7.0, "frequency -7.0"),
])
def test_bad_inputs_of_the_resistor_fail(corner, width, swing, ghz, message):
    with pytest.raises(tune_rf.RunError, match=message):
        tune_rf.loss_resistance(corner, width, swing, 0.6, ghz, network=None)


# the resistor behind the coupling capacitors

def test_coupled_gates_load_the_tank_less():
    direct = tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.6, 7.0, network=None)
    coupled = tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.6, 7.0, network=NETWORK, devices=DEVICES)
    assert coupled > 1.2 * direct
    # the bus is held at 0 V whatever the tank's common mode
    assert tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.9, 7.0, network=NETWORK, devices=DEVICES) == coupled


def test_coupled_resistor_against_the_divider_by_hand():
    signed_off, rf = varactor.load("tt"), varactor.load("tt", card="rf")
    node, conductance, _ = coupled_mean(signed_off, rf, 0.2, 1.2, WIDTH, DEVICES * 91.8e-15)
    at_table = signed_off.frequency / 1e9
    assert tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.6, at_table, network=NETWORK,
                                   devices=DEVICES) == pytest.approx(2 / conductance, rel=1e-9)
    # the filter resistor is in the reference's own netlist, so it stays out of the added loss
    assert filter_conductance(2998.8, node, DEVICES * 91.8e-15) > 0.2 * conductance
    lower = tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.6, 0.9 * at_table, network=NETWORK, devices=DEVICES)
    assert lower * conductance / 2 == pytest.approx(1 / 0.81, rel=1e-9)


@pytest.mark.parametrize("network, devices, message", [
    ({"filter": NETWORK["filter"]}, DEVICES, "lacks a number at coupling.c_ff"),
    ({"coupling": {"w_um": 7.77}, "filter": NETWORK["filter"]}, DEVICES, "lacks a number at coupling.c_ff"),
    ({"coupling": NETWORK["coupling"]}, DEVICES, "lacks a number at filter.r.ohm"),
    (dict(NETWORK, coupling={"c_ff": 0}), DEVICES, "coupling.c_ff is 0.0, not a positive number"),
    ("garbled", DEVICES, "network table is 'garbled', not a table"),
    (NETWORK, None, "varactor devices is None"),
    (NETWORK, 27.5, "varactor devices is 27.5"),
])
def test_a_garbled_network_fails(network, devices, message):
    with pytest.raises(tune_rf.RunError, match=message):
        tune_rf.loss_resistance("tt", WIDTH, 0.8, 0.6, 7.0, network=network, devices=devices)


def test_common_mode_of_a_waveform(tmp_path):
    settle, stop = render.TUNE["settle_ns"] * 1e-9, render.TUNE["stop_ns"] * 1e-9
    time = np.linspace(0, stop, 601)
    common = np.where(time < settle, 1.0, 0.55)
    rows = np.column_stack([time, np.sin(time * 1e9), time, np.zeros_like(time), time, common])
    np.savetxt(tmp_path / "point.txt", rows)
    assert tune_rf.common_mode(tmp_path / "point.txt") == pytest.approx(0.55)
    np.savetxt(tmp_path / "short.txt", rows[:, :4])
    with pytest.raises(measure.MeasureError, match="expected 6 columns"):
        tune_rf.common_mode(tmp_path / "short.txt")


# the runs

def test_reference_settles_on_its_own_swing(files):
    deck, header, netlist, folder = files
    waveform, ohm, runs = tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH)
    # the fake swings 1.2 Vpp about 0.6 V at 7 GHz, whatever the resistor
    assert ohm == pytest.approx(tune_rf.loss_resistance("tt", WIDTH, 1.2, 0.6, 7.0, network=None),
                               rel=tune_rf.REFERENCE_TOLERANCE)
    assert runs == 2 and waveform == folder / "tune_rf_ref_2" / "tune_rf_ref.txt"
    assert f".param rloss={ohm:.6g}" in (folder / "tune_rf_ref_2" / "deck.sp").read_text()


def test_reference_that_keeps_moving_fails(files, monkeypatch):
    deck, header, netlist, folder = files
    values = iter([1000.0, 1100.0, 1210.0, 1331.0, 1464.1])
    monkeypatch.setattr(tune_rf, "loss_resistance", lambda *args, **kwargs: next(values))
    with pytest.raises(tune_rf.RunError, match="still moves by more than 2 % after 4 runs"):
        tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH)


def test_reference_just_inside_its_tolerance_stands(files, monkeypatch):
    deck, header, netlist, folder = files
    values = iter([1000.0, 1019.9])
    monkeypatch.setattr(tune_rf, "loss_resistance", lambda *args, **kwargs: next(values))
    assert tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH)[1:] == (1000.0, 1)


def test_dead_reference_fails_unless_a_study_asks(files):
    deck, header, netlist, folder = files
    deck.write_text(fake_reference(amplitude=0.1))
    with pytest.raises(measure.MeasureError, match="reference point does not oscillate"):
        tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH)
    waveform, _, runs = tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH, required=False)
    assert runs == 1 and waveform.is_file()


def test_missing_reference_deck_fails(files):
    deck, header, netlist, folder = files
    deck.unlink()
    with pytest.raises(tune_rf.RunError, match="does not exist"):
        tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH)


# finding 32: at ss the static-bias shunt kills the reference, the averaged one must not

def ss_reference(folder):
    corner = Crossing("ss", "ss", "wcs", 1.14, 125)
    header = Path(folder) / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* ss\n{corner_lines(corner, capacitors=True)}\n")
    netlist = Path(folder) / "cells.spice"
    netlist.write_text(cells())
    return header, netlist


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with the gates on the bus, the static-bias shunt no longer kills the ss reference: on "
                          "the k = 99 record it swings 1.19 Vpp and the averaged one 1.17 Vpp "
                          "(misses:tune_rf_reference_ss_floor)")
def test_ss_reference_lives_with_the_averaged_resistor_and_not_with_the_static_one():
    folder = ROOT / "build" / "tune_rf" / "finding32"
    header, netlist = ss_reference(folder)
    deck = ROOT / "benches" / "tune_rf_ref.sp"
    # the static bias of finding 32: the table's Q at the tank's common mode with no swing, at its 6.84 GHz
    static = tune_rf.loss_resistance("ss", WIDTH, 1e-9, 0.65, 6.84, network=RECORD.get("network"), devices=DEVICES)

    def static_run():
        title, _, body = tune_rf.compose(deck.read_text(), header, netlist).partition("\n")
        run = folder / "static"
        tune_rf.spice.run("\n".join([title, f".param rloss={static:.6g}", body]), run)
        return tune_rf.read_point(run / "tune_rf_ref.txt", 1.2, render.TUNE)

    with ThreadPoolExecutor(2) as pool:
        pending = pool.submit(static_run)
        waveform, averaged, _ = tune_rf.run_reference(deck, header, netlist, folder / "averaged", "ss", WIDTH,
                                                      network=RECORD.get("network"), devices=DEVICES)
        dead = pending.result()
    live = tune_rf.read_point(waveform, 1.2, render.TUNE, floor=0.0)
    print(f"ss reference: static {static:.0f} ohm, amplitude {dead.amplitude:.3f} V; averaged {averaged:.0f} ohm, "
          f"amplitude {live.amplitude:.3f} V at {live.frequency / 1e9:.4f} GHz")
    assert dead.amplitude < measure.SWING_FLOOR <= live.amplitude


def test_first_guess_is_the_top_point_and_a_dead_one_falls_back(files):
    deck, header, netlist, folder = files
    tune_rf.spice.run(tune_rf.compose(fake_reference(amplitude=0.5, ghz=7.1, common=0.7).replace("{rloss}", "1k"),
                                      header, netlist), folder / "alive")
    guess = tune_rf.swing_of(folder / "alive" / "tune_rf_ref.txt")
    assert guess["swing_vpp"] == pytest.approx(1.0, rel=1e-2) and guess["node_v"] == pytest.approx(0.7, abs=1e-3)
    assert guess["f_ghz"] == pytest.approx(7.1, rel=1e-3)
    tune_rf.spice.run(tune_rf.compose(fake_reference(amplitude=0.1).replace("{rloss}", "1k"), header, netlist),
                      folder / "dead")
    assert tune_rf.swing_of(folder / "dead" / "tune_rf_ref.txt") is tune_rf.REFERENCE_GUESS


def test_reference_with_coupled_gates_settles_on_the_coupled_resistor(files):
    deck, header, netlist, folder = files
    _, ohm, _ = tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH, network=NETWORK, devices=DEVICES)
    assert ohm == pytest.approx(tune_rf.loss_resistance("tt", WIDTH, 1.2, 0.6, 7.0, network=NETWORK, devices=DEVICES),
                                rel=tune_rf.REFERENCE_TOLERANCE)


def test_reference_from_a_good_guess_runs_once(files):
    deck, header, netlist, folder = files
    guess = {"swing_vpp": 1.2, "node_v": 0.6, "f_ghz": 7.0}
    assert tune_rf.run_reference(deck, header, netlist, folder, "tt", WIDTH, guess=guess)[2] == 1
