"""Tests of the track router."""

import klayout.db as db
import pytest

from duibias.layout import devices as dv
from duibias.layout import tech
from duibias.layout.router import Router, RoutingError, track_pitch


def new_cell(name="top"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell(name)


def connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(tech.layer_index(layout, name), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    for name in ("Metal1", "Metal2", "Metal3"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    def net_at(layer, box):
        point = box.center()
        net = l2n.probe_net(layers[layer], db.DPoint(point.x * tech.DBU, point.y * tech.DBU))
        if net is None:
            raise AssertionError(f"nothing on {layer} at {box}")
        return net.cluster_id

    return net_at


def pad(router, layer, box, net):
    return router.wire(layer, box, net)


def spacing_violations(layout, cell, layer, space):
    merged = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, layer))).merged()
    return merged.space_check(round(space / tech.DBU), False, db.Metrics.Projection).count()


def test_two_pads_on_one_row():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 20000, 6000), layers=("Metal1", "Metal2"))
    a = pad(router, "Metal1", db.Box(1000, 2500, 2000, 3500), "n")
    b = pad(router, "Metal1", db.Box(15000, 2500, 16000, 3500), "n")
    drawn = router.route("n", [("Metal1", a), ("Metal1", b)])
    assert drawn
    net_at = connectivity(layout, cell)
    assert net_at("Metal1", a) == net_at("Metal1", b)


def test_wall_of_another_net_is_crossed_on_metal2():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 20000, 10000), layers=("Metal1", "Metal2"))
    a = pad(router, "Metal1", db.Box(1000, 4500, 2000, 5500), "n")
    b = pad(router, "Metal1", db.Box(15000, 4500, 16000, 5500), "n")
    wall = pad(router, "Metal1", db.Box(8000, 0, 8500, 10000), "other")
    drawn = router.route("n", [("Metal1", a), ("Metal1", b)])
    assert any(layer == "Via1" for layer, _ in drawn)
    net_at = connectivity(layout, cell)
    assert net_at("Metal1", a) == net_at("Metal1", b)
    assert net_at("Metal1", wall) != net_at("Metal1", a)
    for layer in ("Metal1", "Metal2"):
        assert spacing_violations(layout, cell, layer, tech.METAL_SPACE_WIDE[layer]) == 0


def test_routes_keep_clear_of_each_other():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 20000, 20000), layers=("Metal1", "Metal2", "Metal3"))
    pins = {}
    for index, net in enumerate(("a", "b", "c")):
        y = 3000 + index * 2000
        pins[net] = (pad(router, "Metal1", db.Box(1000, y, 1600, y + 600), net),
                     pad(router, "Metal1", db.Box(17000, 17000 - y, 17600, 17600 - y), net))
    for net, (first, second) in pins.items():
        router.route(net, [("Metal1", first), ("Metal1", second)])
    net_at = connectivity(layout, cell)
    nets = {net: net_at("Metal1", first) for net, (first, _) in pins.items()}
    assert len(set(nets.values())) == 3
    for net, (_, second) in pins.items():
        assert net_at("Metal1", second) == nets[net]
    for layer in ("Metal1", "Metal2", "Metal3"):
        assert spacing_violations(layout, cell, layer, tech.METAL_SPACE_WIDE[layer]) == 0


def test_terminal_order_does_not_matter():
    for order in ((0, 1, 2), (2, 1, 0)):
        layout, cell = new_cell()
        router = Router(cell, db.Box(0, 0, 30000, 8000), layers=("Metal1", "Metal2"))
        boxes = [pad(router, "Metal1", db.Box(x, 3000, x + 800, 3600), "n")
                 for x in (1000, 4000, 26000)]
        router.route("n", [("Metal1", boxes[index]) for index in order])
        net_at = connectivity(layout, cell)
        assert len({net_at("Metal1", box) for box in boxes}) == 1


def test_routing_is_deterministic():
    results = []
    for _ in range(2):
        layout, cell = new_cell()
        router = Router(cell, db.Box(0, 0, 12000, 12000), layers=("Metal1", "Metal2", "Metal3"))
        a = pad(router, "Metal1", db.Box(500, 500, 1500, 1500), "n")
        b = pad(router, "Metal2", db.Box(9000, 9000, 10000, 10000), "n")
        pad(router, "Metal2", db.Box(5000, 0, 5500, 12000), "block")
        results.append([(layer, box.to_s()) for layer, box in
                        router.route("n", [("Metal1", a), ("Metal2", b)])])
    assert results[0] == results[1]


