import copy
import json
import math
import re
import tomllib

import pytest

from duibias import render, spice
from duibias.sizing import DEFAULT_SPEC, ROOT, bias, common
from duibias.sizing.__main__ import main as sizing_main
from duibias.sizing.common import DeviceView, SpecError

SPEC = tomllib.loads(DEFAULT_SPEC.read_text())
SHIPPED = json.loads((ROOT / "netlists" / "bias.json").read_text())


def changed(section, key, value, spec=None):
    spec = copy.deepcopy(spec or SPEC)
    spec[section][key] = value
    return spec


def shipped_model():
    return bias.HandModel(SPEC, DeviceView("nmos"), SHIPPED["ptat"]["m1_w_um"])


# the specification file

def test_default_spec_is_valid():
    bias.check_spec(copy.deepcopy(SPEC))


@pytest.mark.parametrize("section,key", [("bias", "ib_ua"), ("mirror", "unit_l_um"), ("ctat", "m5_w_um"),
                                         ("enable", "header_w_um")])
def test_missing_field_is_named(section, key):
    spec = copy.deepcopy(SPEC)
    del spec[section][key]
    with pytest.raises(SpecError, match=f"{section}.{key} is missing"):
        bias.check_spec(spec)


def test_field_just_under_and_over_its_range():
    bias.check_spec(changed("mirror", "unit_l_um", 0.5))
    with pytest.raises(SpecError, match=r"mirror.unit_l_um = 0.49 um is 0.01 um under"):
        bias.check_spec(changed("mirror", "unit_l_um", 0.49))
    bias.check_spec(changed("ptat", "gm_id", 25.0))
    with pytest.raises(SpecError, match=r"ptat.gm_id = 25.5 1/V is 0.5 1/V over"):
        bias.check_spec(changed("ptat", "gm_id", 25.5))


@pytest.mark.parametrize("value", ["20", True, None, [20]])
def test_garbled_value_fails(value):
    with pytest.raises(SpecError, match="must be a number"):
        bias.check_spec(changed("bias", "ib_ua", value))


def test_whole_number_fields():
    with pytest.raises(SpecError, match="whole number"):
        bias.check_spec(changed("ptat", "k_ratio", 7.5))
    with pytest.raises(SpecError, match="must be even"):
        bias.check_spec(changed("mirror", "unit_fingers", 3))


def test_supply_order_and_temperatures():
    with pytest.raises(SpecError, match="outside vdda_min to vdda_max"):
        bias.check_spec(changed("supply", "vdda", 1.3))
    with pytest.raises(SpecError, match="temps_c"):
        bias.check_spec(changed("bias", "temps_c", [-40, 125]))


def test_unreadable_files(tmp_path):
    with pytest.raises(SpecError, match="no such specification"):
        bias.read_spec(tmp_path / "absent.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[bias\nib_ua = 20\n")
    with pytest.raises(SpecError, match="not valid TOML"):
        bias.read_spec(bad)


