"""Measurements that ngspice's own meas can't make, run as bench post scripts."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured."""


def _read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(fields) < columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        rows.append(fields[:columns])
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} points is too short a run to measure")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return data


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    data = _read_rows(path, 2)
    return data[:, 0], data[:, 1]


def settle_time(time, current, edge, typical, band=0.02, floor=0.5, hold=0.1):
    """Seconds from `edge` until `current` stays within `band` of its final value.

    The final value is the mean of the last `hold` of the run after the edge.
    A run whose final current is under `floor` times the typical value never
    started, so it returns the whole run after the edge rather than a settled
    zero. A run that leaves the band within that last stretch has not settled
    and returns the same.
    """
    if typical <= 0:
        raise MeasureError(f"typical current {typical} must be positive")
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"edge at {edge * 1e9:g} ns lies outside the run")
    length = time[-1] - edge
    stretch = time >= time[-1] - hold * length
    final = float(np.mean(current[stretch]))
    if abs(final) < floor * typical:
        return length
    after = time >= edge
    outside = np.abs(current[after] / final - 1) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if times[last] >= time[-1] - hold * length:
        return length
    return float(times[last + 1] - edge)


def final_error(time, current, reference, hold=0.1):
    """Percent between the mean of the last `hold` of the run and the DC reference current."""
    if reference <= 0:
        raise MeasureError(f"reference current {reference} must be positive")
    stretch = time >= time[-1] - hold * (time[-1] - time[0])
    return abs(float(np.mean(current[stretch])) / reference - 1) * 100