def test_small_terminal_gets_a_stub():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 4000), layers=("Metal1", "Metal2"))
    # a 0.2 um pad between tracks holds no grid node
    small = pad(router, "Metal1", db.Box(2310, 1410, 2570, 1670), "n")
    far = pad(router, "Metal1", db.Box(8000, 1000, 9000, 2000), "n")
    stubs = []
    original = router._stub
    router._stub = lambda *args: stubs.append(args) or original(*args)
    router.route("n", [("Metal1", small), ("Metal1", far)])
    assert len(stubs) == 1
    net_at = connectivity(layout, cell)
    assert net_at("Metal1", small) == net_at("Metal1", far)


def test_lone_via_pad_meets_minimum_area():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 4000, 4000), layers=("Metal1", "Metal2", "Metal3"))
    a = pad(router, "Metal1", db.Box(0, 0, 4000, 800), "n")
    b = pad(router, "Metal3", db.Box(0, 0, 4000, 800), "n")
    drawn = router.route("n", [("Metal1", a), ("Metal3", b)])
    assert any(layer == "Via1" for layer, _ in drawn) and any(layer == "Via2" for layer, _ in drawn)
    metal2 = db.Region(cell.shapes(tech.layer_index(layout, "Metal2"))).merged()
    assert metal2.count() >= 1
    for polygon in metal2.each():
        assert polygon.area() * tech.DBU ** 2 >= tech.METAL_MIN_AREA["Metal2"]


def test_vias_keep_clear_of_a_via_array():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 12000, 6000), layers=("Metal1", "Metal2"))
    stack = dv.via_stack(layout, "Metal1", "Metal2", 2.0, 2.0, net="n").place(cell, 1.0, 2.0)
    router.add_device(stack)
    far = pad(router, "Metal2", db.Box(9000, 2000, 10000, 4000), "n")
    router.route("n", [stack.terminals["bottom"], ("Metal2", far)])
    cuts = db.Region(cell.begin_shapes_rec(tech.layer_index(layout, "Via1"))).merged()
    assert cuts.space_check(290, False, db.Metrics.Projection).count() == 0


def test_blocked_terminal_names_the_net():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    inside = pad(router, "Metal1", db.Box(4500, 4500, 5500, 5500), "trapped")
    outside = pad(router, "Metal1", db.Box(500, 500, 1500, 1500), "trapped")
    for layer in ("Metal1", "Metal2"):
        pad(router, layer, db.Box(3000, 3000, 7000, 3400), "cage")
        pad(router, layer, db.Box(3000, 6600, 7000, 7000), "cage")
        pad(router, layer, db.Box(3000, 3000, 3400, 7000), "cage")
        pad(router, layer, db.Box(6600, 3000, 7000, 7000), "cage")
    pad(router, "Metal2", db.Box(3400, 3400, 6600, 6600), "cage")
    with pytest.raises(RoutingError, match="trapped"):
        router.route("trapped", [("Metal1", inside), ("Metal1", outside)])


def test_terminal_off_the_router_layers_fails():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    with pytest.raises(RoutingError, match="n1"):
        router.route("n1", [("Metal3", db.Box(0, 0, 1000, 1000)), ("Metal1", db.Box(0, 0, 1000, 1000))])


def test_terminal_of_another_net_is_refused():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    wrong = dv.Terminal("other", "Metal1", [db.Box(0, 0, 1000, 1000)])
    with pytest.raises(ValueError):
        router.route("n", [wrong, ("Metal1", db.Box(5000, 0, 6000, 1000))])


def test_one_terminal_needs_no_wire():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    assert router.route("n", [("Metal1", db.Box(0, 0, 1000, 1000))]) == []


