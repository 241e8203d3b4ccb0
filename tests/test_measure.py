import json
import re

import numpy as np
import pytest

from duibias import measure, render, spice

EDGE = 20e-9
TYPICAL = 20e-6


def waveform(shape, stop=320e-9, points=3201):
    time = np.linspace(0, stop, points)
    return time, shape(time)


def exponential(delay, tau, final=TYPICAL):
    return lambda t: np.where(t < EDGE + delay, 0.0, final * (1 - np.exp(-(t - EDGE - delay) / tau)))


def test_normal_run_settles_at_the_hand_value():
    time, current = waveform(exponential(10e-9, 10e-9))
    # within 2 % once exp(-t/tau) < 0.02, that is tau ln 50 after the delay
    expected = 10e-9 + 10e-9 * np.log(50)
    assert measure.settle_time(time, current, EDGE, TYPICAL) == pytest.approx(expected, abs=0.2e-9)


def test_late_run_is_later():
    time, early = waveform(exponential(10e-9, 10e-9))
    _, late = waveform(exponential(60e-9, 10e-9))
    assert measure.settle_time(time, late, EDGE, TYPICAL) > measure.settle_time(time, early, EDGE, TYPICAL) + 45e-9


def test_dead_run_reports_the_whole_run():
    time, current = waveform(lambda t: 1e-9 * np.sin(t * 1e9))
    assert measure.settle_time(time, current, EDGE, TYPICAL) == pytest.approx(300e-9)


def test_floor_just_under_and_just_over():
    time, low = waveform(exponential(5e-9, 5e-9, final=0.49 * TYPICAL))
    _, high = waveform(exponential(5e-9, 5e-9, final=0.51 * TYPICAL))
    assert measure.settle_time(time, low, EDGE, TYPICAL) == pytest.approx(300e-9)
    assert measure.settle_time(time, high, EDGE, TYPICAL) < 50e-9


def test_band_edge_both_sides():
    # a step that sits 2.1 % off until 100 ns, then 1.9 % off until 150 ns
    def shape(t):
        return np.where(t < EDGE, 0.0, np.where(t < 100e-9, 1.021, np.where(t < 150e-9, 1.019, 1.0)) * TYPICAL)
    time, current = waveform(shape)
    assert measure.settle_time(time, current, EDGE, TYPICAL) == pytest.approx(80e-9, abs=0.2e-9)


def test_still_moving_at_the_end_is_unsettled():
    time, current = waveform(lambda t: np.where(t < EDGE, 0, TYPICAL * (1 + 0.1 * np.sin(t * 3e8))))
    assert measure.settle_time(time, current, EDGE, TYPICAL) == pytest.approx(300e-9)


def test_read_waveform(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("".join(f" {k * 1e-10:.6e}  {k * 1e-7:.6e}\n" for k in range(20)))
    time, current = measure.read_waveform(path)
    assert len(time) == 20 and current[-1] == pytest.approx(19e-7)


@pytest.mark.parametrize("text", ["", "0 1\n" * 5, "0.0 abc\n" * 20, "1\n" * 20, "0 1\n0 nan\n" * 10,
                                  "".join(f"{(20 - k) * 1e-9} 1\n" for k in range(20))])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "settle.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(tmp_path / "absent.txt")


def record(tmp_path, table):
    path = tmp_path / "bias.json"
    path.write_text(json.dumps({"ib_dc_ua": table}))
    return path


def test_command_line(tmp_path, capsys):
    time, current = waveform(exponential(10e-9, 10e-9))
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, current]))
    reference = record(tmp_path, {"tt": 19.8, "ss": 19.0})
    common = ["--edge-ns", "20", "--typical-ua", "20", "--reference", str(reference)]
    assert measure.main(["settle", str(path), "--corner", "tt"] + common) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(49.1, abs=0.3)
    assert float(printed["final_err_pct"]) == pytest.approx(1.0101, abs=0.01)
    assert measure.main(["settle", str(tmp_path / "absent.txt"), "--corner", "tt"] + common) == 2
    assert measure.main(["settle", str(path), "--corner", "ff"] + common) == 2


def test_command_line_needs_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    time, current = waveform(exponential(10e-9, 10e-9))
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, current]))
    assert measure.main(["settle", str(path), "--edge-ns", "20", "--typical-ua", "20",
                         "--reference", str(record(tmp_path, {"tt": 20.0}))]) == 2


def test_final_error_just_inside_and_outside_two_percent():
    time, _ = waveform(lambda t: t)
    for final, inside in ((1.019, True), (1.021, False), (0.981, True), (0.979, False)):
        current = np.where(time < EDGE, 0.0, final * TYPICAL)
        assert (measure.final_error(time, current, TYPICAL) <= 2.0) == inside


def test_final_error_of_a_stuck_injector():
    # a loop held at three times its current, or swinging about it, is far off the DC value
    time, _ = waveform(lambda t: t)
    high = np.full_like(time, 3 * TYPICAL)
    swinging = TYPICAL * (2.5 + 1.5 * np.sin(time * 2e8))
    assert measure.final_error(time, high, TYPICAL) == pytest.approx(200.0)
    assert measure.final_error(time, swinging, TYPICAL) > 50.0


