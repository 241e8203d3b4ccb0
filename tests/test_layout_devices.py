"""Tests of the device generators and the mirror row."""

import klayout.db as db
import pytest

from duibias.layout import devices as dv
from duibias.layout import tech
from duibias.layout.mirror_array import mirror_array, parse_sequence


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def region(device, name):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(tech.layer_index(layout, name)))


def um(value):
    return round(value / tech.DBU)


def extract(layout, cell):
    """Connectivity of diffusion, poly, contacts and Metal1 to Metal3, for probing."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(tech.layer_index(layout, name), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    layers["diffusion"] = diffusion
    for name in ("diffusion", "GatPoly", "Metal1", "Metal2", "Metal3"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("diffusion", "Cont", "Metal1"), ("GatPoly", "Cont", "Metal1"),
                              ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    def net_at(layer, x, y):
        net = l2n.probe_net(layers[layer], db.DPoint(x, y))
        if net is None:
            raise AssertionError(f"nothing on {layer} at ({x}, {y})")
        return net.cluster_id

    return net_at


def centre(box):
    point = box.center()
    return point.x * tech.DBU, point.y * tech.DBU


def off_grid(device):
    """Corners of the device's shapes, on every layer, that miss the manufacturing grid."""
    step = round(tech.GRID / tech.DBU)
    layout = device.cell.layout()
    return [(point.x, point.y)
            for index in layout.layer_indexes()
            for polygon in db.Region(device.cell.begin_shapes_rec(index)).each()
            for point in polygon.each_point_hull()
            if point.x % step or point.y % step]


# MOS

def test_nmos_fingers_and_terminals():
    device = dv.mos(new_layout(), "nmos", 1.0, 0.13, fingers=4,
                    nets={"d": "out", "g": "in", "s": "vss"})
    gates = (region(device, "GatPoly") & region(device, "Activ")).merged()
    assert gates.count() == 4
    assert {g.bbox().width() for g in gates.each()} == {130}
    assert {g.bbox().height() for g in gates.each()} == {1000}
    stripes = region(device, "Activ") - region(device, "GatPoly")
    assert stripes.count() == 5
    for stripe in stripes.each():
        assert (region(device, "Cont") & db.Region(stripe)).count() >= 2
    assert set(device.terminals) == {"d", "g", "s"}
    assert device.terminals["d"].net == "out" and device.terminals["s"].net == "vss"
    assert all(t.layer == "Metal1" for t in device.terminals.values())
    assert device.params["w"] == pytest.approx(4.0) and device.params["ng"] == 4
    assert not region(device, "pSD") and not region(device, "NWell")


def test_nmos_straps_tie_drains_and_sources():
    layout = new_layout()
    device = dv.mos(layout, "nmos", 1.0, 0.13, fingers=4)
    net_at = extract(layout, device.cell)
    stripes = sorted((region(device, "Activ") - region(device, "GatPoly")).each(),
                     key=lambda polygon: polygon.bbox().left)
    nets = [net_at("diffusion", *centre(polygon.bbox())) for polygon in stripes]
    assert nets[0] == nets[2] == nets[4] == net_at("Metal1", *centre(device.terminals["s"].boxes[0]))
    assert nets[1] == nets[3] == net_at("Metal1", *centre(device.terminals["d"].boxes[0]))
    assert nets[0] != nets[1]
    gate = net_at("Metal1", *centre(device.terminals["g"].boxes[0]))
    assert gate == net_at("Metal1", *centre(device.terminals["g"].boxes[1]))
    assert gate not in (nets[0], nets[1])


def test_pmos_implant_and_well():
    device = dv.mos(new_layout(), "pmos", 2.0, 0.5, fingers=3)
    activ = region(device, "Activ").bbox()
    implant = region(device, "pSD").bbox()
    well = region(device, "NWell").bbox()
    assert implant.enlarged(-um(0.3), -um(0.3)) == activ
    assert well.enlarged(-um(0.31), -um(0.31)) == activ
    assert device.wells == [well]


