"""Run tune, tune_rf and startup of vco_top once at every crossing corner, outside sign-off.

The decks are the signed-off benches with the crossing's models, temperature and
supply put in front, on the schematic. Each crossing also runs bias_settle, so
a core that does not oscillate can be told apart from a bias that never settles.
"""

import argparse
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import measure, render, spice, tune_rf
from duibias.startup import RunError, reference_netlist
from duibias.studies import common
from duibias.studies.common import (
    CROSSINGS, RF_POINTS, ROOT, VCO_LIMITS, RfBench, band_cell, cells, miss_parts, misses_of, rf_figures, results,
    run_tune, tree, write_section,
)

HEADING = "vco_top"
# the tail's k is set on the static current of this crossing
PEAK = "ff_hot_high"


def run_job(job, netlist, work, decks, benches, scaled):
    crossing, bench = job
    folder = work / crossing.name / bench
    began = time.monotonic()
    if bench == "tune":
        found = run_tune(crossing, netlist, decks["tune.sp"], folder)
    elif bench.startswith("tune_rf"):
        index = None if bench == "tune_rf_ref" else int(bench.removeprefix("tune_rf"))
        found = {"rf_paths": {index: benches[crossing].point(index, scaled[crossing])}}
    elif bench.startswith("startup_ref"):
        # the settled reference of a point runs on the netlist with its bus resistors bypassed
        index = int(bench.removeprefix("startup_ref"))
        spice.run(common.deck(decks[f"startup_ref{index}.sp"], reference_netlist(netlist), crossing,
                              capacitors=True), folder)
        found = {"reference_paths": {index: folder / f"startup_ref{index}.txt"}}
    elif bench.startswith("startup"):
        # one deck for each vctrl point, as in sign-off; the points are measured together once all have run
        index = int(bench.removeprefix("startup"))
        spice.run(common.deck(decks[f"startup{index}.sp"], netlist, crossing, capacitors=True), folder)
        found = {"startup_paths": {index: folder / f"startup{index}.txt"}}
    else:
        sizing = render.load_sizing()
        *_, settle_ns = common.settle(render.benches(sizing)["bias_settle.sp"], render.bias_netlist(sizing),
                                      crossing, folder, "settle.txt", render.SETTLE["edge_ns"],
                                      sizing["ib_typ_ua"] * 1e-6)
        found = {"settle_ns": settle_ns}
    print(f"vco_crossings: {crossing.name} {bench} ran in {time.monotonic() - began:.0f} s", file=sys.stderr)
    return job, found


COLUMNS = [("crossing", "", 13), ("MOS", "", 4), ("res", "cap", 4), ("vdd", "V", 4), ("temp", "degC", 4),
           ("f low", "GHz", 6), ("f high", "GHz", 6), ("swing", "Vpp", 5), ("I core", "mA", 6),
           ("static", "mA", 6), ("RF swing", "Vpp", 8), ("RF band", "", 7), ("start-up", "ns", 8),
           ("bias", "ns", 5), ("result", "", 6)]


def row(cells):
    return "  ".join(f"{cell:<{width}}" for cell, (_, _, width) in zip(cells, COLUMNS)).rstrip()


def paragraph(text):
    return textwrap.fill(text, 105, break_long_words=False, break_on_hyphens=False).splitlines()


def peak_lines(results):
    """The core current at the peak crossing, which is recorded and binds nothing."""
    found = [(crossing, figures) for crossing, figures in results if crossing.name == PEAK]
    if not found:
        return []
    ((crossing, figures),) = found
    limit = VCO_LIMITS["idd_core_ma"][1]
    if figures["dead"]:
        points = ", ".join(f"{value:g}" for value in figures["dead"])
        oscillating = f"does not oscillate at ``vctrl`` {points} V, so it has no oscillating current"
    else:
        oscillating = f"{figures['idd_core_ma']:.3f} mA at most while it oscillates"
    return paragraph(
        f"The core current peaks at ``{PEAK}`` ({crossing.mos}, {crossing.vdd:.2f} V, {crossing.temp:g} degC), "
        "which is recorded and binds nothing, because the tail's k is set at the locked corners. There the core "
        f"draws {figures['static_ma']:.3f} mA static and {oscillating}. "
        f"A crossing whose static or oscillating core current is over the {limit:.1f} mA of ``core_current`` is "
        "listed as a ``misses:`` row in ``signoff/pending``.") + [""]


