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
CAPACITOR = "cap_cmim"
SIDES = {"outp": "XVP", "outn": "XVN"}
KINDS = tuple(SIDES.values())
CONTROL = "vctrl"
NUMBER = re.compile(r"(?i)^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(meg|[tgkmunpfa])?$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
# LVS rounds the geometry it reads back
GEOMETRY_TOLERANCE = 0.01
# parameters of a merged device that are shared out over its drawn groups
PER_GROUP = ("as", "ad", "ps", "pd")

LOW_FREQUENCY = 10e6
# the gate swings about the tank's common mode, so the capacitances are matched as means over a
# sinusoid of 0.5 V around 0.6 V rather than at one bias, where the steep C-V edge is seen at one point
GATE_PHASES = tuple(round(0.6 + 0.5 * math.sin(2 * math.pi * step / 8), 4) for step in range(8))
# a gate on a bus sits near 0 V behind its coupling capacitor and sees a smaller swing
BUS_PHASES = tuple(round(0.35 * math.sin(2 * math.pi * step / 8), 4) for step in range(8))
CONTROL_V = 1.2
SCALES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
MATCH_PCT = 1.0


class NetlistError(ValueError):
    """A netlist whose varactors can't be moved to the RF card."""


class ScalingError(RuntimeError):
    """The RF group's capacitance can't be matched to the signed-off group's."""


class MatchError(RuntimeError):
    """The rewritten RF group's capacitance is off the drawn group's by more than MATCH_PCT."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = match.group(1)
    value = float(text[:len(text) - len(suffix)] if suffix else text)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def divided(text, count):
    """A SPICE number divided by `count`, its scale suffix kept."""
    suffix = NUMBER.match(text).group(1) or ""
    return f"{float(text[:len(text) - len(suffix)]) / count:.6g}{suffix}"


# netlist statements and nets

@dataclass
class Statement:
    first: int
    last: int
    words: list
    scope: int


def statements(text):
    """Every card with its continuation lines joined, and the subcircuit it sits in (0 for top level)."""
    lines = text.splitlines()
    found = []
    stack, scopes = [0], 0
    index = 0
    while index < len(lines):
        words = lines[index].split()
        first = index
        while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            index += 1
            words += lines[index].lstrip()[1:].split()
        index += 1
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            scopes += 1
            stack.append(scopes)
        elif keyword == ".ends":
            if len(stack) == 1:
                raise NetlistError(f"line {first + 1}: .ends without .subckt")
            stack.pop()
        else:
            found.append(Statement(first, index - 1, words, stack[-1]))
    return found


class Nets:
    """Net pieces of one subcircuit joined through its wire resistors, by lower-case name."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        net = net.lower()
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)

    def same(self, one, other):
        return self.find(one) == self.find(other)


def scope_nets(cards):
    nets = {}
    for card in cards:
        if card.words[0][0].lower() == "r" and len(card.words) >= 3:
            nets.setdefault(card.scope, Nets()).join(card.words[1], card.words[2])
    return nets


# varactor lines

@dataclass
class Varactor:
    kind: str
    first: int
    last: int
    words: list
    parameters: list
    groups: int = 0
    merged: int = 1
    group_w_um: float = 0
    bus: str = ""

    @property
    def name(self):
        return self.words[0]

    def value(self, key, default=None):
        values = [value for name, value in self.parameters if name.lower() == key]
        if not values:
            if default is None:
                raise NetlistError(f"varactor {self.name} has no {key}=")
            return default
        return spice_number(values[0])

    @property
    def multiplier(self):
        return self.value("m", 1.0)

    def _split(self, scale=None):
        """The parameters of one drawn group, rfmode left out, and m too unless it is scaled by `scale`."""
        kept = []
        for key, value in self.parameters:
            name = key.lower()
            if name == "m" and scale is not None:
                value = f"{self.multiplier * self.merged * scale:.6g}"
            elif name in ("m", "rfmode"):
                continue
            if self.merged > 1 and name == "w":
                value = f"{self.group_w_um:g}u"
            elif self.merged > 1 and name == "ng":
                value = f"{round(self.value('ng') / self.merged)}"
            elif self.merged > 1 and name in PER_GROUP:
                value = divided(value, self.merged)
            kept.append((key, value))
        return kept

    def group(self):
        """The model and every parameter of one drawn group but m and rfmode, for either card."""
        return " ".join([self.words[5], *(f"{key}={value}" for key, value in self._split())])

    def on_rf_card(self, scale):
        """The instance line with rfmode=1 and m scaled, a merged device split into its drawn groups, every
        other word as it was."""
        words = self.words + [f"{key}={value}" for key, value in self._split(scale)]
        if not any(key.lower() == "m" for key, _ in self.parameters):
            words.append(f"m={self.merged * scale:.6g}")
        return " ".join(words + ["rfmode=1"])