def test_mos_limits():
    layout = new_layout()
    dv.mos(layout, "nmos", 5.0, 0.13)
    dv.mos(layout, "pmos", 0.3, 0.13)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 5.005, 0.13)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 0.295, 0.13)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.125)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.13, fingers=0)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.1301)


def test_mos_refuses_garbled_input():
    layout = new_layout()
    with pytest.raises(ValueError):
        dv.mos(layout, "nokit", 1.0, 0.13)
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.13, nets={"drain": "x"})
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.13, nets={"d": "x", "s": "x"})
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.13, dummies=True, nets={"g": "x", "dummy_gate": "x"})
    with pytest.raises(ValueError):
        dv.mos(layout, "nmos", 1.0, 0.13, strap=0.25)


def test_dummies_sit_on_their_own_gate_bar():
    layout = new_layout()
    device = dv.mos(layout, "pmos", 1.0, 0.5, fingers=2, dummies=True,
                    nets={"s": "vdd", "dummy_gate": "off"})
    gates = sorted((region(device, "GatPoly") & region(device, "Activ")).each(),
                   key=lambda polygon: polygon.bbox().left)
    assert len(gates) == 4
    net_at = extract(layout, device.cell)
    nets = [net_at("GatPoly", *centre(polygon.bbox())) for polygon in gates]
    assert nets[0] == nets[3] == net_at("Metal1", *centre(device.terminals["dummy_gate"].boxes[0]))
    assert nets[1] == nets[2] == net_at("Metal1", *centre(device.terminals["g"].boxes[0]))
    assert nets[0] != nets[1]
    assert device.params["ng"] == 2 and device.params["dummies"] == 2


def test_shared_nets_are_joined_in_metal1():
    layout = new_layout()
    diode = dv.mos(layout, "nmos", 1.0, 0.5, fingers=2, nets={"g": "x", "d": "x"})
    net_at = extract(layout, diode.cell)
    assert net_at("Metal1", *centre(diode.terminals["g"].boxes[0])) == \
        net_at("Metal1", *centre(diode.terminals["d"].boxes[0]))
    tied = dv.mos(layout, "pmos", 1.0, 0.5, fingers=2, dummies=True, tap=True,
                  nets={"s": "vdd", "b": "vdd", "dummy_gate": "vdd"})
    net_at = extract(layout, tied.cell)
    source = net_at("Metal1", *centre(tied.terminals["s"].boxes[0]))
    assert net_at("Metal1", *centre(tied.terminals["b"].boxes[0])) == source
    assert net_at("Metal1", *centre(tied.terminals["dummy_gate"].boxes[1])) == source
    apart = dv.mos(layout, "pmos", 1.0, 0.5, fingers=2, tap=True, nets={"s": "vdd", "b": "well"})
    net_at = extract(layout, apart.cell)
    assert net_at("Metal1", *centre(apart.terminals["b"].boxes[0])) != \
        net_at("Metal1", *centre(apart.terminals["s"].boxes[0]))


def test_pmos_tap_inside_the_well():
    device = dv.mos(new_layout(), "pmos", 1.0, 0.5, fingers=2, tap=True, nets={"b": "vdd"})
    well = region(device, "NWell")
    assert well.count() == 1
    tap_activ = [p.bbox() for p in region(device, "Activ").each()
                 if p.bbox().top < 0]
    assert len(tap_activ) == 1
    assert well.bbox().enlarged(-um(0.24), -um(0.24)).contains(tap_activ[0].p1)
    assert not (region(device, "pSD") & db.Region(tap_activ[0]))


