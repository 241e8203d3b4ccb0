import copy
import re
import json
import tomllib

import pytest

from duibias import render, sizing, spice
from duibias.sizing import SpecError

SPEC = tomllib.loads(sizing.DEFAULT_SPEC.read_text())
SHIPPED = json.loads((sizing.ROOT / "netlists" / "bias.json").read_text())


def changed(section, key, value):
    spec = copy.deepcopy(SPEC)
    spec[section][key] = value
    return spec


def test_default_spec_is_valid():
    sizing.check_spec(copy.deepcopy(SPEC))


@pytest.mark.parametrize("section,key", [("bias", "ib_ua"), ("mirror", "unit_l_um"), ("startup", "sense_ratio")])
def test_missing_field_is_named(section, key):
    spec = copy.deepcopy(SPEC)
    del spec[section][key]
    with pytest.raises(SpecError, match=f"{section}.{key} is missing"):
        sizing.check_spec(spec)


def test_field_just_under_and_over_its_range():
    sizing.check_spec(changed("mirror", "unit_l_um", 1.0))
    with pytest.raises(SpecError, match=r"mirror.unit_l_um = 0.99 um is 0.01 um under"):
        sizing.check_spec(changed("mirror", "unit_l_um", 0.99))
    sizing.check_spec(changed("beta", "gm_id", 25.0))
    with pytest.raises(SpecError, match=r"beta.gm_id = 25.5 1/V is 0.5 1/V over"):
        sizing.check_spec(changed("beta", "gm_id", 25.5))


@pytest.mark.parametrize("value", ["20", True, None, [20]])
def test_garbled_value_fails(value):
    with pytest.raises(SpecError, match="must be a number"):
        sizing.check_spec(changed("bias", "ib_ua", value))


def test_whole_number_fields():
    with pytest.raises(SpecError, match="whole number"):
        sizing.check_spec(changed("beta", "k_ratio", 7.5))


def test_supply_order():
    with pytest.raises(SpecError, match="outside vdda_min to vdda_max"):
        sizing.check_spec(changed("supply", "vdda", 1.3))


def test_unreadable_files(tmp_path):
    with pytest.raises(SpecError, match="no such specification"):
        sizing.read_spec(tmp_path / "absent.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[bias\nib_ua = 20\n")
    with pytest.raises(SpecError, match="not valid TOML"):
        sizing.read_spec(bad)


def test_mirror_sigma_meets_its_target_and_reports_the_equation():
    mirror = sizing.size_mirror(copy.deepcopy(SPEC), sizing.DeviceView("pmos"))
    assert mirror["ratio_sigma"] <= SPEC["mirror"]["ratio_sigma_max"] / SPEC["mirror"]["sigma_margin"]
    assert mirror["l_um"] >= SPEC["mirror"]["unit_l_um"]
    with pytest.raises(SpecError, match=r"sqrt\(2\) \* hypot.*% over"):
        sizing.size_mirror(changed("mirror", "ratio_sigma_max", 0.001), sizing.DeviceView("pmos"))


def test_mirror_sigma_by_hand():
    # Pelgrom with the kit's A_VT = 2.2 mV um and A_beta = 0.33 % um
    mirror = SHIPPED["mirror"]
    area = mirror["w_um"] * mirror["l_um"]
    by_hand = 2 ** 0.5 * ((mirror["gm_id"] * 2.2e-3) ** 2 + 0.0033 ** 2) ** 0.5 / area ** 0.5
    assert mirror["ratio_sigma"] == pytest.approx(by_hand, rel=0.01)


def test_startup_check_just_past_its_limit():
    view = sizing.DeviceView("nmos")
    mirror = SHIPPED["mirror"]
    spec = copy.deepcopy(SPEC)
    passing = sizing.size_startup(spec, view, mirror)
    limit_length = spec["startup"]["pulldown_l_um"] * passing["pulldown_max_ua"] * 2 / (0.75 * 20 * passing["sense_fingers"] / mirror["fingers"])
    sizing.size_startup(changed("startup", "pulldown_l_um", limit_length * 1.01), view, mirror)
    with pytest.raises(SpecError, match=r"startup: 2 \* I_pulldown"):
        sizing.size_startup(changed("startup", "pulldown_l_um", limit_length * 0.99), view, mirror)


