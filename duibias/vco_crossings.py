"""Run tune, tune_rf and startup of vco_top once at every crossing corner, outside sign-off.

The decks are the signed-off benches with the crossing's models, temperature and
supply put in front, on the schematic. Each crossing also runs bias_settle, so
a core that does not oscillate can be told apart from a bias that never settles.
"""

import argparse
import sys
import textwrap
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from duibias import crossings, measure, render, spice, tune_rf
from duibias.crossings import CROSSINGS, tree, write_section
from duibias.startup import RunError

ROOT = Path(__file__).resolve().parent.parent
# each figure is judged by the row of its sign-off figure, as (side, limit); the static current by the
# oscillating current's row
LIMITS = {name: crossings.row_limit(figure) for name, figure in {
    "f_low_ghz": "tune.f_low_ghz", "f_high_ghz": "tune.f_high_ghz", "swing_vpp": "tune.swing_vpp",
    "idd_core_ma": "tune.idd_core_ma", "static_ma": "tune.idd_core_ma", "rf_swing_vpp": "tune_rf.swing_vpp",
    "t_settle_ns": "startup.t_settle_ns", "settle_ns": "bias_settle.settle_ns"}.items()}
HEADING = "vco_top"
# the tail's k is set on the static current of this crossing
PEAK = "ff_hot_high"
# the sweep points of tune_rf in vctrl order, then its reference point
RF_POINTS = (*range(len(render.TUNE["vctrl"])), None)


def cells(inductor=None):
    """The bias, vco and vco_top cells after the spiral's model, by default netlists/inductor2.spice."""
    bias = render.load_sizing()
    vco = render.load_sizing(render.VCO_SIZING)
    if inductor is None:
        inductor = (ROOT / "netlists" / "inductor2.spice").read_text()
    return "\n".join([inductor, render.bias_netlist(bias), *render.vco_netlists(vco).values()])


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


def run_tune(corner, netlist, deck, folder):
    spice.run(crossings.deck(deck, netlist, corner, capacitors=True), folder)
    return tune_figures(folder)


# tune_rf, one ngspice run a job