def test_placed_device_moves_its_terminals():
    layout = new_layout()
    top = layout.create_cell("top")
    device = dv.mos(layout, "nmos", 1.0, 0.13)
    placed = device.place(top, 10.0, 5.0)
    assert placed.terminals["d"].boxes[0] == device.terminals["d"].boxes[0].moved(10000, 5000)
    assert placed.bbox() == device.bbox().moved(10000, 5000)
    again = placed.place(top, 0, 0, rotation=1)
    turn = db.Trans(1, False, 0, 0)
    assert again.terminals["d"].boxes[0] == device.terminals["d"].boxes[0].transformed(turn)
    assert again.bbox() == device.bbox().transformed(turn)
    with pytest.raises(ValueError):
        device.place(top, 10.0001, 0)


# resistors

@pytest.mark.parametrize("kind", ["rsil", "rppd"])
def test_resistor_segments_in_series(kind):
    layout = new_layout()
    generator = dv.rsil if kind == "rsil" else dv.rppd
    device = generator(layout, 0.5, 3.0, segments=4, nets={"a": "p", "b": "n"})
    bodies = region(device, "PolyRes").merged()
    assert bodies.count() == 4
    assert {(b.bbox().width(), b.bbox().height()) for b in bodies.each()} == {(500, 3000)}
    assert (region(device, "RES").count() == 4) == (kind == "rsil")
    assert bool(region(device, "SalBlock")) == (kind == "rppd")
    assert region(device, "EXTBlock").merged().count() == 1
    assert region(device, "Metal1").merged().count() == 5
    assert device.params["squares"] == pytest.approx(24.0)
    net_at = extract(layout, device.cell)
    a = net_at("Metal1", *centre(device.terminals["a"].boxes[0]))
    b = net_at("Metal1", *centre(device.terminals["b"].boxes[0]))
    assert a != b
    # four bodies: the last free end is at the bottom
    assert device.terminals["b"].boxes[0].top < 0


def test_odd_serpentine_ends_on_top():
    device = dv.rsil(new_layout(), 0.5, 2.0, segments=3)
    assert device.terminals["a"].boxes[0].top < 0
    assert device.terminals["b"].boxes[0].bottom > 2000


def test_rppd_contacts_sit_at_the_salblock_distance():
    device = dv.rppd(new_layout(), 1.0, 2.0)
    salblock = region(device, "SalBlock").bbox()
    for cut in region(device, "Cont").each():
        box = cut.bbox()
        assert min(abs(box.top - salblock.bottom), abs(box.bottom - salblock.top)) == 200


def test_resistor_limits():
    layout = new_layout()
    dv.rsil(layout, 0.5, 0.5)
    dv.rppd(layout, 0.5, 0.5)
    for generator in (dv.rsil, dv.rppd):
        with pytest.raises(ValueError):
            generator(layout, 0.495, 2.0)
        with pytest.raises(ValueError):
            generator(layout, 0.5, 0.495)
        with pytest.raises(ValueError):
            generator(layout, 0.5, 2.0, segments=0)
        with pytest.raises(ValueError):
            generator(layout, 0.5, 2.0, segments=2, space=0.215)
        with pytest.raises(ValueError):
            generator(layout, 0.5, 2.0, nets={"plus": "x"})


@pytest.mark.parametrize("w, l, segments", [(0.5, 5.0, 4), (0.5, 0.96, 1), (1.15, 2.35, 3)])
def test_rhigh_string(w, l, segments):
    layout = new_layout()
    device = dv.rhigh(layout, w, l, segments=segments, nets={"a": "p", "b": "n"})
    assert not off_grid(device)
    bodies = region(device, "PolyRes").merged()
    assert bodies.count() == segments
    assert {(b.bbox().width(), b.bbox().height()) for b in bodies.each()} == {(um(w), um(l))}
    assert not region(device, "RES")
    assert region(device, "SalBlock").bbox().height() == um(l)

    # pSD and nSD identical (Rhi.b), both 0.18 um round the poly (Rhi.c), EXTBlock too (Rhi.e)
    poly = region(device, "GatPoly") + region(device, "PolyRes")
    implant = region(device, "pSD")
    assert implant and (implant ^ region(device, "nSD")).is_empty()
    assert (poly.sized(um(0.18)) - implant).is_empty()
    assert (poly.sized(um(0.18)) - region(device, "EXTBlock")).is_empty()

    net_at = extract(layout, device.cell)
    assert net_at("Metal1", *centre(device.terminals["a"].boxes[0])) != \
        net_at("Metal1", *centre(device.terminals["b"].boxes[0]))
    assert device.params["model"] == "rhigh"
    assert device.params["ohms"] == pytest.approx(segments * l / w * 1360.0)


