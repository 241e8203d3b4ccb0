"""Layout of the bias cell: PTAT loop, CTAT branch, header, switches, start-up leg and mirror array."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from duibias.layout import devices as dv
from duibias.layout import tech
from duibias.layout.mirror_array import mirror_array
from duibias.layout.router import Router, RoutingError

ROOT = Path(__file__).resolve().parents[2]
PORTS = ("vdda", "vss", "en", "ib0", "ib1", "ib2", "ib3", "itail")

# mirror array units: letter, drain, gate line and the record's unit count
# Upper case sits on pg, lower case on pc. The order is the priority for a
# place near the centre: outputs first, then the loop, the feed, the tail and
# the sense unit.
ARRAY_UNITS = (
    ("C", "ib0", "pg", "ptat_units"),
    ("E", "ib1", "pg", "ptat_units"),
    ("F", "ib2", "pg", "ptat_units"),
    ("H", "ib3", "pg", "ptat_units"),
    ("c", "ib0", "pc", "ctat_units"),
    ("e", "ib1", "pc", "ctat_units"),
    ("f", "ib2", "pc", "ctat_units"),
    ("h", "ib3", "pc", "ctat_units"),
    ("A", "n1", "pg", "loop_units"),
    ("N", "na", "pg", "feed_units"),
    ("B", "pg", "pg", "diode_units"),
    ("k", "pc", "pc", "ctat_diode_units"),
    ("T", "itail", "pg", "tail_units"),
    ("S", "x", "pg", "sense_units"),
)
OUTPUTS = ("ib0", "ib1", "ib2", "ib3", "itail")
BRANCHES = 4

# Start-up logic sizes as fixed in templates/bias.spice.j2. The record does
# not hold them, so a change must be made in both places.
LOGIC_SIZES = {
    "ms3": {"w_um": 2.0, "l_um": 0.13, "fingers": 1},
    "ms4": {"w_um": 1.0, "l_um": 0.5, "fingers": 1},
    "ms5": {"w_um": 0.5, "l_um": 0.5, "fingers": 1},
    "ms7": {"w_um": 1.0, "l_um": 0.13, "fingers": 1},
    "ms8": {"w_um": 0.5, "l_um": 0.13, "fingers": 1},
    "ms9": {"w_um": 8.0, "l_um": 0.13, "fingers": 2},
}


def array_units(mirror: dict) -> list[tuple[str, str, str, int]]:
    """Letter, drain, gate line and unit count of every array device, from the record."""
    units = []
    for letter, drain, line, key in ARRAY_UNITS:
        count = mirror[key]
        if count != int(count) or count < 0:
            raise ValueError(f"mirror {key} must be a whole number of units, not {count}")
        if count:
            units.append((letter, drain, line, int(count)))
    return units


def mirror_sequence(units: list[tuple[str, str, int]]) -> str:
    """Units left to right, dummies at both ends, for (letter, gate line, count) in priority order.

    The row is filled from the centre outwards in mirrored pairs of places, so
    every device with an even count has its centroid exactly in the middle. A
    device with an odd count leaves one unit over, and those are paired across
    the centre in priority order (a lone one takes the middle). Places
    alternate between the two gate lines wherever the counts allow.
    """
    singles: list[tuple[str, str]] = []
    pairs: dict[str, list[str]] = {}
    for letter, line, count in units:
        pairs.setdefault(line, []).extend([letter] * (count // 2))
        if count % 2:
            singles.append((letter, line))

    middle: list[str] = []
    last = None
    if len(singles) % 2:
        letter, last = singles.pop(0)
        middle.append(letter)
    crossing = [(left, right, left_line if left_line == right_line else None)
                for (left, left_line), (right, right_line) in zip(singles[0::2], singles[1::2])]

    outward: list[tuple[str, str]] = []
    while crossing or any(pairs.values()):
        options = [(crossing[0][2], None)] if crossing else []
        options += [(line, line) for line, letters in pairs.items() if letters]
        line, pair_line = next((option for option in options
                                if option[0] is None or option[0] != last), options[0])
        if pair_line is None:
            left, right, _ = crossing.pop(0)
        else:
            left = right = pairs[pair_line].pop(0)
        last = line
        outward.append((left, right))

    row = [left for left, _ in reversed(outward)] + middle + [right for _, right in outward]
    return "D" + "".join(row) + "D"


class Floor:
    """Places devices into the top cell, lower left corner first, in um."""

    def __init__(self, top: db.Cell) -> None:
        self.top = top
        self.placed: dict[str, dv.Device] = {}

    def put(self, name: str, device: dv.Device, x: float, y: float,
            mirror: bool = False) -> dv.Device:
        box = device.cell.bbox().transformed(db.Trans(0, mirror, 0, 0))
        left = tech.snap_down(round((x - box.left * tech.DBU) / tech.DBU)) * tech.DBU
        bottom = tech.snap_down(round((y - box.bottom * tech.DBU) / tech.DBU)) * tech.DBU
        placed = device.place(self.top, left, bottom, mirror=mirror)
        self.placed[name] = placed
        return placed

    def row(self, devices: list[tuple[str, dv.Device]], x: float, y: float, gap: float,
            mirror: bool = False) -> float:
        """Place devices left to right from (x, y); return the right edge of the last."""
        for name, device in devices:
            self.put(name, device, x, y, mirror=mirror)
            x = self.right(name) + gap
        return x - gap

    def right(self, name: str) -> float:
        return self.placed[name].bbox().right * tech.DBU

    def top_of(self, names) -> float:
        return max(self.placed[name].bbox().top for name in names) * tech.DBU


SIGNALS = ("nr", "nb", "na", "pd2", "pd6", "n1", "pg", "pc", "vp", "inj", "x", "xs", "xb",
           "enb", "en")
SUPPLIES = ("vss", "vdda")
ROUTING_ORDERS = (SIGNALS + SUPPLIES, SUPPLIES + SIGNALS)


# Tall straps leave room for a via beyond the gate pads, which sit level
# with the drain strap, so the router can always reach a one-finger device.
SWITCH_STRAP = 1.0


def switch(layout: db.Layout, kind: str, w: float, l: float, name: str,
           nets: dict[str, str], fingers: int = 1) -> dv.Device:
    return dv.mos(layout, kind, w, l, fingers=fingers, tap=True, strap=SWITCH_STRAP, name=name,
                  nets=nets)


def sized_switch(layout: db.Layout, kind: str, size: dict, name: str,
                 nets: dict[str, str]) -> dv.Device:
    """A switch from a record entry of total width, length and fingers."""
    fingers = int(size["fingers"])
    return switch(layout, kind, finger_width(size["w_um"], fingers, name), size["l_um"], name,
                  nets, fingers=fingers)


def finger_width(total: float, fingers: int, name: str) -> float:
    width = round(total / fingers, 6)
    if abs(width / tech.GRID - round(width / tech.GRID)) > 1e-6:
        raise ValueError(f"{name}: {total} um in {fingers} fingers is off the {tech.GRID} um grid")
    return width


def build(sizing: dict) -> tuple[db.Layout, db.Cell]:
    """Draw the bias cell from the sizing record; return its layout and top cell.

    The nets are routed one after another, signals first. Should a net find
    no path, the cell is drawn afresh with the supplies first.
    """
    failures = []
    for order in ROUTING_ORDERS:
        layout = db.Layout()
        layout.dbu = tech.DBU
        try:
            return layout, draw_cell(layout, sizing, order)
        except RoutingError as error:
            failures.append(str(error))
    raise RoutingError("; ".join(failures))


def draw_cell(layout: db.Layout, sizing: dict, order: tuple[str, ...]) -> db.Cell:
    mirror, ptat, ctat = sizing["mirror"], sizing["ptat"], sizing["ctat"]
    resistor, switches, startup = sizing["resistor"], sizing["switches"], sizing["startup"]
    if sizing["branches"] != BRANCHES:
        raise ValueError(f"the array is drawn for {BRANCHES} branches, not {sizing['branches']}")
    unit_fingers = int(mirror["unit_fingers"])
    if abs(unit_fingers * mirror["finger_w_um"] - mirror["unit_w_um"]) > 1e-6:
        raise ValueError("the mirror unit width must be its fingers times the finger width")
    units = array_units(mirror)
    output_letters = {}
    for letter, drain, _, _ in units:
        output_letters.setdefault(drain, letter)
    idle = [net for net in OUTPUTS if net not in output_letters]
    if idle:
        raise ValueError(f"no array unit drives {idle}")

    top = layout.create_cell("bias")
    floor = Floor(top)
    gap = 4.0

    # resistor strings on the left, R_B then R2
    rb = dv.rppd(layout, resistor["width_um"], resistor["rb"]["segment_l_um"],
                 segments=int(resistor["rb"]["segments"]), nets={"a": "nr", "b": "vss"}, name="rb")
    r2 = dv.rppd(layout, resistor["width_um"], resistor["r2"]["segment_l_um"],
                 segments=int(resistor["r2"]["segments"]), nets={"a": "nb", "b": "vss"}, name="r2")
    floor.put("rb", rb, 0.0, 0.0)
    floor.put("r2", r2, floor.right("rb") + gap, 0.0)

    # bottom row: the PTAT pair with its switch, then the CTAT branch
    m1_fingers, m2_fingers = int(ptat["m1_fingers"]), int(ptat["m2_fingers"])
    m5_fingers, m6_fingers = int(ctat["m5_fingers"]), int(ctat["m6_fingers"])
    nmos_row = [
        ("mn2", dv.mos(layout, "nmos", finger_width(ptat["m2_w_um"], m2_fingers, "mn2"),
                       ptat["l_um"], fingers=m2_fingers, dummies=True, tap=True, name="mn2",
                       nets={"d": "pd2", "g": "n1", "s": "nr", "b": "vss", "dummy_gate": "nr"})),
        ("mf", sized_switch(layout, "nmos", switches["loop"], "mf",
                            nets={"d": "pg", "g": "en", "s": "pd2", "b": "vss"})),
        ("mn1", dv.mos(layout, "nmos", finger_width(ptat["m1_w_um"], m1_fingers, "mn1"),
                       ptat["l_um"], fingers=m1_fingers, dummies=m1_fingers % 2 == 0, tap=True,
                       name="mn1",
                       nets={"d": "n1", "g": "n1", "s": "vss", "b": "vss", "dummy_gate": "vss"})),
        ("me2", sized_switch(layout, "nmos", switches["pulldown"], "me2",
                             nets={"d": "n1", "g": "enb", "s": "vss", "b": "vss"})),
        ("ms6", switch(layout, "nmos", startup["injector_w_um"], startup["injector_l_um"], "ms6",
                       nets={"d": "inj", "g": "xb", "s": "n1", "b": "vss"})),
        ("ms9", sized_switch(layout, "nmos", LOGIC_SIZES["ms9"], "ms9",
                             nets={"d": "vdda", "g": "en", "s": "inj", "b": "vss"})),
        ("mn5", dv.mos(layout, "nmos", finger_width(ctat["m5_w_um"], m5_fingers, "mn5"),
                       ctat["m5_l_um"], fingers=m5_fingers, tap=True, name="mn5",
                       nets={"d": "na", "g": "nb", "s": "vss", "b": "vss"})),
        ("me4", sized_switch(layout, "nmos", switches["pulldown"], "me4",
                             nets={"d": "na", "g": "enb", "s": "vss", "b": "vss"})),
        ("mn6", dv.mos(layout, "nmos", finger_width(ctat["m6_w_um"], m6_fingers, "mn6"),
                       ctat["m6_l_um"], fingers=m6_fingers, tap=True, name="mn6",
                       nets={"d": "pd6", "g": "na", "s": "nb", "b": "vss"})),
        ("mf6", sized_switch(layout, "nmos", switches["ctat"], "mf6",
                             nets={"d": "pc", "g": "en", "s": "pd6", "b": "vss"})),
    ]

    # second row: start-up logic and the inverter, then the PMOS switches and the header
    logic_row = [
        ("ms2", switch(layout, "nmos", startup["pulldown_w_um"], startup["pulldown_l_um"], "ms2",
                       nets={"d": "x", "g": "en", "s": "vss", "b": "vss"})),
        ("ms3", sized_switch(layout, "nmos", LOGIC_SIZES["ms3"], "ms3",
                             nets={"d": "x", "g": "enb", "s": "vss", "b": "vss"})),
        ("ms5", sized_switch(layout, "nmos", LOGIC_SIZES["ms5"], "ms5",
                             nets={"d": "xb", "g": "x", "s": "vss", "b": "vss"})),
        ("ms8", sized_switch(layout, "nmos", LOGIC_SIZES["ms8"], "ms8",
                             nets={"d": "xb", "g": "enb", "s": "vss", "b": "vss"})),
        ("mi2", sized_switch(layout, "nmos", switches["inverter_n"], "mi2",
                             nets={"d": "enb", "g": "en", "s": "vss", "b": "vss"})),
    ]
    pmos_switches = [
        ("me1", sized_switch(layout, "pmos", switches["pullup"], "me1",
                             nets={"d": "pg", "g": "en", "s": "vdda", "b": "vdda"})),
        ("me3", sized_switch(layout, "pmos", switches["pullup"], "me3",
                             nets={"d": "pc", "g": "en", "s": "vdda", "b": "vdda"})),
        ("ms7", sized_switch(layout, "pmos", LOGIC_SIZES["ms7"], "ms7",
                             nets={"d": "xs", "g": "enb", "s": "vdda", "b": "vdda"})),
        ("ms4", sized_switch(layout, "pmos", LOGIC_SIZES["ms4"], "ms4",
                             nets={"d": "xb", "g": "x", "s": "xs", "b": "vdda"})),
        ("mi1", sized_switch(layout, "pmos", switches["inverter_p"], "mi1",
                             nets={"d": "enb", "g": "en", "s": "vdda", "b": "vdda"})),
        ("mh", sized_switch(layout, "pmos", switches["header"], "mh",
                            nets={"d": "vp", "g": "enb", "s": "vdda", "b": "vdda"})),
    ]

    left = floor.right("r2") + gap
    floor.row(nmos_row, left, 0.0, gap)
    y = floor.top_of(name for name, _ in nmos_row) + gap
    x = floor.row(logic_row, left, y, gap)
    # PMOS flipped, so their sources and well ties face the vdda rail above
    floor.row(pmos_switches, x + gap, y, gap, mirror=True)
    logic_names = [name for name, _ in logic_row + pmos_switches]

    # mirror array on the header's drain vp, in its own well
    sequence = mirror_sequence([(letter, line, count) for letter, _, line, count in units])
    array = mirror_array(layout, sequence, {letter: drain for letter, drain, _, _ in units},
                         w=mirror["finger_w_um"], l=mirror["l_um"], fingers=unit_fingers,
                         gate="pg", gates={letter: line for letter, _, line, _ in units
                                           if line != "pg"},
                         source="vp", track_layer="Metal3", name="mirror_array")
    floor.put("array", array, left, floor.top_of(logic_names) + gap)

    # routing
    outline = top.bbox().enlarged(tech.to_dbu(3.0), tech.to_dbu(3.0))
    area = tech.snap_box(outline)
    router = Router(top, area, layers=("Metal1", "Metal2", "Metal3", "Metal4"), width=0.3)
    for device in floor.placed.values():
        router.add_device(device)

    for device in floor.placed.values():
        for name, terminal in device.terminals.items():
            if terminal.net.startswith("dummy") or "." in terminal.net:
                raise ValueError(f"terminal {name} is on an unnamed net {terminal.net}")

    # Supply rails on Metal3 in the channels under each row, so every tie and
    # source strap has a short way to its supply whatever the signals took.
    nmos_bottom = min(floor.placed[name].bbox().bottom for name, _ in nmos_row)
    nmos_top = max(floor.placed[name].bbox().top for name, _ in nmos_row)
    logic_bottom = min(floor.placed[name].bbox().bottom for name in logic_names)
    logic_top = max(floor.placed[name].bbox().top for name in logic_names)
    array_bottom = floor.placed["array"].bbox().bottom
    rails = {"vss": [rail(router, "vss", (area.bottom + nmos_bottom) // 2),
                     rail(router, "vss", (nmos_top + logic_bottom) // 2)],
             "vdda": [rail(router, "vdda", (logic_top + array_bottom) // 2)]}
    pins = {"vss": [rails["vss"][0]], "vdda": [rails["vdda"][0]],
            "en": [enable_pin(router, area, floor)]}

    terminals: dict[str, list] = {}
    for name, device in floor.placed.items():
        for terminal in joined_terminals(name, device):
            terminals.setdefault(terminal.net, []).append(terminal)
    unrouted = sorted(set(terminals) - set(order) - set(OUTPUTS))
    if unrouted:
        raise ValueError(f"nets {unrouted} are missing from the routing order")
    for net in order:
        try:
            extra = rails.get(net, []) + (pins["en"] if net == "en" else [])
            router.route(net, terminals.get(net, []) + extra)
        except RoutingError as error:
            raise RoutingError(f"bias: {error}") from None

    # pins on metal in the top cell: outputs on the array's tracks, supplies at the rails' left ends
    placed_array = floor.placed["array"]
    for net in OUTPUTS:
        terminal = placed_array.terminals[output_letters[net]]
        dv.add_pin(top, terminal.layer, terminal.boxes[0], terminal.net)
    for net, ((layer, box),) in pins.items():
        if net != "en":
            box = db.Box(box.left, box.bottom, box.left + tech.to_dbu(2.0), box.top)
        dv.add_pin(top, layer, box, net)
    return top


RAIL_WIDTH = 0.6


def joined_terminals(name: str, device: dv.Device) -> list[dv.Terminal]:
    """Terminals of a device, those on one net taken as one.

    A MOS joins its own terminals that share a net in Metal1, so the router
    needs to reach only one of them. In the array, letters on one drain share
    its track, and the diode tracks are not joined to their gate pads. A
    resistor's ends never share a net.
    """
    if name == "array":
        unique: dict[tuple, dv.Terminal] = {}
        for terminal in device.terminals.values():
            key = (terminal.net, terminal.layer,
                   tuple((box.left, box.bottom, box.right, box.top) for box in terminal.boxes))
            unique.setdefault(key, terminal)
        return list(unique.values())
    joined: dict[str, dv.Terminal] = {}
    for terminal in device.terminals.values():
        if terminal.layer != "Metal1":
            raise ValueError(f"{name}: terminal on {terminal.layer}, not Metal1")
        if terminal.net in joined:
            joined[terminal.net].boxes.extend(terminal.boxes)
        else:
            joined[terminal.net] = dv.Terminal(terminal.net, "Metal1", list(terminal.boxes))
    return list(joined.values())


def rail(router: Router, net: str, y: int) -> tuple[str, db.Box]:
    """A Metal3 supply rail across the routing area, centred on the track nearest y."""
    track = min(router.ys, key=lambda value: abs(value - y))
    half = tech.to_dbu(RAIL_WIDTH) // 2
    left = router.xs[0] - router.width // 2
    right = router.xs[-1] + router.width // 2
    box = db.Box(left, track - half, right, track + half)
    router.wire("Metal3", box, net)
    return ("Metal3", box)


def enable_pin(router: Router, area: db.Box, floor: Floor) -> tuple[str, db.Box]:
    """A Metal2 pin for en on the lower edge, just right of the resistor strings."""
    start = floor.placed["r2"].bbox().right + tech.to_dbu(1.0)
    x = next(value for value in router.xs if value > start)
    half = router.width // 2
    box = db.Box(x - half, area.bottom, x + half, area.bottom + 2 * router.width)
    router.add_shape("Metal2", box, "en")
    return ("Metal2", box)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m duibias.layout.bias",
                                     description="Draw the bias cell from the sizing record.")
    parser.add_argument("--sizing", default=str(ROOT / "netlists" / "bias.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "bias.gds"))
    args = parser.parse_args(argv)
    try:
        sizing = json.loads(Path(args.sizing).read_text())
    except FileNotFoundError:
        print(f"layout: {args.sizing}: no sizing record; run 'make size' first", file=sys.stderr)
        return 2
    except json.JSONDecodeError as error:
        print(f"layout: {args.sizing}: {error}", file=sys.stderr)
        return 2

    try:
        layout, top = build(sizing)
    except (KeyError, ValueError, RoutingError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.bbox()
    print(f"layout: wrote {out}: {top.name} {box.width() * tech.DBU:.1f} x "
          f"{box.height() * tech.DBU:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