class RfBench:
    """The tune_rf bench at one corner, its header, netlist and decks written to `folder` as signoff gives them."""

    def __init__(self, corner, netlist, decks, folder):
        # tune_rf includes the header and the netlists by path from the folder of each run
        self.folder = Path(folder).resolve()
        self.corner = corner
        (self.folder / "decks").mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(f"* {corner.name}: models, temperature and supply\n"
                               f"{crossings.corner_lines(corner, capacitors=True)}\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(netlist)
        self.rf = self.folder / tune_rf.RF_NETLIST
        self.decks = {}
        for index in RF_POINTS:
            name = "tune_rf_ref.sp" if index is None else f"tune_rf{index}.sp"
            self.decks[index] = self.folder / "decks" / name
            self.decks[index].write_text(decks[name])

    def scale(self):
        """The capacitance run: the factor on m of each varactor, with the RF netlist written from it."""
        text = self.netlist.read_text()
        # cells() draws the varactors from this record
        table = render.load_sizing(render.VCO_SIZING)["varactor"]
        varactors = tune_rf.find_varactors(text, table)
        scales = tune_rf.capacitance_scales(varactors, self.header, self.folder / "capacitance")
        self.rf.write_text(tune_rf.rf_netlist(text, scales, table))
        return scales

    def point(self, index, scaled):
        """The waveform of one point of RF_POINTS. A point on the RF card first waits for `scaled`, the
        future of scale(), which must have been handed to the pool ahead of it."""
        if index is None:
            # the varactor tables stand at the locked corners, so a crossing takes its MOS corner's
            width = render.load_sizing(render.VCO_SIZING)["varactor"]["w_um"]
            waveform, _, _ = tune_rf.run_reference(self.decks[None], self.header, self.netlist, self.folder,
                                                   self.corner.mos, width, required=False)
            return waveform
        scaled.result()
        (waveform,) = tune_rf.run_points([(self.decks[index], self.rf)], self.header, self.folder, 1)
        return waveform


def rf_figures(waveforms):
    """The tune_rf figures, named rf_*, from the waveforms of RF_POINTS in order."""
    *paths, reference = waveforms
    figures, alive = tune_rf.sweep_figures(paths, reference, required=False)
    band, offset = None, None
    if alive and figures["f_low_ref_ghz"] is not None:
        offset = (figures["f_low_ghz"] / figures["f_low_ref_ghz"] - 1) * 100
        try:
            tune_rf.check_band(figures["f_low_ghz"], figures["f_low_ref_ghz"])
            band = True
        except tune_rf.BandError:
            band = False
    return {"rf_swing_vpp": figures["swing_vpp"], "rf_f_low_ghz": figures["f_low_ghz"],
            "rf_f_low_ref_ghz": figures["f_low_ref_ghz"], "rf_band": band, "rf_band_pct": offset,
            "rf_dead": [vctrl for index, vctrl in enumerate(render.TUNE["vctrl"]) if not figures[f"f_ghz_{index}"]]}


def results(futures):
    """The result of each future in order. The first error cancels every job that has not started and is
    raised once the running ones are done."""
    done, waiting = wait(futures, return_when=FIRST_EXCEPTION)
    failed = [future for future in futures if future in done and future.exception() is not None]
    if failed:
        for future in waiting:
            future.cancel()
        wait(waiting)
        raise failed[0].exception()
    return [future.result() for future in futures]


def run_job(job, netlist, work, decks, benches, scaled):
    crossing, bench = job
    folder = work / crossing.name / bench
    began = time.monotonic()
    if bench == "tune":
        found = run_tune(crossing, netlist, decks["tune.sp"], folder)
    elif bench.startswith("tune_rf"):
        index = None if bench == "tune_rf_ref" else int(bench.removeprefix("tune_rf"))
        found = {"rf_paths": {index: benches[crossing].point(index, scaled[crossing])}}
    elif bench.startswith("startup"):
        # one deck for each vctrl point, as in sign-off; the points are measured together once all have run
        index = int(bench.removeprefix("startup"))
        spice.run(crossings.deck(decks[f"startup{index}.sp"], netlist, crossing, capacitors=True), folder)
        found = {"startup_paths": {index: folder / f"startup{index}.txt"}}
    else:
        sizing = render.load_sizing()
        *_, settle_ns = crossings.settle(render.benches(sizing)["bias_settle.sp"], render.bias_netlist(sizing),
                                         crossing, folder, "settle.txt", render.SETTLE["edge_ns"],
                                         sizing["ib_typ_ua"] * 1e-6)
        found = {"settle_ns": settle_ns}
    print(f"vco_crossings: {crossing.name} {bench} ran in {time.monotonic() - began:.0f} s", file=sys.stderr)
    return job, found


def misses_of(figures, names=None, band=True):
    """The figures of `names` (default: every one of LIMITS) that miss their rows, and rf_band_pct when the
    tune_rf band fails and `band` is set."""
    missed = []
    for name in names or LIMITS:
        kind, limit = LIMITS[name]
        value = figures[name]
        if (kind == "max" and value > limit) or (kind == "min" and value < limit):
            missed.append(name)
    if band and figures.get("rf_band") is False:
        missed.append("rf_band_pct")
    return missed


def miss_parts(figures, missed):
    """A phrase for each miss of one corner. A point that does not oscillate stands for the rows it fails."""
    dead, rf_dead = bool(figures["dead"]), bool(figures["rf_dead"])
    parts = []
    for bench, points in (("tune", figures["dead"]), ("tune_rf", figures["rf_dead"])):
        if points:
            listed = ", ".join(f"{value:g}" for value in points)
            parts.append(f"the core does not oscillate at ``vctrl`` {listed} V in ``{bench}``")
    parts += [f"``{name}`` is {figures[name]:.3f}" for name in missed
              if not ((dead and name in TUNING) or (rf_dead and name == "rf_swing_vpp") or name == "rf_band_pct")]
    if "rf_band_pct" in missed:
        parts.append(f"the lowest frequency of ``tune_rf`` lies {figures['rf_band_pct']:+.2f} % from the "
                     f"reference point's, outside {tune_rf.BAND * 100:g} %")
    return parts


COLUMNS = [("crossing", "", 13), ("MOS", "", 4), ("res", "cap", 4), ("vdd", "V", 4), ("temp", "degC", 4),
           ("f low", "GHz", 6), ("f high", "GHz", 6), ("swing", "Vpp", 5), ("I core", "mA", 6),
           ("static", "mA", 6), ("RF swing", "Vpp", 8), ("RF band", "", 7), ("start-up", "ns", 8),
           ("bias", "ns", 5), ("result", "", 6)]
TUNING = ("f_low_ghz", "f_high_ghz", "swing_vpp", "idd_core_ma")


def row(cells):
    return "  ".join(f"{cell:<{width}}" for cell, (_, _, width) in zip(cells, COLUMNS)).rstrip()


def paragraph(text):
    return textwrap.fill(text, 105, break_long_words=False, break_on_hyphens=False).splitlines()


def band_cell(figures):
    if figures["rf_band"] is None:
        return "dead"
    return "holds" if figures["rf_band"] else "fails"


def peak_lines(results):
    """The core current at the peak crossing, which is recorded and binds nothing."""
    found = [(crossing, figures) for crossing, figures in results if crossing.name == PEAK]
    if not found:
        return []
    ((crossing, figures),) = found
    limit = LIMITS["idd_core_ma"][1]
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
    rf_limit = LIMITS["rf_swing_vpp"][1]
    lines = [
        *paragraph(
            "The VCO rows at the crossings were made on the schematic with ``python3 -m duibias.vco_crossings`` "
            f"(``make vco-crossings``) on {made_on}. The decks are the ``tune``, ``tune_rf`` and ``startup`` "
            "benches with the crossing's models, temperature and supply, and the capacitor corner follows the resistor corner. A "
            "core that does not oscillate at some ``vctrl`` point has no tuning figures (shown as dead), and its "
            "start-up reads the whole 400 ns run, so the settling time of ``bias_settle`` on the schematic is given "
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
    parser = argparse.ArgumentParser(prog="python3 -m duibias.vco_crossings")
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

    figures = {crossing.name: {"startup_paths": {}, "rf_paths": {}} for crossing in chosen}
    for (crossing, _), found in done:
        for key in ("startup_paths", "rf_paths"):
            figures[crossing.name][key].update(found.pop(key, {}))
        figures[crossing.name].update(found)
    try:
        for crossing in chosen:
            entry = figures[crossing.name]
            paths = entry.pop("startup_paths")
            entry.update(measure.measure_startup([paths[index] for index in sorted(paths)], render.STARTUP))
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
