"""Run tune and startup of vco_top once at every crossing corner, outside sign-off.

The decks are the signed-off benches with the crossing's models, temperature and
supply put in front, on the schematic. Each crossing also runs bias_settle, so
a core that does not oscillate can be told apart from a bias that never settles.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import crossings, measure, render, spice
from duibias.crossings import CROSSINGS, write_section

ROOT = Path(__file__).resolve().parent.parent
# each figure is judged by the row of its sign-off figure, as (side, limit)
LIMITS = {name: crossings.row_limit(figure) for name, figure in {
    "f_low_ghz": "tune.f_low_ghz", "f_high_ghz": "tune.f_high_ghz", "swing_vpp": "tune.swing_vpp",
    "idd_core_ma": "tune.idd_core_ma", "t_settle_ns": "startup.t_settle_ns",
    "settle_ns": "bias_settle.settle_ns"}.items()}
HEADING = "vco_top"


def cells():
    bias = render.load_sizing()
    vco = render.load_sizing(render.VCO_SIZING)
    return "\n".join([(ROOT / "netlists" / "inductor2.spice").read_text(), render.bias_netlist(bias),
                      *render.vco_netlists(vco).values()])


def tune_figures(folder):
    settings = render.TUNE
    points = []
    for index, vctrl in enumerate(settings["vctrl"]):
        time, difference, current = measure.read_tune_waveform(folder / f"tune{index}.txt",
                                                               settings["stop_ns"] * 1e-9)
        points.append(measure.tune_point(time, difference, current, vctrl, settings["settle_ns"] * 1e-9,
                                         settings["cycles"]))
    figures = measure.tune_figures(points)
    figures["dead"] = [point.vctrl for point in points if not point.alive]
    figures["static_ma"] = measure.read_static(folder / "static.txt")
    return figures


def run_job(job, netlist, work):
    crossing, bench = job
    folder = work / crossing.name / bench
    vco = render.load_sizing(render.VCO_SIZING)
    if bench == "tune":
        spice.run(crossings.deck(render.vco_benches(vco)["tune.sp"], netlist, crossing, capacitors=True), folder)
        return job, tune_figures(folder)
    if bench.startswith("startup"):
        # one deck for each vctrl point, as in sign-off; the points are measured together once all have run
        index = int(bench.removeprefix("startup"))
        spice.run(crossings.deck(render.startup_bench(vco, index), netlist, crossing, capacitors=True), folder)
        return job, {"startup_paths": {index: folder / f"startup{index}.txt"}}
    sizing = render.load_sizing()
    *_, settle_ns = crossings.settle(render.benches(sizing)["bias_settle.sp"], render.bias_netlist(sizing),
                                     crossing, folder, "settle.txt", render.SETTLE["edge_ns"],
                                     sizing["ib_typ_ua"] * 1e-6)
    return job, {"settle_ns": settle_ns}


def misses_of(figures):
    missed = []
    for name, (kind, limit) in LIMITS.items():
        value = figures[name]
        if (kind == "max" and value > limit) or (kind == "min" and value < limit):
            missed.append(name)
    return missed


COLUMNS = [("crossing", "", 13), ("MOS", "", 4), ("res", "cap", 4), ("vdd", "V", 4), ("temp", "degC", 4),
           ("f low", "GHz", 6), ("f high", "GHz", 6), ("swing", "Vpp", 5), ("I core", "mA", 6),
           ("static", "mA", 6), ("start-up", "ns", 8), ("bias", "ns", 5), ("result", "", 6)]
TUNING = ("f_low_ghz", "f_high_ghz", "swing_vpp", "idd_core_ma")


def row(cells):
    return "  ".join(f"{cell:<{width}}" for cell, (_, _, width) in zip(cells, COLUMNS)).rstrip()


def report(results):
    """The vco_top section of doc/crossings.rst and the misses, one per crossing and figure."""
    rule = "  ".join("=" * width for _, _, width in COLUMNS)
    lines = [
        "The VCO rows at the crossings were made on the schematic with ``python3 -m duibias.vco_crossings``",
        "(``make vco-crossings``). The decks are the ``tune`` and ``startup`` benches with the crossing's",
        "models, temperature and supply, and the capacitor corner follows the resistor corner. A core that does",
        "not oscillate at some ``vctrl`` point has no tuning figures (shown as dead), and its start-up reads the",
        "whole 400 ns run, so the settling time of ``bias_settle`` on the schematic is given beside it to show",
        "whether the bias is to blame. The limits are those of the locked rows, with 100 ns for the bias. The",
        "static current is the core's operating point with ``vctrl`` at 0, before the tuning runs.",
        "",
        rule, row([top for top, _, _ in COLUMNS]), row([unit for _, unit, _ in COLUMNS]), rule,
    ]
    misses = []
    notes = []
    for crossing, figures in results:
        missed = misses_of(figures)
        misses += [(crossing, name, figures[name]) for name in missed]
        dead = bool(figures["dead"])
        tuning = ["dead"] * 4 if dead else [f"{figures['f_low_ghz']:.3f}", f"{figures['f_high_ghz']:.3f}",
                                            f"{figures['swing_vpp']:.2f}", f"{figures['idd_core_ma']:.3f}"]
        lines.append(row([crossing.name, crossing.mos, crossing.res, f"{crossing.vdd:.2f}", f"{crossing.temp:g}",
                          *tuning, f"{figures['static_ma']:.3f}", f"{figures['t_settle_ns']:.1f}",
                          f"{figures['settle_ns']:.1f}", "miss" if missed else "meets"]))
        if not missed:
            continue
        parts = []
        if dead:
            points = ", ".join(f"{value:g}" for value in figures["dead"])
            parts.append(f"the core does not oscillate at ``vctrl`` {points} V in ``tune``")
        parts += [f"``{name}`` is {figures[name]:.3f}" for name in missed if not (dead and name in TUNING)]
        notes.append(f"- ``{crossing.name}``: " + "; ".join(parts) + ".")
    lines += [rule, ""]
    if notes:
        lines += ["Misses at the crossings, each listed in ``signoff/pending``:", ""] + notes + [""]
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.vco_crossings")
    parser.add_argument("--work", default=str(ROOT / "build" / "vco_crossings"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    # the long startup runs go first, so the pool ends together
    points = [f"startup{index}" for index in range(len(render.STARTUP["vctrl"]))]
    jobs = [(crossing, bench) for bench in (*points, "tune", "bias_settle") for crossing in CROSSINGS]
    try:
        netlist = cells()
        with ThreadPoolExecutor(args.jobs) as pool:
            done = list(pool.map(lambda job: run_job(job, netlist, Path(args.work)), jobs))
    except (FileNotFoundError, spice.SpiceError, measure.MeasureError) as error:
        print(f"vco_crossings: {error}", file=sys.stderr)
        return 2

    figures = {crossing.name: {"startup_paths": {}} for crossing in CROSSINGS}
    for (crossing, _), found in done:
        paths = found.pop("startup_paths", {})
        figures[crossing.name]["startup_paths"].update(paths)
        figures[crossing.name].update(found)
    try:
        for crossing in CROSSINGS:
            paths = figures[crossing.name].pop("startup_paths")
            figures[crossing.name].update(
                measure.measure_startup([paths[index] for index in sorted(paths)], render.STARTUP))
    except measure.MeasureError as error:
        print(f"vco_crossings: {error}", file=sys.stderr)
        return 2
    text, misses = report([(crossing, figures[crossing.name]) for crossing in CROSSINGS])
    write_section(Path(args.out), HEADING, text)
    print(text)
    for crossing, name, value in misses:
        print(f"vco_crossings: miss: {crossing.name} {name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
