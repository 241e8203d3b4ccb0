"""Interdigitated PMOS mirror row with dummies, a well tie and its drains routed out on tracks.

Every unit of the row is a PMOS of a few fingers, and neighbouring units share
their source diffusion. Real gates sit on one or two gate lines. With one line,
its poly bar runs above the row and the dummies' gates join a second bar below
it, tied to the source, so they are off. With two, the second line takes a bar
below the row and each dummy joins its fingers in a short poly piece contacted
straight into the source strap. Each drain net is strapped per unit and routed
up to its own horizontal track above the row, where the caller picks it up.
"""

from __future__ import annotations

import klayout.db as db

from duibias.layout import tech
from duibias.layout.devices import Device, Diffusion, Terminal, mos_row, unique_cell
from duibias.layout.router import Router, track_pitch

DUMMY = "D"
TERMINAL_NAMES = ("g", "s")


def parse_sequence(sequence: str) -> list[str]:
    """Split "D A B D" (or "DABD") into unit letters and check the dummies at both ends."""
    units = sequence.split() if " " in sequence.strip() else list(sequence.strip())
    if not units:
        raise ValueError("empty mirror sequence")
    for unit in units:
        if len(unit) != 1 or not unit.isalpha():
            raise ValueError(f"mirror unit {unit!r} is not a single letter")
    if units[0] != DUMMY or units[-1] != DUMMY:
        raise ValueError("a mirror row needs a dummy at both ends")
    if all(unit == DUMMY for unit in units):
        raise ValueError("a mirror row needs at least one real unit")
    return units


def mirror_array(layout: db.Layout, sequence: str, nets: dict[str, str], w: float, l: float,
                 fingers: int = 2, gate: str = "g", gates: dict[str, str] | None = None,
                 source: str = "vdda", well: str | None = None, strap: float = 0.6,
                 track_layer: str = "Metal1", width: float = 0.3,
                 name: str = "mirror_row") -> Device:
    """Draw one interdigitated PMOS mirror row.

    sequence lists the units left to right, a letter each (never g or s, the
    names of row terminals), D for a dummy; nets maps every other letter to
    its drain net, and letters may share one. Units have fingers (even) of w
    by l um, with l at least 1 um. gates maps letters
    to their gate net, gate for those not listed; the real units may use two
    gate lines at most. A drain on a gate line is a diode, whose track the
    caller joins to that line's terminal. The NWell is tied to well (default
    the source). Terminals: "g" (pads at both row ends of the line on gate, or
    of the first line in the row if no unit uses gate), "g2" (pads of the
    second line, below the row), "s" (source strap, with the well tie when it
    is on the source, else "well"), and one per letter, its drain net's track
    on track_layer spanning the row.
    """
    units = parse_sequence(sequence)
    if fingers < 2 or fingers % 2:
        raise ValueError("units need an even number of fingers to share their sources")
    if l < 1.0:
        raise ValueError(f"mirror units need L of at least 1 um, not {l}")
    letters = list(dict.fromkeys(unit for unit in units if unit != DUMMY))
    taken = sorted(set(letters) & set(TERMINAL_NAMES))
    if taken:
        raise ValueError(f"units {taken} would take the name of a row terminal")
    missing = [letter for letter in letters if letter not in nets]
    if missing:
        raise ValueError(f"no drain net given for units {missing}")
    drains = list(dict.fromkeys(nets[letter] for letter in letters))

    # gate lines
    gates = dict(gates or {})
    if DUMMY in gates:
        raise ValueError("dummies stay off on the source; give them no gate net")
    strangers = sorted(set(gates) - set(letters))
    if strangers:
        raise ValueError(f"gate nets given for units {strangers} that are not in the row")
    unit_gates = {letter: gates.get(letter, gate) for letter in letters}
    lines = list(dict.fromkeys(unit_gates.values()))
    if gate in lines:
        lines.remove(gate)
        lines.insert(0, gate)
    if len(lines) > 2:
        raise ValueError(f"a mirror row takes two gate lines at most, not {lines}")
    if source in drains or source in lines:
        raise ValueError("the source net must differ from the gate lines and every drain")

    finger_gates: list[str] = []
    regions = [Diffusion(source, False)]
    for unit in units:
        real = unit != DUMMY
        finger_gates += [unit_gates[unit] if real else source] * fingers
        for k in range(1, fingers + 1):
            drain = k % 2 == 1 and k < fingers and real
            regions.append(Diffusion(nets[unit] if drain else source, drain))

    cell = unique_cell(layout, name)
    tied = source if len(lines) == 2 else None
    row = mos_row(cell, "pmos", w, l, lines[0], finger_gates, regions, strap, well or source,
                  tied=tied)

    # router over the row and one track per drain above it
    outline = row.cell.bbox()
    height = outline.height() + (len(drains) + 2) * track_pitch(_route_layers(track_layer), width)
    area = db.Box(outline.left, outline.bottom, outline.right, outline.bottom + height)
    router = Router(cell, area, layers=_route_layers(track_layer), width=width)
    router.add_device(row)

    space = round(tech.METAL_SPACE_WIDE[track_layer] / tech.DBU)
    above = [y for y in router.ys if y - router.width // 2 >= outline.top + space]
    if len(above) < len(drains):
        raise ValueError("no room for the drain tracks")
    shapes = list(row.shapes)
    terminals = {"g": row.terminals["gate"], "s": row.terminals[f"bottom:{source}"]}
    if tied is not None:
        terminals["g2"] = row.terminals["lower_gate"]
    if (well or source) == source:
        terminals["s"] = Terminal(source, "Metal1", terminals["s"].boxes + row.terminals["tap"].boxes)
    else:
        terminals["well"] = row.terminals["tap"]
    half = router.width // 2
    tracks: dict[str, Terminal] = {}
    for net, y in zip(drains, above):
        track = db.Box(area.left, y - half, area.right, y + half)
        router.wire(track_layer, track, net)
        shapes.append((track_layer, track, net))
        tracks[net] = Terminal(net, track_layer, [track])
    for letter in letters:
        terminals[letter] = tracks[nets[letter]]

    for net in drains:
        straps = row.terminals[f"top:{net}"].boxes
        pieces = [Terminal(net, "Metal1", [box]) for box in straps]
        routed = router.route(net, pieces + [tracks[net]])
        shapes += [(layer, box, net) for layer, box in routed]

    return Device(cell=cell, terminals=terminals, shapes=shapes, wells=row.wells,
                  params={"model": "sg13_lv_pmos", "units": units, "w": w, "l": l,
                          "fingers": fingers, "unit_w": w * fingers, "nets": dict(nets),
                          "gates": unit_gates})


def _route_layers(track_layer: str) -> tuple[str, ...]:
    top = max(tech.metal_order(track_layer), 1)
    return tech.METALS[:top + 1]