def test_resistor_split_adds_up():
    split = sizing.split_resistor(SPEC, 5600.0, 0.96)
    sil = split["rsil_segments"] * split["rsil_segment_l_um"] / split["width_um"] * sizing.RSIL["rsh"]
    assert sil == pytest.approx(5600 * 0.96, rel=0.001)
    assert split["rsil_segment_l_um"] <= SPEC["resistor"]["segment_max_um"]


def test_resistor_scale_is_linear_near_27():
    assert sizing.resistor_scale(28, 1.0) == pytest.approx(1 + 3100e-6, rel=1e-6)
    assert sizing.resistor_scale(28, 0.0) == pytest.approx(1 + 170e-6, rel=1e-6)


def test_shipped_sizing_is_current():
    fresh = sizing.size_bias(copy.deepcopy(SPEC))
    for part in ("mirror", "startup"):
        assert fresh[part] == SHIPPED[part]
    assert fresh["beta"]["rsil_fraction"] == SHIPPED["beta"]["rsil_fraction"]


def test_beta_multiplier_equation_against_the_operating_point(tmp_path):
    """V_GS1(I) = V_GS2(B I) + B I R_B from the tables, held to ngspice at tt, 27 degC."""
    beta = SHIPPED["beta"]
    view = sizing.DeviceView("nmos")
    by_hand = sizing.loop_current(view, beta["m1_w_um"], beta["k_ratio"], beta["l_um"], beta["rb_ohm"], 27,
                                  beta["diode_ratio"])
    simulated = sizing.simulate_ib(SHIPPED, tmp_path)
    print(f"hand {by_hand * 1e6:.2f} uA, ngspice {simulated * 1e6:.2f} uA")
    # The tables hold no body effect, though M2's source sits about 0.11 V up, so
    # the hand value comes out some 27 % high. 35 % still catches a factor of two.
    assert by_hand == pytest.approx(simulated, rel=0.35)
    assert by_hand > simulated
    assert simulated == pytest.approx(SHIPPED["ib_typ_ua"] * 1e-6, rel=0.002)


def test_render_names_every_device():
    text = render.bias_netlist(SHIPPED)
    assert text.startswith("* bias")
    for name in ("XMN1", "XMN2", "XRP1", "XMP1", "XMP2", "XMO0", "XMO3", "XMS1", "XMS6", "XME1", "XME2"):
        assert f"\n{name} " in text
    assert text.count("rsil w=") == SHIPPED["resistor"]["rsil_segments"]


def test_render_refuses_a_missing_field():
    broken = copy.deepcopy(SHIPPED)
    del broken["startup"]["injector_w_um"]
    with pytest.raises(Exception, match="injector_w_um"):
        render.bias_netlist(broken)


def test_committed_views_are_rendered(tmp_path):
    render.write_all(SHIPPED, tmp_path / "netlists", tmp_path / "benches")
    for path in (tmp_path / "netlists").iterdir():
        assert path.read_text() == (sizing.ROOT / "netlists" / path.name).read_text()
    for path in (tmp_path / "benches").iterdir():
        assert path.read_text() == (sizing.ROOT / "benches" / path.name).read_text()


def test_spice_errors_are_raised(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nX1 a b nokit_device\n.op\n.end\n", tmp_path)


def test_retrigger_post_measures_from_the_rendered_edge():
    config = tomllib.loads((sizing.ROOT / "signoff" / "duibias.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "bias_retrigger")
    edge = float(re.search(r"--edge-ns (\S+)", bench["post"])[1])
    assert edge == render.RETRIGGER["edge_ns"]
    deck = render.benches(SHIPPED)["bias_retrigger.sp"]
    assert f"{render.RETRIGGER['edge_ns']}n 0 {render.RETRIGGER['edge_ns'] + 1}n {{vdd}})" in deck


def test_settle_post_measures_from_the_rendered_edge():
    deck = render.benches(SHIPPED)["bias_settle.sp"]
    assert f"pulse(0 {{vdd}} {render.SETTLE['edge_ns']}n " in deck