def reference_current(path, corner):
    """The sizing record's DC current at a locked corner, taken without the start-up leg (A)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no sizing record")
    try:
        table = json.loads(path.read_text())["ib_dc_ua"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no ib_dc_ua table ({error})") from None
    if not isinstance(table, dict):
        raise MeasureError(f"{path}: ib_dc_ua is not a table of corners")
    if corner not in table:
        raise MeasureError(f"{path}: no DC current for corner {corner!r}; it holds {sorted(table)}")
    return float(table[corner]) * 1e-6


# tuning sweep

SENTINEL_GHZ = 1000.0
SENTINEL_MA = 1000.0
SENTINEL_V = 1000.0
# half the swing row's 0.8 Vpp, as a differential amplitude
SWING_FLOOR = 0.4


@dataclass
class TunePoint:
    """One vctrl point of the tune bench. A dead point has no frequency, swing, current or gate stress."""

    vctrl: float
    cycles: int
    amplitude: float
    frequency: float = None
    swing: float = None
    current: float = None
    stress: float = None

    @property
    def alive(self):
        return self.frequency is not None


def _tune_rows(path, stop, columns):
    data = _read_rows(path, columns)
    for column in range(2, columns, 2):
        if not np.allclose(data[:, 0], data[:, column], rtol=1e-9, atol=1e-18):
            raise MeasureError(f"{path}: the time columns disagree")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {data[-1, 0] * 1e9:g} ns, before {stop * 1e9:g} ns")
    return data


def read_tune_waveform(path, stop):
    """Time, v(outp)-v(outn) and the vdd current of one tune point, checked to reach `stop` seconds."""
    data = _tune_rows(path, stop, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def read_tune_point(path, stop):
    """As read_tune_waveform, with the varactors' largest |v(gate) - v(vctrl)| of each sample as a fourth array.

    The deck takes the largest over the gate nodes it names, so the measure never needs to know them.
    """
    data = _tune_rows(path, stop, 6)
    if np.any(data[:, 5] < 0):
        raise MeasureError(f"{path}: the gate stress column holds negative values, so it is not |v(gate) - v(vctrl)|")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def rising_crossings(time, value, start):
    """Interpolated times at or after `start` where `value` rises through zero."""
    below, above = value[:-1], value[1:]
    index = np.nonzero((below < 0) & (above >= 0))[0]
    crossings = time[index] - below[index] * (time[index + 1] - time[index]) / (above[index] - below[index])
    return crossings[crossings >= start]


def tune_point(time, difference, current, vctrl, settle, cycles=100, floor=SWING_FLOOR, stress=None):
    """Frequency, swing and mean current over the first `cycles` whole cycles after `settle`.

    A point with fewer cycles than that, or whose differential amplitude (half the
    peak-to-peak) is under `floor` volts, is dead. Noise around zero crosses often,
    so the amplitude is what tells a quiet tank from a running one. Given the
    gate stress of each sample, the point also holds its largest value over the
    same window.
    """
    crossings = rising_crossings(time, difference, settle)
    whole = max(len(crossings) - 1, 0)
    if whole < cycles:
        after = difference[time >= settle]
        amplitude = float(np.ptp(after)) / 2 if after.size else 0.0
        return TunePoint(vctrl, whole, amplitude)

    start, end = crossings[0], crossings[cycles]
    inside = (time > start) & (time < end)
    swing = float(np.ptp(difference[inside]))
    if swing / 2 < floor:
        return TunePoint(vctrl, cycles, swing / 2)

    edges = np.interp([start, end], time, current)
    times = np.concatenate([[start], time[inside], [end]])
    currents = np.concatenate([[edges[0]], current[inside], [edges[1]]])
    mean = float(np.trapezoid(currents, times)) / (end - start)
    largest = None if stress is None else float(np.max(stress[inside]))
    return TunePoint(vctrl, cycles, swing / 2, cycles / (end - start), swing, mean, largest)


def tune_figures(points):
    """Printed figures of the sweep, in order. Any dead point fails every row of the sweep."""
    figures = {}
    for index, point in enumerate(points):
        figures[f"f_ghz_{index}"] = point.frequency / 1e9 if point.alive else 0.0
    for index, (low, high) in enumerate(zip(points, points[1:])):
        if low.alive and high.alive:
            gain = (high.frequency - low.frequency) / (high.vctrl - low.vctrl) / 1e9
            figures[f"kvco_ghz_per_v_{index}{index + 1}"] = gain
    if all(point.alive for point in points):
        frequencies = [point.frequency / 1e9 for point in points]
        figures["f_low_ghz"] = min(frequencies)
        figures["f_high_ghz"] = max(frequencies)
        figures["swing_vpp"] = min(point.swing for point in points)
        figures["idd_core_ma"] = max(point.current for point in points) * 1e3
    else:
        figures.update(f_low_ghz=SENTINEL_GHZ, f_high_ghz=0.0, swing_vpp=0.0, idd_core_ma=SENTINEL_MA)
    return figures


def gate_stress(points):
    """Largest gate-to-channel voltage of the sweep; a dead point fails the row, as it fails every other."""
    if not all(point.alive for point in points):
        return SENTINEL_V
    if any(point.stress is None for point in points):
        raise MeasureError("a tune point was measured without its gate stress")
    return max(point.stress for point in points)


def read_static(path):
    """The static core current (mA) that the deck printed into static.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no static operating point")
    found = re.findall(r"(?m)^\s*idd_static_ma\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one idd_static_ma line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: idd_static_ma {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: idd_static_ma is {value}")
    return value


