"""The tank's varactors moved to the kit's RF card: found in a netlist, rewritten with rfmode=1, m scaled.

The RF card brings the extra capacitance of the kit's RF device along with the
loss of its channel, gate and well. We want only the loss, so m of each varactor
group is scaled until the group's capacitance at 10 MHz equals the signed-off
card's at the corner. m scales C and loss together, so the group keeps its Q.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from duibias import spice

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


class NetlistError(ValueError):
    """A netlist whose varactors can't be moved to the RF card."""


class ScalingError(RuntimeError):
    """The RF group's capacitance can't be matched to the signed-off group's."""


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
        raise ScalingError(f"the RF group's capacitance does not rise with m: {capacitances}")
    if not (math.isfinite(target) and capacitances[0] <= target <= capacitances[-1]):
        raise ScalingError(f"the signed-off group's {target * 1e15:.4g} fF lies outside the RF group's "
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
            raise ScalingError(f"{folder}: ngspice printed no {name}")
        capacitance[case] = found[name]

    def mean(kind, scale):
        return float(np.mean([capacitance[kind, scale, gate] for gate in GATE_PHASES]))

    return {kind: scale_factor(mean(kind, None), [mean(kind, scale) for scale in SCALES]) for kind in KINDS}
