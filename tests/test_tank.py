import copy
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from duibias import render, spice
from duibias.sizing import tank
from duibias.sizing.common import ROOT, SpecError

SPEC = tomllib.loads(tank.DEFAULT_SPEC.read_text())
SHIPPED = tank.design(copy.deepcopy(SPEC))
MODEL = (ROOT / "netlists" / "inductor2.spice").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.PDK


def changed(key, value):
    spec = copy.deepcopy(SPEC)
    spec["tank"][key] = value
    return spec


def simulate(spiral, folder, frequency=SHIPPED.frequency, temp=27):
    return spice.run(tank.ac_deck(MODEL, spiral, frequency, temp), folder)


# the specification

def test_default_spec_gives_the_target():
    assert SHIPPED.inductance == pytest.approx(SPEC["tank"]["l_nh"] * 1e-9, rel=2e-4)
    assert tank.read_spec().keys() == SPEC.keys()


@pytest.mark.parametrize("key", ["l_nh", "w_um", "s_um", "nr_r", "f_ghz", "substrate_q", "tc1_per_k",
                                 "opening_min_um", "outer_max_um"])
def test_missing_field_is_named(key):
    spec = copy.deepcopy(SPEC)
    del spec["tank"][key]
    with pytest.raises(SpecError, match=f"tank.{key} is missing"):
        tank.check_spec(spec)


def test_missing_section_is_named():
    with pytest.raises(SpecError, match="tank.l_nh is missing"):
        tank.check_spec({})


def test_field_just_under_and_over_its_range():
    tank.check_spec(changed("w_um", 2.0))
    with pytest.raises(SpecError, match=r"tank.w_um = 1.99 um is 0.01 um under"):
        tank.check_spec(changed("w_um", 1.99))
    tank.check_spec(changed("outer_max_um", 340.0))
    with pytest.raises(SpecError, match=r"tank.outer_max_um = 340.5 um is 0.5 um over"):
        tank.check_spec(changed("outer_max_um", 340.5))
    tank.check_spec(changed("tc1_per_k", 5e-3))
    with pytest.raises(SpecError, match=r"tank.tc1_per_k = 0.0051"):
        tank.check_spec(changed("tc1_per_k", 5.1e-3))


@pytest.mark.parametrize("value", ["1.06", True, None, [1.06]])
def test_garbled_value_fails(value):
    with pytest.raises(SpecError, match="tank.l_nh must be a number"):
        tank.check_spec(changed("l_nh", value))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_nan_and_inf_fail(value):
    with pytest.raises(SpecError, match="tank.substrate_q"):
        tank.check_spec(changed("substrate_q", value))


def test_turns_are_whole():
    with pytest.raises(SpecError, match="tank.nr_r must be a whole number"):
        tank.check_spec(changed("nr_r", 2.5))


def test_unreadable_spec_file(tmp_path):
    with pytest.raises(SpecError, match="no such specification file"):
        tank.read_spec(tmp_path / "vco.toml")
    (tmp_path / "vco.toml").write_text("[tank]\nl_nh = = 1.06\n")
    with pytest.raises(SpecError, match="not valid TOML"):
        tank.read_spec(tmp_path / "vco.toml")


# the kit's process data

def test_topmetal2_from_the_kit():
    metal = tank.topmetal2()
    assert metal.sheet_ohm == 0.011
    assert metal.thickness_um == 3.0
    assert metal.oxide_um == pytest.approx(11.63)
    assert metal.stack[0][0] == "oxTopMetal1"
    # Magic's extraction deck has 3.233 aF/um2 from TopMetal2 to the substrate
    assert metal.cap_per_m2 * 1e6 == pytest.approx(3.233, rel=0.03)


def test_wrong_kit_folder(tmp_path):
    with pytest.raises(SpecError, match="nokit.*is missing"):
        tank.topmetal2(tmp_path / "nokit")


def itf_kit(tmp_path, text):
    path = tmp_path / "kit" / tank.ITF
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "kit"


def test_permittivity_at_and_past_its_limit(tmp_path):
    conductor = "CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011 }\n"
    metal = tank.topmetal2(itf_kit(tmp_path / "vacuum", conductor + "DIELECTRIC ox {THICKNESS=10 ER=1.0 }\n"))
    assert metal.cap_per_m2 == pytest.approx(tank.EPS0 / 10e-6)
    with pytest.raises(SpecError, match="dielectric ox has thickness 10 um and ER 0.99"):
        tank.topmetal2(itf_kit(tmp_path / "low", conductor + "DIELECTRIC ox {THICKNESS=10 ER=0.99 }\n"))


