"""Tests of the bias cell generator."""

import copy
import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from duibias.checks import latchup, wide_metal
from duibias.layout import bias, primitives, tech

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "netlists" / "bias.json").read_text())
MIRROR = SIZING["mirror"]


# one worker draws the cell once for every test of the file
pytestmark = pytest.mark.xdist_group("layout_bias")

@pytest.fixture(scope="module")
def drawn():
    return bias.build(SIZING)


@pytest.fixture(scope="module")
def devices(drawn):
    layout, top = drawn
    l2n = extract_devices(layout, top)
    return l2n, real_devices(l2n)


def labels(layout, cell):
    found = {}
    for name, (layer, datatype) in tech.LAYERS.items():
        if not name.endswith(".text"):
            continue
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (name[:-5], shape.text.trans.disp)
    return found


def extract_devices(layout, cell):
    """MOS devices and connectivity up to Metal4, with the port labels naming their nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_layer(tech.layer_index(layout, name), name)

    activ, poly, psd, nwell, cont = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell",
                                                               "Cont"))
    metals = [layer(f"Metal{k}") for k in range(1, 5)]
    vias = [layer(f"Via{k}") for k in range(1, 4)]
    texts = [l2n.make_text_layer(tech.layer_index(layout, f"Metal{k}.text"), f"Metal{k}.text")
             for k in range(1, 5)]
    gate = activ & poly
    diffusion = activ - poly
    pdiff = diffusion & psd & nwell
    ndiff = diffusion - psd - nwell
    ntap = (diffusion & nwell) - psd
    ptap = (diffusion & psd) - nwell
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": pdiff, "G": gate & nwell, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": ndiff, "G": gate - nwell, "P": poly})
    for name, region in (("pdiff", pdiff), ("ndiff", ndiff), ("ntap", ntap), ("ptap", ptap)):
        l2n.register(region, name)
    for region in (pdiff, ndiff, ntap, ptap, poly, nwell, cont, *metals, *vias):
        l2n.connect(region)
    for region in (pdiff, ndiff, ntap, ptap, poly):
        l2n.connect(region, cont)
    l2n.connect(ntap, nwell)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()
    l2n.netlist().flatten()
    l2n.netlist().combine_devices()
    return l2n


def real_devices(l2n):
    """Merged devices as dicts of kind, W, L and terminal nets, shorted dummies left out."""
    found = []
    for device in l2n.netlist().circuit_by_name("bias").each_device():
        kind = device.device_class().name
        nets = {terminal.name: device.net_for_terminal(terminal.name).expanded_name()
                for terminal in device.device_class().terminal_definitions()}
        if nets["S"] == nets["D"]:
            continue
        found.append({"kind": kind, "w": round(device.parameter("W"), 3),
                      "l": round(device.parameter("L"), 3), **nets})
    return found


def schematic_devices():
    text = (ROOT / "netlists" / "bias.spice").read_text()
    found = []
    for line in text.splitlines():
        match = re.match(r"X\S+ .* sg13_lv_(nmos|pmos) w=(\S+)u l=(\S+)u", line)
        if match:
            found.append((match[1].upper(), round(float(match[2]), 3), round(float(match[3]), 3)))
    return found


def sequence_for(mirror):
    units = bias.array_units(mirror)
    return bias.mirror_sequence([(letter, line, count) for letter, _, line, count in units]), units


def centroid(sequence, letter):
    places = [k for k, unit in enumerate(sequence) if unit == letter]
    return sum(places) / len(places) - (len(sequence) - 1) / 2


# unit order

COUNTS = {
    "shipped": {},
    "two_unit_outputs": {"ptat_units": 2, "ctat_units": 2, "tail_units": 6},
    "odd_parts": {"ptat_units": 3, "ctat_units": 1, "diode_units": 3},
    "lone_single": {"sense_units": 0},
    "no_feed": {"feed_units": 0, "loop_units": 2},
}


@pytest.mark.parametrize("variant", sorted(COUNTS))
def test_every_device_gets_its_units(variant):
    mirror = {**MIRROR, **COUNTS[variant]}
    sequence, units = sequence_for(mirror)
    counts = Counter(sequence)
    assert sequence[0] == sequence[-1] == "D" and counts["D"] == 2
    assert {letter: counts[letter] for letter, _, _, _ in units} == \
        {letter: count for letter, _, _, count in units}
    assert set(counts) == {letter for letter, _, _, _ in units} | {"D"}


@pytest.mark.parametrize("variant", sorted(COUNTS))
def test_even_devices_sit_on_the_centre(variant):
    sequence, units = sequence_for({**MIRROR, **COUNTS[variant]})
    for letter, _, _, count in units:
        if count % 2 == 0:
            assert centroid(sequence, letter) == 0, letter


def test_a_lone_single_takes_the_middle():
    sequence, _ = sequence_for({**MIRROR, "sense_units": 0})
    assert len(sequence) % 2 == 1
    assert sequence[len(sequence) // 2] == "C"


def test_outputs_and_diodes_stay_close():
    sequence, units = sequence_for(MIRROR)
    assert centroid(sequence, "B") == centroid(sequence, "k") == 0
    for upper in "CEFH":
        assert abs(centroid(sequence, upper) - centroid(sequence, upper.lower())) <= 2.5, upper
    assert abs(centroid(sequence, "T")) <= 2.5


def test_gate_lines_interleave():
    sequence, units = sequence_for(MIRROR)
    lines = {letter: line for letter, _, line, _ in units}
    row = [lines[unit] for unit in sequence[1:-1]]
    runs = [len(run.group()) for run in re.finditer(r"(.)\1*", "".join(
        "p" if line == "pg" else "c" for line in row))]
    assert max(runs) <= 2
    assert Counter(row) == {"pg": sum(c for _, _, line, c in units if line == "pg"),
                            "pc": sum(c for _, _, line, c in units if line == "pc")}


def test_shipped_sequence():
    sequence, _ = sequence_for(MIRROR)
    assert sequence == "DTkBhTfAeFcCEcHeNfShBkTD"


# the drawn cell

def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    layout, top = drawn
    found = labels(layout, top)
    assert set(found) == set(bias.PORTS)
    for name, (layer, point) in found.items():
        metal = db.Region(top.shapes(tech.layer_index(layout, layer)))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, name


def test_ports_match_the_netlist():
    text = (ROOT / "netlists" / "bias.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert tuple(header.split()[2:]) == bias.PORTS


def test_supplies_are_rails_and_outputs_are_tracks(drawn):
    layout, top = drawn
    found = labels(layout, top)
    assert found["vdda"][0] == found["vss"][0] == "Metal3"
    assert {found[name][0] for name in ("ib0", "ib1", "ib2", "ib3", "itail")} == {"Metal3"}
    assert found["en"][0] == "Metal2"


def test_every_device_of_the_netlist_is_drawn(devices):
    _, found = devices
    drawn_sizes = Counter((device["kind"], device["w"], device["l"]) for device in found)
    assert drawn_sizes == Counter(schematic_devices())


def test_outputs_take_one_part_on_each_line(devices):
    _, found = devices
    unit_w, l = MIRROR["unit_w_um"], MIRROR["l_um"]
    array = [device for device in found if device["kind"] == "PMOS" and device["l"] == l]
    tail = [device for device in array if "itail" in (device["S"], device["D"])]
    assert [device["w"] for device in tail] == [MIRROR["tail_units"] * unit_w]
    ptat_line = tail[0]["G"]
    diodes = {device["G"]: device["w"] for device in array if device["G"] == device["D"]}
    assert len(diodes) == 2 and diodes[ptat_line] == MIRROR["diode_units"] * unit_w
    ctat_line = next(net for net in diodes if net != ptat_line)
    assert diodes[ctat_line] == MIRROR["ctat_diode_units"] * unit_w
    for k in range(SIZING["branches"]):
        parts = {device["G"]: device["w"] for device in array if device["D"] == f"ib{k}"}
        assert parts == {ptat_line: MIRROR["ptat_units"] * unit_w,
                         ctat_line: MIRROR["ctat_units"] * unit_w}, k


def test_units_per_gate_line(devices):
    _, found = devices
    l = MIRROR["l_um"]
    array = [device for device in found if device["kind"] == "PMOS" and device["l"] == l]
    width = Counter()
    for device in array:
        width[device["G"]] += device["w"]
    units = bias.array_units(MIRROR)
    expected = sorted(sum(count for _, _, gate, count in units if gate == line) * MIRROR["unit_w_um"]
                      for line in ("pg", "pc"))
    assert sorted(width.values()) == pytest.approx(expected)


def test_array_sits_on_the_header(devices):
    _, found = devices
    header = SIZING["switches"]["header"]
    heads = [device for device in found if device["kind"] == "PMOS" and device["w"] == header["w_um"]
             and device["l"] == header["l_um"]]
    assert len(heads) == 1
    head = heads[0]
    assert head["B"] == "vdda" and "vdda" in (head["S"], head["D"])
    vp = head["D"] if head["S"] == "vdda" else head["S"]
    array = [device for device in found if device["kind"] == "PMOS" and device["l"] == MIRROR["l_um"]]
    assert array and all(device["S"] == device["B"] == vp for device in array)


def test_resistor_strings_follow_the_record(drawn):
    layout, top = drawn
    bodies = db.Region(top.begin_shapes_rec(tech.layer_index(layout, "PolyRes")))
    resistor = SIZING["resistor"]
    expected = Counter()
    for part in ("rb", "r2"):
        expected[tech.to_dbu(resistor[part]["segment_l_um"])] += resistor[part]["segments"]
    assert Counter(body.bbox().height() for body in bodies.each()) == expected
    assert {body.bbox().width() for body in bodies.each()} == {tech.to_dbu(resistor["width_um"])}


def test_cell_passes_our_own_rule_checks(drawn):
    _, top = drawn
    assert latchup.check_latchup(top).passed
    assert wide_metal.check_wide_metal(top).passed


def test_drawing_is_deterministic(drawn):
    layout, top = drawn
    again, top_again = bias.build(SIZING)
    for name in ("Metal1", "Metal2", "Metal3", "Via1", "Via2"):
        first = db.Region(top.begin_shapes_rec(tech.layer_index(layout, name)))
        second = db.Region(top_again.begin_shapes_rec(tech.layer_index(again, name)))
        assert (first ^ second).is_empty(), name


# bad sizing records

def test_fractional_unit_count_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["mirror"]["tail_units"] = 2.5
    with pytest.raises(ValueError, match="whole number of units"):
        bias.build(sizing)


def test_unit_of_another_width_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["mirror"]["unit_w_um"] *= 1.5
    with pytest.raises(ValueError, match="unit width"):
        bias.build(sizing)


def test_output_without_units_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["mirror"]["tail_units"] = 0
    with pytest.raises(ValueError, match="itail"):
        bias.build(sizing)


def test_other_branch_count_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["branches"] = 3
    with pytest.raises(ValueError, match="branches"):
        bias.build(sizing)


def test_switch_off_the_grid_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["switches"]["header"]["w_um"] = 20.01
    with pytest.raises(ValueError, match="grid"):
        bias.build(sizing)


@pytest.mark.parametrize("section,key", [("mirror", "tail_units"), ("resistor", "r2"),
                                         ("switches", "header"), ("ctat", "m6_l_um")])
def test_missing_field_names_it(section, key):
    sizing = copy.deepcopy(SIZING)
    del sizing[section][key]
    with pytest.raises(KeyError, match=key):
        bias.build(sizing)


def test_command_line_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    assert bias.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "a.gds")]) == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert bias.main(["--sizing", str(garbled), "--out", str(tmp_path / "b.gds")]) == 2
    assert not (tmp_path / "a.gds").exists() and not (tmp_path / "b.gds").exists()
    assert "layout:" in capsys.readouterr().err


def test_command_line_writes_the_cell(tmp_path):
    out = tmp_path / "gds" / "bias.gds"
    assert bias.main(["--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "bias"


# other sizings the generator must still route

VARIANTS = {
    "more_units": {"mirror": {"ptat_units": 2, "ctat_units": 3, "tail_units": 4}},
    "four_finger_units": {"mirror": {"unit_fingers": 4, "unit_w_um": 8.0}},
    "short_units": {"mirror": {"l_um": 1.0}},
    "even_diode": {"ptat": {"m1_fingers": 4, "m1_w_um": 8.0, "m2_fingers": 64, "m2_w_um": 128.0}},
    "long_strings": {"resistor": {"rb": {"segments": 3, "segment_l_um": 9.5},
                                  "r2": {"segments": 4, "segment_l_um": 24.0}}},
    "strong_injector": {"startup": {"injector_w_um": 4.9, "injector_l_um": 1.0}},
}


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_other_sizings_route_cleanly(variant):
    sizing = copy.deepcopy(SIZING)
    for section, values in VARIANTS[variant].items():
        sizing[section].update(values)
    layout, top = bias.build(sizing)
    assert set(labels(layout, top)) == set(bias.PORTS)
    assert latchup.check_latchup(top).passed
    assert wide_metal.check_wide_metal(top).passed


def test_primitives_cell_labels_every_port():
    layout, top = primitives.build()
    assert set(labels(layout, top)) == set(primitives.PORTS)
    assert latchup.check_latchup(top).passed


def test_primitives_ports_match_the_netlist():
    text = (ROOT / "netlists" / "primitives.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert tuple(header.split()[2:]) == primitives.PORTS
