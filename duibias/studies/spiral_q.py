"""The lowest stated Q of the spiral at which tune and tune_rf still meet their rows at the locked corners."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from duibias import measure, render, spice
from duibias.sizing import tank
from duibias.spec import SpecError
from duibias.startup import RunError
from duibias.studies import common
from duibias.studies.common import ROOT, table, tree, write_section

MODEL = ROOT / "netlists" / "inductor2.spice"
LOW_Q = 6.0
RESOLUTION = 0.25
ROWS = ("f_low_ghz", "f_high_ghz", "swing_vpp", "idd_core_ma", "rf_swing_vpp")
UNITS = {"f_low_ghz": "GHz", "f_high_ghz": "GHz", "swing_vpp": "Vpp", "idd_core_ma": "mA", "rf_swing_vpp": "Vpp"}
HEADING = "Tolerance to the spiral's Q"

QSTATED = re.compile(r"(?im)^\.param\s+qstated\s*=.*$")
RSERIES = re.compile(r"(?im)^\.param\s+rseries\s*=\s*\{\s*xspiral\s*/\s*qstated\s*\}\s*$")


class ModelError(ValueError):
    """An inductor model whose stated Q can't be set."""


def model_at(q, text):
    """The inductor2 model `text` with its stated Q held at `q`, at 7.3 GHz and 27 degC.

    L, the oxide capacitance and tc1 stay as they were, so the series resistance
    is 2 pi f L / q at 27 degC and follows the circuit temperature as before.
    """
    if isinstance(q, bool) or not isinstance(q, (int, float)) or not (math.isfinite(q) and q > 0):
        raise ModelError(f"a stated Q of {q!r} must be a positive number")
    count = len(QSTATED.findall(text))
    if count != 1:
        raise ModelError(f"the model holds {count} '.param qstated' lines, the rewrite needs one")
    if len(RSERIES.findall(text)) != 1:
        raise ModelError("the model's rseries is not {xspiral/qstated}, so holding qstated would not set it")
    title, _, body = text.partition("\n")
    return f"{title}\n* stated Q held at {q:.6g} by python3 -m duibias.studies.spiral_q\n" + QSTATED.sub(
        f".param qstated = {q:.6g}", body)


# search

@dataclass
class Step:
    q: float
    misses: dict = field(default_factory=dict)    # phrases of the rows missed, by corner
    figures: dict = field(default_factory=dict)   # tune and tune_rf figures, by corner

    @property
    def passed(self):
        return not any(self.misses.values())


@dataclass
class Search:
    steps: list
    passing: Step = None    # the lowest Q that met every row
    failing: Step = None    # the highest Q that missed a row
    limit: int = 0
    resolution: float = RESOLUTION


def grid(low, high, resolution):
    """The Qs the search may try: from `low` in steps of `resolution` below `high`, then `high`."""
    if not (0 < low < high and resolution > 0):
        raise ValueError(f"the search needs 0 < low ({low:g}) < high ({high:g}) and a positive resolution")
    count = math.ceil((high - low) / resolution - 1e-9)
    return [low + index * resolution for index in range(count)] + [high]


def most_steps(count):
    """Steps that a search over `count` Qs takes at most: both ends, then the bisection."""
    return 2 + math.ceil(math.log2(count - 1))


def search(check, low, high, resolution=RESOLUTION, limit=None):
    """Bisect for the lowest Q of the grid at which check(q), a Step, passes, trying `high` and `low` first.

    A miss at `high` or a pass at `low` ends the search there, and `limit` (default:
    most_steps) bounds the steps. A lower Q is taken never to help a row.
    """
    qs = grid(low, high, resolution)
    limit = most_steps(len(qs)) if limit is None else min(limit, most_steps(len(qs)))
    if limit < 1:
        raise ValueError(f"a step limit of {limit} runs nothing")
    steps = []

    def run(index):
        began = time.monotonic()
        step = check(qs[index])
        steps.append(step)
        found = "; ".join(f"at {corner}: {', '.join(parts)}" for corner, parts in step.misses.items() if parts)
        print(f"spiral_q: step {len(steps)} of at most {limit}, Q {step.q:.2f} in "
              f"{time.monotonic() - began:.0f} s: {found or 'every row holds'}", file=sys.stderr, flush=True)
        return step

    top, bottom = len(qs) - 1, 0
    upper = run(top)
    if not upper.passed:
        return Search(steps, None, upper, limit, resolution)
    lower = None
    if len(steps) < limit:
        lower = run(bottom)
        if lower.passed:
            return Search(steps, lower, None, limit, resolution)
    while lower is not None and top - bottom > 1 and len(steps) < limit:
        middle = (top + bottom) // 2
        step = run(middle)
        if step.passed:
            top, upper = middle, step
        else:
            bottom, lower = middle, step
    return Search(steps, upper, lower, limit, resolution)


