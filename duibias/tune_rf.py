"""The tune sweep with both varactors on the kit's RF card, run by signoff as the tune_rf bench."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import measure, render, spice
from duibias.rfcard import (GATE_PHASES, SCALES, NetlistError, ScalingError, capacitance_scales, find_varactors,
                            rf_netlist, scale_factor)
from duibias.startup import RunError, compose, required_file

BAND = 0.01

RF_NETLIST = "cells_rf.spice"


class BandError(RuntimeError):
    """The sweep's lowest frequency is not that of the signed-off card."""


# sweep

def run_points(runs, header, folder, jobs):
    """Run each (deck, netlist) in its own folder of `folder`; return the waveform files in order.

    Deck NAME.sp writes NAME.txt.
    """
    texts = [compose(required_file(deck, "deck").read_text(), header, netlist) for deck, netlist in runs]

    def one(index):
        deck = Path(runs[index][0])
        waveform = folder / deck.stem / f"{deck.stem}.txt"
        # a waveform left from an earlier run in the same folder would stand in for a deck that writes none
        waveform.unlink(missing_ok=True)
        began = time.monotonic()
        spice.run(texts[index], folder / deck.stem)
        print(f"tune_rf: {deck.name} ran in {time.monotonic() - began:.0f} s", file=sys.stderr)
        return waveform

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, range(len(texts))))


def read_point(path, vctrl, settings):
    samples = measure.read_tune_waveform(path, settings["stop_ns"] * 1e-9)
    point = measure.tune_point(*samples, vctrl, settings["settle_ns"] * 1e-9, settings["cycles"])
    if not point.alive:
        print(f"tune_rf: {Path(path).name} (vctrl {vctrl:g} V) does not oscillate, {point.cycles} whole cycles "
              f"and {point.amplitude:.3g} V differential amplitude", file=sys.stderr)
    return point


def sweep_figures(paths, reference, settings=render.TUNE, required=True):
    """Figures of the RF sweep and of the reference point, and whether every RF point oscillates.

    A reference point that does not oscillate fails, unless it is not `required`, as in a study
    where the signed-off card's own rows already fail; its frequency is then None.
    """
    if len(paths) != len(settings["vctrl"]):
        raise measure.MeasureError(f"{len(paths)} tune_rf waveforms for {len(settings['vctrl'])} vctrl points")
    points = [read_point(path, vctrl, settings) for path, vctrl in zip(paths, settings["vctrl"])]
    figures = measure.tune_figures(points)
    top = read_point(reference, settings["vctrl"][-1], settings)
    if not top.alive and not required:
        figures["f_low_ref_ghz"] = None
        return figures, all(point.alive for point in points)
    if not top.alive:
        raise measure.MeasureError("the reference point does not oscillate on the signed-off card, so the "
                                   "capacitance scaling can't be checked")
    figures["f_low_ref_ghz"] = top.frequency / 1e9
    return figures, all(point.alive for point in points)


def check_band(low, reference, band=BAND):
    if not abs(low / reference - 1) <= band:
        raise BandError(f"the lowest frequency {low:.4f} GHz is {(low / reference - 1) * 100:+.2f} % from the "
                        f"signed-off card's {reference:.4f} GHz, outside {band * 100:g} %, the bench's check; the loss itself "
                        f"raises the low end, so this alone does not show that the scaling is wrong")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.tune_rf", description=__doc__.splitlines()[0])
    parser.add_argument("decks", nargs="+", help="one tune_rf deck for each vctrl point, in vctrl order")
    parser.add_argument("--reference", required=True, help="the deck of the reference point on the signed-off card")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per deck)")
    args = parser.parse_args(argv)

    figures = {}
    try:
        if not args.dir:
            raise RunError("the run folder is not given (--dir or $SIGNOFF_DIR)")
        folder = Path(args.dir).resolve()
        header = required_file(args.header, "the header (--header or $SIGNOFF_HEADER)").resolve()
        netlist = required_file(args.netlist, "the netlist (--netlist or $SIGNOFF_NETLIST)").resolve()
        decks = [required_file(deck, "deck") for deck in args.decks]
        reference = required_file(args.reference, "the reference deck")
        if len(decks) != len(render.TUNE["vctrl"]):
            raise RunError(f"{len(decks)} decks for {len(render.TUNE['vctrl'])} vctrl points")

        folder.mkdir(parents=True, exist_ok=True)
        text = netlist.read_text()
        scales = capacitance_scales(find_varactors(text), header, folder / "capacitance")
        rf = folder / RF_NETLIST
        rf.write_text(rf_netlist(text, scales))

        runs = [(deck, rf) for deck in decks] + [(reference, netlist)]
        *paths, top = run_points(runs, header, folder, args.jobs or len(runs))
        figures, alive = sweep_figures(paths, top)
        figures.update({f"scale_{kind.lower()}": scale for kind, scale in scales.items()})
        if alive:
            check_band(figures["f_low_ghz"], figures["f_low_ref_ghz"])
        else:
            print("tune_rf: a point does not oscillate, so swing_vpp is 0 and the band is not compared",
                  file=sys.stderr)
    except (RunError, NetlistError, ScalingError, measure.MeasureError) as error:
        print(f"tune_rf: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"tune_rf: {error}", file=sys.stderr)
        return 1
    except BandError as error:
        measure.print_figures(figures, 4)
        print(f"tune_rf: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