def test_rhigh_contacts_sit_at_the_salblock_distance():
    device = dv.rhigh(new_layout(), 1.0, 2.0)
    salblock = region(device, "SalBlock").bbox()
    for cut in region(device, "Cont").each():
        box = cut.bbox()
        assert min(abs(box.top - salblock.bottom), abs(box.bottom - salblock.top)) == 200


def test_rhigh_limits():
    layout = new_layout()
    dv.rhigh(layout, 0.5, 0.96)
    with pytest.raises(ValueError, match="rhigh segment length 0.955 um is under 0.96 um"):
        dv.rhigh(layout, 0.5, 0.955)
    with pytest.raises(ValueError, match="rhigh width 0.495 um is under 0.5 um"):
        dv.rhigh(layout, 0.495, 2.0)
    with pytest.raises(ValueError):
        dv.rhigh(layout, 0.5, 2.0, segments=0)
    with pytest.raises(ValueError):
        dv.rhigh(layout, 0.5, 2.0, segments=2, space=0.215)
    with pytest.raises(ValueError):
        dv.rhigh(layout, 0.5, 2.0, nets={"plus": "x"})


# MIM capacitor

def test_cmim_plates_and_cuts():
    device = dv.cmim(new_layout(), 10.0, 10.0, nets={"top": "gate", "bottom": "tank"})
    mim = region(device, "MIM")
    assert mim.count() == 1 and mim.bbox() == db.Box(0, 0, 10000, 10000)
    assert region(device, "Metal5").merged().count() == 1
    assert region(device, "Metal5").bbox() == mim.bbox().enlarged(600, 600)

    # cuts of 0.42 um on the kit's 1.26 um pitch, 0.36 um inside the MIM (MIM.d)
    cuts = region(device, "Vmim")
    assert cuts.count() == 64 and device.params["cuts"] == 64
    assert {(c.bbox().width(), c.bbox().height()) for c in cuts.each()} == {(420, 420)}
    assert (cuts - mim.sized(-360)).is_empty()
    assert cuts.space_check(840).is_empty()
    assert not region(device, "TopVia1")

    plate = region(device, "TopMetal1")
    assert plate.count() == 1
    assert (cuts.sized(420) - plate).is_empty()

    top, bottom = device.terminals["top"], device.terminals["bottom"]
    assert (top.net, top.layer) == ("gate", "TopMetal1")
    assert (bottom.net, bottom.layer) == ("tank", "Metal5")
    assert top.boxes == [plate.bbox()]
    assert (db.Region(bottom.boxes[0]) - region(device, "Metal5")).is_empty()
    assert (db.Region(bottom.boxes[0]) & mim).is_empty()
    assert device.params["model"] == "cap_cmim"
    assert device.params["farads"] == pytest.approx(151.6e-15)


@pytest.mark.parametrize("w, l", [(1.14, 1.2), (1.6, 1.6), (2.4, 2.4), (7.35, 3.1), (75.0, 75.0)])
def test_cmim_sizes_on_the_grid(w, l):
    device = dv.cmim(new_layout(), w, l)
    assert not off_grid(device)
    assert region(device, "MIM").bbox() == db.Box(0, 0, um(w), um(l))
    cuts = region(device, "Vmim")
    assert cuts.count() >= 1
    assert (cuts - region(device, "MIM").sized(-360)).is_empty()
    plate = region(device, "TopMetal1").bbox()
    assert min(plate.width(), plate.height()) >= um(tech.METAL_MIN_WIDTH["TopMetal1"])
    assert (cuts.sized(420) - region(device, "TopMetal1")).is_empty()