def _parse(card, kind, bus):
    words = card.words
    name = words[0]
    parameters = []
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not (equals and key and NUMBER.match(value)):
            raise NetlistError(f"varactor {name}: {word!r} is not a parameter with a plain number")
        parameters.append((key, value))
    multipliers = [value for key, value in parameters if key.lower() == "m"]
    if len(multipliers) > 1:
        raise NetlistError(f"varactor {name} holds {len(multipliers)} m= parameters, and m is what gets scaled")
    if multipliers and not spice_number(multipliers[0]) > 0:
        raise NetlistError(f"varactor {name} has m={multipliers[0]}, which must be positive")
    return Varactor(kind, card.first, card.last, words[:6], parameters, bus=bus)


def coupled_sides(cards, nets):
    """The tank sides that each net reaches through a cap_cmim, by subcircuit and net piece."""
    reached = {}
    for card in cards:
        words = card.words
        if words[0][0].lower() != "x" or CAPACITOR not in (word.lower() for word in words[1:]):
            continue
        if len(words) < 4 or words[3].lower() != CAPACITOR:
            raise NetlistError(f"{words[0]} needs both plates ahead of {CAPACITOR}")
        pieces = nets.setdefault(card.scope, Nets())
        plates = words[1:3]
        for plate, other in (plates, plates[::-1]):
            if any(pieces.same(plate, node) for node in SIDES):
                continue
            tank = {kind for node, kind in SIDES.items() if pieces.same(other, node)}
            if tank:
                reached.setdefault((card.scope, pieces.find(plate)), set()).update(tank)
    return reached


def _side(card, pieces, reached):
    """The side of a varactor by its gate, and the bus its gate sits on (empty for a gate on a tank node)."""
    name, drain, gate, source = card.words[:4]
    tank = [kind for node, kind in SIDES.items() if pieces.same(gate, node)]
    if tank:
        return tank[0], ""
    sides = reached.get((card.scope, pieces.find(gate)), set())
    if not sides:
        raise NetlistError(f"{name} has drain {drain} and source {source} on {CONTROL} but its gate on {gate}, "
                           f"which is neither outp nor outn nor a bus coupled to one of them through {CAPACITOR}")
    if len(sides) > 1:
        raise NetlistError(f"{name} has its gate on the bus {gate}, whose {CAPACITOR} capacitors reach both outp "
                           "and outn")
    return next(iter(sides)), gate


def varactor_lines(text):
    """Every sg13_lv_pmos with drain and source on vctrl, net pieces resolved, by side, in netlist order.

    The side is that of the tank node the gate sits on, or for a gate on a bus, that of the tank node
    which the bus's coupling capacitors reach.
    """
    cards = statements(text)
    nets = scope_nets(cards)
    reached = coupled_sides(cards, nets)
    found = {kind: [] for kind in KINDS}
    for card in cards:
        words = card.words
        if words[0][0].lower() != "x" or DEVICE not in (word.lower() for word in words[1:]):
            continue
        if len(words) < 6 or words[5].lower() != DEVICE:
            raise NetlistError(f"{words[0]} needs drain, gate, source and well ahead of {DEVICE}")
        pieces = nets.setdefault(card.scope, Nets())
        drain, gate, source = words[1:4]
        if not (pieces.same(drain, CONTROL) and pieces.same(source, CONTROL)):
            continue
        if pieces.same(CONTROL, "outp") or pieces.same(CONTROL, "outn") or pieces.same("outp", "outn"):
            raise NetlistError(f"{words[0]}: the resistors of its subcircuit join {CONTROL}, outp and outn into "
                               "fewer than three nets")
        kind, bus = _side(card, pieces, reached)
        found[kind].append(_parse(card, kind, bus))
    if not any(found.values()):
        raise NetlistError(f"the netlist holds no varactor, no {DEVICE} with drain and source on {CONTROL}")

    # one bias a side, because each side is matched at one set of gate voltages
    for kind, lines in found.items():
        if len({bool(line.bus) for line in lines}) > 1:
            raise NetlistError(f"the {kind} side holds gates both on its tank node and on a bus")
    return found


def gate_phases(lines):
    """The gate voltages at which one side's capacitance is matched, after the bias of its gates."""
    return BUS_PHASES if lines and lines[0].bus else GATE_PHASES


def _table(varactor):
    if not isinstance(varactor, dict):
        raise NetlistError(f"the sizing record's varactor table is {varactor!r}, not a table")
    try:
        table = {key: float(varactor[key]) for key in ("devices", "device_w_um", "group_fingers", "l_um")}
    except (KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"the sizing record's varactor table lacks a number: {error}") from None
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise NetlistError(f"the sizing record's varactor table holds a value that is not positive: {table}")
    for key in ("devices", "group_fingers"):
        if table[key] != round(table[key]):
            raise NetlistError(f"the sizing record's varactor {key} is {table[key]:g}, not a whole number")
    return table