def test_router_limits():
    layout, cell = new_cell()
    area = db.Box(0, 0, 10000, 10000)
    Router(cell, area, layers=("Metal1", "Metal2"), width=0.29)
    with pytest.raises(ValueError):
        Router(cell, area, layers=("Metal1", "Metal2"), width=0.28)
    with pytest.raises(ValueError):
        Router(cell, area, layers=("Metal1", "Metal2"), width=0.295)
    Router(cell, area, layers=("Metal1", "Metal2"), width=0.3, pitch=0.54)
    with pytest.raises(ValueError):
        Router(cell, area, layers=("Metal1", "Metal2"), width=0.3, pitch=0.53)
    with pytest.raises(ValueError):
        Router(cell, area, layers=("Metal1", "Metal3"))
    with pytest.raises(ValueError):
        Router(cell, area, layers=())
    with pytest.raises(ValueError):
        Router(cell, db.Box(0, 0, 200, 200), layers=("Metal1",))
    with pytest.raises(KeyError):
        Router(cell, area, layers=("Metal1", "Metal9"))
    with pytest.raises(ValueError):
        Router(cell, db.Box(1, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    with pytest.raises(ValueError):
        Router(cell, area, layers=("Metal1", "Metal2"), directions={"Metal1": "z"})


def test_pitch_takes_the_widest_space_in_either_order():
    assert track_pitch(("Metal1", "Metal2"), 0.3) == 540
    assert track_pitch(("Metal2", "Metal1"), 0.3) == 540
    assert track_pitch(("Metal1",), 0.3) == 520


def test_preferred_directions():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 20000, 20000), layers=("Metal1", "Metal2", "Metal3"))
    assert router.directions == {"Metal1": "x", "Metal2": "y", "Metal3": "x"}
    a = pad(router, "Metal1", db.Box(1000, 1000, 2000, 2000), "n")
    b = pad(router, "Metal1", db.Box(1000, 15000, 2000, 16000), "n")
    drawn = router.route("n", [("Metal1", a), ("Metal1", b)])
    long_metal1 = [box for layer, box in drawn if layer == "Metal1" and box.height() > 2000]
    assert not long_metal1
    assert any(layer == "Metal2" and box.height() > 10000 for layer, box in drawn)


# own-net notches

def test_gap_to_own_net_under_the_space_is_refused():
    _, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
    router.wire("Metal1", db.Box(1000, 1000, 3000, 1300), "n")
    space = round(tech.METAL_SPACE_WIDE["Metal1"] / tech.DBU)
    assert not router._clear("Metal1", db.Box(1000, 1300 + space - 10, 3000, 1900), "n")
    assert router._clear("Metal1", db.Box(1000, 1300 + space, 3000, 1900), "n")
    assert router._clear("Metal1", db.Box(1000, 1300, 3000, 1900), "n")


def test_gap_filled_by_the_own_net_is_accepted():
    box = db.Box(1000, 1300, 1500, 1600)
    for filled in (True, False):
        _, cell = new_cell()
        router = Router(cell, db.Box(0, 0, 10000, 10000), layers=("Metal1", "Metal2"))
        router.wire("Metal1", db.Box(1000, 1000, 1300, 1300), "n")
        router.wire("Metal1", db.Box(1600, 1000, 1900, 1300), "n")
        if filled:
            router.wire("Metal1", db.Box(1300, 1000, 1600, 1300), "n")
        # box sits on the left pad, 0.1 um from the right one
        assert router._clear("Metal1", box, "n") is filled


def test_thin_terminal_is_met_flush_on_the_node_side():
    layout, cell = new_cell()
    router = Router(cell, db.Box(0, 0, 12000, 12000), layers=("Metal1", "Metal2"))
    # a 0.26 um tie with a strap of its own net 0.22 um above it
    tie = router.wire("Metal1", db.Box(3000, 6000, 9000, 6260), "vss")
    router.wire("Metal1", db.Box(3000, 6480, 9000, 7080), "vss")
    far = router.wire("Metal1", db.Box(5500, 1000, 6500, 1300), "vss")
    router.route("vss", [("Metal1", tie), ("Metal1", far)])
    assert spacing_violations(layout, cell, "Metal1", tech.METAL_SPACE_WIDE["Metal1"]) == 0
    net_at = connectivity(layout, cell)
    assert net_at("Metal1", tie) == net_at("Metal1", far)