# one step: tune and tune_rf at the locked corners

def run_step(q, model, decks, work, jobs):
    corners = common.locked_corners()
    netlist = common.cells(model_at(q, model))
    folder = Path(work) / f"q{q:.2f}"
    benches = {corner: common.RfBench(corner, netlist, decks, folder / corner.name / "tune_rf")
               for corner in corners}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        # the capacitance runs first, so no tune_rf point waits on one that has not started, then the long tune runs
        scaled = [pool.submit(benches[corner].scale) for corner in corners]
        tunes = [pool.submit(common.run_tune, corner, netlist, decks["tune.sp"], folder / corner.name / "tune")
                 for corner in corners]
        points = [pool.submit(benches[corner].point, index, scaled[number])
                  for number, corner in enumerate(corners) for index in common.RF_POINTS]
        found = common.results([*scaled, *tunes, *points])

    tuned, waveforms = found[len(corners):2 * len(corners)], found[2 * len(corners):]
    count = len(common.RF_POINTS)
    step = Step(q)
    for number, corner in enumerate(corners):
        figures = dict(tuned[number])
        figures.update(common.rf_figures(waveforms[number * count:(number + 1) * count]))
        step.figures[corner.name] = figures
        # the band check of tune_rf is shown but not judged here: its offset comes from the varactor's card, and
        # at the shipped Q it already fails at tt and ff, so it would hide what the spiral's Q does to the rows
        missed = common.misses_of(figures, ROWS, band=False)
        if missed:
            step.misses[corner.name] = common.miss_parts(figures, missed)
    return step


# report

STEP_COLUMNS = [("step", "", 4), ("stated Q", "", 8), ("R, 27 degC", "ohm", 10), ("rows", "", 5)]
FIGURE_COLUMNS = [("stated Q", "", 8), ("corner", "", 6), ("f low", "GHz", 6), ("f high", "GHz", 6),
                  ("swing", "Vpp", 5), ("I core", "mA", 6), ("RF swing", "Vpp", 8), ("RF band", "", 7),
                  ("rows", "", 5)]


def figure_rows(step):
    rows = []
    for corner, figures in step.figures.items():
        tuning = ["dead"] * 4 if figures["dead"] else [f"{figures['f_low_ghz']:.3f}", f"{figures['f_high_ghz']:.3f}",
                                                       f"{figures['swing_vpp']:.2f}", f"{figures['idd_core_ma']:.3f}"]
        rows.append([f"{step.q:.2f}", corner, *tuning,
                     "dead" if figures["rf_dead"] else f"{figures['rf_swing_vpp']:.2f}",
                     common.band_cell(figures), "miss" if step.misses.get(corner) else "meets"])
    return rows


def miss_list(step):
    return [f"- {corner}: {'; '.join(parts)}." for corner, parts in step.misses.items() if parts]


