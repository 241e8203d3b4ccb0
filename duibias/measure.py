"""Measurements that ngspice's own meas can't make, run as bench post scripts."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't be measured."""


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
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
        if len(fields) < 2:
            raise MeasureError(f"{path}:{number}: expected time and value, found {len(fields)} column")
        rows.append(fields[:2])
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} points is too short a run to measure")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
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
    import json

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
    args = parser.parse_args(argv)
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


if __name__ == "__main__":
    sys.exit(main())