@pytest.mark.parametrize("text,message", [
    ("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=abc }\nDIELECTRIC ox {THICKNESS=1 ER=4 }\n", "no readable"),
    ("CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018 }\nDIELECTRIC ox {THICKNESS=1 ER=4 }\n", "no CONDUCTOR TopMetal2"),
    ("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011 }\n", "no dielectric under TopMetal2"),
    ("CONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011 }\nDIELECTRIC ox {THICKNESS=1 }\n", "no readable"),
])
def test_garbled_process_file(tmp_path, text, message):
    with pytest.raises(SpecError, match=message):
        tank.topmetal2(itf_kit(tmp_path, text))


# inductance

def test_mohan_against_a_hand_value():
    # w = 10, s = 2, d = 100 um, two turns: outer 144 um, mean 122 um, fill 44/244 = 0.1803,
    # ln(2.29/0.1803) + 0.19 * 0.1803^2 = 2.5477, L = mu0 * 4 * 122 um * 1.07/2 * 2.5477 = 0.8359 nH
    spiral = tank.Spiral(10.0, 2.0, 100.0, 2)
    assert spiral.outer == 144.0
    assert tank.inductance(spiral) == pytest.approx(0.8359e-9, rel=1e-4)


def test_spiral_limits():
    tank.inductance(tank.Spiral(2.0, 2.0, 50.0, 2))
    with pytest.raises(SpecError, match=r"inductor2 w = 1.99 is 0.01 under"):
        tank.inductance(tank.Spiral(1.99, 2.0, 50.0, 2))
    with pytest.raises(SpecError, match=r"inductor2 s = 1.99 is 0.01 under"):
        tank.inductance(tank.Spiral(10.0, 1.99, 50.0, 2))
    tank.inductance(tank.Spiral(10.0, 1.99, 50.0, 1))
    tank.inductance(tank.Spiral(10.0, 2.0, 0.005, 2))
    with pytest.raises(SpecError, match="inductor2 d = 0 must be above 0"):
        tank.inductance(tank.Spiral(10.0, 2.0, 0.0, 2))


@pytest.mark.parametrize("spiral,message", [
    (tank.Spiral(None, 2.0, 100.0, 2), "inductor2 w must be a finite number"),
    (tank.Spiral(10.0, 2.0, "100u", 2), "inductor2 d must be a finite number"),
    (tank.Spiral(10.0, 2.0, 100.0, 1.5), "whole number of turns"),
    (tank.Spiral(10.0, 2.0, math.nan, 2), "inductor2 d must be a finite number"),
])
def test_garbled_spiral_fails(spiral, message):
    with pytest.raises(SpecError, match=message):
        tank.inductance(spiral)


# the diameter solver

def solve(target, **changes):
    arguments = dict(w=14.0, s=2.1, nr_r=2, opening_min=100.0, outer_max=300.0) | changes
    return tank.solve_diameter(target, **arguments)


def test_solver_reaches_the_target():
    spiral = solve(1.06e-9)
    assert tank.inductance(spiral) == pytest.approx(1.06e-9, rel=1e-4)
    assert spiral.d == SHIPPED.spiral.d
    assert round(spiral.d / 0.005) * 0.005 == pytest.approx(spiral.d)


def test_solver_finds_a_known_spiral():
    known = tank.Spiral(14.0, 2.1, 150.0, 2)
    assert solve(tank.inductance(known)).d == pytest.approx(150.0, abs=0.005)


def test_solver_at_and_past_the_largest_spiral():
    largest = tank.Spiral(14.0, 2.1, 300.0 - 2 * 2 * 14.0 - 2 * 2.1, 2)
    most = tank.inductance(largest)
    assert solve(most * 0.9999).outer == pytest.approx(300.0, abs=0.1)
    with pytest.raises(SpecError, match=r"Mohan's current-sheet L: the largest spiral \(outer 300 um\) gives "
                                        r"[0-9.]+ nH, 0.00[0-9]+ nH short of the target"):
        solve(most * 1.002)


def test_solver_at_and_past_the_smallest_spiral():
    least = tank.inductance(tank.Spiral(14.0, 2.1, 100.0, 2))
    assert solve(least * 1.0001).d == pytest.approx(100.0, abs=0.05)
    with pytest.raises(SpecError, match=r"smallest spiral \(d = 100 um\) gives [0-9.]+ nH, 0.00[0-9]+ nH over"):
        solve(least * 0.998)