def _close(value, drawn):
    return abs(value / drawn - 1) <= GEOMETRY_TOLERANCE


def _drawn_groups(line, table):
    """The drawn groups a line holds, and how many of them LVS merged into each of its devices."""
    width, length = line.value("w") * 1e6, line.value("l") * 1e6
    fingers, multiplier = line.value("ng", 1.0), line.multiplier
    finger_um = table["device_w_um"] / table["group_fingers"]
    if not _close(length, table["l_um"]):
        raise NetlistError(f"varactor {line.name} has l {length:.4g} um, the drawn group {table['l_um']:g} um")
    if not _close(width / fingers, finger_um):
        raise NetlistError(f"varactor {line.name} has fingers of {width / fingers:.4g} um (w/ng), the drawn group "
                           f"{finger_um:.4g} um")
    merged = fingers / table["group_fingers"]
    if merged != round(merged) or merged < 1:
        raise NetlistError(f"varactor {line.name} has ng={fingers:g}, not a whole number of "
                           f"{table['group_fingers']:g}-finger groups")
    if multiplier != round(multiplier):
        raise NetlistError(f"varactor {line.name} has m={multiplier:g}, not a whole number of devices")
    return round(merged) * round(multiplier), round(merged)


def find_varactors(text, varactor):
    """The varactor lines of each side, XVP (gate on or coupled to outp) and XVN (outn), each with its drawn
    groups. `varactor` is the sizing record's varactor table, whose count and geometry each side must hold."""
    table = _table(varactor)
    found = varactor_lines(text)
    for kind, lines in found.items():
        for line in lines:
            line.groups, line.merged = _drawn_groups(line, table)
            line.group_w_um = table["device_w_um"]
        count = sum(line.groups for line in lines)
        if count != table["devices"]:
            names = ", ".join(line.name for line in lines[:4]) or "no line"
            if len(lines) > 4:
                names += f" and {len(lines) - 4} more"
            raise NetlistError(f"the {kind} side holds {count} varactor groups ({names}), the record "
                               f"draws {table['devices']:g}")
    return found


def rf_netlist(text, scales, varactor):
    """The netlist with every varactor line on the RF card, m of each side multiplied by scales[kind]."""
    found = find_varactors(text, varactor)
    lines = text.splitlines()
    every = [line for kind in KINDS for line in found[kind]]
    for line in sorted(every, key=lambda line: -line.first):
        lines[line.first:line.last + 1] = [line.on_rf_card(scales[line.kind])]
    return "\n".join(lines) + "\n"


# capacitance scaling

def written_devices(lines):
    """Each distinct line as written, m and rfmode left out, with the number of devices it stands for."""
    devices = {}
    for line in lines:
        kept = [f"{key}={value}" for key, value in line.parameters if key.lower() not in ("m", "rfmode")]
        device = " ".join([line.words[5], *kept])
        devices[device] = devices.get(device, 0) + line.multiplier
    return devices


def capacitance_deck(varactors, header):
    """Each side's drawn lines as written on the signed-off card, and one group of its first line on the RF
    card at every scale of SCALES, at every gate voltage of the side's gate_phases.

    The signed-off side is taken as written, not as the split group, because a device that LVS merged
    has less edge capacitance than its groups drawn apart, and tune runs it as merged.
    """
    lines = [f"* tune_rf varactor groups at {LOW_FREQUENCY / 1e6:g} MHz, signed-off card against the RF card",
             f'.include "{header}"',
             "vwell well 0 {vdd}",
             f"vctl ctl 0 {CONTROL_V:g}"]
    cases = []
    for kind in KINDS:
        groups = sum(line.groups for line in varactors[kind])
        drawn = [(device, count / groups, "m=1") for device, count in written_devices(varactors[kind]).items()]
        group = varactors[kind][0].group()
        phases = gate_phases(varactors[kind])
        for scale in (None, *SCALES):
            instances = drawn if scale is None else [(group, 1.0, f"m={scale:g} rfmode=1")]
            for device, weight, card in instances:
                for gate in sorted(set(phases)):
                    index = len(cases)
                    lines += [f"vg{index} g{index} 0 dc {gate:g} ac 1",
                              f"xg{index} ctl g{index} ctl well {device} {card}"]
                    cases.append((kind, scale, gate, weight))
    return _ac(lines, len(cases)), cases