def outcome(found, spiral):
    """The result of the search, in sentences and the list of misses where it ended."""
    passing, failing = found.passing, found.failing
    if passing is None:
        return [f"The rows are missed already at the shipped Q of {spiral.q:.2f}, so no lower Q was tried and the "
                "spiral has no Q to spare. Its misses are listed below.", "", *miss_list(failing)]
    if failing is None and passing.q < spiral.q:
        return [f"Every row holds even at the low bound of {passing.q:.2f} ({spiral.reactance / passing.q:.2f} ohm "
                "at 27 degC), so the spiral's tolerance reaches below the range of the study."]
    if failing is None:
        return [f"Every row holds at the shipped Q of {spiral.q:.2f}. The step limit of {found.limit} ended the "
                "search before a lower Q was tried."]
    text = (f"The rows hold down to a stated Q of {passing.q:.2f} ({spiral.reactance / passing.q:.2f} ohm at "
            f"27 degC). The first failing Q is {failing.q:.2f} ({spiral.reactance / failing.q:.2f} ohm), with the "
            "misses listed below.")
    if passing.q - failing.q > found.resolution + 1e-9:
        text += (f" The step limit of {found.limit} ended the search while the two were still further apart than "
                 f"the resolution of {found.resolution:g}.")
    return [text, "", *miss_list(failing)]


def report(found, made_on, spiral, low=LOW_Q):
    """The section of doc/vco.rst, from the steps of the search and the shipped spiral (a tank.Tank)."""
    rows_text = ", ".join(f"``{name}`` {'at most' if side == 'max' else 'at least'} {limit:g} {UNITS[name]}"
                          for name, (side, limit) in ((name, common.VCO_LIMITS[name]) for name in ROWS))
    lines = [
        f"The spiral's stated Q of {spiral.q:.2f} rests on a substrate allowance of Q {spiral.substrate_q:g} that "
        "is not derived (see \"Stated Q\"). We look for the lowest stated Q at which ``tune`` and ``tune_rf`` "
        "still meet their rows at every locked corner. The gap down to it is what the field solver's figure for "
        "the drawn spiral may take away.",
        "",
        "The figures were made by ``python3 -m duibias.studies.spiral_q`` (``make spiral-q``) "
        f"on {made_on}. Each step "
        "writes a copy of ``netlists/inductor2.spice`` with ``qstated`` held at the step's Q, so that the series "
        f"resistance is 2 pi f L / Q at {spiral.frequency / 1e9:g} GHz and 27 degC, with L and the tc1 of the "
        "model unchanged. The copy takes the place of the rendered model in the ``vco_top`` cells, and ``tune`` "
        "and ``tune_rf`` run at tt, ss and ff as in the crossings study. The rows are those of sign-off "
        f"({rows_text}). The band check of ``tune_rf`` is shown in the last column but not judged, because it "
        "already fails at tt and ff at the shipped Q (see \"Varactor loss\"). The search tries the shipped Q and "
        f"{low:g} "
        f"first, then bisects between them on a grid of {RESOLUTION:g}, on the assumption that a lower Q never "
        "helps a row.",
        "",
        *table(STEP_COLUMNS, [[str(number), f"{step.q:.2f}", f"{spiral.reactance / step.q:.3f}",
                               "meets" if step.passed else "miss"]
                              for number, step in enumerate(found.steps, 1)]),
        "",
        *outcome(found, spiral),
        "",
    ]
    bracket = [step for step in (found.passing, found.failing) if step is not None and step.figures]
    if bracket:
        named = ("The figures at the lowest passing and the first failing Q are" if len(bracket) == 2
                 else "The figures at that Q are")
        lines += [f"{named} given below.", "",
                  *table(FIGURE_COLUMNS, [row for step in bracket for row in figure_rows(step)]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.studies.spiral_q",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "spiral_q"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "vco.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--low", type=float, default=LOW_Q, help="the lowest stated Q to try")
    parser.add_argument("--steps", type=int, default=None,
                        help="at most this many steps, each one tune and tune_rf at the three corners "
                             "(default: enough for the resolution)")
    args = parser.parse_args(argv)

    made_on = tree()
    try:
        spiral = tank.design(tank.read_spec())
        model = MODEL.read_text()
        decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
        found = search(lambda q: run_step(q, model, decks, args.work, args.jobs), args.low, spiral.q,
                       RESOLUTION, args.steps)
    except (FileNotFoundError, ValueError, SpecError, RunError, spice.SpiceError, measure.MeasureError) as error:
        print(f"spiral_q: {error}", file=sys.stderr)
        return 2

    text = report(found, made_on, spiral, args.low)
    write_section(Path(args.out), HEADING, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
