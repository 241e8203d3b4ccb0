"""Tests of the bias cell generator."""

import copy
import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from duibias.checks import latchup, wide_metal
from duibias.layout import bias, primitives, tech

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "netlists" / "bias.json").read_text())


@pytest.fixture(scope="module")
def drawn():
    return bias.build(SIZING)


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


# unit order

@pytest.mark.parametrize("units,sense,diode", [(3, 2, 2), (3, 2, 1), (1, 1, 2), (2, 3, 1), (4, 2, 3),
                                               (3, 0, 2)])
def test_every_device_gets_its_units(units, sense, diode):
    sequence = bias.mirror_sequence(units, sense, diode)
    counts = Counter(sequence)
    assert sequence[0] == sequence[-1] == "D" and counts["D"] == 2
    assert all(counts[letter] == units for letter in "ACEFG")
    assert counts["B"] == units * diode
    assert counts["S"] == sense


def test_centroids_stay_within_two_units():
    sequence = bias.mirror_sequence(3, 2, 2)
    centroids = {}
    for letter in "ABCEFG":
        places = [k for k, unit in enumerate(sequence) if unit == letter]
        centroids[letter] = sum(places) / len(places)
    assert max(centroids.values()) - min(centroids.values()) <= 2.0


# the drawn cell

def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    layout, top = drawn
    found = labels(layout, top)
    assert set(found) == set(bias.PORTS)
    for name, (layer, point) in found.items():
        metal = db.Region(top.shapes(tech.layer_index(layout, layer)))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, name


def test_supplies_are_rails_and_outputs_are_tracks(drawn):
    layout, top = drawn
    found = labels(layout, top)
    assert found["vdda"][0] == found["vss"][0] == "Metal3"
    assert {found[f"ib{k}"][0] for k in range(4)} == {"Metal3"}
    assert found["en"][0] == "Metal2"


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

def test_odd_unit_count_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["mirror"]["fingers"] = sizing["mirror"]["unit_fingers"] * 3 + 1
    with pytest.raises(ValueError, match="whole array units"):
        bias.build(sizing)


def test_sense_of_another_finger_size_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["startup"]["sense_w_um"] *= 1.5
    with pytest.raises(ValueError, match="finger size"):
        bias.build(sizing)


def test_other_branch_count_is_refused():
    sizing = copy.deepcopy(SIZING)
    sizing["branches"] = 3
    with pytest.raises(ValueError, match="branches"):
        bias.build(sizing)


def test_missing_field_names_it():
    sizing = copy.deepcopy(SIZING)
    del sizing["resistor"]["rppd_l_um"]
    with pytest.raises(KeyError, match="rppd_l_um"):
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
    "four_fingers": {"mirror": {"fingers": 4}, "startup": {"sense_fingers": 2, "sense_w_um": 4.0}},
    "eight_fingers": {"mirror": {"fingers": 8}},
    "short_units": {"mirror": {"l_um": 1.0}, "startup": {"sense_l_um": 1.0}},
    "even_diode": {"beta": {"m1_fingers": 4, "m1_w_um": 8.0, "m2_fingers": 64, "m2_w_um": 128.0}},
    "equal_legs": {"beta": {"diode_ratio": 1, "m2_fingers": 24, "m2_w_um": 48.0}},
    "long_string": {"resistor": {"rsil_segments": 14, "rsil_segment_l_um": 27.0}},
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