def _ac(lines, count):
    lines = lines + [".control", "set numdgt=10", f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}"]
    for index in range(count):
        lines += [f"let c{index} = imag(-i(vg{index})) / (2 * pi * {LOW_FREQUENCY:g})", f"print c{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def _capacitances(deck, count, folder):
    found = spice.values(spice.run(deck, folder))
    missing = [f"c{index}" for index in range(count) if f"c{index}" not in found]
    if missing:
        raise ScalingError(f"{folder}: ngspice printed no {missing[0]}")
    return [found[f"c{index}"] for index in range(count)]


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
    """The factor on m of each side of find_varactors that gives its RF group the signed-off group's
    capacitance, both averaged over the gate's swing."""
    deck, cases = capacitance_deck(varactors, header)
    capacitance = {}
    for (kind, scale, gate, weight), value in zip(cases, _capacitances(deck, len(cases), folder)):
        capacitance[kind, scale, gate] = capacitance.get((kind, scale, gate), 0.0) + weight * value

    def mean(kind, scale):
        return float(np.mean([capacitance[kind, scale, gate] for gate in gate_phases(varactors[kind])]))

    return {kind: scale_factor(mean(kind, None), [mean(kind, scale) for scale in SCALES]) for kind in KINDS}


# capacitance match, measured on the rewritten lines

def rf_lines(text):
    """The varactor lines of a rewritten netlist by side, each of which must be on the RF card."""
    found = varactor_lines(text)
    for kind, lines in found.items():
        if not lines:
            raise NetlistError(f"the rewritten netlist holds no varactor on its {kind} side")
        for line in lines:
            if line.value("rfmode", 0.0) != 1:
                raise NetlistError(f"varactor {line.name} of the rewritten netlist is not on the RF card (rfmode=1)")
    return found


def match_deck(drawn, rewritten, header):
    """Every varactor line of both netlists as written, its nets on the test nets, at every gate voltage of
    the drawn side's gate_phases. Identical lines run once and count as many times as they occur, and each
    case carries its weight in the side's mean."""
    lines = [f"* tune_rf capacitance at {LOW_FREQUENCY / 1e6:g} MHz, drawn varactor lines against the rewritten ones",
             f'.include "{header}"',
             "vwell well 0 {vdd}",
             f"vctl ctl 0 {CONTROL_V:g}"]
    cases = []
    for card, found in (("drawn", drawn), ("rf", rewritten)):
        for kind in KINDS:
            phases = gate_phases(drawn[kind])
            counts = {}
            for line in found[kind]:
                device = " ".join([line.words[5], *(f"{key}={value}" for key, value in line.parameters)])
                counts[device] = counts.get(device, 0) + 1
            for device, count in counts.items():
                for gate in sorted(set(phases)):
                    index = len(cases)
                    lines += [f"vg{index} g{index} 0 dc {gate:g} ac 1", f"xg{index} ctl g{index} ctl well {device}"]
                    cases.append((card, kind, gate, count * phases.count(gate) / len(phases)))
    return _ac(lines, len(cases)), cases


def capacitance_match(drawn_text, rewritten_text, varactor, header, folder):
    """The rewritten RF group's capacitance against the drawn group's, in percent, by side.

    An RF line's m carries the scale, so the groups of a side are counted on the drawn netlist and
    both sides' totals are divided by that count.
    """
    drawn = find_varactors(drawn_text, varactor)
    rewritten = rf_lines(rewritten_text)
    for kind in KINDS:
        if gate_phases(drawn[kind]) != gate_phases(rewritten[kind]):
            raise NetlistError(f"the {kind} gates of the rewritten netlist are biased apart from the drawn ones, "
                               "one side on its tank node and the other on a bus")
    deck, cases = match_deck(drawn, rewritten, header)
    total = {}
    for (card, kind, gate, weight), value in zip(cases, _capacitances(deck, len(cases), folder)):
        total[card, kind] = total.get((card, kind), 0.0) + weight * value
    errors = {}
    for kind in KINDS:
        groups = sum(line.groups for line in drawn[kind])
        signed_off, rf = total["drawn", kind] / groups, total["rf", kind] / groups
        if not (math.isfinite(signed_off) and math.isfinite(rf) and signed_off > 0 and rf > 0):
            raise ScalingError(f"{folder}: the {kind} group's capacitance reads {signed_off:.4g} F drawn and "
                               f"{rf:.4g} F on the RF card")
        errors[kind] = (rf / signed_off - 1) * 100
    return errors


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    return max(errors.values(), key=abs)


def check_match(error_pct, limit=MATCH_PCT):
    if not (math.isfinite(error_pct) and abs(error_pct) <= limit):
        raise MatchError(f"the RF group's capacitance at {LOW_FREQUENCY / 1e6:g} MHz is {error_pct:+.2f} % from the "
                         f"drawn group's, outside {limit:g} %, so m is not scaled to the signed-off capacitance")
