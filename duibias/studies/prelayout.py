"""The tune band of vco_top with the kit's pre_layout estimate on and off in the core."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import measure, render, spice
from duibias.studies import common
from duibias.studies.common import ROOT, TUNING, locked_corners, table, tree, write_section

CELL = "vco"
DEVICES = ("XM1", "XM2", "XM3", "XM4", "XVP", "XVN")
SWITCH = re.compile(r"\bpre_layout\s*=\s*[^\s]+", re.IGNORECASE)
UNITS = {"f_low_ghz": "GHz", "f_high_ghz": "GHz", "swing_vpp": "Vpp", "idd_core_ma": "mA"}
HEADING = "Pre-layout capacitance"


class NetlistError(ValueError):
    """The netlist does not hold exactly the devices the rewrite must change."""


def pre_layout_off(text, devices=DEVICES, cell=CELL):
    """`text` with pre_layout=0 on each of `devices` in the subcircuit `cell`, every other line untouched."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]]
              == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} subcircuits named {cell}, the rewrite needs one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise NetlistError(f"the subcircuit {cell} has no .ends")

    # first line of each wanted instance
    found = {name.upper(): [] for name in devices}
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].upper() in found:
            found[words[0].upper()].append(index)
    missing = [name for name, where in found.items() if not where]
    if missing:
        raise NetlistError(f"the subcircuit {cell} has no {', '.join(missing)}; pre_layout=0 must go on "
                           f"every one of {', '.join(devices)}")
    doubled = [name for name, where in found.items() if len(where) > 1]
    if doubled:
        raise NetlistError(f"the subcircuit {cell} holds {', '.join(doubled)} more than once")

    for (first,) in found.values():
        # an instance can go on over continuation lines, and the switch can sit on any of them
        last = first
        while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
            last += 1
        hits = [index for index in range(first, last + 1) if SWITCH.search(lines[index])]
        for index in hits:
            lines[index] = SWITCH.sub("pre_layout=0", lines[index])
        if not hits:
            lines[last] = lines[last].rstrip() + " pre_layout=0"
    return "\n".join(lines)


def decks():
    """The tune deck of each (corner, switch) job, from the sizing record as the crossings compose them."""
    vco = render.load_sizing(render.VCO_SIZING)
    bench = render.vco_benches(vco)["tune.sp"]
    cells = common.cells()
    netlists = {1: cells, 0: pre_layout_off(cells)}
    return {(corner, switch): common.deck(bench, netlists[switch], corner, capacitors=True)
            for switch in (1, 0) for corner in locked_corners()}


def run_job(job, deck, work):
    corner, switch = job
    folder = work / corner.name / f"pre_layout{switch}"
    began = time.monotonic()
    spice.run(deck, folder)
    figures = common.tune_figures(folder)
    print(f"prelayout: {corner.name} with pre_layout={switch} ran in {time.monotonic() - began:.0f} s",
          file=sys.stderr)
    return figures


def node_farads(frequency_ghz, inductance_nh):
    """Capacitance from each tank node to ground that resonates the differential spiral at the frequency."""
    omega = 2 * math.pi * frequency_ghz * 1e9
    return 2 / (omega ** 2 * inductance_nh * 1e-9)


FIGURE_COLUMNS = [("corner", "", 6), ("pre_layout", "", 10), ("f low", "GHz", 7), ("f high", "GHz", 7),
                  ("swing", "Vpp", 5), ("I core", "mA", 6), ("rows", "", 5)]
SHIFT_COLUMNS = [("corner", "", 6), ("f low", "MHz", 6), ("f high", "MHz", 6), ("swing", "mVpp", 5),
                 ("I core", "uA", 6), ("node C, f low", "fF", 13),
                 ("node C, f high", "fF", 14)]


def missed(figures):
    names = []
    for name in TUNING:
        side, limit = common.VCO_LIMITS[name]
        if (side == "max" and figures[name] > limit) or (side == "min" and figures[name] < limit):
            names.append(name)
    return names