def test_cmim_limits():
    layout = new_layout()
    dv.cmim(layout, 1.14, 1.15)
    with pytest.raises(ValueError, match="under the 1.14 um MIM width"):
        dv.cmim(layout, 1.135, 2.0)
    with pytest.raises(ValueError, match="under the 1.3 um2 MIM area"):
        dv.cmim(layout, 1.14, 1.14)
    with pytest.raises(ValueError, match="over the 5625 um2 MIM area"):
        dv.cmim(layout, 75.0, 75.005)
    with pytest.raises(ValueError, match="grid"):
        dv.cmim(layout, 10.002, 10.0)
    with pytest.raises(ValueError, match="unknown cmim terminals"):
        dv.cmim(layout, 10.0, 10.0, nets={"plus": "x"})
    with pytest.raises(ValueError, match="must differ"):
        dv.cmim(layout, 10.0, 10.0, nets={"top": "x", "bottom": "x"})


# taps

def test_taps():
    layout = new_layout()
    substrate = dv.ptap(layout, 2.0, 1.0)
    well = dv.ntap(layout, 2.0, 1.0, net="vdda")
    assert substrate.terminals["tap"].net == "vss" and well.terminals["tap"].net == "vdda"
    assert region(substrate, "Cont").count() == 6 * 3
    implant = region(substrate, "pSD").bbox()
    assert implant.width() * implant.height() * tech.DBU ** 2 >= tech.PSD_MIN_AREA
    assert region(well, "NWell").bbox().enlarged(-um(0.24), -um(0.24)) == region(well, "Activ").bbox()
    assert not region(well, "pSD")
    small = dv.ptap(layout, 0.3, 0.41)
    implant = region(small, "pSD").bbox()
    assert implant.width() * implant.height() * tech.DBU ** 2 >= tech.PSD_MIN_AREA


def test_tap_limits():
    layout = new_layout()
    with pytest.raises(ValueError):
        dv.ptap(layout, 0.295, 1.0)
    with pytest.raises(ValueError):
        dv.ntap(layout, 1.0, 0.295)
    with pytest.raises(ValueError):
        dv.ptap(layout, 0.3, 0.4)
    with pytest.raises(ValueError):
        dv.ntap(layout, 0.3, 0.405)


def test_large_tap_contacts_take_the_array_space():
    device = dv.ptap(new_layout(), 3.0, 3.0)
    cuts = sorted({c.bbox().left for c in region(device, "Cont").each()})
    assert len(cuts) > 4
    assert min(b - a for a, b in zip(cuts, cuts[1:])) - 160 >= 200


# via stacks

def test_via_stack_to_topmetal2():
    device = dv.via_stack(new_layout(), "Metal1", "TopMetal2", 3.0, 3.0)
    for name in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        assert region(device, name).count() >= 1, name
    for name in tech.METALS:
        assert region(device, name).bbox() == db.Box(0, 0, 3000, 3000)
    assert device.terminals["bottom"].layer == "Metal1"
    assert device.terminals["top"].layer == "TopMetal2"


def test_via_stack_fills_the_box():
    small = dv.via_stack(new_layout(), "Metal1", "Metal2", 1.0, 1.0)
    assert region(small, "Via1").count() == 4
    large = dv.via_stack(new_layout(), "Metal2", "Metal3", 2.0, 2.0)
    cuts = sorted({c.bbox().left for c in region(large, "Via2").each()})
    assert len(cuts) == 4
    assert min(b - a for a, b in zip(cuts, cuts[1:])) - 190 >= 290