def test_solver_without_room_for_the_opening():
    with pytest.raises(SpecError, match="leaving 99.8 um where the opening needs 100 um"):
        solve(1.06e-9, outer_max=160.0)


@pytest.mark.parametrize("target", ["1.06n", None, math.nan, 0.0, -1e-9])
def test_solver_refuses_a_garbled_target(target):
    with pytest.raises(SpecError, match="target inductance"):
        solve(target)


def test_spec_past_its_largest_spiral_stops_with_the_equation():
    with pytest.raises(SpecError, match="Mohan's current-sheet L"):
        tank.design(changed("l_nh", 5.0))


# the stated Q

def test_skin_depth_against_a_hand_value():
    # rho = 0.011 ohm/sq * 3 um = 3.3e-8 ohm m, delta = sqrt(rho / (pi f mu0)) = 1.0701 um at 7.3 GHz
    assert tank.skin_depth(3.3e-8, 7.3e9) == pytest.approx(1.0701e-6, rel=1e-4)
    assert SHIPPED.skin_depth == pytest.approx(1.0701e-6, rel=1e-4)


@pytest.mark.parametrize("resistivity,frequency,message", [
    (3.3e-8, 0.0, "frequency = 0 must be above 0"),
    (-3.3e-8, 7.3e9, "resistivity = -3.3e-08 must be above 0"),
    (3.3e-8, "7.3e9", "frequency must be a finite number"),
    (None, 7.3e9, "resistivity must be a finite number"),
])
def test_skin_depth_refuses_bad_input(resistivity, frequency, message):
    with pytest.raises(SpecError, match=message):
        tank.skin_depth(resistivity, frequency)


def test_metal_resistance_against_a_hand_value():
    # t / (delta (1 - exp(-t / delta))) = 3 / (1.0701 * 0.9392) = 2.984 times the DC resistance
    spiral = SHIPPED.spiral
    direct = 0.011 * spiral.length_um / spiral.w
    assert SHIPPED.metal_resistance / direct == pytest.approx(2.984, rel=1e-3)
    assert SHIPPED.metal_q == pytest.approx(2 * math.pi * 7.3e9 * SHIPPED.inductance / SHIPPED.metal_resistance)


def test_stated_q_adds_both_losses():
    assert tank.stated_q(20.0, 50.0) == pytest.approx(100 / 7)
    with pytest.raises(SpecError, match="substrate Q = 0 must be above 0"):
        tank.stated_q(20.0, 0.0)
    with pytest.raises(SpecError, match="metal Q must be a finite number"):
        tank.stated_q("20", 50.0)


def test_shipped_spiral():
    record = SHIPPED.record()
    assert record["d_um"] == 127.955
    assert record["outer_um"] == pytest.approx(188.155)
    assert record["metal_q"] == pytest.approx(19.79, abs=0.01)
    assert record["q"] == pytest.approx(14.18, abs=0.01)
    assert record["r27_ohm"] == pytest.approx(3.429, abs=0.001)
    assert record["c_ff"] == pytest.approx(46.63, abs=0.01)


# the aluminium's temperature coefficient

def test_resistance_at_125_and_minus_40():
    assert SHIPPED.resistance(125) / SHIPPED.resistance(27) == pytest.approx(1 + 3.5e-3 * 98, rel=1e-12)
    assert SHIPPED.resistance(-40) / SHIPPED.resistance(27) == pytest.approx(1 - 3.5e-3 * 67, rel=1e-12)


@pytest.mark.parametrize("temp", [125.1, -40.1])
def test_temperature_just_outside_the_stated_range(temp):
    SHIPPED.resistance(round(temp))
    with pytest.raises(SpecError, match="outside the -40 to 125 degC"):
        SHIPPED.resistance(temp)


@pytest.mark.parametrize("temp", ["hot", None, math.nan])
def test_garbled_temperature(temp):
    with pytest.raises(SpecError, match="temperature must be a finite number"):
        SHIPPED.resistance(temp)


def test_netlist_resistance_scales_with_the_circuit_temperature(tmp_path):
    # at 1 MHz the end capacitors are invisible and the real part is the series resistance
    cold, hot = (tank.read_ac(simulate(SHIPPED.spiral, tmp_path / str(temp), 1e6, temp), 1e6)
                 for temp in (27, 125))
    real = [inductance * 2 * math.pi * 1e6 / quality for inductance, quality in (cold, hot)]
    assert real[0] == pytest.approx(SHIPPED.resistance(27), rel=1e-4)
    tank.agree("R(125 degC) / R(27 degC)", real[1] / real[0], 1 + 3.5e-3 * 98, tolerance=1e-4)