@pytest.mark.parametrize("text", ["", "{", '{"ib_dc_ua": 20}', '{"other": {}}'])
def test_garbled_reference_fails(tmp_path, text):
    path = tmp_path / "bias.json"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.reference_current(path, "tt")
    with pytest.raises(measure.MeasureError):
        measure.reference_current(tmp_path / "absent.json", "tt")


# tuning sweep

SETTLE = render.TUNE["settle_ns"] * 1e-9
STOP = render.TUNE["stop_ns"] * 1e-9


def tank(frequency, amplitude, first=SETTLE + 0.05e-9, current=1.5e-3, seed=0):
    """Differential sine rising through zero at `first`, on a jittered grid of 1 to 2 ps like ngspice's."""
    steps = np.random.default_rng(seed).uniform(1e-12, 2e-12, int(STOP / 1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < STOP], STOP)
    difference = amplitude * np.sin(2 * np.pi * frequency * (time - first))
    # supply ripple at twice the frequency, as the two halves take turns
    supply = current * (1 + 0.3 * np.sin(4 * np.pi * frequency * time))
    return time, difference, supply


def test_sine_gives_its_frequency_swing_and_current():
    for frequency, amplitude in ((7.3e9, 0.6), (6.8e9, 0.45), (7.7e9, 1.1)):
        point = measure.tune_point(*tank(frequency, amplitude, current=1.7e-3), 0.6, SETTLE)
        assert point.alive
        assert point.frequency == pytest.approx(frequency, rel=1e-3)
        assert point.swing == pytest.approx(2 * amplitude, rel=1e-2)
        assert point.current == pytest.approx(1.7e-3, rel=1e-3)


def test_window_starts_at_the_first_rising_crossing_after_settling():
    time, difference, supply = tank(7e9, 0.6)
    crossings = measure.rising_crossings(time, difference, SETTLE)
    assert crossings[0] == pytest.approx(SETTLE + 0.05e-9, abs=1e-14)
    assert crossings[100] - crossings[0] == pytest.approx(100 / 7e9, rel=1e-5)


def test_dead_point():
    time = np.linspace(0, STOP, 30001)
    noise = 1e-6 * np.random.default_rng(1).standard_normal(time.size)
    point = measure.tune_point(time, noise, np.full_like(time, 1e-3), 1.2, SETTLE)
    assert not point.alive and point.amplitude < 1e-5


def test_ninety_nine_cycles_is_dead_and_a_hundred_is_not():
    # 5 GHz from 40.1 ns puts crossing 100 at 60.1 ns, past the run; 199.8 ps from 40.01 ns puts it at 59.99 ns
    short = measure.tune_point(*tank(5e9, 0.6, first=SETTLE + 0.1e-9), 1.2, SETTLE)
    assert not short.alive and short.cycles == 99
    full = measure.tune_point(*tank(1 / 199.8e-12, 0.6, first=SETTLE + 0.01e-9), 1.2, SETTLE)
    assert full.alive and full.cycles == 100


def test_amplitude_floor_both_sides():
    low = measure.tune_point(*tank(7.3e9, 0.396), 1.2, SETTLE)
    high = measure.tune_point(*tank(7.3e9, 0.404), 1.2, SETTLE)
    assert not low.alive and low.amplitude == pytest.approx(0.396, rel=1e-2)
    assert high.alive


def points(frequencies, swings=None, currents=None):
    swings = swings or [1.2] * len(frequencies)
    currents = currents or [1.6e-3] * len(frequencies)
    return [measure.TunePoint(vctrl, 100, swing / 2, frequency * 1e9, swing, current)
            for vctrl, frequency, swing, current in zip((0.0, 0.3, 0.6, 0.9, 1.2), frequencies, swings, currents)]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_and_highest_in_either_order(order):
    frequencies = [7.61, 7.57, 7.52, 7.31, 6.93][::order]
    swings = [1.4, 1.3, 1.25, 1.1, 0.95][::order]
    currents = [1.52e-3, 1.55e-3, 1.58e-3, 1.66e-3, 1.63e-3][::order]
    figures = measure.tune_figures(points(frequencies, swings, currents))
    assert figures["f_low_ghz"] == pytest.approx(6.93)
    assert figures["f_high_ghz"] == pytest.approx(7.61)
    assert figures["swing_vpp"] == pytest.approx(0.95)
    assert figures["idd_core_ma"] == pytest.approx(1.66)


def test_tuning_gain_sign_and_value():
    falling = measure.tune_figures(points([7.61, 7.57, 7.52, 7.31, 6.93]))
    assert falling["kvco_ghz_per_v_01"] == pytest.approx(-0.04 / 0.3)
    assert falling["kvco_ghz_per_v_34"] == pytest.approx(-0.38 / 0.3)
    rising = measure.tune_figures(points([6.93, 7.31, 7.52, 7.57, 7.61]))
    assert rising["kvco_ghz_per_v_01"] == pytest.approx(0.38 / 0.3)
    assert [name for name in rising if name.startswith("kvco")] == [
        "kvco_ghz_per_v_01", "kvco_ghz_per_v_12", "kvco_ghz_per_v_23", "kvco_ghz_per_v_34"]