def report(results, made_on, vco):
    """The section of doc/vco.rst, from the figures of each (corner, switch)."""
    inductance = vco["tank"]["model"]["l_nh"]
    wire_ff = vco["tank"]["wire_ff"]
    corners = list(dict.fromkeys(corner for corner, _ in results))
    figure_rows, shift_rows, notes = [], [], []
    for corner in corners:
        for switch in (1, 0):
            figures = results[corner, switch]
            if figures["dead"]:
                points = ", ".join(f"{value:g}" for value in figures["dead"])
                figure_rows.append([corner.name, str(switch), "dead", "dead", "dead", "dead", "miss"])
                notes.append(f"With pre_layout {switch} at {corner.name} the core does not oscillate at "
                             f"``vctrl`` {points} V.")
                continue
            figure_rows.append([corner.name, str(switch), f"{figures['f_low_ghz']:.3f}",
                                f"{figures['f_high_ghz']:.3f}", f"{figures['swing_vpp']:.2f}",
                                f"{figures['idd_core_ma']:.3f}", "miss" if missed(figures) else "meets"])

        before, after = results[corner, 1], results[corner, 0]
        if before["dead"] or after["dead"]:
            shift_rows.append([corner.name] + ["dead"] * 6)
            continue
        shift_rows.append([
            corner.name,
            f"{(after['f_low_ghz'] - before['f_low_ghz']) * 1e3:+.0f}",
            f"{(after['f_high_ghz'] - before['f_high_ghz']) * 1e3:+.0f}",
            f"{(after['swing_vpp'] - before['swing_vpp']) * 1e3:+.0f}",
            f"{(after['idd_core_ma'] - before['idd_core_ma']) * 1e3:+.0f}",
            *(f"{(node_farads(after[name], inductance) - node_farads(before[name], inductance)) * 1e15:+.1f}"
              for name in ("f_low_ghz", "f_high_ghz"))])

    rows_text = ", ".join(f"``{name}`` {'at most' if side == 'max' else 'at least'} {limit:g} {UNITS[name]}"
                          for name, (side, limit) in ((name, common.VCO_LIMITS[name]) for name in TUNING))
    lines = [
        "The kit's MOS cards carry a ``pre_layout`` switch, 1 by default, which stands in for the layout's "
        "capacitance. On the quasi-static cards that the benches use it lengthens the gate's capacitance length "
        "(``dlq``) and its overlap (``lov``) in ``sg13g2_moslv_parm.lib``. The schematic keeps it at 1. An "
        "extracted netlist sets it to 0 with the drawn ``as``, ``ad``, ``ps`` and ``pd``, and takes that "
        "capacitance from the extraction instead. We switch it off on the pairs (``XM1`` to ``XM4``) and the "
        "varactors (``XVP``, ``XVN``) of ``vco`` for a first guess of the band that the extracted core will show.",
        "",
        "The figures were made by ``python3 -m duibias.studies.prelayout`` (``make prelayout``) "
        f"on {made_on}. It renders "
        "``tune`` from ``netlists/vco.json`` and runs it on the ``vco_top`` schematic at the locked corners, with "
        "models, temperature and supply put in front as in the crossings study. The two runs of a corner differ "
        "only in the six ``pre_layout=0`` words. The last column judges the four figures against the locked rows "
        f"({rows_text}).",
        "",
        *table(FIGURE_COLUMNS, figure_rows),
        "",
        "The change from pre_layout 1 to 0 is given below, together with the change of capacitance from each "
        "tank node to ground that the same frequency step takes with the spiral's "
        f"{inductance:g} nH. Both runs keep the layout allowance of {wire_ff:g} fF on each node, so the extracted "
        "band should sit near the pre_layout 0 run, moved by what the extraction adds beyond that allowance.",
        "",
        *table(SHIFT_COLUMNS, shift_rows),
        "",
    ]
    if notes:
        lines += [*notes, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.studies.prelayout",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(ROOT / "build" / "prelayout"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "vco.rst"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    made_on = tree()
    try:
        jobs = decks()
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            found = list(pool.map(lambda job: run_job(job, jobs[job], Path(args.work)), jobs))
    except (FileNotFoundError, NetlistError, spice.SpiceError, measure.MeasureError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 2

    text = report(dict(zip(jobs, found)), made_on, render.load_sizing(render.VCO_SIZING))
    write_section(Path(args.out), HEADING, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
