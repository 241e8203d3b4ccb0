"""Device generators for SG13G2: MOS, poly resistors, MIM capacitors, taps and via stacks, drawn with klayout.db."""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from duibias.layout import tech
from duibias.layout.tech import layer_index, to_dbu


def _u(value: float) -> int:
    return round(value / tech.DBU)


CONT = _u(tech.CONT_SIZE)
CONT_SPACE = _u(tech.CONT_SPACE)
ACTIV_ENC = _u(tech.ACTIV_CONT_ENCLOSURE)
POLY_ENC = _u(tech.POLY_CONT_ENCLOSURE)
CONT_GATE = _u(tech.CONT_GATE_SPACE)
M1_ENDCAP = _u(tech.METAL1_CONT_ENDCAP)
M1_SPACE = _u(tech.METAL_SPACE_WIDE["Metal1"])
POLY_SPACE = _u(tech.POLY_SPACE)
POLY_ENDCAP = _u(tech.POLY_ENDCAP)
POLY_ACTIV = _u(tech.POLY_ACTIV_SPACE)

# gate bar above the fingers, and the dummy bar below them
BAR_GAP = POLY_ENDCAP + POLY_SPACE
BAR_HEIGHT = CONT + 2 * POLY_ENC
PAD_LENGTH = 400
STRAP_LENGTH = 1000


@dataclass
class Terminal:
    """Metal shapes of one device terminal and the net they belong to."""

    net: str
    layer: str
    boxes: list[db.Box]

    def transformed(self, trans: db.Trans) -> "Terminal":
        return Terminal(self.net, self.layer, [box.transformed(trans) for box in self.boxes])


@dataclass
class Device:
    """A generated cell with its terminals, every metal and via shape with its net, and its wells.

    Boxes are in database units (1 nm) in the coordinates of the cell, or of the
    parent once the device has been placed.
    """

    cell: db.Cell
    terminals: dict[str, Terminal]
    shapes: list[tuple[str, db.Box, str]] = field(default_factory=list)
    wells: list[db.Box] = field(default_factory=list)
    params: dict = field(default_factory=dict)
    trans: db.Trans = field(default_factory=db.Trans)

    def __post_init__(self) -> None:
        # Hold the layout: klayout frees it, and every cell in it, once no
        # Python object refers to the layout itself.
        self.layout = self.cell.layout()

    def bbox(self) -> db.Box:
        """Bounding box of the device, placed if it was placed."""
        return self.cell.bbox().transformed(self.trans)

    def place(self, parent: db.Cell, x: float, y: float, mirror: bool = False,
              rotation: int = 0) -> "Device":
        """Insert the cell into parent at (x, y) um and return the placed copy.

        mirror flips about the x axis before the rotation (in steps of 90 degrees).
        A placed copy may be placed again; its own placement is undone first.
        """
        trans = db.Trans(rotation, mirror, to_dbu(x), to_dbu(y))
        parent.insert(db.CellInstArray(self.cell.cell_index(), trans))
        move = trans * self.trans.inverted()
        return Device(
            cell=self.cell,
            terminals={name: term.transformed(move) for name, term in self.terminals.items()},
            shapes=[(layer, box.transformed(move), net) for layer, box, net in self.shapes],
            wells=[box.transformed(move) for box in self.wells],
            params=dict(self.params),
            trans=trans,
        )


# shared drawing helpers

def unique_cell(layout: db.Layout, base: str) -> db.Cell:
    """Create a cell named base, or base_2, base_3 and so on if taken."""
    name = base
    count = 1
    while layout.has_cell(name):
        count += 1
        name = f"{base}_{count}"
    return layout.create_cell(name)


def draw(cell: db.Cell, layer: str, box: db.Box) -> db.Box:
    """Insert a box on a named layer and return it."""
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


def add_pin(cell: db.Cell, layer: str, box: db.Box, name: str) -> None:
    """Mark a port in cell: metal, a pin shape and a label at the centre of box.

    The metal is drawn again in cell, so the label always sits on a shape of
    the cell that carries it.
    """
    if layer not in tech.METALS:
        raise ValueError(f"pins go on metal, not {layer}")
    draw(cell, layer, box)
    draw(cell, f"{layer}.pin", box)
    text = db.Text(name, db.Trans(box.center().x, box.center().y))
    cell.shapes(layer_index(cell.layout(), f"{layer}.text")).insert(text)


