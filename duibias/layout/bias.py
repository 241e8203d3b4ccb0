"""Layout of the bias cell: beta multiplier, start-up leg, enable switches and mirror array."""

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
PORTS = ("vdda", "vss", "en", "ib0", "ib1", "ib2", "ib3")

# mirror units: A is the leg on n1, B the diode, C to G the outputs, S the sense device
UNIT_NETS = {"A": "n1", "B": "pg", "C": "ib0", "E": "ib1", "F": "ib2", "G": "ib3", "S": "x"}
OUTPUT_LETTERS = "CEFG"


def mirror_sequence(units_per_device: int, sense_units: int, diode_ratio: int = 1) -> str:
    """Units left to right, dummies at both ends.

    The devices repeat in sections, every other one reversed, which keeps
    their centroids within two units of each other. The diode B, which carries
    diode_ratio times a branch, takes that many units in every section. Sense
    units fill the gaps between sections, or the middle of a lone section.
    """
    order = "A" + "B" * diode_ratio + "CEFG"
    sections = [order if k % 2 == 0 else order[::-1] for k in range(units_per_device)]
    gaps = max(1, units_per_device - 1)
    fill = ["S" * (sense_units // gaps + (1 if k < sense_units % gaps else 0)) for k in range(gaps)]
    if units_per_device == 1:
        middle = len(order) // 2
        return "D" + order[:middle] + fill[0] + order[middle:] + "D"
    return "D" + sections[0] + "".join(gap + section for gap, section in zip(fill, sections[1:])) + "D"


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

    def right(self, name: str) -> float:
        return self.placed[name].bbox().right * tech.DBU

    def top_of(self, name: str) -> float:
        return self.placed[name].bbox().top * tech.DBU


SIGNALS = ("nr", "nm", "n1", "pd2", "pg", "inj", "x", "xs", "xb", "enb", "en")
SUPPLIES = ("vss", "vdda")
ROUTING_ORDERS = (SIGNALS + SUPPLIES, SUPPLIES + SIGNALS)


# Tall straps leave room for a via beyond the gate pads, which sit level
# with the drain strap, so the router can always reach a one-finger device.
SWITCH_STRAP = 1.0


def switch(layout: db.Layout, kind: str, w: float, l: float, name: str,
           nets: dict[str, str], fingers: int = 1) -> dv.Device:
    return dv.mos(layout, kind, w, l, fingers=fingers, tap=True, strap=SWITCH_STRAP, name=name,
                  nets=nets)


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
    mirror, beta, resistor, startup = (sizing["mirror"], sizing["beta"], sizing["resistor"],
                                       sizing["startup"])
    unit_fingers = int(mirror["unit_fingers"])
    if mirror["fingers"] % unit_fingers or startup["sense_fingers"] % unit_fingers:
        raise ValueError("mirror and sense fingers must be whole array units")
    if abs(startup["sense_w_um"] / startup["sense_fingers"] - mirror["finger_w_um"]) > 1e-6 \
            or abs(startup["sense_l_um"] - mirror["l_um"]) > 1e-6:
        raise ValueError("the sense device must share the mirror's finger size to sit in the array")
    if sizing["branches"] != len(OUTPUT_LETTERS):
        raise ValueError(f"the array is drawn for {len(OUTPUT_LETTERS)} branches, "
                         f"not {sizing['branches']}")

    top = layout.create_cell("bias")
    floor = Floor(top)
    gap = 4.0

    # resistor string on the left: rsil segments, then the rppd trim
    rsil = dv.rsil(layout, resistor["width_um"], resistor["rsil_segment_l_um"],
                   segments=resistor["rsil_segments"], nets={"a": "nr", "b": "nm"}, name="rb_rsil")
    rppd = dv.rppd(layout, resistor["rppd_w_um"], resistor["rppd_l_um"],
                   nets={"a": "nm", "b": "vss"}, name="rb_rppd")
    floor.put("rsil", rsil, 0.0, 0.0)
    floor.put("rppd", rppd, floor.right("rsil") + gap, 0.0)

    # NMOS row: the beta multiplier pair and the enable and start-up devices
    finger = beta["finger_w_um"]
    nmos_row = [
        ("mn2", dv.mos(layout, "nmos", finger, beta["l_um"], fingers=beta["m2_fingers"],
                       dummies=True, tap=True, name="mn2",
                       nets={"d": "pd2", "g": "n1", "s": "nr", "b": "vss", "dummy_gate": "nr"})),
        ("mf", switch(layout, "nmos", 4.0, 0.13, "mf", fingers=2,
                      nets={"d": "pg", "g": "en", "s": "pd2", "b": "vss"})),
        ("mn1", dv.mos(layout, "nmos", finger, beta["l_um"], fingers=beta["m1_fingers"],
                       dummies=beta["m1_fingers"] % 2 == 0, tap=True, name="mn1",
                       nets={"d": "n1", "g": "n1", "s": "vss", "b": "vss", "dummy_gate": "vss"})),
        ("me2", switch(layout, "nmos", 1.0, 0.13, "me2",
                       nets={"d": "n1", "g": "enb", "s": "vss", "b": "vss"})),
        ("ms9", switch(layout, "nmos", 4.0, 0.13, "ms9", fingers=2,
                       nets={"d": "vdda", "g": "en", "s": "inj", "b": "vss"})),
        ("ms6", switch(layout, "nmos", startup["injector_w_um"], startup["injector_l_um"], "ms6",
                       nets={"d": "inj", "g": "xb", "s": "n1", "b": "vss"})),
    ]
    logic_row = [
        ("ms2", switch(layout, "nmos", startup["pulldown_w_um"], startup["pulldown_l_um"], "ms2",
                       nets={"d": "x", "g": "en", "s": "vss", "b": "vss"})),
        ("ms3", switch(layout, "nmos", 2.0, 0.13, "ms3",
                       nets={"d": "x", "g": "enb", "s": "vss", "b": "vss"})),
        ("ms5", switch(layout, "nmos", 0.5, 0.5, "ms5",
                       nets={"d": "xb", "g": "x", "s": "vss", "b": "vss"})),
        ("ms8", switch(layout, "nmos", 0.5, 0.13, "ms8",
                       nets={"d": "xb", "g": "enb", "s": "vss", "b": "vss"})),
        ("mi2", switch(layout, "nmos", 0.5, 0.13, "mi2",
                       nets={"d": "enb", "g": "en", "s": "vss", "b": "vss"})),
    ]
    pmos_switches = [
        ("me1", switch(layout, "pmos", 1.0, 0.13, "me1",
                       nets={"d": "pg", "g": "en", "s": "vdda", "b": "vdda"})),
        ("ms7", switch(layout, "pmos", 1.0, 0.13, "ms7",
                       nets={"d": "xs", "g": "enb", "s": "vdda", "b": "vdda"})),
        ("ms4", switch(layout, "pmos", 1.0, 0.5, "ms4",
                       nets={"d": "xb", "g": "x", "s": "xs", "b": "vdda"})),
        ("mi1", switch(layout, "pmos", 1.0, 0.13, "mi1",
                       nets={"d": "enb", "g": "en", "s": "vdda", "b": "vdda"})),
    ]

    left = floor.right("rppd") + gap
    x = left
    for name, device in nmos_row:
        floor.put(name, device, x, 0.0)
        x = floor.right(name) + gap
    row_top = max(floor.top_of(name) for name, _ in nmos_row)

    x = left
    y = row_top + gap
    for name, device in logic_row:
        floor.put(name, device, x, y)
        x = floor.right(name) + gap
    # PMOS flipped, so their sources and well ties face the vdda rail above
    for name, device in pmos_switches:
        floor.put(name, device, x, y, mirror=True)
        x = floor.right(name) + gap
    row_top = max(floor.top_of(name) for name, _ in logic_row + pmos_switches)

    # PMOS mirror array above
    sequence = mirror_sequence(mirror["fingers"] // unit_fingers,
                               startup["sense_fingers"] // unit_fingers, int(beta["diode_ratio"]))
    array = mirror_array(layout, sequence, UNIT_NETS, w=mirror["finger_w_um"], l=mirror["l_um"],
                         fingers=unit_fingers, gate="pg", source="vdda", track_layer="Metal3",
                         name="mirror_array")
    floor.put("array", array, left, row_top + gap)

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
    logic_bottom = min(floor.placed[name].bbox().bottom for name, _ in logic_row + pmos_switches)
    logic_top = max(floor.placed[name].bbox().top for name, _ in logic_row + pmos_switches)
    array_bottom = floor.placed["array"].bbox().bottom
    rails = {"vss": [rail(router, "vss", (area.bottom + nmos_bottom) // 2),
                     rail(router, "vss", (nmos_top + logic_bottom) // 2)],
             "vdda": [rail(router, "vdda", (logic_top + array_bottom) // 2)]}
    pins = {"vss": [rails["vss"][0]], "vdda": [rails["vdda"][0]],
            "en": [enable_pin(router, area, floor)]}

    for net in order:
        terminals = [terminal for name, device in floor.placed.items()
                     for terminal in joined_terminals(name, device) if terminal.net == net]
        terminals += rails.get(net, []) + (pins["en"] if net == "en" else [])
        try:
            router.route(net, terminals)
        except RoutingError as error:
            raise RoutingError(f"bias: {error}") from None

    # pins on metal in the top cell: outputs on the array's tracks, supplies at the rails' left ends
    placed_array = floor.placed["array"]
    for letter in OUTPUT_LETTERS:
        terminal = placed_array.terminals[letter]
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
    needs to reach only one of them. The array's diode track is not joined
    to its gate pads, and a resistor's ends never share a net.
    """
    if name == "array":
        return list(device.terminals.values())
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
    """A Metal2 pin for en on the lower edge, just right of the resistor string."""
    start = floor.placed["rsil"].bbox().right + tech.to_dbu(1.0)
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