def test_via_stack_meets_minimum_area():
    device = dv.via_stack(new_layout(), "Metal1", "Metal3", 0.3, 0.3)
    for name in ("Metal1", "Metal2", "Metal3"):
        box = region(device, name).bbox()
        assert box.width() * box.height() * tech.DBU ** 2 >= tech.METAL_MIN_AREA[name]


def test_via_stack_keeps_the_larger_enclosure(monkeypatch):
    # TopVia1 needs 0.42 um of TopMetal1 and 0.10 um of Metal5 around it
    device = dv.via_stack(new_layout(), "Metal5", "TopMetal1", 1.7, 1.7)
    cuts = region(device, "TopVia1").bbox()
    assert cuts.left >= 420 and 1700 - cuts.right >= 420
    swapped = tuple(tech.ViaRule(r.name, r.below, r.above, r.size, r.space, r.space_array,
                                 r.enclosure_above, r.enclosure_below) for r in tech.VIAS)
    monkeypatch.setattr(tech, "VIAS", swapped)
    device = dv.via_stack(new_layout(), "Metal5", "TopMetal1", 1.7, 1.7)
    cuts = region(device, "TopVia1").bbox()
    assert cuts.left >= 420 and 1700 - cuts.right >= 420


def test_via_stack_limits():
    layout = new_layout()
    dv.via_stack(layout, "TopMetal1", "TopMetal2", 2.0, 2.0)
    with pytest.raises(ValueError):
        dv.via_stack(layout, "TopMetal1", "TopMetal2", 1.995, 2.0)
    with pytest.raises(ValueError):
        dv.via_stack(layout, "Metal1", "Metal2", 0.285, 1.0)
    with pytest.raises(ValueError):
        dv.via_stack(layout, "Metal3", "Metal2", 1.0, 1.0)
    with pytest.raises(ValueError):
        dv.via_stack(layout, "Metal3", "Metal3", 1.0, 1.0)
    with pytest.raises(KeyError):
        dv.via_stack(layout, "Metal1", "Metal9", 1.0, 1.0)


def test_grid_is_enforced():
    assert tech.to_dbu(0.195) == 195
    with pytest.raises(ValueError):
        tech.to_dbu(0.1953)
    with pytest.raises(ValueError):
        tech.to_dbu(0.193)
    with pytest.raises(KeyError):
        tech.layer_index(new_layout(), "Metal9")


def test_pin_goes_on_metal_only():
    layout = new_layout()
    cell = layout.create_cell("top")
    dv.add_pin(cell, "Metal2", db.Box(0, 0, 500, 500), "vss")
    texts = [s.text.string for s in cell.shapes(tech.layer_index(layout, "Metal2.text")).each()]
    assert texts == ["vss"]
    with pytest.raises(ValueError):
        dv.add_pin(cell, "GatPoly", db.Box(0, 0, 500, 500), "g")


# mirror row

MIRROR_NETS = {"A": "ib0", "B": "ib1", "C": "ib2", "E": "ib3", "F": "ib4"}


def test_sequence_parsing():
    assert parse_sequence("D A B C D E F D") == list("DABCDEFD")
    assert parse_sequence("DABD") == list("DABD")
    for bad in ("A B D", "D A B", "D D", "", "D AB D", "D 1 D"):
        with pytest.raises(ValueError):
            parse_sequence(bad)


def test_mirror_limits():
    layout = new_layout()
    mirror_array(layout, "D A D", {"A": "ib0"}, w=1.0, l=1.0)
    with pytest.raises(ValueError):
        mirror_array(layout, "D A D", {"A": "ib0"}, w=1.0, l=0.995)
    with pytest.raises(ValueError):
        mirror_array(layout, "D A D", {"A": "ib0"}, w=1.0, l=1.0, fingers=3)
    with pytest.raises(ValueError):
        mirror_array(layout, "D A B D", {"A": "ib0"}, w=1.0, l=1.0)
    with pytest.raises(ValueError):
        mirror_array(layout, "D A D", {"A": "vdda"}, w=1.0, l=1.0)


