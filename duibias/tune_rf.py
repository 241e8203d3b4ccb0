"""The tune sweep with both varactors on the kit's RF card, run by signoff as the tune_rf bench.

The RF card brings the extra capacitance of the kit's RF device along with the
loss of its channel, gate and well. We want only the loss, so m of each varactor
group is scaled until the group's capacitance at 10 MHz equals the signed-off
card's at the corner. m scales C and loss together, so the group keeps its Q.
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from duibias import measure, render, spice
from duibias.startup import RunError, compose, required_file

DEVICE = "sg13_lv_pmos"
KINDS = ("XVP", "XVN")
# the bare name or one behind a hierarchy prefix, such as xvco.XVP or Xvco/XVP
INSTANCE = re.compile(r"(?i)^(?:\S*[./:|_])?(xv[pn])$")
NUMBER = re.compile(r"(?i)^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[tgkmunpfa])?$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}

LOW_FREQUENCY = 10e6
# the gate swings about the tank's common mode, so the capacitances are matched as means over a
# sinusoid of 0.5 V around 0.6 V rather than at one bias, where the steep C-V edge is seen at one point
GATE_PHASES = tuple(round(0.6 + 0.5 * math.sin(2 * math.pi * step / 8), 4) for step in range(8))
CONTROL_V = 1.2
SCALES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
BAND = 0.01

RF_NETLIST = "cells_rf.spice"


class NetlistError(ValueError):
    """A netlist whose varactors can't be moved to the RF card."""


class BandError(RuntimeError):
    """The sweep's lowest frequency is not that of the signed-off card."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = match.group(1)
    value = float(text[:len(text) - len(suffix)] if suffix else text)
    return value * SUFFIXES[suffix.lower()] if suffix else value


# varactor lines

@dataclass
class Varactor:
    kind: str
    first: int
    last: int
    words: list
    parameters: list

    @property
    def name(self):
        return self.words[0]

    @property
    def multiplier(self):
        return spice_number(next(value for key, value in self.parameters if key.lower() == "m"))

    def group(self):
        """The model and every parameter but m and rfmode, for one group on either card."""
        kept = [f"{key}={value}" for key, value in self.parameters if key.lower() not in ("m", "rfmode")]
        return " ".join([self.words[5], *kept])

    def on_rf_card(self, scale):
        """The instance line with rfmode=1 and m scaled, every other word as it was."""
        words = list(self.words)
        for key, value in self.parameters:
            if key.lower() == "m":
                value = f"{self.multiplier * scale:.6g}"
            elif key.lower() == "rfmode":
                continue
            words.append(f"{key}={value}")
        return " ".join(words + ["rfmode=1"])


def _parse(words, first, last):
    name = words[0]
    kind = INSTANCE.match(name).group(1).upper()
    if len(words) < 7:
        raise NetlistError(f"varactor {name} needs drain, gate, source, well, {DEVICE} and its parameters")
    drain, gate, source, well, model = words[1:6]
    if model.lower() != DEVICE:
        raise NetlistError(f"varactor {name} is a {model}, not a {DEVICE}")
    if drain.lower() != source.lower():
        raise NetlistError(f"varactor {name} has drain {drain} and source {source}, which must be one net")

    parameters = []
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not (equals and key and NUMBER.match(value)):
            raise NetlistError(f"varactor {name}: {word!r} is not a parameter with a plain number")
        parameters.append((key, value))
    multipliers = [value for key, value in parameters if key.lower() == "m"]
    if len(multipliers) != 1:
        raise NetlistError(f"varactor {name} holds {len(multipliers)} m= parameters, and m is what gets scaled")
    if not spice_number(multipliers[0]) > 0:
        raise NetlistError(f"varactor {name} has m={multipliers[0]}, which must be positive")
    return Varactor(kind, first, last, words[:6], parameters)


def find_varactors(text):
    """XVP and XVN of a netlist, by instance name, with their continuation lines."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or not INSTANCE.match(words[0]):
            continue
        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
            words += lines[last].lstrip()[1:].split()
        found.append(_parse(words, index, last))

    kinds = sorted(varactor.kind for varactor in found)
    if kinds != sorted(KINDS):
        names = ", ".join(varactor.name for varactor in found) or "none"
        raise NetlistError(f"expected exactly one XVP and one XVN varactor line, found {len(found)} ({names})")
    return {varactor.kind: varactor for varactor in found}


def rf_netlist(text, scales):
    """The netlist with XVP and XVN on the RF card, m of each multiplied by scales[kind]."""
    varactors = find_varactors(text)
    lines = text.splitlines()
    for varactor in sorted(varactors.values(), key=lambda varactor: -varactor.first):
        lines[varactor.first:varactor.last + 1] = [varactor.on_rf_card(scales[varactor.kind])]
    return "\n".join(lines) + "\n"


# capacitance scaling

def capacitance_deck(varactors, header):
    """One group of each varactor on the signed-off card and on the RF card at every scale of SCALES,
    at every gate voltage of GATE_PHASES."""
    lines = [f"* tune_rf varactor groups at {LOW_FREQUENCY / 1e6:g} MHz, signed-off card against the RF card",
             f'.include "{header}"',
             "vwell well 0 {vdd}",
             f"vctl ctl 0 {CONTROL_V:g}"]
    cases = []
    for kind in KINDS:
        group = varactors[kind].group()
        for scale in (None, *SCALES):
            card = "m=1" if scale is None else f"m={scale:g} rfmode=1"
            for gate in sorted(set(GATE_PHASES)):
                index = len(cases)
                lines += [f"vg{index} g{index} 0 dc {gate:g} ac 1", f"xg{index} ctl g{index} ctl well {group} {card}"]
                cases.append((kind, scale, gate))

    lines += [".control", "set numdgt=10", f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}"]
    for index in range(len(cases)):
        lines += [f"let c{index} = imag(-i(vg{index})) / (2 * pi * {LOW_FREQUENCY:g})", f"print c{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), cases


def scale_factor(target, capacitances):
    """The scale of SCALES at which the RF group's capacitance equals `target`, interpolated."""
    capacitances = np.asarray(capacitances, dtype=float)
    if not (np.all(np.isfinite(capacitances)) and np.all(capacitances > 0) and np.all(np.diff(capacitances) > 0)):
        raise RunError(f"the RF group's capacitance does not rise with m: {capacitances}")
    if not (math.isfinite(target) and capacitances[0] <= target <= capacitances[-1]):
        raise RunError(f"the signed-off group's {target * 1e15:.4g} fF lies outside the RF group's "
                       f"{capacitances[0] * 1e15:.4g} to {capacitances[-1] * 1e15:.4g} fF at m {SCALES[0]:g} "
                       f"to {SCALES[-1]:g}")
    return float(np.interp(target, capacitances, SCALES))


def capacitance_scales(varactors, header, folder):
    """The factor on m of each varactor that gives its RF group the signed-off group's capacitance,
    both averaged over the gate's swing."""
    deck, cases = capacitance_deck(varactors, header)
    found = spice.values(spice.run(deck, folder))
    capacitance = {}
    for index, case in enumerate(cases):
        name = f"c{index}"
        if name not in found:
            raise RunError(f"{folder}: ngspice printed no {name}")
        capacitance[case] = found[name]

    def mean(kind, scale):
        return float(np.mean([capacitance[kind, scale, gate] for gate in GATE_PHASES]))

    return {kind: scale_factor(mean(kind, None), [mean(kind, scale) for scale in SCALES]) for kind in KINDS}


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
    except (RunError, NetlistError, measure.MeasureError) as error:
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