def test_command_line_rejects_a_bad_spec(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text("[supply]\nvdda = 1.2\n")
    assert sizing_main([str(bad), "--output", str(tmp_path / "out.json"), "--work", str(tmp_path)]) == 2
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# hand model

def test_slope_of_a_known_parabola_both_ways():
    rising = [1 + 0.001 * (t - 27) + 1e-6 * (t - 27) ** 2 for t in bias.TEMPS]
    falling = [1 - 0.002 * (t - 27) + 3e-6 * (t - 27) ** 2 for t in bias.TEMPS]
    assert bias.slope_at_27(rising) == pytest.approx(0.001, rel=1e-9)
    assert bias.slope_at_27(falling) == pytest.approx(-0.002, rel=1e-9)


def test_ptat_part_rises_and_ctat_part_falls_with_temperature():
    model = shipped_model()
    rb, r2 = SHIPPED["ptat"]["rb_ohm"], SHIPPED["ctat"]["r2_ohm"]
    cold, hot = model.parts(rb, r2, -40), model.parts(rb, r2, 125)
    assert hot[0] > 1.2 * cold[0]
    assert hot[1] < 0.9 * cold[1]


def test_hand_mix_has_zero_slope_and_the_target_current():
    mix = bias.solve_mix(copy.deepcopy(SPEC), DeviceView("nmos"))
    currents = [mix["model"].output(mix["rb_ohm"], mix["r2_ohm"], temp) for temp in bias.TEMPS]
    assert currents[1] == pytest.approx(SPEC["bias"]["ib_ua"] * 1e-6, rel=1e-3)
    assert abs(bias.slope_at_27(currents)) / currents[1] < 5e-6
    assert 0.1 < mix["share"] < 0.9


def test_loop_without_room_for_r_b_is_named():
    spec = changed("ptat", "k_ratio", 2)
    spec["ptat"]["gm_id"] = 6.0
    with pytest.raises(SpecError, match="leaves no room for R_B"):
        bias.solve_mix(spec, DeviceView("nmos"))


def test_hand_model_against_the_operating_point(tmp_path):
    """PTAT term from the loop equation plus V_GS5 / R2, held to ngspice at tt, 27 degC."""
    model = shipped_model()
    by_hand = model.output(SHIPPED["ptat"]["rb_ohm"], SHIPPED["ctat"]["r2_ohm"], 27)
    ((simulated, tail),) = bias.simulate(SHIPPED, tmp_path)
    print(f"hand {by_hand * 1e6:.2f} uA, ngspice {simulated * 1e6:.2f} uA")
    # The tables hold no body effect, which M2 (on R_B) and M6 (on R2) both
    # feel, so the hand value is off by some 10 %; 25 % still catches a factor of two.
    assert by_hand == pytest.approx(simulated, rel=0.25)
    assert simulated == pytest.approx(SHIPPED["ib_typ_ua"] * 1e-6, rel=0.002)
    unit, _ = model.parts(SHIPPED["ptat"]["rb_ohm"], SHIPPED["ctat"]["r2_ohm"], 27)
    assert unit * SHIPPED["mirror"]["tail_units"] == pytest.approx(tail, rel=0.25)


def test_itail_table_against_simulation(tmp_path):
    corner = bias.CORNERS["ss"]
    currents = bias.simulate(SHIPPED, tmp_path, corner, temps=(-40, 125))
    for temp, (_, tail) in zip((-40, 125), currents):
        assert tail * 1e6 == pytest.approx(SHIPPED["itail_ua"]["ss"][str(temp)], rel=0.002)
    table = SHIPPED["itail_ua"]
    assert set(table) == {"tt", "ss", "ff"}
    for corner in table.values():
        assert corner["-40"] < corner["27"] < corner["125"]


def test_dc_reference_holds_every_locked_corner():
    config = tomllib.loads((ROOT / "signoff" / "duibias.limits.toml").read_text())
    assert set(SHIPPED["ib_dc_ua"]) == {corner["name"] for corner in config["corner"]}
    assert SHIPPED["ib_dc_ua"]["tt"] == pytest.approx(SHIPPED["ib_typ_ua"], rel=0.002)


def held_output(result, folder, corner, headroom):
    """ib0 (A) held `headroom` under vdda, the other outputs at 0.5 V under it."""
    mos, res, vdda, temp = corner
    others = [f"Vo_{net} {net} 0 {vdda - 0.5}" for net in ("ib1", "ib2", "ib3", "itail")]
    deck = "\n".join(["* output compliance", spice.model_lines(mos, res), render.bias_netlist(result),
                      f"Vdda vdda 0 {vdda}", f"Ven en 0 {vdda}", *others, f"Vo_ib0 ib0 0 {vdda - headroom}",
                      "Xdut vdda 0 en ib0 ib1 ib2 ib3 itail bias", f".temp {temp}", ".control", "op",
                      'echo "ib = $&i(vo_ib0)"', ".endc", ".end", ""])
    return spice.values(spice.run(deck, folder))["ib"]


# The plan holds an output within 3 % at 0.3 V under vdda. At ss, 125 degC the
# shipped units lose 3.8 %; wider units meet it but slow the settling, so the
# case stays a listed miss.
@pytest.mark.parametrize("name", [
    "tt", "ff", pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="misses:bias_output_compliance"))])
