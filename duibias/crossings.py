"""Run the bias benches at the crossing corners, outside sign-off.

The locked corners pair each MOS extreme with the temperature and passives
that partly cancel it. The crossings pair them the other way, and every one
of them also runs the settling benches, so a start-up leg that never fires
hot-fast or cold-slow shows up here.
"""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duibias import measure, render, spice
from duibias.sizing import bias as bias_sizing

ROOT = Path(__file__).resolve().parent.parent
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


def maxima(figures):
    """The limit of each figure, by its name here, from rows that must all be maxima."""
    limits = {}
    for name, figure in figures.items():
        side, limits[name] = row_limit(figure)
        if side != "max":
            raise ValueError(f"the row of {figure} is a minimum; the bias crossings judge maxima only")
    return limits


# every bias figure at the crossings is judged by the row of its sign-off figure
LIMITS = maxima({"drift_pct": "bias.drift_pct", "settle_ns": "bias_settle.settle_ns",
                 "final_err_pct": "bias_settle.final_err_pct", "retrigger_ns": "bias_retrigger.settle_ns"})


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


def netlist_text(extracted):
    if extracted:
        path = ROOT / "build" / "extracted" / "bias.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run 'signoff extract signoff/duibias.toml bias' first")
        return path.read_text(), "extracted"
    return render.bias_netlist(render.load_sizing()), "schematic"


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


def run_one(crossing, cells, work):
    sizing = render.load_sizing()
    benches = render.benches(sizing)
    typical = sizing["ib_typ_ua"] * 1e-6
    figures = {}
    output = spice.run(deck(benches["bias.sp"], cells, crossing), work / crossing.name / "bias")
    found = spice.values(output)
    for name in ("drift_pct", "ib_ua"):
        if name not in found:
            raise spice.SpiceError(f"{crossing.name}: the bias bench printed no {name}")
        figures[name] = found[name]

    # the DC reference comes from the schematic without the start-up leg
    corner = (crossing.mos, crossing.res, crossing.vdd, crossing.temp)
    ((reference, _),) = bias_sizing.simulate(sizing, work / crossing.name / "reference", corner=corner,
                                             temps=(crossing.temp,), startup_leg=False)
    time, current, figures["settle_ns"] = settle(benches["bias_settle.sp"], cells, crossing,
                                                 work / crossing.name / "bias_settle", "settle.txt",
                                                 render.SETTLE["edge_ns"], typical)
    figures["final_err_pct"] = measure.final_error(time, current, reference)
    _, _, figures["retrigger_ns"] = settle(benches["bias_retrigger.sp"], cells, crossing,
                                           work / crossing.name / "bias_retrigger", "retrigger.txt",
                                           render.RETRIGGER["edge_ns"], typical)
    return crossing, figures


RULE = "=============  ====  ====  ======  ======  =========  =======  =========  =========  ============  ======"
HEADING = "The bias cell"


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


def report(results, netlist):
    lines = [
        f"Generated by ``python3 -m duibias.crossings`` on the {netlist} netlist. The drift is taken against the",
        "datasheet's typical I_B over -40 to 125 degC at the crossing's process, supply and resistors, so its",
        "temperature column applies to the settling runs only. The final current is held to the schematic's DC",
        "operating point without the start-up leg at the crossing.",
        "",
        RULE,
        "crossing       MOS   res   vdda    temp    drift (%)  I_B uA   settle ns  final (%)  retrigger ns  result",
        RULE,
    ]
    misses = []
    for crossing, figures in results:
        failed = [name for name, limit in LIMITS.items() if figures[name] > limit]
        misses += [(crossing, name, figures[name]) for name in failed]
        lines.append(f"{crossing.name:<13}  {crossing.mos:<4}  {crossing.res:<4}  {crossing.vdd:<6.2f}  {crossing.temp:<6g}  "
                     f"{figures['drift_pct']:<9.2f}  {figures['ib_ua']:<7.2f}  {figures['settle_ns']:<9.1f}  "
                     f"{figures['final_err_pct']:<9.2f}  {figures['retrigger_ns']:<12.1f}  "
                     f"{'miss' if failed else 'meets'}")
    lines += [RULE, ""]
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.crossings")
    parser.add_argument("--extracted", action="store_true", help="use build/extracted/bias.spice")
    parser.add_argument("--work", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        cells, netlist = netlist_text(args.extracted)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda crossing: run_one(crossing, cells, Path(args.work)), CROSSINGS))
    except (FileNotFoundError, spice.SpiceError, measure.MeasureError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    text, misses = report(results, netlist)
    write_section(args.out, HEADING, text)
    print(text)
    for crossing, name, value in misses:
        print(f"crossings: miss: {crossing.name} {name} = {value:.2f}, limit {LIMITS[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
