"""Search the bias cell for stable states other than its operating point.

Every instance of a deck starts from its own initial voltages on the two gate
lines and the two NMOS gates, with en held high, and the end state after the
transient is classified against the cell's DC operating point without the
start-up leg.
"""

import argparse
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import render, spice
from duibias.sizing import bias as sizing
from duibias.spec import ROOT

# mos, res, vdda, temperature
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss": ("ss", "wcs", 1.14, 125),
    "ff": ("ff", "bcs", 1.26, -40),
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_hot": ("ff", "bcs", 1.26, 125),
}
GATE_STEPS = 5
NMOS_STARTS = (0.0, 0.6)
RUN = {"step_ns": 1, "stop_ns": 2000, "window_ns": 100}
# a start that is not on after RUN is run again ten times as long, to tell slow from stable
LONG_RUN = {"step_ns": 10, "stop_ns": 20000, "window_ns": 1000}

# limits of the classes, as fractions of the reference current
ON_ERROR = 0.02
OFF_FRACTION = 0.05
HIGH_FRACTION = 1.5
RIPPLE_FRACTION = 0.10
PART_FRACTION = 0.25
FIGURES = ("ib", "tail", "ripple", "early", "late")


def starts(vdda, steps=GATE_STEPS, nmos=NMOS_STARTS):
    """Initial (pg, pc, n1, na) voltages: a grid from 0 to vdda on each gate line, two NMOS gate values."""
    gates = [round(vdda * k / (steps - 1), 4) for k in range(steps)]
    return list(itertools.product(gates, gates, nmos, nmos))


def deck(result, corner, initial, startup_leg, run=RUN):
    mos, res, vdda, temp = corner
    lines = [f"* bias stable-state search, {len(initial)} instances", spice.model_lines(mos, res),
             render.bias_netlist(result, startup_leg=startup_leg),
             f"Vdda vdda 0 {vdda}", f"Ven en 0 {vdda}"]
    outputs = [f"ib{k}" for k in range(result["branches"])] + ["itail"]
    conditions = []
    for index, (pg, pc, n1, na) in enumerate(initial):
        nets = [f"{net}_{index}" for net in outputs]
        lines += [f"Vo{index}_{net} {net}_{index} 0 {vdda - 0.5}" for net in outputs]
        lines.append(f"Xs{index} vdda 0 en {' '.join(nets)} bias")
        conditions.append(f".ic v(xs{index}.pg)={pg} v(xs{index}.pc)={pc} "
                          f"v(xs{index}.n1)={n1} v(xs{index}.na)={na}")
    lines += conditions
    start = (run["stop_ns"] - run["window_ns"]) * 1e-9
    stop = run["stop_ns"] * 1e-9
    tenth = (stop - start) / 10
    lines += [f".temp {temp}", ".control", f"tran {run['step_ns']}n {run['stop_ns']}n"]
    for index in range(len(initial)):
        lines += [f"meas tran ib_{index} avg i(vo{index}_ib0) from={start} to={stop}",
                  f"meas tran tail_{index} avg i(vo{index}_itail) from={start} to={stop}",
                  f"meas tran ripple_{index} pp i(vo{index}_ib0) from={start} to={stop}",
                  f"meas tran early_{index} avg i(vo{index}_ib0) from={start} to={start + tenth}",
                  f"meas tran late_{index} avg i(vo{index}_ib0) from={stop - tenth} to={stop}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def classify(figures, reference, tail_share):
    """Name the end state from ib0, itail and the ripple of ib0 (A).

    early and late are ib0 over the first and last tenth of the window. A
    cell that is still coming on (moving) gets most of its ripple between
    the two, while one that rings ends where it began.
    reference holds ib and tail of the operating point; tail_share is the
    PTAT part of ib0 per ampere of itail, from the unit counts.
    """
    for name in FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"state: {name} is missing or not a number ({value!r})")
    for name in ("ib", "tail"):
        if not reference.get(name, 0) > 0:
            raise ValueError(f"state: the reference {name} must be positive, not {reference.get(name)!r}")
    ib, tail, ripple, early, late = (figures[name] for name in FIGURES)
    ctat = ib - tail * tail_share
    ctat_reference = reference["ib"] - reference["tail"] * tail_share

    if ripple > RIPPLE_FRACTION * reference["ib"]:
        return "moving" if abs(late - early) > ripple / 2 else "oscillating"
    if ib > HIGH_FRACTION * reference["ib"] or tail > HIGH_FRACTION * reference["tail"]:
        return "high"
    if abs(ib / reference["ib"] - 1) <= ON_ERROR and abs(tail / reference["tail"] - 1) <= ON_ERROR:
        return "on"
    if ib < OFF_FRACTION * reference["ib"] and tail < OFF_FRACTION * reference["tail"]:
        return "off"
    ptat_on = tail > PART_FRACTION * reference["tail"]
    ctat_on = ctat > PART_FRACTION * ctat_reference
    if ptat_on and ctat < OFF_FRACTION * ctat_reference:
        return "ptat only"
    if ctat_on and tail < OFF_FRACTION * reference["tail"]:
        return "ctat only"
    return "partial"