def test_mirror_diode_unit_keeps_its_own_track():
    row = mirror_array(new_layout(), "D A B D", {"A": "g", "B": "ib0"}, w=1.0, l=1.0)
    assert row.terminals["A"].net == "g" and row.terminals["g"].net == "g"
    assert row.terminals["A"].boxes != row.terminals["g"].boxes


def test_mirror_units_reach_their_own_tracks():
    layout = new_layout()
    row = mirror_array(layout, "D A B C D E F D", MIRROR_NETS, w=2.0, l=1.0, fingers=2)
    units = parse_sequence("D A B C D E F D")
    gates = sorted((region(row, "GatPoly") & region(row, "Activ")).each(),
                   key=lambda polygon: polygon.bbox().left)
    assert len(gates) == 2 * len(units)
    net_at = extract(layout, row.cell)
    tracks = {letter: net_at("Metal1", *centre(row.terminals[letter].boxes[0]))
              for letter in MIRROR_NETS}
    assert len(set(tracks.values())) == len(tracks)
    source = net_at("Metal1", *centre(row.terminals["s"].boxes[0]))
    gate = net_at("Metal1", *centre(row.terminals["g"].boxes[0]))
    for index, unit in enumerate(units):
        left, right = gates[2 * index].bbox(), gates[2 * index + 1].bbox()
        drain = net_at("diffusion", (left.right + right.left) / 2 * tech.DBU,
                       left.center().y * tech.DBU)
        assert drain == (source if unit == "D" else tracks[unit]), unit
        gate_net = net_at("GatPoly", *centre(left))
        assert gate_net == (source if unit == "D" else gate), unit
    assert source != gate


def test_mirror_well_on_its_own_net():
    layout = new_layout()
    row = mirror_array(layout, "D A D", {"A": "ib0"}, w=1.0, l=1.0, well="nw")
    assert row.terminals["well"].net == "nw"
    net_at = extract(layout, row.cell)
    assert net_at("Metal1", *centre(row.terminals["well"].boxes[0])) != \
        net_at("Metal1", *centre(row.terminals["s"].boxes[0]))


def test_mirror_with_four_fingers_and_long_units():
    layout = new_layout()
    row = mirror_array(layout, "DABBAD", {"A": "ia", "B": "ib"}, w=1.5, l=4.0, fingers=4)
    net_at = extract(layout, row.cell)
    assert net_at("Metal1", *centre(row.terminals["A"].boxes[0])) != \
        net_at("Metal1", *centre(row.terminals["B"].boxes[0]))
    assert row.params["unit_w"] == pytest.approx(6.0)


# two gate lines

TWO_LINE_NETS = {"A": "ia", "a": "ia", "B": "ib", "b": "ib"}


def unit_gate_nets(layout, row, units, fingers):
    """Net of each finger's gate, unit by unit, with the net_at probe of the row."""
    gates = sorted((region(row, "GatPoly") & region(row, "Activ")).each(),
                   key=lambda polygon: polygon.bbox().left)
    assert len(gates) == fingers * len(units)
    net_at = extract(layout, row.cell)
    nets = [net_at("GatPoly", *centre(polygon.bbox())) for polygon in gates]
    return [nets[k * fingers:(k + 1) * fingers] for k in range(len(units))], net_at