# the model against ngspice

def test_ac_run_gives_the_python_l_and_q(tmp_path):
    inductance, quality = tank.read_ac(simulate(SHIPPED.spiral, tmp_path), SHIPPED.frequency)
    expected = SHIPPED.terminal()
    tank.agree("L at 7.3 GHz", inductance, expected[0])
    tank.agree("Q at 7.3 GHz", quality, expected[1])

    # the end capacitors raise the terminal L over Mohan's value by about 2.7 %
    assert inductance / SHIPPED.inductance == pytest.approx(1.027, abs=0.002)


@pytest.mark.parametrize("factor,fails", [(1.045, False), (1.049, True)])
def test_ac_check_at_and_past_five_percent(tmp_path, factor, fails):
    wrong = tank.solve_diameter(SHIPPED.inductance * factor, 14.0, 2.1, 2, 100.0, 300.0)
    inductance, _ = tank.read_ac(simulate(wrong, tmp_path), SHIPPED.frequency)
    if fails:
        with pytest.raises(SpecError, match=r"L at 7.3 GHz: ngspice .* is 5.[0-9]+ % over"):
            tank.agree("L at 7.3 GHz", inductance, SHIPPED.terminal()[0])
    else:
        tank.agree("L at 7.3 GHz", inductance, SHIPPED.terminal()[0])


def test_agree_limits():
    tank.agree("x", 1.0499, 1.0)
    tank.agree("x", 0.9501, 1.0)
    with pytest.raises(SpecError, match="x: ngspice 1.05 is 5.01 % over"):
        tank.agree("x", 1.0501, 1.0)
    with pytest.raises(SpecError, match="under"):
        tank.agree("x", 0.9499, 1.0)
    with pytest.raises(SpecError):
        tank.agree("x", math.nan, 1.0)


@pytest.mark.parametrize("output,message", [
    ("", "printed no zre and zim"),
    ("zre = 3.4\n", "printed no zre and zim"),
    ("zre = -3.4\nzim = 49.3\n", "not an inductor with loss"),
    ("zre = 3.4\nzim = -49.3\n", "not an inductor with loss"),
])
def test_garbled_ac_output(output, message):
    with pytest.raises(SpecError, match=message):
        tank.read_ac(output, 7.3e9)


def test_deck_without_the_model_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tank.ac_deck("", SHIPPED.spiral, SHIPPED.frequency), tmp_path)


# the netlist

def subckt_parameters(text):
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt inductor2"))
    return line.split()[2:5], dict(re.findall(r"(\w+)=(\S+)", line))


def kit_inductor_parameters():
    text = (KIT / "libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs").read_text()
    block = text[text.index("class DeviceCustomInd"):]
    return re.findall(r"'(\w+)'", re.search(r"add_parameters\(([^)]*)\)", block)[1])


def test_netlist_takes_the_kit_parameters():
    ports, parameters = subckt_parameters(MODEL)
    assert ports == ["LA", "LB", "sub"]
    assert list(parameters) == kit_inductor_parameters() == ["w", "s", "d", "nr_r"]
    # the kit's netlist reader takes w, s and d in metres and nr_r as a count
    assert parameters == {"w": "14u", "s": "2.1u", "d": "127.955u", "nr_r": "2"}


def test_parameter_check_sees_a_renamed_parameter():
    _, parameters = subckt_parameters(MODEL.replace("nr_r=2", "nr=2", 1))
    assert list(parameters) != kit_inductor_parameters()


def test_committed_netlist_is_rendered():
    text = render.inductor_netlist()
    assert text == MODEL
    assert text.splitlines()[1].startswith("* generated by python3 -m duibias.render from templates/inductor2.spice.j2")


def test_render_refuses_a_broken_spec(tmp_path):
    spec = (ROOT / "specs" / "vco.toml").read_text()
    broken = tmp_path / "vco.toml"
    broken.write_text(re.sub(r"(?m)^substrate_q.*\n", "", spec))
    with pytest.raises(SpecError, match="tank.substrate_q is missing"):
        render.inductor_netlist(broken)
    assert render.main(["--vco-spec", str(broken), "--netlists", str(tmp_path / "n"),
                        "--benches", str(tmp_path / "b")]) == 2