def test_output_holds_its_current_at_0v3_headroom(name, tmp_path):
    corner = bias.CORNERS[name]
    held = held_output(SHIPPED, tmp_path / "held", corner, 0.5)
    squeezed = held_output(SHIPPED, tmp_path / "squeezed", corner, 0.3)
    assert squeezed / held - 1 == pytest.approx(0.0, abs=0.03)


# mirror, resistors and start-up leg

def test_mirror_sigma_meets_its_target_and_reports_the_equation():
    hand = SHIPPED["hand"]
    mirror = bias.size_mirror(copy.deepcopy(SPEC), DeviceView("pmos"), hand["ptat_unit_ua"], hand["ptat_share"])
    assert mirror["ratio_sigma"] <= SPEC["mirror"]["ratio_sigma_max"]
    assert mirror["l_um"] >= SPEC["mirror"]["unit_l_um"]
    with pytest.raises(SpecError, match=r"sqrt\(2\) \* hypot\(x sigma_PTAT.*% over"):
        bias.size_mirror(changed("mirror", "ratio_sigma_max", 0.001), DeviceView("pmos"), hand["ptat_unit_ua"],
                         hand["ptat_share"])


def test_mirror_sigma_by_hand():
    # Pelgrom per group with the kit's constants, the two groups of an output weighted by their share
    avt, abeta = common.mismatch_constants("pmos")
    mirror, share = SHIPPED["mirror"], SHIPPED["hand"]["ptat_share"]
    sigmas = []
    for units, gm_id in zip((mirror["ptat_units"], mirror["ctat_units"]), mirror["gm_id_ff_cold"]):
        area = units * mirror["unit_w_um"] * mirror["l_um"]
        sigmas.append(math.hypot(gm_id * avt, abeta) / math.sqrt(area))
    by_hand = math.sqrt(2) * math.hypot(share * sigmas[0], (1 - share) * sigmas[1])
    assert mirror["ratio_sigma"] == pytest.approx(by_hand, rel=0.01)


def test_compliance_just_past_its_limit():
    hand = SHIPPED["hand"]
    pmos = DeviceView("pmos")
    needed = bias.size_mirror(copy.deepcopy(SPEC), pmos, hand["ptat_unit_ua"], hand["ptat_share"])
    least = 2.0 / min(pmos.gm_id_at_density(current / needed["unit_w_um"], length=needed["l_um"], vds=0.5, temp=27)
                      for current in (hand["ptat_unit_ua"] * 1e-6,
                                      20e-6 * (1 - hand["ptat_share"]) / needed["ctat_units"]))
    bias.size_mirror(changed("bias", "compliance_v", least * 1.01), pmos, hand["ptat_unit_ua"], hand["ptat_share"])
    with pytest.raises(SpecError, match=r"2 / \(gm/ID\) = .* exceeds bias.compliance_v"):
        bias.size_mirror(changed("bias", "compliance_v", least * 0.99), pmos, hand["ptat_unit_ua"],
                         hand["ptat_share"])


def test_startup_check_just_past_its_limit():
    view = DeviceView("nmos")
    sense = SHIPPED["startup"]["sense_ua"] * 1e-6
    passing = bias.size_startup(copy.deepcopy(SPEC), view, sense)
    limit_length = SPEC["startup"]["pulldown_l_um"] * passing["pulldown_max_ua"] * 2 / (0.75 * sense * 1e6)
    bias.size_startup(changed("startup", "pulldown_l_um", limit_length * 1.01), view, sense)
    with pytest.raises(SpecError, match=r"startup: 2 \* I_pulldown"):
        bias.size_startup(changed("startup", "pulldown_l_um", limit_length * 0.99), view, sense)