def test_a_dead_point_fails_every_row():
    sweep = points([7.61, 7.57, 7.52, 7.31, 6.93])
    sweep[4] = measure.TunePoint(1.2, 12, 0.002)
    figures = measure.tune_figures(sweep)
    assert figures["f_low_ghz"] > 7.09 and figures["idd_core_ma"] > 2.0
    assert figures["f_high_ghz"] == 0 and figures["swing_vpp"] == 0
    assert figures["f_ghz_4"] == 0 and "kvco_ghz_per_v_34" not in figures


def test_itail_error_either_side_of_the_hand_value():
    for static, inside in ((1.6 * 1.049, True), (1.6 * 1.051, False), (1.6 * 0.951, True), (1.6 * 0.949, False)):
        assert (measure.itail_error(static, 1.6) <= 5.0) == inside


def gate_wave(time, peak, spike=SETTLE + 8e-9):
    """Gate stress of 1.1 V with one sample at `peak` inside the measured window and 3 V outside it."""
    stress = np.full_like(time, 1.1)
    for moment, value in ((SETTLE - 20e-9, 3.0), (spike, peak), (STOP - 1e-9, 3.0)):
        stress[np.searchsorted(time, moment)] = value
    return stress


def tune_folder(folder, frequencies=(7.61, 7.57, 7.52, 7.31, 6.93), amplitude=0.6, static=1.62,
                stresses=(1.2, 1.3, 1.4, 1.45, 1.5)):
    folder.mkdir(exist_ok=True)
    for index, (frequency, peak) in enumerate(zip(frequencies, stresses)):
        time, difference, supply = tank(frequency * 1e9, amplitude, seed=index)
        np.savetxt(folder / f"tune{index}.txt",
                   np.column_stack([time, difference, time, supply, time, gate_wave(time, peak)]))
    (folder / "static.txt").write_text(f"idd_static_ma = {static:.10e}\n")
    record = folder / "vco.json"
    record.write_text(json.dumps({"static_ma": {"tt": 1.6, "ss": 1.5, "ff": 1.7}}))
    return folder, record


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_tune_command_line(tmp_path, capsys):
    folder, record = tune_folder(tmp_path / "run")
    assert measure.main(["tune", str(folder), "--corner", "tt", "--record", str(record)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["f_low_ghz"] == pytest.approx(6.93, rel=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(7.61, rel=1e-3)
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=1e-2)
    assert figures["idd_core_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["itail_err_pct"] == pytest.approx(1.25, abs=1e-3)
    assert figures["gate_stress_v"] == pytest.approx(1.5)


def test_tune_command_line_names_a_dead_point(tmp_path, capsys):
    folder, record = tune_folder(tmp_path / "run")
    time = np.linspace(0, STOP, 30001)
    np.savetxt(folder / "tune2.txt", np.column_stack([time, 1e-6 * np.sin(time * 1e11), time, time * 0 + 1e-4,
                                                      time, time * 0 + 1.2]))
    assert measure.main(["tune", str(folder), "--corner", "tt", "--record", str(record)]) == 0
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["f_high_ghz"] == 0 and figures["swing_vpp"] == 0
    assert figures["f_low_ghz"] >= 1000 and figures["idd_core_ma"] >= 1000
    assert figures["gate_stress_v"] >= 1000
    assert "point 2 (vctrl 0.6 V) does not oscillate" in output.err


# varactor gate stress

def test_gate_stress_is_the_largest_in_the_measured_window():
    time, difference, supply = tank(7.3e9, 0.6)
    point = measure.tune_point(time, difference, supply, 1.2, SETTLE, stress=gate_wave(time, 1.42))
    assert point.alive and point.stress == pytest.approx(1.42)
    # without a stress column, as tune_rf measures, the point holds none
    assert measure.tune_point(time, difference, supply, 1.2, SETTLE).stress is None


@pytest.mark.parametrize("peak, inside", [(1.649, True), (1.651, False)])
def test_gate_stress_just_either_side_of_the_limit(tmp_path, capsys, peak, inside):
    folder, record = tune_folder(tmp_path / "run", stresses=(1.2, 1.3, 1.4, 1.45, peak))
    assert measure.main(["tune", str(folder), "--corner", "tt", "--record", str(record)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["gate_stress_v"] == pytest.approx(peak)
    assert (figures["gate_stress_v"] <= 1.65) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_gate_stress_is_the_largest_point_in_either_order(tmp_path, capsys, order):
    stresses = (1.21, 1.52, 1.38, 1.47, 1.29)[::order]
    sweep = points([7.61, 7.57, 7.52, 7.31, 6.93])
    for point, stress in zip(sweep, stresses):
        point.stress = stress
    assert measure.gate_stress(sweep) == pytest.approx(1.52)
    folder, record = tune_folder(tmp_path / "run", stresses=stresses)
    assert measure.main(["tune", str(folder), "--corner", "tt", "--record", str(record)]) == 0
    assert printed(capsys.readouterr().out)["gate_stress_v"] == pytest.approx(1.52)


def test_gate_stress_of_a_live_point_without_its_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.gate_stress(points([7.61, 7.57, 7.52, 7.31, 6.93]))


def test_the_tune_deck_writes_the_largest_gate_stress(tmp_path):
    # the last point's lines of the committed deck, run on sines standing in for the gate nodes it names
    deck = render.vco_benches(render.load_sizing(render.VCO_SIZING))["tune.sp"]
    point = deck.split("alter vctrl dc = 1.2\n")[1].split("destroy all")[0]
    gates = re.findall(r"abs\(v\(([^)]+)\) - v\(vctrl\)\)", point)
    assert len(gates) >= 2
    amplitudes = [0.3 + 0.2 * index for index in range(len(gates))]
    nodes = {"outp": "0.6", "outn": "0.5"}
    for index, (gate, amplitude) in enumerate(zip(gates, amplitudes)):
        nodes[gate] = f"sin(0.6 {amplitude} 1G 0 0 {90 * index})"
    circuit = ["* gate stress lines of the tune deck", "Vdd vdd 0 1.2", "Rdd vdd 0 1k", "Vctrl vctrl 0 1.2",
               *(f"V{index} {node} 0 {value}" for index, (node, value) in enumerate(nodes.items()))]
    control = re.sub(r"(?m)^tran .*$", "tran 10p 3n 0 10p", point)
    spice.run("\n".join(circuit) + f"\n.control\n{control}\n.endc\n.end\n", tmp_path)

    time, _, _, stress = measure.read_tune_point(tmp_path / "tune4.txt", 3e-9)
    expected = np.max([np.abs(0.6 + amplitude * np.sin(2 * np.pi * 1e9 * time + np.pi / 2 * index) - 1.2)
                       for index, amplitude in enumerate(amplitudes)], axis=0)
    assert np.allclose(stress, expected, atol=1e-6)


def garble(folder, record, case):
    if case == "missing":
        (folder / "tune3.txt").unlink()
    elif case == "truncated":
        rows = (folder / "tune3.txt").read_text().splitlines()
        (folder / "tune3.txt").write_text("\n".join(rows[: len(rows) * 5 // 6]) + "\n")
    elif case == "cut line":
        (folder / "tune3.txt").write_text((folder / "tune3.txt").read_text() + "6.0e-08 0.1\n")
    elif case == "text":
        (folder / "tune3.txt").write_text((folder / "tune3.txt").read_text().replace("e-", "x-", 1))
    elif case == "times disagree":
        data = np.loadtxt(folder / "tune3.txt")
        data[:, 2] *= 1.01
        np.savetxt(folder / "tune3.txt", data)
    elif case == "no static":
        (folder / "static.txt").unlink()
    elif case == "static text":
        (folder / "static.txt").write_text("idd_static_ma = abc\n")
    elif case == "static twice":
        (folder / "static.txt").write_text("idd_static_ma = 1.6\nidd_static_ma = 1.7\n")
    elif case == "static nan":
        (folder / "static.txt").write_text("idd_static_ma = nan\n")
    elif case == "no record":
        record.unlink()
    elif case == "record without table":
        record.write_text('{"rp_ohm": 400}')
    elif case == "record not json":
        record.write_text("{")
    elif case == "zero reference":
        record.write_text('{"static_ma": {"tt": 0}}')
    elif case == "no stress column":
        data = np.loadtxt(folder / "tune3.txt")
        np.savetxt(folder / "tune3.txt", data[:, :4])
    elif case == "stress text":
        rows = (folder / "tune3.txt").read_text().splitlines()
        rows[len(rows) // 2] = " ".join(rows[len(rows) // 2].split()[:5] + ["abc"])
        (folder / "tune3.txt").write_text("\n".join(rows) + "\n")
    elif case == "stress nan":
        data = np.loadtxt(folder / "tune3.txt")
        data[len(data) // 2, 5] = np.nan
        np.savetxt(folder / "tune3.txt", data)
    elif case == "stress negative":
        data = np.loadtxt(folder / "tune3.txt")
        data[:, 5] = data[:, 1]
        np.savetxt(folder / "tune3.txt", data)
    elif case == "stress times disagree":
        data = np.loadtxt(folder / "tune3.txt")
        data[:, 4] *= 1.01
        np.savetxt(folder / "tune3.txt", data)


@pytest.mark.parametrize("case", ["missing", "truncated", "cut line", "text", "times disagree", "no static",
                                  "static text", "static twice", "static nan", "no record", "record without table",
                                  "record not json", "zero reference", "no stress column", "stress text",
                                  "stress nan", "stress negative", "stress times disagree"])
def test_tune_missing_or_garbled_input_fails(tmp_path, capsys, case):
    folder, record = tune_folder(tmp_path / "run")
    garble(folder, record, case)
    assert measure.main(["tune", str(folder), "--corner", "tt", "--record", str(record)]) == 2
    assert capsys.readouterr().err.startswith("measure: ")


def test_tune_needs_a_known_corner(tmp_path, monkeypatch):
    folder, record = tune_folder(tmp_path / "run")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert measure.main(["tune", str(folder), "--record", str(record)]) == 2
    assert measure.main(["tune", str(folder), "--corner", "sf", "--record", str(record)]) == 2
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert measure.main(["tune", str(folder), "--record", str(record)]) == 0


# start-up from the enable edge

ON = 10e-9
RUN = render.STARTUP["run_ns"] * 1e-9
CARRIER = 7e9


def startup_wave(envelope, frequency=CARRIER, seed=0):
    """Differential sine under `envelope` on a jittered grid of 2 to 5 ps, over the whole run."""
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int((ON + RUN) / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < ON + RUN], ON + RUN)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * (time - ON))


def growth(delay, tau, final=0.6):
    return lambda t: np.where(t < ON + delay, 0.0, final * (1 - np.exp(-np.maximum(t - ON - delay, 0) / tau)))


def steps(*pieces, final=0.6):
    """Piecewise constant amplitude; each piece is (end time after the edge, fraction of final), ends on a cycle."""
    def envelope(t):
        shape = np.full_like(t, final)
        for end, fraction in reversed(pieces):
            boundary = ON + round(end * CARRIER) / CARRIER
            shape = np.where(t < boundary, fraction * final, shape)
        return shape
    return envelope


def test_startup_normal_run_at_its_hand_value():
    # exp(-t/tau) falls to the 10 % band tau ln 10 after the delay
    time, difference = startup_wave(growth(30e-9, 8e-9))
    expected = 30e-9 + 8e-9 * np.log(10)
    assert measure.settle_from_edge(time, difference, ON) == pytest.approx(expected, abs=0.2e-9)


@pytest.mark.parametrize("delay", [
    180e-9,
    pytest.param(230e-9, marks=pytest.mark.xfail(
        strict=True, reason="in a 300 ns run the growth from 230 ns still shows in the last 40 ns, which reads the "
                            "late run 0.26 ns early (misses:startup_late_window)")),
])
def test_startup_late_run_is_later_by_its_delay(delay):
    time, early = startup_wave(growth(30e-9, 8e-9))
    _, late = startup_wave(growth(delay, 8e-9))
    shift = measure.settle_from_edge(time, late, ON) - measure.settle_from_edge(time, early, ON)
    assert shift == pytest.approx(delay - 30e-9, abs=0.2e-9)


def test_startup_still_growing_in_the_last_forty_ns_reports_the_run():
    time, difference = startup_wave(growth(340e-9, 20e-9))
    assert measure.settle_from_edge(time, difference, ON) == pytest.approx(RUN)


def test_startup_dead_run_reports_the_run():
    time = np.linspace(0, ON + RUN, 200001)
    noise = 1e-4 * np.random.default_rng(2).standard_normal(time.size)
    assert measure.settle_from_edge(time, noise, ON) == pytest.approx(RUN)


def test_startup_amplitude_floor_both_sides():
    time, low = startup_wave(growth(30e-9, 8e-9, final=0.396))
    _, high = startup_wave(growth(30e-9, 8e-9, final=0.404))
    assert measure.settle_from_edge(time, low, ON) == pytest.approx(RUN)
    assert measure.settle_from_edge(time, high, ON) < 60e-9


def test_startup_too_few_cycles_in_the_last_forty_ns_is_dead():
    # 2.45 GHz puts 98 whole cycles in the last 40 ns, 2.55 GHz 102
    time, slow = startup_wave(growth(30e-9, 8e-9), frequency=2.45e9)
    _, fast = startup_wave(growth(30e-9, 8e-9), frequency=2.55e9)
    assert measure.settle_from_edge(time, slow, ON) == pytest.approx(RUN)
    assert measure.settle_from_edge(time, fast, ON) < 60e-9


@pytest.mark.parametrize("side", [1, -1])
def test_startup_band_edge_just_outside_then_just_inside(side):
    # 11 % off until 100 ns, 9 % off until 150 ns, then settled
    time, difference = startup_wave(steps((100e-9, 1 + 0.11 * side), (150e-9, 1 + 0.09 * side)))
    assert measure.settle_from_edge(time, difference, ON) == pytest.approx(100e-9, abs=1 / CARRIER)


@pytest.mark.parametrize("side", [1, -1])
def test_startup_band_edge_just_inside_then_just_outside(side):
    # 9 % off until 100 ns, 11 % off until 150 ns, then settled
    time, difference = startup_wave(steps((100e-9, 1 + 0.09 * side), (150e-9, 1 + 0.11 * side)))
    assert measure.settle_from_edge(time, difference, ON) == pytest.approx(150e-9, abs=1 / CARRIER)


def test_startup_edge_outside_the_run_fails():
    time, difference = startup_wave(growth(30e-9, 8e-9))
    with pytest.raises(measure.MeasureError):
        measure.settle_from_edge(time, difference, ON + RUN + 1e-9)


# frequency settling from the enable edge

BAND = 1e-3


def grid(seed=0):
    steps = np.random.default_rng(seed).uniform(2e-12, 5e-12, int((ON + RUN) / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < ON + RUN], ON + RUN)


def swept(*pieces, final=CARRIER, seed=0):
    """Sine of 0.6 V from the edge whose frequency steps through `pieces`, then holds `final`.

    Each piece is (end time after the edge, frequency) and is cut at a whole cycle of its own, so a
    boundary falls on a rising crossing. Returns time, difference and the boundaries.
    """
    time = grid(seed)
    begin, before, segments = ON, 0, []
    for end, frequency in pieces:
        cycles = round((ON + end - begin) * frequency)
        segments.append((begin, frequency, before))
        begin, before = begin + cycles / frequency, before + cycles
    segments.append((begin, final, before))
    phase = np.zeros_like(time)
    for start, frequency, cycles in segments:
        phase = np.where(time >= start, cycles + (time - start) * frequency, phase)
    difference = np.where(time < ON, 0.0, 0.6 * np.sin(2 * np.pi * phase))
    return time, difference, [start for start, _, _ in segments[1:]]


def test_frequency_settles_at_its_hand_value():
    # f = f0 (1 + d exp(-t/tau)) after the edge; its mean over the window W ending at T is
    # f0 (1 + d tau exp(-T/tau) (exp(W/tau) - 1) / W), which meets the band at the T below
    d, tau, window = 0.01, 20e-9, 20 / CARRIER
    time = grid()
    after = np.maximum(time - ON, 0)
    phase = CARRIER * (after + d * tau * (1 - np.exp(-after / tau)))
    difference = growth(30e-9, 8e-9)(time) * np.sin(2 * np.pi * phase)
    expected = tau * np.log(d * tau * (np.exp(window / tau) - 1) / (BAND * window))
    seconds = measure.frequency_settle_from_edge(time, difference, ON)
    assert expected == pytest.approx(47.5e-9, abs=0.1e-9)
    assert expected <= seconds <= expected + 1 / CARRIER


def test_frequency_still_drifting_at_the_end_reports_the_run():
    # 5 % over the run puts the last averages 0.3 % off the mean of the last 40 ns
    time = grid()
    after = np.maximum(time - ON, 0)
    phase = CARRIER * (after + 0.05 / RUN * after ** 2 / 2)
    difference = np.where(time < ON, 0.0, 0.6 * np.sin(2 * np.pi * phase))
    assert measure.frequency_settle_from_edge(time, difference, ON) == pytest.approx(RUN)


def test_frequency_of_a_dead_run_reports_the_run():
    time = np.linspace(0, ON + RUN, 200001)
    noise = 1e-4 * np.random.default_rng(2).standard_normal(time.size)
    assert measure.frequency_settle_from_edge(time, noise, ON) == pytest.approx(RUN)


@pytest.mark.parametrize("final, frequency, settled", [
    (0.396, CARRIER, False), (0.404, CARRIER, True), (0.6, 2.45e9, False), (0.6, 2.55e9, True)])
def test_frequency_uses_the_amplitude_rule_for_a_dead_core(final, frequency, settled):
    time, difference = startup_wave(growth(30e-9, 8e-9, final=final), frequency=frequency)
    seconds = measure.frequency_settle_from_edge(time, difference, ON)
    assert (seconds < 60e-9) == settled
    if not settled:
        assert seconds == pytest.approx(RUN)


@pytest.mark.parametrize("side", [1, -1])
def test_frequency_band_just_outside_then_settled(side):
    # 0.102 % off until 100 ns: the last average outside ends at the boundary, the next one cycle later
    time, difference, bounds = swept((100e-9, CARRIER * (1 + 0.00102 * side)))
    seconds = measure.frequency_settle_from_edge(time, difference, ON)
    assert seconds == pytest.approx(bounds[0] + 1 / CARRIER - ON, abs=0.05 / CARRIER)


@pytest.mark.parametrize("side", [1, -1])
def test_frequency_band_just_inside_then_just_outside(side):
    time, difference, bounds = swept((100e-9, CARRIER * (1 + 0.00098 * side)),
                                     (150e-9, CARRIER * (1 + 0.00102 * side)))
    seconds = measure.frequency_settle_from_edge(time, difference, ON)
    assert seconds == pytest.approx(bounds[1] + 1 / CARRIER - ON, abs=0.05 / CARRIER)


@pytest.mark.parametrize("side", [1, -1])
def test_frequency_band_just_inside_is_settled_at_the_first_average(side):
    # the first rising crossing is one cycle after the edge, so the first average ends 21 cycles after it
    frequency = CARRIER * (1 + 0.00098 * side)
    time, difference, _ = swept((150e-9, frequency))
    seconds = measure.frequency_settle_from_edge(time, difference, ON)
    assert seconds == pytest.approx(21 / frequency, abs=0.05 / CARRIER)


def test_frequency_edge_outside_the_run_fails():
    time, difference, _ = swept((100e-9, CARRIER * 1.01))
    with pytest.raises(measure.MeasureError):
        measure.frequency_settle_from_edge(time, difference, ON + RUN + 1e-9)


# three points keep the cases short; the bench's own five are held by test_startup.py
THREE = dict(render.STARTUP, vctrl=(0.0, 0.6, 1.2))
REFERENCE_RUN = render.REFERENCE["run_ns"] * 1e-9


def reference_wave(frequency=CARRIER, amplitude=0.6, seed=0):
    """A settled sine over the reference run, on a jittered grid."""
    steps = np.random.default_rng(seed + 100).uniform(2e-12, 5e-12, int(REFERENCE_RUN / 2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < REFERENCE_RUN], REFERENCE_RUN)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def reference_files(folder, frequencies):
    folder.mkdir(exist_ok=True)
    paths = []
    for index, frequency in enumerate(frequencies):
        paths.append(folder / f"startup_ref{index}.txt")
        np.savetxt(paths[-1], np.column_stack(reference_wave(frequency, seed=index)))
    return paths


def startup_folder(folder, delays=(30e-9, 60e-9, 45e-9)):
    """One waveform file for each vctrl point, in order."""
    folder.mkdir(exist_ok=True)
    paths = []
    for index, delay in enumerate(delays):
        time, difference = startup_wave(growth(delay, 8e-9), seed=index)
        paths.append(folder / f"startup{index}.txt")
        np.savetxt(paths[-1], np.column_stack([time, difference]))
    return paths


def measured(paths, frequencies=(CARRIER,) * 3, settings=THREE):
    references = reference_files(paths[0].parent / "references", frequencies)
    return measure.measure_startup(paths, settings, references)


def test_startup_prints_each_point_and_the_worst(tmp_path):
    figures = measured(startup_folder(tmp_path / "run"))
    assert figures["t_settle_ns"] == pytest.approx(60 + 8 * np.log(10), abs=0.2)
    assert figures["t_settle_ns"] == max(figures[f"t_settle_ns_{index}"] for index in range(3))
    assert figures["f_settled_ghz_1"] == pytest.approx(CARRIER / 1e9, rel=1e-6)
    assert figures["carrier_err_pct"] < 1e-3


@pytest.mark.parametrize("delays", [(60e-9, 30e-9, 45e-9), (30e-9, 45e-9, 60e-9)])
def test_startup_worst_point_in_either_order(tmp_path, delays):
    figures = measured(startup_folder(tmp_path / "run", delays))
    assert figures["t_settle_ns"] == pytest.approx(60 + 8 * np.log(10), abs=0.2)


def test_startup_names_a_dead_point(tmp_path, capsys):
    paths = startup_folder(tmp_path / "run")
    time = np.linspace(0, ON + RUN, 100001)
    np.savetxt(paths[1], np.column_stack([time, 1e-4 * np.sin(time * 4e10)]))
    # a dead point reads the run length, 300 ns, which fails both 250 ns rows, and 100 % of carrier
    figures = measured(paths)
    assert figures["t_settle_ns"] == pytest.approx(300) and figures["f_settle_ns"] == pytest.approx(300)
    assert figures["f_settle_ns_1"] == pytest.approx(300) and figures["f_settle_ns_0"] < 250
    assert figures["carrier_err_pct_1"] == figures["carrier_err_pct"] == measure.DEAD_CARRIER_PCT
    assert render.STARTUP["run_ns"] > 250
    errors = capsys.readouterr().err
    assert "point 1 (vctrl 0.6 V) has not settled" in errors
    assert "point 1 (vctrl 0.6 V) is not on frequency" in errors
    assert "point 1 (vctrl 0.6 V) does not oscillate" in errors


def swept_folder(folder, ends):
    """One waveform file for each vctrl point, 0.3 % fast until its end; returns the paths and the boundaries."""
    folder.mkdir(exist_ok=True)
    paths, bounds = [], []
    for index, end in enumerate(ends):
        time, difference, boundary = swept((end, CARRIER * 1.003), seed=index)
        paths.append(folder / f"startup{index}.txt")
        bounds.append(boundary[0])
        np.savetxt(paths[-1], np.column_stack([time, difference]))
    return paths, bounds


@pytest.mark.parametrize("ends", [(160e-9, 100e-9, 130e-9), (100e-9, 130e-9, 160e-9)])
def test_startup_worst_frequency_point_in_either_order(tmp_path, ends):
    # an average that holds 7 of its 20 cycles from the fast piece is 0.105 % off and 6 are 0.090 %, so the
    # last average outside ends 13 cycles after the boundary
    paths, bounds = swept_folder(tmp_path / "run", ends)
    figures = measured(paths)
    for index, boundary in enumerate(bounds):
        assert figures[f"f_settle_ns_{index}"] == pytest.approx((boundary + 14 / CARRIER - ON) * 1e9, abs=0.01)
    assert figures["f_settle_ns"] == pytest.approx((max(bounds) + 14 / CARRIER - ON) * 1e9, abs=0.01)
    names = [f"{figure}_{index}" for figure in ("t_settle_ns", "f_settle_ns", "carrier_err_pct") for index in
             range(3)]
    assert list(figures) == [*names[:3], "t_settle_ns", *names[3:6], "f_settle_ns", *names[6:],
                             "carrier_err_pct", "f_settled_ghz_0", "f_settled_ghz_1", "f_settled_ghz_2"]


def test_startup_needs_one_waveform_for_each_point(tmp_path):
    with pytest.raises(measure.MeasureError, match="2 startup waveforms for 3 vctrl points"):
        measured(startup_folder(tmp_path / "run")[:2])


def test_startup_needs_one_reference_for_each_point(tmp_path):
    paths = startup_folder(tmp_path / "run")
    references = reference_files(tmp_path / "references", (CARRIER,) * 2)
    with pytest.raises(measure.MeasureError, match="2 reference waveforms for 3 vctrl points"):
        measure.measure_startup(paths, THREE, references)


# the carrier against the settled reference

@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, fails", [(0.00098, False), (0.00102, True)])
def test_carrier_just_inside_and_just_past_the_row(tmp_path, side, offset, fails):
    # the run holds one frequency throughout, and the reference settles elsewhere
    paths = startup_folder(tmp_path / "run")
    figures = measured(paths, frequencies=(CARRIER * (1 + offset * side),) * 3)
    assert figures["carrier_err_pct"] == pytest.approx(offset / (1 + offset * side) * 100, abs=1e-3)
    assert (figures["carrier_err_pct"] > 0.1) == fails
    # the run is on no frequency of the reference's, so freq_settle reads the whole run when it fails
    assert (figures["f_settle_ns"] == pytest.approx(300)) == fails


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_carrier_is_the_worst_point_in_any_order(tmp_path, order):
    offsets = [0.0002, 0.0005, 0.0012]
    frequencies = [CARRIER * (1 + offsets[index]) for index in order]
    figures = measured(startup_folder(tmp_path / "run"), frequencies=frequencies)
    assert figures["carrier_err_pct"] == pytest.approx(0.12, rel=1e-2)
    assert figures[f"carrier_err_pct_{order.index(2)}"] == figures["carrier_err_pct"]


def test_carrier_judges_only_the_averages_after_its_start(tmp_path):
    # 0.3 % fast until 240 ns: the last fast cycles leave the averages by 243 ns, before the 250 ns start
    folder = tmp_path / "run"
    folder.mkdir()
    paths = []
    for index, end in enumerate((240e-9, 240e-9, 265e-9)):
        time, difference, _ = swept((end, CARRIER * 1.003), seed=index)
        paths.append(folder / f"startup{index}.txt")
        np.savetxt(paths[-1], np.column_stack([time, difference]))
    figures = measured(paths)
    assert figures["carrier_err_pct_0"] < 1e-3 and figures["carrier_err_pct_1"] < 1e-3
    assert figures["carrier_err_pct_2"] > 0.1


@pytest.mark.parametrize("amplitude", [0.39, 0.1])
def test_a_dead_reference_fails(tmp_path, amplitude):
    paths = startup_folder(tmp_path / "run")
    references = reference_files(tmp_path / "references", (CARRIER,) * 3)
    time, _ = reference_wave()
    np.savetxt(references[2], np.column_stack(reference_wave(amplitude=amplitude)))
    with pytest.raises(measure.MeasureError, match="no settled frequency"):
        measure.measure_startup(paths, THREE, references)


def test_a_short_reference_fails(tmp_path):
    paths = startup_folder(tmp_path / "run")
    references = reference_files(tmp_path / "references", (CARRIER,) * 3)
    time, difference = reference_wave()
    keep = time < REFERENCE_RUN - 10e-9
    np.savetxt(references[0], np.column_stack([time[keep], difference[keep]]))
    with pytest.raises(measure.MeasureError, match="before"):
        measure.measure_startup(paths, THREE, references)


@pytest.mark.parametrize("case", ["missing", "empty", "text", "one column", "nan", "backwards"])
def test_a_missing_or_garbled_reference_fails(tmp_path, case):
    paths = startup_folder(tmp_path / "run")
    references = reference_files(tmp_path / "references", (CARRIER,) * 3)
    garble_startup(references[1].parent, case, name="startup_ref1.txt")
    with pytest.raises(measure.MeasureError):
        measure.measure_startup(paths, THREE, references)


def garble_startup(folder, case, name="startup1.txt"):
    path = folder / name
    if case == "missing":
        path.unlink()
    elif case == "empty":
        path.write_text("")
    elif case == "truncated":
        rows = path.read_text().splitlines()
        path.write_text("\n".join(rows[: len(rows) // 2]) + "\n")
    elif case == "text":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    elif case == "one column":
        path.write_text("".join(line.split()[0] + "\n" for line in path.read_text().splitlines()))
    elif case == "nan":
        rows = path.read_text().splitlines()
        rows[len(rows) // 2] = rows[len(rows) // 2].split()[0] + " nan"
        path.write_text("\n".join(rows) + "\n")
    elif case == "backwards":
        rows = path.read_text().splitlines()
        path.write_text("\n".join(rows[::-1]) + "\n")


@pytest.mark.parametrize("case", ["missing", "empty", "truncated", "text", "one column", "nan", "backwards"])
def test_startup_missing_or_garbled_waveform_fails(tmp_path, case):
    paths = startup_folder(tmp_path / "run")
    garble_startup(paths[1].parent, case)
    with pytest.raises(measure.MeasureError):
        measured(paths)
