"""Tuning curves of the VCO from the tune bench's printed figures, one small PNG per corner."""

import argparse
import re
import sys
from pathlib import Path

from duibias import render

ROOT = Path(__file__).resolve().parent.parent


def tune_figures(folder):
    """f_ghz per vctrl point and the swing from a tune run folder's post.log."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no post log of a tune run")
    found = dict(re.findall(r"(?m)^\s*(f_ghz_\d+|swing_vpp)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text()))
    points = len(render.TUNE["vctrl"])
    missing = [f"f_ghz_{index}" for index in range(points) if f"f_ghz_{index}" not in found]
    if missing or "swing_vpp" not in found:
        raise ValueError(f"{path}: no {', '.join(missing or ['swing_vpp'])}")
    try:
        frequencies = [float(found[f"f_ghz_{index}"]) for index in range(points)]
        swing = float(found["swing_vpp"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return frequencies, swing


def plot(corner, frequencies, swing, out, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    band = render.TUNE["vctrl"]
    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=80)
    axes.plot(band, frequencies, "o-", color="tab:blue")
    axes.axhline(7.09, color="tab:red", linestyle="--", linewidth=0.8)
    axes.axhline(7.52, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_top at {corner}, smallest swing {swing:.2f} Vpp", fontsize=9)
    axes.text(0.01, 0.02, run, transform=axes.transAxes, fontsize=6, color="gray")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.plots",
                                     description="Draw the tuning curve of each corner from tune run folders.")
    parser.add_argument("report", nargs="?", default=str(ROOT / "build" / "signoff" / "duibias"),
                        help="a signoff report folder holding spec/tune/CORNER")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--run", default="signoff run signoff/duibias.toml", help="the run named on each plot")
    args = parser.parse_args(argv)
    folders = sorted((Path(args.report) / "spec" / "tune").glob("*"))
    if not folders:
        print(f"plots: no tune runs under {args.report}/spec/tune", file=sys.stderr)
        return 2
    try:
        for folder in folders:
            frequencies, swing = tune_figures(folder)
            out = Path(args.out) / f"tuning_{folder.name}.png"
            plot(folder.name, frequencies, swing, out, args.run)
            print(f"plots: wrote {out}")
    except (FileNotFoundError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