def test_resistor_split_adds_up():
    split = bias.split_resistor(SPEC, 22766.0)
    assert split["segment_l_um"] <= SPEC["resistor"]["segment_max_um"]
    assert bias.string_ohm(SPEC, split) == pytest.approx(22766.0, abs=3.0)
    with pytest.raises(SpecError, match="least length"):
        bias.split_resistor(SPEC, 200.0)


def test_shipped_sizing_is_current():
    fresh = bias.size_bias(copy.deepcopy(SPEC))
    for part in ("mirror", "startup", "switches", "hand"):
        assert fresh[part] == SHIPPED[part]
    for key in ("m1_fingers", "m2_fingers", "k_ratio"):
        assert fresh["ptat"][key] == SHIPPED["ptat"][key]


# rendering

def test_render_names_every_device():
    text = render.bias_netlist(SHIPPED)
    assert text.startswith("* bias")
    for name in ("XMN1", "XMN2", "XRB1", "XRC1", "XMN5", "XMN6", "XMF6", "XMH", "XMP1", "XMP2", "XMP5", "XMP7",
                 "XMO0P", "XMO3C", "XMT", "XMS1", "XMS6", "XME1", "XME2", "XME3", "XME4"):
        assert f"\n{name} " in text
    assert text.count("rppd w=") == SHIPPED["resistor"]["rb"]["segments"] + SHIPPED["resistor"]["r2"]["segments"]
    assert ".subckt bias vdda vss en ib0 ib1 ib2 ib3 itail\n" in text


def test_reference_netlist_drops_only_the_startup_leg():
    full = render.bias_netlist(SHIPPED).splitlines()
    bare = render.bias_netlist(SHIPPED, startup_leg=False).splitlines()
    gone = [line.split()[0] for line in set(full) - set(bare) if line.startswith("X")]
    assert sorted(gone) == sorted(f"XMS{k}" for k in range(1, 10))


def test_render_refuses_a_missing_field():
    broken = copy.deepcopy(SHIPPED)
    del broken["startup"]["injector_w_um"]
    with pytest.raises(Exception, match="injector_w_um"):
        render.bias_netlist(broken)


def test_committed_views_are_rendered(tmp_path):
    render.write_all(SHIPPED, tmp_path / "netlists", tmp_path / "benches")
    for path in (tmp_path / "netlists").iterdir():
        assert path.read_text() == (ROOT / "netlists" / path.name).read_text()
    for path in (tmp_path / "benches").iterdir():
        assert path.read_text() == (ROOT / "benches" / path.name).read_text()


def test_spice_errors_are_raised(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nX1 a b nokit_device\n.op\n.end\n", tmp_path)


def test_spice_runs_one_thread(tmp_path):
    output = spice.run("* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n",
                       tmp_path)
    assert spice.values(output)["threads"] == 1


def test_retrigger_post_measures_from_the_rendered_edge():
    config = tomllib.loads((ROOT / "signoff" / "duibias.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "bias_retrigger")
    edge = float(re.search(r"--edge-ns (\S+)", bench["post"])[1])
    assert edge == render.RETRIGGER["edge_ns"]
    deck = render.benches(SHIPPED)["bias_retrigger.sp"]
    assert f"{render.RETRIGGER['edge_ns']}n 0 {render.RETRIGGER['edge_ns'] + 1}n {{vdd}})" in deck


def test_settle_post_measures_from_the_rendered_edge():
    deck = render.benches(SHIPPED)["bias_settle.sp"]
    assert f"pulse(0 {{vdd}} {render.SETTLE['edge_ns']}n " in deck
