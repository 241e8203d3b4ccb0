"""Bias drift of three beta-multiplier designs at the locked corners.

Each attempt is sized by the sizing tool with its own inversion level, K and
resistor split, trimmed to the target I_B at tt, and swept from -40 to
125 degC at tt, ss and ff with the bias bench. The worst figure is the
drift row's: the largest deviation from the attempt's own typical I_B.
"""

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import crossings, render, sizing, spice

ROOT = Path(__file__).resolve().parent.parent

ATTEMPTS = [
    ("strong inversion, rsil alone", {"beta.gm_id": 6.0, "beta.nmos_l_um": 2.0, "beta.k_ratio": 4}, 1.0),
    ("weak inversion, rppd alone", {"beta.gm_id": 20.0, "beta.nmos_l_um": 2.0, "beta.k_ratio": 8}, 0.0),
    ("moderate inversion, zero-TC split (shipped)", {}, None),
]
CORNERS = [crossings.Crossing("tt", "tt", "typ", 1.2, 27), crossings.Crossing("ss", "ss", "wcs", 1.14, 125),
           crossings.Crossing("ff", "ff", "bcs", 1.26, -40)]


def size_attempt(changes, fraction, work):
    spec = sizing.read_spec(sizing.DEFAULT_SPEC)
    for key, value in changes.items():
        section, name = key.split(".")
        spec[section][name] = value
    result = sizing.size_bias(spec, fraction=fraction)
    return sizing.refine(spec, result, work)


def drift(result, corner, work):
    bench = render.benches(result)["bias.sp"]
    output = spice.run(crossings.deck(bench, render.bias_netlist(result), corner), work)
    found = spice.values(output)
    if "drift_pct" not in found:
        raise spice.SpiceError(f"{work}: the bias bench printed no drift_pct")
    return found["drift_pct"]


def run_attempt(index, work):
    name, changes, fraction = ATTEMPTS[index]
    folder = work / f"attempt{index + 1}"
    result = size_attempt(changes, fraction, folder / "refine")
    figures = {corner.name: drift(result, corner, folder / corner.name) for corner in CORNERS}
    return name, result, figures


def report(rows):
    lines = [
        "============================================  =====  =====  ======  ======  ======  ======",
        "attempt                                        M1 um  K      rsil %  tt %    ss %    ff %",
        "============================================  =====  =====  ======  ======  ======  ======",
    ]
    for name, result, figures in rows:
        beta = result["beta"]
        lines.append(f"{name[:44]:<44}  {beta['m1_w_um']:<5g}  {beta['k_ratio']:<5d}  {beta['rsil_fraction'] * 100:<6.1f}  "
                     f"{figures['tt']:<6.2f}  {figures['ss']:<6.2f}  {figures['ff']:<6.2f}")
    lines.append(lines[0])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.drift_study")
    parser.add_argument("--work", default=str(ROOT / "build" / "drift_study"))
    args = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(3) as pool:
            rows = list(pool.map(lambda index: run_attempt(index, Path(args.work)), range(len(ATTEMPTS))))
    except (sizing.SpecError, ValueError, spice.SpiceError) as error:
        print(f"drift_study: {error}", file=sys.stderr)
        return 2
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