def test_mirror_two_gate_lines_reach_their_units():
    layout = new_layout()
    sequence = "D A a B b D D"
    row = mirror_array(layout, sequence, TWO_LINE_NETS, w=2.0, l=1.0, gate="gp",
                       gates={"a": "gc", "b": "gc"}, source="vp")
    assert row.terminals["g"].net == "gp" and row.terminals["g2"].net == "gc"
    units = parse_sequence(sequence)
    per_unit, net_at = unit_gate_nets(layout, row, units, 2)
    first = net_at("Metal1", *centre(row.terminals["g"].boxes[0]))
    second = net_at("Metal1", *centre(row.terminals["g2"].boxes[0]))
    source = net_at("Metal1", *centre(row.terminals["s"].boxes[0]))
    assert len({first, second, source}) == 3
    expected = {"D": source, "A": first, "B": first, "a": second, "b": second}
    for unit, nets in zip(units, per_unit):
        assert set(nets) == {expected[unit]}, unit
    for end in (0, 1):
        assert net_at("Metal1", *centre(row.terminals["g"].boxes[end])) == first
        assert net_at("Metal1", *centre(row.terminals["g2"].boxes[end])) == second


def test_mirror_letters_on_one_drain_share_its_track():
    layout = new_layout()
    row = mirror_array(layout, "D A a B b D", TWO_LINE_NETS, w=2.0, l=1.0,
                       gates={"a": "gc", "b": "gc"})
    assert row.terminals["A"].boxes == row.terminals["a"].boxes
    assert row.terminals["A"].boxes != row.terminals["B"].boxes
    net_at = extract(layout, row.cell)
    assert net_at("Metal1", *centre(row.terminals["a"].boxes[0])) != \
        net_at("Metal1", *centre(row.terminals["b"].boxes[0]))
    assert row.params["gates"] == {"A": "g", "a": "gc", "B": "g", "b": "gc"}


def test_mirror_second_line_alone_takes_the_upper_bar():
    layout = new_layout()
    row = mirror_array(layout, "D a D", {"a": "ia"}, w=2.0, l=1.0, gates={"a": "gc"})
    assert row.terminals["g"].net == "gc" and "g2" not in row.terminals


def test_mirror_gate_lines_refuse_bad_input():
    layout = new_layout()
    nets = {"A": "ia", "B": "ib", "C": "ic"}
    with pytest.raises(ValueError, match="two gate lines"):
        mirror_array(layout, "D A B C D", nets, w=2.0, l=1.0, gates={"B": "g2", "C": "g3"})
    with pytest.raises(ValueError, match="dummies"):
        mirror_array(layout, "D A B D", nets, w=2.0, l=1.0, gates={"D": "g2"})
    with pytest.raises(ValueError, match="not in the row"):
        mirror_array(layout, "D A B D", nets, w=2.0, l=1.0, gates={"C": "g2"})
    with pytest.raises(ValueError, match="source"):
        mirror_array(layout, "D A B D", nets, w=2.0, l=1.0, gates={"B": "vdda"})


def test_mirror_letters_keep_off_the_terminal_names():
    layout = new_layout()
    for letter in "gs":
        with pytest.raises(ValueError, match="row terminal"):
            mirror_array(layout, f"D A {letter} D", {"A": "ia", letter: "ib"}, w=2.0, l=1.0,
                         gates={letter: "gc"})


def test_tied_fingers_refuse_bad_input():
    layout = new_layout()
    regions = [dv.Diffusion("s", False), dv.Diffusion("d", True), dv.Diffusion("s", False)]
    with pytest.raises(ValueError, match="gate net"):
        dv.mos_row(layout.create_cell("same"), "pmos", 1.0, 1.0, "g", ["g", "g"], regions,
                   0.6, "s", tied="g")
    with pytest.raises(ValueError, match="contact"):
        dv.mos_row(layout.create_cell("short"), "pmos", 1.0, 0.13, "g", ["s", "g"],
                   regions, 0.6, "s", tied="s")
    with pytest.raises(ValueError, match="lower strap"):
        dv.mos_row(layout.create_cell("unstrapped"), "pmos", 1.0, 1.0, "g", ["x", "g"],
                   regions, 0.6, "s", tied="x")


# test cell and the kit DRC
