import json

import numpy as np
import pytest

from duibias import measure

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
