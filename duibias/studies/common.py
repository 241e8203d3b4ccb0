"""Bench plumbing that the studies share: corners, decks, sign-off limits and the rst sections they write."""

import subprocess
import tomllib
from concurrent.futures import FIRST_EXCEPTION, wait
from dataclasses import dataclass
from pathlib import Path

from duibias import measure, render, spice, tune_rf
from duibias.sizing.core import CORNERS
from duibias.spec import ROOT

SPEC_FILES = ("signoff/duibias.limits.toml", "signoff/duibias.toml")


def tree():
    """The commit the figures are made on, and whether the tree had changes on top of it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "this tree"
    return f"the tree of commit {commit} with changes not yet committed" if changes else f"commit {commit}"


def row_limit(figure, root=ROOT):
    """("max" or "min", limit) of the row that judges `figure` (BENCH.NAME) in the sign-off files."""
    for name in SPEC_FILES:
        for row in tomllib.loads((root / name).read_text()).get("spec", []):
            if row.get("figure") != figure:
                continue
            sides = [side for side in ("max", "min") if side in row]
            if len(sides) != 1:
                raise ValueError(f"{name}: the row of {figure} has {len(sides)} bounds, the crossings need one")
            return sides[0], float(row[sides[0]])
    raise KeyError(f"no row of {' or '.join(SPEC_FILES)} judges {figure}")


# corners

@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    res: str
    vdd: float
    temp: float


CROSSINGS = [
    Crossing("ss_cold", "ss", "wcs", 1.14, -40),
    Crossing("ff_hot_low", "ff", "bcs", 1.14, 125),
    Crossing("ff_hot_high", "ff", "bcs", 1.26, 125),
    Crossing("ss_bcs", "ss", "bcs", 1.14, 125),
    Crossing("ff_wcs", "ff", "wcs", 1.26, -40),
]


def locked_corners():
    return [Crossing(name, *CORNERS[name]) for name in ("tt", "ss", "ff")]


def corner_lines(crossing, capacitors=False):
    """Models, temperature and supply of the crossing; the capacitor corner follows the resistors."""
    models = spice.model_lines(crossing.mos, crossing.res, crossing.res if capacitors else None)
    return "\n".join([models, f".temp {crossing.temp}", f".param vdd={crossing.vdd}"])


def deck(bench_text, cells, crossing, capacitors=False):
    """The bench with the crossing's models, temperature and supply and the cells after its title line."""
    title, _, body = bench_text.partition("\n")
    return "\n".join([title, corner_lines(crossing, capacitors), cells]) + "\n" + body


def settle(bench_text, cells, crossing, folder, waveform, edge_ns, typical):
    spice.run(deck(bench_text, cells, crossing), folder)
    time, current = measure.read_waveform(folder / waveform)
    return time, current, measure.settle_time(time, current, edge_ns * 1e-9, typical) * 1e9


# vco_top

# each figure is judged by the row of its sign-off figure, as (side, limit); the static current by the
# oscillating current's row
VCO_LIMITS = {name: row_limit(figure) for name, figure in {
    "f_low_ghz": "tune.f_low_ghz", "f_high_ghz": "tune.f_high_ghz", "swing_vpp": "tune.swing_vpp",
    "idd_core_ma": "tune.idd_core_ma", "static_ma": "tune.idd_core_ma", "rf_swing_vpp": "tune_rf.swing_vpp",
    "t_settle_ns": "startup.t_settle_ns", "settle_ns": "bias_settle.settle_ns"}.items()}
# the sweep points of tune_rf in vctrl order, then its reference point
RF_POINTS = (*range(len(render.TUNE["vctrl"])), None)
TUNING = ("f_low_ghz", "f_high_ghz", "swing_vpp", "idd_core_ma")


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


def run_tune(corner, netlist, bench, folder):
    spice.run(deck(bench, netlist, corner, capacitors=True), folder)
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
                               f"{corner_lines(corner, capacitors=True)}\n")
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
            record = render.load_sizing(render.VCO_SIZING)
            waveform, _, _ = tune_rf.run_reference(self.decks[None], self.header, self.netlist, self.folder,
                                                   self.corner.mos, record["varactor"]["w_um"], required=False,
                                                   network=record.get("network"),
                                                   devices=record["varactor"]["devices"])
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


def misses_of(figures, names=None, band=True):
    """The figures of `names` (default: every one of VCO_LIMITS) that miss their rows, and rf_band_pct when the
    tune_rf band fails and `band` is set."""
    missed = []
    for name in names or VCO_LIMITS:
        kind, limit = VCO_LIMITS[name]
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


def band_cell(figures):
    if figures["rf_band"] is None:
        return "dead"
    return "holds" if figures["rf_band"] else "fails"


# reports

def write_section(path, heading, text):
    """Put `text` under the section `heading` of an rst file, keeping every other section."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []

    def is_heading(index):
        return (index + 1 < len(lines) and lines[index].strip() and len(lines[index + 1]) >= len(lines[index])
                and set(lines[index + 1]) == {"-"})

    block = [heading, "-" * len(heading), "", *text.rstrip("\n").splitlines(), ""]
    starts = [index for index, line in enumerate(lines) if line == heading and is_heading(index)]
    if not starts:
        body = lines + ([""] if lines and lines[-1] else []) + block
    else:
        start = starts[0]
        end = next((index for index in range(start + 2, len(lines)) if is_heading(index)), len(lines))
        body = lines[:start] + block + lines[end:]
    path.write_text("\n".join(body).rstrip("\n") + "\n")


def table(columns, rows):
    rule = "  ".join("=" * width for _, _, width in columns)

    def line(cells):
        return "  ".join(f"{cell:<{width}}" for cell, (_, _, width) in zip(cells, columns)).rstrip()

    return [rule, line([top for top, _, _ in columns]), line([unit for _, unit, _ in columns]), rule,
            *map(line, rows), rule]