def static_reference(path, corner):
    """The sizing record's static core current at a locked corner (mA)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no sizing record")
    try:
        table = json.loads(path.read_text())["static_ma"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no static_ma table ({error})") from None
    if not isinstance(table, dict):
        raise MeasureError(f"{path}: static_ma is not a table of corners")
    if corner not in table:
        raise MeasureError(f"{path}: no static current for corner {corner!r}; it holds {sorted(table)}")
    try:
        value = float(table[corner])
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: static_ma of {corner} is {table[corner]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{path}: static_ma of {corner} must be a positive current, not {value}")
    return value


def itail_error(static, reference):
    """Percent between the simulated and the hand static core current, unsigned for a max-only row."""
    return abs(static / reference - 1) * 100


def measure_tune(folder, corner, record, settings):
    """Figures of one tune run folder, with dead points named on stderr."""
    if not corner:
        raise MeasureError("no corner for the static reference; give --corner or set SIGNOFF_CORNER")
    folder = Path(folder)
    reference = static_reference(record, corner)
    static = read_static(folder / "static.txt")

    settle, stop = settings["settle_ns"] * 1e-9, settings["stop_ns"] * 1e-9
    points = []
    for index, vctrl in enumerate(settings["vctrl"]):
        time, difference, current, stress = read_tune_point(folder / f"tune{index}.txt", stop)
        point = tune_point(time, difference, current, vctrl, settle, settings["cycles"], stress=stress)
        if not point.alive:
            print(f"measure: point {index} (vctrl {vctrl:g} V) does not oscillate, {point.cycles} whole cycles "
                  f"and {point.amplitude:.3g} V differential amplitude after {settings['settle_ns']:g} ns",
                  file=sys.stderr)
        points.append(point)

    figures = tune_figures(points)
    figures["itail_err_pct"] = itail_error(static, reference)
    figures["gate_stress_v"] = gate_stress(points)
    return figures


# start-up from the enable edge

def read_startup_waveform(path, stop):
    """Time and v(outp)-v(outn) of one start-up point, checked to reach `stop` seconds."""
    time, difference = read_waveform(path)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    return time, difference


def cycle_amplitudes(time, difference, start):
    """Start time and amplitude (half the peak-to-peak) of every whole cycle after `start`."""
    crossings = rising_crossings(time, difference, start)
    if crossings.size < 2:
        return crossings[:0], crossings[:0]
    edges = np.searchsorted(time, crossings)
    highs = np.maximum.reduceat(difference, edges)[:-1]
    lows = np.minimum.reduceat(difference, edges)[:-1]
    return crossings[:-1], (highs - lows) / 2


def settle_from_edge(time, difference, edge, hold=40e-9, band=0.1, floor=0.4, cycles=100):
    """Seconds from `edge` to the start of the final stretch of cycles within `band` of the settled amplitude.

    The settled amplitude is the mean over the cycles of the last `hold`. With
    fewer than `cycles` of them, or a settled amplitude under `floor` volts, the
    core never started and the whole run after the edge is returned. The entry
    into the band is interpolated between the last cycle outside it and the
    first inside, so a shift of the envelope by part of a cycle still shows.
    """
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"edge at {edge * 1e9:g} ns lies outside the run")
    length = time[-1] - edge
    starts, amplitudes = cycle_amplitudes(time, difference, edge)
    last = starts >= time[-1] - hold
    if np.count_nonzero(last) < cycles:
        return length
    settled = float(np.mean(amplitudes[last]))
    if settled < floor:
        return length

    outside = np.abs(amplitudes / settled - 1) > band
    if not outside.any():
        return float(starts[0] - edge)
    index = np.nonzero(outside)[0][-1]
    if index + 1 >= len(starts):
        return length
    before, after = amplitudes[index], amplitudes[index + 1]
    limit = settled * (1 + band if before > settled else 1 - band)
    fraction = (limit - before) / (after - before)
    return float(starts[index] + fraction * (starts[index + 1] - starts[index]) - edge)


def frequency_settle_from_edge(time, difference, edge, hold=40e-9, band=1e-3, floor=0.4, cycles=100, window=20,
                               final=None):
    """Seconds from `edge` until the frequency averaged over `window` cycles stays within `band` of its final value.

    The final value is `final`, the settled frequency, or without it the mean
    frequency of the whole cycles that start in the last `hold`. Each average
    runs between rising crossings `window` cycles apart and is dated at its
    later crossing, when a counter would read it. A core that never started by
    the rule of settle_from_edge, or whose last average lies outside the band,
    returns the whole run after the edge.
    """
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"edge at {edge * 1e9:g} ns lies outside the run")
    length = time[-1] - edge
    if not alive_at_end(time, difference, edge, hold, floor, cycles):
        return length

    crossings = rising_crossings(time, difference, edge)
    if final is None:
        tail = crossings[crossings >= time[-1] - hold]
        final = (tail.size - 1) / (tail[-1] - tail[0])
    ends, averages = window_averages(crossings, window)
    outside = np.abs(averages / final - 1) > band
    if not outside.any():
        return float(ends[0] - edge)
    index = np.nonzero(outside)[0][-1]
    if index + 1 >= len(ends):
        return length
    return float(ends[index + 1] - edge)


def alive_at_end(time, difference, start, hold=40e-9, floor=0.4, cycles=100):
    """Whether the last `hold` of the run holds `cycles` whole cycles of at least `floor` volts of amplitude."""
    starts, amplitudes = cycle_amplitudes(time, difference, start)
    last = starts >= time[-1] - hold
    return np.count_nonzero(last) >= cycles and float(np.mean(amplitudes[last])) >= floor


def window_averages(crossings, window=20):
    """The frequency averaged over `window` cycles between rising crossings, each dated at its later crossing."""
    ends = crossings[window:]
    return ends, window / (ends - crossings[:-window])


def settled_frequency(time, difference, hold=40e-9, floor=0.4, cycles=100):
    """Mean frequency of the whole cycles that start in the last `hold` of a reference run."""
    if not alive_at_end(time, difference, time[0], hold, floor, cycles):
        raise MeasureError(f"the reference holds fewer than {cycles} cycles of at least {floor:g} V in its last "
                           f"{hold * 1e9:g} ns, so it gives no settled frequency")
    crossings = rising_crossings(time, difference, time[0])
    tail = crossings[crossings >= time[-1] - hold]
    return (tail.size - 1) / (tail[-1] - tail[0])


def carrier_error(time, difference, edge, final, start=250e-9, window=20, hold=40e-9, floor=0.4, cycles=100):
    """Largest distance, as a fraction, of the `window`-cycle averages dated from `start` after `edge` on from
    `final`; None where the core has not started by the rule of settle_from_edge."""
    if not time[0] <= edge + start < time[-1]:
        raise MeasureError(f"the carrier's window from {(edge + start) * 1e9:g} ns lies outside the run")
    if not alive_at_end(time, difference, edge, hold, floor, cycles):
        return None
    ends, averages = window_averages(rising_crossings(time, difference, edge), window)
    judged = averages[ends >= edge + start]
    if judged.size == 0:
        raise MeasureError(f"no {window}-cycle average ends after {(edge + start) * 1e9:g} ns")
    return float(np.max(np.abs(judged / final - 1)))


# a point that never starts reads this carrier error, which fails the row
DEAD_CARRIER_PCT = 100.0


def measure_startup(paths, settings, references, reference_ns=None):
    """t_settle_ns, f_settle_ns and carrier_err_pct of each vctrl point and the worst of each, with the settled
    frequency of each point, and unsettled points named on stderr.

    `paths` holds one waveform file for each vctrl point of `settings`, in order, and `references` the
    waveform of each point's settled reference run, which gives its final frequency.
    """
    count = len(settings["vctrl"])
    if len(paths) != count:
        raise MeasureError(f"{len(paths)} startup waveforms for {count} vctrl points")
    if len(references) != count:
        raise MeasureError(f"{len(references)} reference waveforms for {count} vctrl points")
    if reference_ns is None:
        from duibias import render
        reference_ns = render.REFERENCE["run_ns"]
    edge = settings["edge_ns"] * 1e-9
    run = settings["run_ns"] * 1e-9
    start = settings["carrier_ns"] * 1e-9
    amplitude, frequency, carrier, settled = {}, {}, {}, {}
    for index, (vctrl, path, reference) in enumerate(zip(settings["vctrl"], paths, references)):
        final = settled_frequency(*read_startup_waveform(reference, reference_ns * 1e-9))
        settled[f"f_settled_ghz_{index}"] = final / 1e9
        time, difference = read_startup_waveform(path, edge + run)
        seconds = min(settle_from_edge(time, difference, edge), run)
        if seconds >= run * (1 - 1e-6):
            print(f"measure: point {index} (vctrl {vctrl:g} V) has not settled {settings['run_ns']:g} ns after "
                  f"the enable edge", file=sys.stderr)
        amplitude[f"t_settle_ns_{index}"] = seconds * 1e9

        seconds = min(frequency_settle_from_edge(time, difference, edge, final=final), run)
        if seconds >= run * (1 - 1e-6):
            print(f"measure: point {index} (vctrl {vctrl:g} V) is not on frequency {settings['run_ns']:g} ns after "
                  f"the enable edge", file=sys.stderr)
        frequency[f"f_settle_ns_{index}"] = seconds * 1e9

        error = carrier_error(time, difference, edge, final, start)
        if error is None:
            print(f"measure: point {index} (vctrl {vctrl:g} V) does not oscillate, so its carrier reads "
                  f"{DEAD_CARRIER_PCT:g} %", file=sys.stderr)
        carrier[f"carrier_err_pct_{index}"] = DEAD_CARRIER_PCT if error is None else error * 100
    return {**amplitude, "t_settle_ns": max(amplitude.values()),
            **frequency, "f_settle_ns": max(frequency.values()),
            **carrier, "carrier_err_pct": max(carrier.values()), **settled}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle", help="print settle_ns of a wrdata file")
    settle.add_argument("waveform")
    settle.add_argument("--edge-ns", type=float, help="default: the edge the bench is rendered with")
    settle.add_argument("--typical-ua", type=float, help="default: the typical I_B of netlists/bias.json")
    settle.add_argument("--band", type=float, default=0.02)
    settle.add_argument("--floor", type=float, default=0.5)
    settle.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="locked corner of the DC reference (default: $SIGNOFF_CORNER)")
    settle.add_argument("--reference", default=None, help="sizing record with ib_dc_ua (default: netlists/bias.json)")
    tune = commands.add_parser("tune", help="print the tuning figures of a tune bench folder")
    tune.add_argument("folder")
    tune.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                      help="locked corner of the static reference (default: $SIGNOFF_CORNER)")
    tune.add_argument("--record", default=None, help="VCO sizing record with static_ma (default: netlists/vco.json)")
    args = parser.parse_args(argv)
    if args.command == "tune":
        return _tune(args)
    try:
        if args.edge_ns is None or args.typical_ua is None:
            from duibias import render
            sizing = render.load_sizing()
            args.edge_ns = render.SETTLE["edge_ns"] if args.edge_ns is None else args.edge_ns
            args.typical_ua = sizing["ib_typ_ua"] if args.typical_ua is None else args.typical_ua
        if not args.corner:
            raise MeasureError("no corner for the DC reference; give --corner or set SIGNOFF_CORNER")
        reference = reference_current(args.reference or Path(__file__).resolve().parent.parent / "netlists" / "bias.json",
                                      args.corner)
        time, current = read_waveform(args.waveform)
        seconds = settle_time(time, current, args.edge_ns * 1e-9, args.typical_ua * 1e-6, args.band, args.floor)
        error = final_error(time, current, reference)
    except (MeasureError, FileNotFoundError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    print(f"settle_ns = {seconds * 1e9:.3f}")
    print(f"final_err_pct = {error:.3f}")
    return 0


def print_figures(figures, digits):
    """Print each figure as signoff reads it, "name = number"."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}f}")


def _tune(args):
    from duibias import render

    record = args.record or Path(__file__).resolve().parent.parent / "netlists" / "vco.json"
    try:
        figures = measure_tune(args.folder, args.corner, record, render.TUNE)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    print_figures(figures, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