def cut_positions(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    room = high - low
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = tech.snap_down((room - used) // 2)
    return [low + offset + k * (size + space) for k in range(count)]


def cut_array(box: db.Box, size: int, space: int, space_array: int, limit: int) -> list[db.Box]:
    """Cuts filling box; arrays over limit rows and columns take the wider array space."""
    xs = cut_positions(box.left, box.right, size, space)
    ys = cut_positions(box.bottom, box.top, size, space)
    if len(xs) > limit and len(ys) > limit:
        xs = cut_positions(box.left, box.right, size, space_array)
        ys = cut_positions(box.bottom, box.top, size, space_array)
    return [db.Box(x, y, x + size, y + size) for y in ys for x in xs]


def contacts(cell: db.Cell, box: db.Box) -> list[db.Box]:
    """Fill box with contacts, on the Cont layer."""
    cuts = cut_array(box, CONT, CONT_SPACE, _u(tech.CONT_SPACE_ARRAY), tech.CONT_ARRAY_LIMIT)
    for cut in cuts:
        draw(cell, "Cont", cut)
    return cuts


def _bounding(boxes: list[db.Box]) -> db.Box:
    result = db.Box()
    for box in boxes:
        result += box
    return result


# MOS

@dataclass
class Diffusion:
    """One source or drain stripe of a row: its net, and whether it is strapped above the row."""

    net: str
    up: bool


def mos_row(cell: db.Cell, kind: str, w: float, l: float, gate_net: str, gates: list[str],
            regions: list[Diffusion], strap: float, tap_net: str | None,
            tied: str | None = None) -> Device:
    """Draw a row of fingers of w by l um into cell, sharing their diffusion.

    gates[k] names the net of finger k. Fingers on gate_net join the gate bar
    above the row and fingers on the one other net the bar below it. Fingers
    on tied (dummies off on their source) are joined in short poly pieces under
    the row, contacted straight up into the lower strap of that net; the lower
    bar then runs one level deeper, under the pieces. regions lists the
    len(gates) + 1 stripes left to right. Stripes going up are strapped in
    Metal1 above the gate bar, the others below the row, one strap per run of
    stripes of one net. A tie strip on tap_net goes under the lower straps.
    Terminals: "gate", "lower_gate", "top:NET", "bottom:NET" and "tap".
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown MOS kind {kind}")
    if len(regions) != len(gates) + 1:
        raise ValueError("a row needs one more diffusion region than fingers")
    if not tech.MOS_MIN_FINGER_WIDTH <= w <= tech.MOS_MAX_FINGER_WIDTH:
        raise ValueError(f"finger width {w} um is outside {tech.MOS_MIN_FINGER_WIDTH} "
                         f"to {tech.MOS_MAX_FINGER_WIDTH} um")
    if l < tech.MOS_MIN_LENGTH:
        raise ValueError(f"gate length {l} um is under {tech.MOS_MIN_LENGTH} um")
    width, length = to_dbu(w), to_dbu(l)
    strap_width = to_dbu(strap)
    if strap_width < BAR_HEIGHT:
        raise ValueError(f"strap {strap} um is narrower than the gate pad")

    if tied == gate_net:
        raise ValueError("tied fingers must not share the gate net")
    lower_nets = sorted({net for net in gates if net not in (gate_net, tied)})
    if len(lower_nets) > 1:
        raise ValueError("a row takes at most two gate bars")
    lower_net = lower_nets[0] if lower_nets else None

    metal: list[tuple[str, db.Box, str]] = []

    # fingers and stripes along x
    pitch = length + 2 * CONT_GATE + CONT
    first_gate = ACTIV_ENC + CONT + CONT_GATE
    stripe_left = [ACTIV_ENC] + [first_gate + k * pitch + length + CONT_GATE
                                 for k in range(len(gates))]
    activ = db.Box(0, 0, stripe_left[-1] + CONT + ACTIV_ENC, width)
    draw(cell, "Activ", activ)

    top_bar = db.Box(0, width + BAR_GAP, 0, width + BAR_GAP + BAR_HEIGHT)
    bottom_bar = db.Box(0, -BAR_GAP - BAR_HEIGHT, 0, -BAR_GAP)
    piece_y = (bottom_bar.bottom, bottom_bar.top)
    if tied is not None and tied in gates:
        bottom_bar = bottom_bar.moved(0, -(BAR_HEIGHT + POLY_SPACE))
    top_strap_y = (width + BAR_GAP, width + BAR_GAP + strap_width)
    bottom_strap_y = (-BAR_GAP - strap_width, -BAR_GAP)

    for k, net in enumerate(gates):
        x = first_gate + k * pitch
        if net == gate_net:
            finger = db.Box(x, -POLY_ENDCAP, x + length, top_bar.top)
        elif net == tied:
            finger = db.Box(x, piece_y[0], x + length, width + POLY_ENDCAP)
        else:
            finger = db.Box(x, bottom_bar.bottom, x + length, width + POLY_ENDCAP)
        draw(cell, "GatPoly", finger)

    # tied pieces, one per run of tied fingers
    pieces: list[db.Box] = []
    for k, net in enumerate(gates):
        if net != tied:
            continue
        x = first_gate + k * pitch
        if k > 0 and gates[k - 1] == tied:
            pieces[-1] = db.Box(pieces[-1].left, piece_y[0], x + length, piece_y[1])
        else:
            pieces.append(db.Box(x, piece_y[0], x + length, piece_y[1]))
    for piece in pieces:
        draw(cell, "GatPoly", piece)
        if not contacts(cell, piece.enlarged(-POLY_ENC, -POLY_ENC)):
            raise ValueError("a run of tied fingers is too short to hold a contact")

    rows = cut_positions(ACTIV_ENC, width - ACTIV_ENC, CONT, CONT_SPACE)
    stripes: list[tuple[db.Box, Diffusion]] = []
    for x, region in zip(stripe_left, regions):
        for y in rows:
            draw(cell, "Cont", db.Box(x, y, x + CONT, y + CONT))
        if region.up:
            stripe = db.Box(x, rows[0] - M1_ENDCAP, x + CONT, top_strap_y[0])
        else:
            stripe = db.Box(x, bottom_strap_y[1], x + CONT, rows[-1] + CONT + M1_ENDCAP)
        draw(cell, "Metal1", stripe)
        metal.append(("Metal1", stripe, region.net))
        stripes.append((stripe, region))

    # gate pads at both ends of each bar
    pad_right_edge = stripe_left[0] - M1_SPACE
    pad_left_edge = stripe_left[-1] + CONT + M1_SPACE
    pad_x = [(pad_right_edge - PAD_LENGTH, pad_right_edge),
             (pad_left_edge, pad_left_edge + PAD_LENGTH)]

    def bar_with_pads(bar: db.Box) -> list[db.Box]:
        draw(cell, "GatPoly", db.Box(pad_x[0][0], bar.bottom, pad_x[1][1], bar.top))
        pads = []
        for left, right in pad_x:
            pad = db.Box(left, bar.bottom, right, bar.top)
            contacts(cell, pad.enlarged(-POLY_ENC, -POLY_ENC))
            draw(cell, "Metal1", pad)
            pads.append(pad)
        return pads

    gate_pads = bar_with_pads(top_bar)
    for pad in gate_pads:
        metal.append(("Metal1", pad, gate_net))
    lower_pads = []
    if lower_net is not None:
        lower_pads = bar_with_pads(bottom_bar)
        for pad in lower_pads:
            metal.append(("Metal1", pad, lower_net))

    # straps over runs of stripes of one net, reaching a pad of the same net
    def straps(up: bool, y: tuple[int, int], pads: list[db.Box], pad_net: str | None):
        runs: list[list] = []
        for stripe, region in stripes:
            if region.up != up:
                continue
            if runs and runs[-1][0] == region.net:
                runs[-1][2] = stripe.right
            else:
                runs.append([region.net, stripe.left, stripe.right])

        # Short runs are lengthened to STRAP_LENGTH, so a router can land a via
        # on a single stripe, as far as their neighbours allow.
        floor = pad_x[0][1] + M1_SPACE
        for index, run in enumerate(runs):
            ceiling = runs[index + 1][1] - M1_SPACE if index + 1 < len(runs) \
                else pad_x[1][0] - M1_SPACE
            short = STRAP_LENGTH - (run[2] - run[1])
            if short > 0:
                grow = tech.snap_down(short // 2 + 5)
                run[1] = max(floor, run[1] - grow)
                run[2] = min(ceiling, run[2] + grow)
            floor = run[2] + M1_SPACE

        boxes = []
        for index, (net, left, right) in enumerate(runs):
            if pads and net == pad_net:
                if index == 0:
                    left = pads[0].left
                if index == len(runs) - 1:
                    right = pads[1].right
            box = db.Box(left, y[0], right, y[1])
            draw(cell, "Metal1", box)
            metal.append(("Metal1", box, net))
            boxes.append((net, box))
        return boxes

    top_straps = straps(True, top_strap_y, gate_pads, gate_net)
    bottom_pads, bottom_net = (lower_pads, lower_net) if lower_pads else ([], None)
    bottom_straps = straps(False, bottom_strap_y, bottom_pads, bottom_net)
    for piece in pieces:
        if not any(net == tied and box.left <= piece.left and piece.right <= box.right
                   for net, box in bottom_straps):
            raise ValueError(f"tied fingers need a lower strap of {tied} over them")

    # implant and well
    wells = []
    if kind == "pmos":
        draw(cell, "pSD", activ.enlarged(_u(tech.PSD_PGATE_ENCLOSURE), _u(tech.PSD_PGATE_ENCLOSURE)))
        enclosure = _u(tech.NWELL_PACTIV_ENCLOSURE)
        wells.append(activ.enlarged(enclosure, enclosure))

    # well or substrate tie below the bottom strap
    tap_box = None
    if tap_net is not None:
        lowest_metal = bottom_strap_y[0]
        lowest_poly = -POLY_ENDCAP
        if pieces:
            lowest_poly = piece_y[0]
        if lower_pads:
            lowest_metal = min(lowest_metal, lower_pads[0].bottom)
            lowest_poly = bottom_bar.bottom
        if kind == "pmos":
            # the n+ tie keeps its distance to the device's pSD
            implant = _u(tech.PSD_PGATE_ENCLOSURE + tech.PSD_NACTIV_SPACE_NWELL)
        else:
            # the tie's own pSD keeps its distance to the NFET gates
            implant = _u(tech.PSD_NGATE_SPACE + tech.PSD_PACTIV_ENCLOSURE_SUBSTRATE)
        top = min(lowest_metal - M1_SPACE + (ACTIV_ENC - M1_ENDCAP),
                  lowest_poly - POLY_ACTIV, -implant)
        top = tech.snap_down(top)
        tap_activ = db.Box(activ.left, top - CONT - 2 * ACTIV_ENC, activ.right, top)
        draw(cell, "Activ", tap_activ)
        contacts(cell, tap_activ.enlarged(-ACTIV_ENC, -ACTIV_ENC))
        tap_box = tap_activ.enlarged(-(ACTIV_ENC - M1_ENDCAP), -(ACTIV_ENC - M1_ENDCAP))
        draw(cell, "Metal1", tap_box)
        metal.append(("Metal1", tap_box, tap_net))
        for net, box in bottom_straps:
            if net == tap_net:
                join = db.Box(box.left, tap_box.top, box.right, box.bottom)
                draw(cell, "Metal1", join)
                metal.append(("Metal1", join, net))
        if kind == "pmos":
            enclosure = _u(tech.NWELL_NTAP_ENCLOSURE)
            wells.append(tap_activ.enlarged(enclosure, enclosure))
        else:
            enclosure = _u(tech.PSD_PACTIV_ENCLOSURE_SUBSTRATE)
            draw(cell, "pSD", tap_activ.enlarged(enclosure, enclosure))

    if wells:
        well = _bounding(wells)
        draw(cell, "NWell", well)
        wells = [well]

    terminals = {}

    def collect(name: str, net: str, boxes: list[db.Box]) -> None:
        if boxes:
            terminals[name] = Terminal(net, "Metal1", boxes)

    collect("gate", gate_net, gate_pads)
    if lower_net is not None:
        collect("lower_gate", lower_net, lower_pads)
    for net in dict.fromkeys(n for n, _ in top_straps):
        collect(f"top:{net}", net, [box for n, box in top_straps if n == net])
    for net in dict.fromkeys(n for n, _ in bottom_straps):
        collect(f"bottom:{net}", net, [box for n, box in bottom_straps if n == net])
    if tap_box is not None:
        collect("tap", tap_net, [tap_box])
    return Device(cell=cell, terminals=terminals, shapes=metal, wells=wells)


def mos(layout: db.Layout, kind: str, w: float, l: float, fingers: int = 1,
        dummies: bool = False, tap: bool = False, nets: dict[str, str] | None = None,
        strap: float = 0.6, name: str | None = None) -> Device:
    """Draw sg13_lv_nmos (kind "nmos") or sg13_lv_pmos ("pmos"), fingers w by l um.

    Drains are strapped on Metal1 above the gate bar and sources below the row.
    Terminals: "d", "s", "g" (pads at both ends of the gate bar), "dummy_gate" with
    dummies (pads of the bar joining the dummy gates), and "b" with tap (a well or
    substrate tie strip under the source strap). nets renames any of d, g, s, b and
    dummy_gate; terminals that share a net are joined in Metal1 (a diode, a dummy
    gate on the source, a tie on the source). Total width is w times fingers.
    """
    if fingers < 1:
        raise ValueError("a MOS needs at least one finger")
    names = {"d": "d", "g": "g", "s": "s", "b": "b", "dummy_gate": "dummy_gate"}
    if nets:
        unknown = set(nets) - set(names)
        if unknown:
            raise ValueError(f"unknown MOS terminals {sorted(unknown)}")
        names.update(nets)
    if dummies and names["dummy_gate"] == names["g"]:
        raise ValueError("dummy gates must not share the gate net")
    if names["d"] == names["s"]:
        raise ValueError("drain and source must differ")

    gates = [names["g"]] * fingers
    regions = [Diffusion(names["s"] if k % 2 == 0 else names["d"], k % 2 == 1)
               for k in range(fingers + 1)]
    if dummies:
        gates = [names["dummy_gate"]] + gates + [names["dummy_gate"]]
        regions = [regions[0]] + regions + [regions[-1]]

    device_name = "pmos" if kind == "pmos" else "nmos"
    cell = unique_cell(layout, name or f"{device_name}_w{w:g}_l{l:g}_nf{fingers}".replace(".", "p"))
    row = mos_row(cell, kind, w, l, names["g"], gates, regions, strap, names["b"] if tap else None)

    terminals = {
        "d": row.terminals[f"top:{names['d']}"],
        "s": row.terminals[f"bottom:{names['s']}"],
        "g": row.terminals["gate"],
    }
    if dummies:
        terminals["dummy_gate"] = row.terminals["lower_gate"]
    if tap:
        terminals["b"] = row.terminals["tap"]
    row.terminals = terminals
    row.params = {"model": f"sg13_lv_{kind}", "w": w * fingers, "l": l, "ng": fingers,
                  "finger_w": w, "dummies": 2 if dummies else 0}
    return row


# poly resistors

def _resistor(layout: db.Layout, kind: str, w: float, l: float, segments: int,
              space: float, nets: dict[str, str] | None, name: str | None) -> Device:
    if segments < 1:
        raise ValueError("a resistor needs at least one segment")
    if w < tech.RES_MIN_WIDTH:
        raise ValueError(f"{kind} width {w} um is under {tech.RES_MIN_WIDTH} um")
    shortest = tech.RHIGH_MIN_LENGTH if kind == "rhigh" else tech.RES_MIN_LENGTH
    if l < shortest:
        raise ValueError(f"{kind} segment length {l} um is under {shortest} um")
    width, length, gap = to_dbu(w), to_dbu(l), to_dbu(space)
    if gap < M1_SPACE:
        raise ValueError(f"segment space {space} um is under the Metal1 space")
    names = {"a": "a", "b": "b"}
    if nets:
        unknown = set(nets) - set(names)
        if unknown:
            raise ValueError(f"unknown resistor terminals {sorted(unknown)}")
        names.update(nets)

    cell = unique_cell(layout, name or f"{kind}_w{w:g}_l{l:g}_s{segments}".replace(".", "p"))
    if kind == "rsil":
        head_gap = _u(tech.RSIL_RES_CONT_SPACE)
    elif kind == "rhigh":
        head_gap = _u(tech.RHIGH_SALBLOCK_CONT_SPACE)
    else:
        head_gap = _u(tech.RPPD_SALBLOCK_CONT_SPACE)
    head = head_gap + CONT + POLY_ENC

    pads: list[tuple[db.Box, db.Box]] = []
    for index in range(segments):
        x = index * (width + gap)
        body = db.Box(x, 0, x + width, length)
        draw(cell, "PolyRes", body)
        if kind == "rsil":
            draw(cell, "RES", body)
        ends = []
        heads = ((-head, 0, -head_gap - CONT), (length, length + head, length + head_gap))
        for low, high, cont_y in heads:
            draw(cell, "GatPoly", db.Box(x, low, x + width, high))
            row = db.Box(x + POLY_ENC, cont_y, x + width - POLY_ENC, cont_y + CONT)
            cuts = contacts(cell, row)
            if not cuts:
                raise ValueError(f"{kind} width {w} um leaves no room for a contact")
            pad = db.Box(x, cont_y - M1_ENDCAP, x + width, cont_y + CONT + M1_ENDCAP)
            ends.append(pad)
        pads.append((ends[0], ends[1]))

    outline = db.Box(0, -head, segments * (width + gap) - gap, length + head)
    if kind == "rsil":
        enclosure = _u(tech.RSIL_EXTBLOCK_ENCLOSURE)
        draw(cell, "EXTBlock", outline.enlarged(enclosure, enclosure))
    elif kind == "rhigh":
        # Rhi.b wants nSD exactly on pSD, and Magic reads xres only where both are
        salblock = _u(tech.SALBLOCK_POLY_EXTENSION)
        draw(cell, "SalBlock", db.Box(-salblock, 0, outline.right + salblock, length))
        implant = _u(tech.RHIGH_IMPLANT_ENCLOSURE)
        draw(cell, "pSD", outline.enlarged(implant, implant))
        draw(cell, "nSD", outline.enlarged(implant, implant))
        block = _u(tech.RHIGH_EXTBLOCK_ENCLOSURE)
        draw(cell, "EXTBlock", outline.enlarged(max(block, salblock), block))
    else:
        salblock = _u(tech.SALBLOCK_POLY_EXTENSION)
        draw(cell, "SalBlock", db.Box(-salblock, 0, outline.right + salblock, length))
        psd = _u(tech.RPPD_PSD_ENCLOSURE)
        draw(cell, "pSD", outline.enlarged(psd, psd))
        block = _u(tech.RPPD_EXTBLOCK_ENCLOSURE)
        draw(cell, "EXTBlock", outline.enlarged(max(block, salblock), block))

    # Metal1 pads, joined alternately at the top and the bottom
    metal = []
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        box = pads[index][end] + pads[index + 1][end]
        draw(cell, "Metal1", box)
        metal.append(("Metal1", box, f"{names['a']}.{index + 1}"))
    first = pads[0][0]
    last_end = 1 if (segments - 1) % 2 == 0 else 0
    last = pads[-1][last_end]
    for box in (first, last):
        draw(cell, "Metal1", box)
    metal.append(("Metal1", first, names["a"]))
    metal.append(("Metal1", last, names["b"]))

    squares = segments * l / w
    sheet = {"rsil": tech.RSIL_SHEET, "rppd": tech.RPPD_SHEET, "rhigh": tech.RHIGH_SHEET}[kind]
    return Device(
        cell=cell,
        terminals={"a": Terminal(names["a"], "Metal1", [first]),
                   "b": Terminal(names["b"], "Metal1", [last])},
        shapes=metal,
        params={"model": kind, "w": w, "l": l, "segments": segments,
                "squares": squares, "ohms": squares * sheet},
    )


def rppd(layout: db.Layout, w: float, l: float, segments: int = 1, space: float = 0.5,
         nets: dict[str, str] | None = None, name: str | None = None) -> Device:
    """Draw an rppd resistor of segments straight bodies w by l um in series, joined by Metal1.

    Terminals "a" (bottom of the first body) and "b" (free end of the last body).
    Every body is one kit device, so the schematic holds segments rppd in series
    (or one of length segments times l, which LVS merges to).
    """
    return _resistor(layout, "rppd", w, l, segments, space, nets, name)


def rsil(layout: db.Layout, w: float, l: float, segments: int = 1, space: float = 0.5,
         nets: dict[str, str] | None = None, name: str | None = None) -> Device:
    """Draw an rsil resistor of segments straight bodies w by l um in series; see rppd."""
    return _resistor(layout, "rsil", w, l, segments, space, nets, name)


def rhigh(layout: db.Layout, w: float, l: float, segments: int = 1, space: float = 0.5,
          nets: dict[str, str] | None = None, name: str | None = None) -> Device:
    """Draw an rhigh resistor of segments straight bodies w by l um in series; see rppd.

    Bodies are at least 0.96 um long, the kit PCell's shortest. The nSD and
    EXTBlock that Magic leaves out of its own rhigh are drawn here.
    """
    return _resistor(layout, "rhigh", w, l, segments, space, nets, name)


# MIM capacitor

def cmim(layout: db.Layout, w: float, l: float, nets: dict[str, str] | None = None,
         name: str | None = None) -> Device:
    """Draw a cap_cmim whose MIM is w by l um, with its lower left corner at the origin.

    Metal5 under the MIM is the bottom plate and TopMetal1 over its Vmim cuts
    the top plate. Terminals "top" (the TopMetal1 plate) and "bottom" (the
    Metal5 strip below the MIM, clear of it, where a label or a via lands on
    the bottom plate's own net).
    """
    names = {"top": "top", "bottom": "bottom"}
    if nets:
        unknown = set(nets) - set(names)
        if unknown:
            raise ValueError(f"unknown cmim terminals {sorted(unknown)}")
        names.update(nets)
    if names["top"] == names["bottom"]:
        raise ValueError("the plates of a cmim must differ")
    if min(w, l) < tech.MIM_MIN_WIDTH:
        raise ValueError(f"cmim of {w} by {l} um is under the {tech.MIM_MIN_WIDTH} um MIM width")
    if w * l < tech.MIM_MIN_AREA:
        raise ValueError(f"cmim of {w} by {l} um is under the {tech.MIM_MIN_AREA} um2 MIM area")
    if w * l > tech.MIM_MAX_AREA:
        raise ValueError(f"cmim of {w} by {l} um is over the {tech.MIM_MAX_AREA:g} um2 MIM area")
    width, length = to_dbu(w), to_dbu(l)

    cell = unique_cell(layout, name or f"cmim_{w:g}x{l:g}".replace(".", "p"))
    mim = draw(cell, "MIM", db.Box(0, 0, width, length))
    enclosure = _u(tech.MIM_METAL5_ENCLOSURE)
    bottom = draw(cell, "Metal5", mim.enlarged(enclosure, enclosure))

    # Vmim cuts at the kit's pitch, centred in the MIM
    inset = _u(tech.MIM_VMIM_ENCLOSURE)
    inner = mim.enlarged(-inset, -inset)
    size, space = _u(tech.VMIM_SIZE), _u(tech.VMIM_SPACE)
    cuts = [db.Box(x, y, x + size, y + size)
            for y in cut_positions(inner.bottom, inner.top, size, space)
            for x in cut_positions(inner.left, inner.right, size, space)]
    for cut in cuts:
        draw(cell, "Vmim", cut)

    # The plate keeps the kit's margin around the cuts, and below two cuts a
    # side it is widened to TM1.a, even past a narrow MIM.
    margin = _u(tech.TOPMETAL1_VMIM_ENCLOSURE)
    plate = _bounding(cuts).enlarged(margin, margin)
    least = _u(tech.METAL_MIN_WIDTH["TopMetal1"])
    grow_x = -(-max(0, least - plate.width()) // 10) * 5
    grow_y = -(-max(0, least - plate.height()) // 10) * 5
    top = draw(cell, "TopMetal1", plate.enlarged(grow_x, grow_y))

    strip = db.Box(bottom.left, bottom.bottom, bottom.right, mim.bottom)
    farads = w * l * tech.CMIM_PER_AREA + 2 * (w + l) * tech.CMIM_PER_PERIMETER
    return Device(
        cell=cell,
        terminals={"top": Terminal(names["top"], "TopMetal1", [top]),
                   "bottom": Terminal(names["bottom"], "Metal5", [strip])},
        shapes=[("Metal5", bottom, names["bottom"]), ("TopMetal1", top, names["top"])],
        params={"model": "cap_cmim", "w": w, "l": l, "cuts": len(cuts), "farads": farads},
    )


# taps

def _tap(layout: db.Layout, kind: str, w: float, h: float, net: str, name: str | None) -> Device:
    width, height = to_dbu(w), to_dbu(h)
    smallest = CONT + 2 * ACTIV_ENC
    if min(width, height) < smallest:
        raise ValueError(f"{kind} of {w} by {h} um is under {smallest * tech.DBU:g} um")
    if w * h < tech.ACTIV_MIN_AREA:
        raise ValueError(f"{kind} of {w} by {h} um is under the Activ area")
    cell = unique_cell(layout, name or f"{kind}_{w:g}x{h:g}".replace(".", "p"))
    activ = db.Box(0, 0, width, height)
    draw(cell, "Activ", activ)
    contacts(cell, activ.enlarged(-ACTIV_ENC, -ACTIV_ENC))
    pad = activ.enlarged(-(ACTIV_ENC - M1_ENDCAP), -(ACTIV_ENC - M1_ENDCAP))
    draw(cell, "Metal1", pad)
    wells = []
    if kind == "ptap":
        # grow the implant until it meets pSD.a and pSD.k
        enclosure = _u(tech.PSD_PACTIV_ENCLOSURE_SUBSTRATE)
        least = _u(tech.PSD_MIN_WIDTH)
        while True:
            implant = activ.enlarged(enclosure, enclosure)
            area = implant.width() * implant.height() * tech.DBU ** 2
            if min(implant.width(), implant.height()) >= least and area >= tech.PSD_MIN_AREA:
                break
            enclosure += 5
        draw(cell, "pSD", implant)
    else:
        enclosure = _u(tech.NWELL_NTAP_ENCLOSURE)
        well = activ.enlarged(enclosure, enclosure)
        draw(cell, "NWell", well)
        wells.append(well)
    return Device(cell=cell, terminals={"tap": Terminal(net, "Metal1", [pad])},
                  shapes=[("Metal1", pad, net)], wells=wells,
                  params={"kind": kind, "w": w, "h": h})


def ptap(layout: db.Layout, w: float, h: float, net: str = "vss", name: str | None = None) -> Device:
    """Draw a substrate tie (p+ Activ in pSD) of w by h um in Metal1; terminal "tap"."""
    return _tap(layout, "ptap", w, h, net, name)


def ntap(layout: db.Layout, w: float, h: float, net: str = "vdd", name: str | None = None) -> Device:
    """Draw an n-well tie (n+ Activ in its own NWell) of w by h um in Metal1; terminal "tap"."""
    return _tap(layout, "ntap", w, h, net, name)


# via stacks

def draw_via_stack(cell: db.Cell, bottom: str, top: str, box: db.Box,
                   grow: str | None = None, cuts: list | None = None) -> dict[str, db.Box]:
    """Draw metals bottom to top over box and fill each via layer between them.

    A metal under its minimum area is lengthened along grow ("x" or "y", default
    the longer side). Returns the metal box drawn on each layer; the vias are
    appended to cuts as (layer, box) when a list is given.
    """
    low, high = tech.metal_order(bottom), tech.metal_order(top)
    if high <= low:
        raise ValueError(f"{top} is not above {bottom}")
    drawn = {}
    for name in tech.METALS[low:high + 1]:
        least = _u(tech.METAL_MIN_WIDTH[name])
        if min(box.width(), box.height()) < least:
            raise ValueError(f"via stack box is narrower than {name} allows")
        metal = db.Box(box)
        area = metal.width() * metal.height() * tech.DBU ** 2
        if area < tech.METAL_MIN_AREA[name]:
            axis = grow or ("x" if box.width() >= box.height() else "y")
            along, across = ((metal.width(), metal.height()) if axis == "x"
                             else (metal.height(), metal.width()))
            needed = -(-tech.METAL_MIN_AREA[name] / (across * tech.DBU) // tech.DBU)
            extra = -(-(int(needed) - along) // 10) * 5
            metal = metal.enlarged(extra, 0) if axis == "x" else metal.enlarged(0, extra)
        draw(cell, name, metal)
        drawn[name] = metal
    for below, above in zip(tech.METALS[low:high], tech.METALS[low + 1:high + 1]):
        rule = tech.via_between(below, above)
        enclosure = _u(max(rule.enclosure_below, rule.enclosure_above))
        inner = box.enlarged(-enclosure, -enclosure)
        placed = []
        if not inner.empty() and inner.width() > 0 and inner.height() > 0:
            placed = cut_array(inner, _u(rule.size), _u(rule.space), _u(rule.space_array),
                               tech.VIA_ARRAY_LIMIT)
        if not placed:
            raise ValueError(f"no {rule.name} fits in a {box.width() * tech.DBU:g} by "
                             f"{box.height() * tech.DBU:g} um box")
        for cut in placed:
            draw(cell, rule.name, cut)
            if cuts is not None:
                cuts.append((rule.name, cut))
    return drawn


def via_stack(layout: db.Layout, bottom: str, top: str, w: float, h: float,
              net: str = "net", name: str | None = None) -> Device:
    """A cell of stacked vias from bottom to top metal over a w by h um box at the origin.

    Terminals "bottom" and "top" on those metals; the cell's origin is the box's lower left.
    """
    cell = unique_cell(layout, name or f"via_{bottom}_{top}_{w:g}x{h:g}".replace(".", "p"))
    box = db.Box(0, 0, to_dbu(w), to_dbu(h))
    cuts: list[tuple[str, db.Box]] = []
    drawn = draw_via_stack(cell, bottom, top, box, cuts=cuts)
    return Device(
        cell=cell,
        terminals={"bottom": Terminal(net, bottom, [drawn[bottom]]),
                   "top": Terminal(net, top, [drawn[top]])},
        shapes=[(layer, metal, net) for layer, metal in drawn.items()]
        + [(layer, cut, net) for layer, cut in cuts],
        params={"bottom": bottom, "top": top, "w": w, "h": h},
    )