def report(results, made_on="this tree"):
    """The vco_top section of doc/crossings.rst and the misses, one per crossing and figure."""
    rule = "  ".join("=" * width for _, _, width in COLUMNS)
    rf_limit = VCO_LIMITS["rf_swing_vpp"][1]
    lines = [
        *paragraph(
            "The VCO rows at the crossings were made on the schematic with ``python3 -m duibias.studies.vco_crossings`` "
            f"(``make vco-crossings``) on {made_on}. The decks are the ``tune``, ``tune_rf`` and ``startup`` "
            "benches with the crossing's models, temperature and supply, and the capacitor corner follows the resistor corner. A "
            "core that does not oscillate at some ``vctrl`` point has no tuning figures (shown as dead), and its "
            f"start-up reads the whole {render.STARTUP['run_ns']} ns run, so the settling time of ``bias_settle`` on the schematic is given "
            "beside it to show whether the bias is to blame. The static current is the core's operating point with "
            "``vctrl`` at 0, before the tuning runs."),
        "",
        *paragraph(
            "``tune_rf`` runs through the functions of ``python3 -m duibias.tune_rf``, with the crossing's models, "
            "temperature and supply in a header file and the cells in a netlist file, as signoff gives them. Its "
            "capacitance run, its five points on the kit's RF card and its reference point on the signed-off card "
            "are separate jobs. The RF swing is the smallest over the sweep. The band holds when the sweep's "
            f"lowest frequency lies within {tune_rf.BAND * 100:g} % of the reference point's, the bench's own check, "
            "and a band that fails is a miss. The loss itself lowers the swing and raises the low end, so the check "
            "also fails where the scaling holds (the VCO core notes, \"Varactor loss\")."),
        "",
        *paragraph(
            f"The limits are those of the locked rows, the project's ``rf_swing`` row (at least {rf_limit:g} Vpp) "
            "and 100 ns for the bias. The static current is judged by the ``core_current`` row, as the "
            "oscillating current is."),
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
                          *tuning, f"{figures['static_ma']:.3f}",
                          "dead" if figures["rf_dead"] else f"{figures['rf_swing_vpp']:.2f}", band_cell(figures),
                          f"{figures['t_settle_ns']:.1f}", f"{figures['settle_ns']:.1f}",
                          "miss" if missed else "meets"]))
        if missed:
            notes.append(f"- ``{crossing.name}``: " + "; ".join(miss_parts(figures, missed)) + ".")
    lines += [rule, "", *peak_lines(results)]
    if notes:
        lines += ["Misses at the crossings, each listed in ``signoff/pending``:", ""] + notes + [""]
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.studies.vco_crossings")
    parser.add_argument("--work", default=str(ROOT / "build" / "vco_crossings"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS],
                        help="run only this crossing, once for each given, and write only its rows "
                             "(default: every one)")
    args = parser.parse_args(argv)
    chosen = [crossing for crossing in CROSSINGS if not args.crossing or crossing.name in args.crossing]
    work = Path(args.work)
    made_on = tree()

    # the long startup and tune runs go first, so the pool ends together
    startup = [f"startup{index}" for index in range(len(render.STARTUP["vctrl"]))]
    startup += [f"startup_ref{index}" for index in range(len(render.STARTUP["vctrl"]))]
    rf = [f"tune_rf{index}" for index in range(len(render.TUNE["vctrl"]))] + ["tune_rf_ref"]
    jobs = [(crossing, bench) for bench in (*startup, "tune", *rf, "bias_settle") for crossing in chosen]
    try:
        netlist = cells()
        decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
        benches = {crossing: RfBench(crossing, netlist, decks, work / crossing.name / "tune_rf")
                   for crossing in chosen}
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            # the capacitance runs are handed over first, so no tune_rf point waits on one that has not started
            scaled = {crossing: pool.submit(benches[crossing].scale) for crossing in chosen}
            futures = [pool.submit(run_job, job, netlist, work, decks, benches, scaled) for job in jobs]
            done = results([*scaled.values(), *futures])[len(scaled):]
    except (FileNotFoundError, RunError, tune_rf.NetlistError, tune_rf.ScalingError, spice.SpiceError, measure.MeasureError) as error:
        print(f"vco_crossings: {error}", file=sys.stderr)
        return 2

    figures = {crossing.name: {"startup_paths": {}, "reference_paths": {}, "rf_paths": {}} for crossing in chosen}
    for (crossing, _), found in done:
        for key in ("startup_paths", "reference_paths", "rf_paths"):
            figures[crossing.name][key].update(found.pop(key, {}))
        figures[crossing.name].update(found)
    try:
        for crossing in chosen:
            entry = figures[crossing.name]
            paths, references = entry.pop("startup_paths"), entry.pop("reference_paths")
            entry.update(measure.measure_startup([paths[index] for index in sorted(paths)], render.STARTUP,
                                                 [references[index] for index in sorted(references)]))
            waveforms = entry.pop("rf_paths")
            entry.update(rf_figures([waveforms[index] for index in RF_POINTS]))
    except measure.MeasureError as error:
        print(f"vco_crossings: {error}", file=sys.stderr)
        return 2
    text, misses = report([(crossing, figures[crossing.name]) for crossing in chosen], made_on)
    write_section(Path(args.out), HEADING, text)
    print(text)
    for crossing, name, value in misses:
        print(f"vco_crossings: miss: {crossing.name} {name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