def tail_share(result):
    mirror = result["mirror"]
    return mirror["ptat_units"] / mirror["tail_units"]


def end_states(result, corner, initial, startup_leg, folder, reference, run):
    found = spice.values(spice.run(deck(result, corner, initial, startup_leg, run), folder))
    rows = []
    for index, start in enumerate(initial):
        figures = {name: found.get(f"{name}_{index}") for name in FIGURES}
        rows.append((start, figures, classify(figures, reference, tail_share(result))))
    return rows


def search(result, name, startup_leg, folder, initial=None):
    """End state of every start at one corner.

    Returns the reference and a list of (start, figures, state, slow), where
    slow marks a start that was not on after the first run but came on in
    the long one.
    """
    corner = CORNERS[name]
    folder = Path(folder)
    ((ib, tail),) = sizing.simulate(result, folder / "reference", corner=corner, temps=(corner[3],),
                                    startup_leg=False)
    reference = {"ib": ib, "tail": tail}
    initial = initial or starts(corner[2])
    rows = [row + (False,) for row in end_states(result, corner, initial, startup_leg, folder / "search",
                                                 reference, RUN)]
    again = [index for index, row in enumerate(rows) if row[2] != "on"]
    if again:
        longer = end_states(result, corner, [initial[index] for index in again], startup_leg, folder / "long",
                            reference, LONG_RUN)
        for index, (start, figures, state) in zip(again, longer):
            rows[index] = (start, figures, state, state == "on")
    return reference, rows


def summary(rows):
    counts = {}
    for _, _, state, slow in rows:
        key = "slow" if slow else state
        counts[key] = counts.get(key, 0) + 1
    return counts


def table(results):
    """An RST table of the state counts per corner and leg."""
    states = ["on", "slow", "moving", "off", "ptat only", "ctat only", "partial", "high", "oscillating"]
    header = ["corner", "start-up leg", "I_B (uA)"] + states
    body = []
    for (name, leg), (reference, rows) in results.items():
        counts = summary(rows)
        body.append([name, "yes" if leg else "no", f"{reference['ib'] * 1e6:.2f}"]
                    + [str(counts.get(state, 0)) for state in states])
    widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.studies.states",
                                     description="Search the bias cell for stable states from a grid of starts.")
    parser.add_argument("--sizing", default=str(ROOT / "netlists" / "bias.json"))
    parser.add_argument("--corners", default=",".join(CORNERS), help="names from " + ", ".join(CORNERS))
    parser.add_argument("--work", default=str(ROOT / "build" / "states"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "doc" / "states.rst"), help="the RST table of end states")
    args = parser.parse_args(argv)

    names = [name.strip() for name in args.corners.split(",") if name.strip()]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        print(f"states: unknown corner {unknown or args.corners!r}; choose from {', '.join(CORNERS)}",
              file=sys.stderr)
        return 2
    try:
        result = render.load_sizing(args.sizing)
    except (FileNotFoundError, ValueError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 2

    jobs = [(name, leg) for name in names for leg in (True, False)]
    work = Path(args.work)

    def one(job):
        name, leg = job
        found = search(result, name, leg, work / f"{name}_{'leg' if leg else 'noleg'}")
        counts = ", ".join(f"{state} {count}" for state, count in sorted(summary(found[1]).items()))
        print(f"states: {name}, {'with' if leg else 'without'} the start-up leg: {counts}", flush=True)
        return found

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(jobs, pool.map(one, jobs)))
    except (spice.SpiceError, ValueError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1

    text = table(results)
    print(text)
    header = (".. generated by python3 -m duibias.studies.states on the schematic netlist; "
              "starts per corner and leg\n"
              f".. that end in each state after {RUN['stop_ns']} ns, or after {LONG_RUN['stop_ns']} ns for a second run\n\n")
    Path(args.out).write_text(header + text + "\n")
    stuck = []
    for (name, leg), (_, rows) in results.items():
        for start, figures, state, _ in rows:
            if state == "on":
                continue
            print(f"states: {name} {'with' if leg else 'without'} the leg ends {state} from pg, pc, n1, na = {start}: "
                  f"ib0 {figures['ib'] * 1e6:.3f} uA, itail {figures['tail'] * 1e6:.3f} uA")
            stuck += [name] if leg else []
    return 1 if stuck else 0


if __name__ == "__main__":
    sys.exit(main())
