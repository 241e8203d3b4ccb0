import re
from pathlib import Path

import numpy as np
import pytest

from duibias import spice, varactor

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "varactor" / "handcheck"


# fake tables

def fake_grids():
    v_ctrl, v_gate = np.meshgrid(varactor.V_CTRL, varactor.V_GATE, indexing="ij")
    capacitance = (2 + v_ctrl + 2 * v_gate) * 1e-15
    quality = 1 / (0.03 + 0.02 * v_ctrl + 0.04 * v_gate)
    return capacitance, quality


def write_fake(folder, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"varactor_{corner}.py"
    path.write_text(varactor.render_varactor(corner, *fake_grids()))
    return path


def write_fake_cmim(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cmim.py"
    path.write_text(varactor.render_cmim({"tt": (1.5e-15, 4e-17), "ss": (1.65e-15, 4e-17), "ff": (1.35e-15, 4e-17)}))
    return path


# interpolation

def test_interpolation_against_hand_values(tmp_path):
    write_fake(tmp_path)
    table = varactor.load("tt", directory=tmp_path)

    # (2 + 0.65 + 2 * 0.25) fF/um over 10 um
    assert table.capacitance(0.25, 0.65, 10) == pytest.approx(31.5e-15, rel=1e-3)

    # 1/Q is linear in the fake, so the midpoint holds 0.03 + 0.013 + 0.01
    assert table.quality(0.25, 0.65) == pytest.approx(1 / 0.053, rel=1e-3)

    rows = table.capacitance([0.0, 0.05, 1.2], 1.2, 1)
    assert list(rows) == pytest.approx([3.2e-15, 3.3e-15, 5.6e-15], rel=1e-3)


def test_interpolation_below_ground(tmp_path):
    write_fake(tmp_path)
    table = varactor.load("tt", directory=tmp_path)

    # (2 + 0.65 - 2 * 0.25) fF/um over 10 um, and 1/Q of 0.03 + 0.013 - 0.01
    assert table.capacitance(-0.25, 0.65, 10) == pytest.approx(21.5e-15, rel=1e-3)
    assert table.quality(-0.25, 0.65) == pytest.approx(1 / 0.033, rel=1e-3)

    # both ends of the gate axis
    assert table.capacitance(-0.5, 0.0, 1) == pytest.approx(1e-15, rel=1e-3)
    assert table.capacitance([-0.5, -0.45, 0.0], 1.2, 1) == pytest.approx([2.2e-15, 2.3e-15, 3.2e-15], rel=1e-3)


def test_interpolation_on_the_shipped_table():
    # halfway between four grid points of varactor_tt.py: (2.899 + 2.662 + 3.011 + 2.919) / 4 fF/um
    table = varactor.load("tt")
    assert table.capacitance(0.55, 1.15, 1) == pytest.approx(2.87275e-15, rel=1e-6)
    assert table.capacitance(0.55, 1.15, 180) == pytest.approx(517.10e-15, rel=1e-3)


def test_interpolation_on_the_shipped_table_below_ground():
    # halfway between gate -0.3 and -0.2 V, vctrl 1.1 and 1.2 V: (3.084 + 3.092 + 3.075 + 3.084) / 4 fF/um
    table = varactor.load("tt")
    assert table.capacitance(-0.25, 1.15, 1) == pytest.approx(3.08375e-15, rel=1e-6)
    assert table.capacitance(-0.25, 1.15, 180) == pytest.approx(555.08e-15, rel=1e-3)

    # a gate swinging 0.35 V about a 0 V bus reaches -0.35 V
    assert table.capacitance(-0.35, 0.0, 1) > table.capacitance(0.0, 0.0, 1)
    assert table.quality(-0.35, 0.6) > 1000


@pytest.mark.parametrize("v_gate, v_ctrl, axis, span", [
    (-0.51, 0.6, "v_gate", "-0.5 to 1.2 V"), (1.25, 0.6, "v_gate", "-0.5 to 1.2 V"),
    (0.6, -0.01, "v_ctrl", "0 to 1.2 V"), (0.6, 1.3, "v_ctrl", "0 to 1.2 V"),
    (-0.35, -0.01, "v_ctrl", "0 to 1.2 V"),
    (float("nan"), 0.6, "v_gate", "-0.5 to 1.2 V"),
])
def test_outside_the_grid(v_gate, v_ctrl, axis, span):
    table = varactor.load("tt")
    with pytest.raises(ValueError, match=rf"^{axis}=.* is outside the varactor tt table, {span}$"):
        table.capacitance(v_gate, v_ctrl, 190)
    with pytest.raises(ValueError, match=rf"^{axis}="):
        table.quality(v_gate, v_ctrl)


def test_width_must_be_positive():
    table = varactor.load("tt")
    for width in (0, -2, float("inf")):
        with pytest.raises(ValueError, match="width_um"):
            table.capacitance(0.6, 0.6, width)


# missing and garbled tables

def test_missing_tables(tmp_path):
    with pytest.raises(FileNotFoundError, match="varactor_tt.py.*duibias.varactor build"):
        varactor.load("tt", directory=tmp_path)
    with pytest.raises(FileNotFoundError, match="cmim.py"):
        varactor.cmim("tt", directory=tmp_path)
    with pytest.raises(ValueError, match="corner"):
        varactor.load("sf")
    with pytest.raises(ValueError, match="corner"):
        varactor.cmim("nokit")


def _garble(text, kind):
    if kind == "truncated":
        return text[: len(text) // 2]
    if kind == "short row":
        return re.sub(r", [^,\[\]]+\],", "],", text, count=1)
    if kind == "word":
        return re.sub(r"\d\.\d{3}e[+-]\d\d", "oops", text, count=1)
    if kind == "negative capacitance":
        return re.sub(r"('capacitance': \[\n\s+\[)", r"\1-", text, count=1)
    if kind == "other corner":
        return text.replace("CORNER = 'tt'", "CORNER = 'ss'")
    if kind == "other card":
        return text.replace("CARD = 'qs'", "CARD = 'rf'")
    if kind == "code":
        return text + "import os\n"
    if kind == "no quality":
        return text.replace("'quality': [", "'qualty': [")
    if kind == "unsorted axis":
        return text.replace("V_GATE = (-0.5, -0.4, -0.3,", "V_GATE = (-0.5, -0.3, -0.4,")
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", [
    "truncated", "short row", "word", "negative capacitance", "other corner", "other card", "code", "no quality",
    "unsorted axis",
])
def test_garbled_table(tmp_path, kind):
    path = write_fake(tmp_path)
    text = path.read_text()
    garbled = _garble(text, kind)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ValueError, match="garbled"):
        varactor.load("tt", directory=tmp_path)


# Each case must name the quantity and the axis that disagree, not just fail.
@pytest.mark.parametrize("kind, message", [
    ("short row", r"capacitance row at v_ctrl 0 V holds 17 values, V_GATE has 18"),
    ("long row", r"quality row at v_ctrl 0.6 V holds 19 values, V_GATE has 18"),
    ("missing row", r"capacitance holds 12 rows, V_CTRL has 13"),
    ("old gate axis", r"capacitance row at v_ctrl 0 V holds 18 values, V_GATE has 13"),
    ("equal axes", r"capacitance holds 13 rows, V_CTRL has 18"),
])
def test_grid_against_axes(tmp_path, kind, message):
    path = write_fake(tmp_path)
    text = path.read_text()
    old_axis = "(0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2)"
    gate_axis = "(-0.5, -0.4, -0.3, -0.2, -0.1, " + old_axis[1:]
    assert f"V_GATE = {gate_axis}" in text and f"V_CTRL = {old_axis}" in text
    if kind == "short row":
        garbled = re.sub(r", [^,\[\]]+\],", "],", text, count=1)
    elif kind == "long row":
        # the last row at 0.6 V is the quality row
        head, row_end, tail = text.rpartition("],  # v_ctrl 0.6\n")
        garbled = head + ", 1.000e+03" + row_end + tail
    elif kind == "missing row":
        garbled = re.sub(r"\n.*# v_ctrl 0.3\n", "\n", text, count=1)
    elif kind == "old gate axis":
        garbled = text.replace(f"V_GATE = {gate_axis}", f"V_GATE = {old_axis}")
    else:
        garbled = text.replace(f"V_CTRL = {old_axis}", f"V_CTRL = {gate_axis}")
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ValueError, match=rf"^garbled table .*: {message} voltages$"):
        varactor.load("tt", directory=tmp_path)


@pytest.mark.parametrize("kind", ["truncated", "word", "no corner", "other device"])
def test_garbled_cmim(tmp_path, kind):
    path = write_fake_cmim(tmp_path)
    text = path.read_text()
    garbled = {
        "truncated": text[: len(text) // 2],
        "word": text.replace("1.500e-15", "oops", 1),
        "no corner": re.sub(r"\n    'ff'.*", "", text),
        "other device": text.replace("'cap_cmim'", "'cap_rfcmim'"),
    }[kind]
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ValueError, match="garbled"):
        varactor.cmim("tt", directory=tmp_path)


# shipped tables

@pytest.mark.parametrize("card", varactor.CARDS)
def test_shipped_tables(card):
    for corner in varactor.CORNERS:
        table = varactor.load(corner, card=card)
        assert table.path.read_text().splitlines()[0] == varactor.HEADER.rstrip("\n")
        assert list(table.v_gate) == pytest.approx(varactor.V_GATE)
        assert list(table.v_ctrl) == pytest.approx(varactor.V_CTRL)
        assert table.capacitance_per_um.shape == table.quality_grid.shape == (13, 18)
        assert table.supply == varactor.SUPPLIES[corner]
        assert table.temperature == varactor.TEMPERATURES[corner]
    path = varactor.TABLE_DIR / "cmim.py"
    assert path.read_text().splitlines()[0] == varactor.HEADER.rstrip("\n")


@pytest.mark.parametrize("corner", varactor.CORNERS)
def test_capacitance_rises_with_vctrl(corner):
    table = varactor.load(corner)
    grid = table.capacitance_per_um

    # In inversion mode the channel forms once vctrl - v_gate passes |V_tp|, so C rises with vctrl
    # and the tank frequency falls. The columns flatten in full inversion and dip there by up to
    # 0.16 % (ff, gate at 0 V), so a step may fall by no more than 0.2 %. Below ground the gate sits
    # deeper in inversion and the dip grows to 0.44 % (ff, gate at -0.5 V), so those columns get 0.5 %.
    steps = np.diff(grid, axis=0) / grid[:-1]
    below_ground = table.v_gate < 0
    assert steps[:, ~below_ground].min() > -2e-3
    assert steps[:, below_ground].min() > -5e-3
    assert table.capacitance(0.6, 1.2, 1) > 2.3 * table.capacitance(0.6, 0.0, 1)

    # the same rise seen against vctrl - v_gate
    v_ctrl, v_gate = np.meshgrid(table.v_ctrl, table.v_gate, indexing="ij")
    overdrive = np.round(v_ctrl - v_gate, 6)
    assert grid[overdrive >= 0.8].min() > 2 * grid[overdrive <= -0.3].max()


# direct simulation

HAND_DECK = """* varactor hand check, 120 um of sg13_lv_pmos at L = 0.25 um in 3-finger devices
.lib cornerMOSlv.lib mos_{mos}
.temp {temperature}
vwell well 0 {supply}
vctrl ctrl 0 {v_ctrl}
vgate gate 0 dc {v_gate} ac 1
xvar ctrl gate ctrl well sg13_lv_pmos w=6u l=0.25u ng=3 m=20 pre_layout=1 {rf}
.control
ac lin 1 7.3g 7.3g
let cgate = imag(-i(vgate)) / (2 * pi * 7.3e9)
let qgate = imag(-i(vgate)) / real(-i(vgate))
print cgate qgate
.endc
.end
"""


@pytest.mark.parametrize("card", varactor.CARDS)
@pytest.mark.parametrize("corner, v_gate, v_ctrl", [
    ("tt", 0.6, 1.2), ("ss", 0.3, 0.9), ("ff", 0.6, 0.0), ("tt", -0.4, 0.0), ("ff", -0.35, 0.6),
])
def test_table_against_direct_simulation(corner, v_gate, v_ctrl, card):
    deck = HAND_DECK.format(mos=corner, temperature=varactor.TEMPERATURES[corner], supply=varactor.SUPPLIES[corner],
                            v_gate=v_gate, v_ctrl=v_ctrl, rf="rfmode=1" if card == "rf" else "")
    # one folder a case, because xdist runs the cases of one corner side by side
    found = spice.values(spice.run(deck, RUN_DIR / f"{card}_{corner}_{v_gate:g}_{v_ctrl:g}"))
    table = varactor.load(corner, card=card)
    assert table.capacitance(v_gate, v_ctrl, 120) == pytest.approx(found["cgate"], rel=0.02)
    if card == "rf":
        assert table.quality(v_gate, v_ctrl) == pytest.approx(found["qgate"], rel=0.05)


def test_rf_table_holds_the_extra_capacitance_and_the_loss():
    # the rf card's capacitance geometry adds a sixth at the drawn 2 um fingers, and its Q is tens, not thousands
    for corner in varactor.CORNERS:
        plain, rf = varactor.load(corner), varactor.load(corner, card="rf")
        assert rf.capacitance(0.6, 1.2, 1) / plain.capacitance(0.6, 1.2, 1) == pytest.approx(1.17, abs=0.03)
        assert 5 < rf.quality(0.6, 1.2) < 15 < 1000 < plain.quality(0.6, 1.2)
        assert rf.group_fingers == plain.group_fingers == varactor.GROUP_FINGERS


# channel loss by hand

CHANNEL_DECK = """* varactor channel: conductance at 10 mV and gate capacitance on the plain card, Q on the rf card
.lib cornerMOSlv.lib mos_tt
.temp 27
vwell well 0 1.2
vsource source 0 1.2
vdrain drain 0 1.19
vbias bias 0 0.6
xchannel drain bias source well sg13_lv_pmos w=6u l=0.25u ng=3 m=1 pre_layout=1
vgate gate 0 dc 0.6 ac 1
xrf source gate source well sg13_lv_pmos w=6u l=0.25u ng=3 m=1 pre_layout=1 rfmode=1
.control
op
let gch = abs(i(vdrain)) / 0.01
let cch = @n.xchannel.nsg13_lv_pmos[cgg]
let vth = @n.xchannel.nsg13_lv_pmos[vth]
print gch cch vth
ac lin 1 7.3g 7.3g
let qrf = imag(-i(vgate)) / real(-i(vgate))
print qrf
.endc
.end
"""


def test_channel_q_by_hand():
    # 100 cm2/Vs at 0.2 V of overdrive, L = 0.25 um, 7.3 GHz: 12 x 0.01 x 0.2 / (4.587e10 x 6.25e-14)
    assert varactor.channel_q(0.01, 0.2, 0.25) == pytest.approx(8.372, rel=1e-3)
    assert varactor.channel_q(0.01, 0.2, 0.5) == pytest.approx(8.372 / 4, rel=1e-3)
    assert varactor.channel_mobility(2.8e-4, 8e-15, 0.2, 0.25) == pytest.approx(0.0109375, rel=1e-6)
    for arguments in ((0, 0.2, 0.25), (0.01, -0.1, 0.25), (0.01, 0.2, float("nan"))):
        with pytest.raises(ValueError, match="positive"):
            varactor.channel_q(*arguments)


def test_channel_q_against_the_rf_card():
    # tt, gate at 0.6 V, vctrl at 1.2 V, one drawn group of three fingers
    found = spice.values(spice.run(CHANNEL_DECK, RUN_DIR / "channel"))
    overdrive = 0.6 - found["vth"]
    mobility = varactor.channel_mobility(found["gch"], found["cch"], overdrive, varactor.LENGTH_UM)
    hand = varactor.channel_q(mobility, overdrive, varactor.LENGTH_UM)
    print(f"\nG {found['gch'] * 1e3:.3f} mS, C {found['cch'] * 1e15:.2f} fF, V_ov {overdrive:.3f} V, "
          f"mu {mobility * 1e4:.0f} cm2/Vs, hand Q {hand:.2f}, rf card Q {found['qrf']:.2f}")
    assert 0.1 < overdrive < 0.3 and 0.005 < mobility < 0.02
    assert hand == pytest.approx(found["qrf"], rel=0.3)


# instance lines

def test_instance_lines():
    plain = varactor.instance("XVP", "outp", "vctrl", "vdd", 180)
    assert plain == "XVP vctrl outp vctrl vdd sg13_lv_pmos w=6u l=0.25u ng=3 m=30 pre_layout=1"

    rf = varactor.instance("XVP", "outp", "vctrl", "vdd", 180, nqs=True, devices=25.75)
    assert rf == "XVP vctrl outp vctrl vdd sg13_lv_pmos w=6u l=0.25u ng=3 m=25.75 pre_layout=1 rfmode=1"

    whole = varactor.instance("xv", "g", "c", "b", 190, length_um=1, fingers_per_device=None, pre_layout=0)
    assert whole.endswith("w=190u l=1u ng=95 m=1 pre_layout=0")


@pytest.mark.parametrize("arguments, options, message", [
    (("MVP", "outp", "vctrl", "vdd", 190), {}, "start with X"),
    (("XVP", "outp", "vctrl", "vdd", 191), {}, "whole number"),
    (("XVP", "outp", "vctrl", "vdd", 0), {}, "whole number"),
    (("XVP", "outp", "vctrl", "vdd", 190), {}, "split"),
    (("XVP", "outp", "vctrl", "vdd", 180), {"devices": 0}, "positive"),
    (("XVP", "outp", "vctrl", "vdd", 180), {"pre_layout": 2}, "pre_layout"),
])
def test_instance_refuses(arguments, options, message):
    with pytest.raises(ValueError, match=message):
        varactor.instance(*arguments, **options)



# cap_cmim

def _kit_nominal():
    # cap_carea of section cap_typ in the kit's cornerCAP.lib, and CJSW of cmim_core in capacitors_mod.lib
    models = spice.pdk_root() / spice.PDK / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL", corners, re.S).group(1)
    per_area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    core = re.search(r"\.model cmim_core .*", (models / "capacitors_mod.lib").read_text()).group(0)
    per_perimeter = float(re.search(r"CJSW=(\S+?)\)", core).group(1))
    return per_area, per_perimeter


def test_cmim_against_kit_nominal():
    per_area, per_perimeter = _kit_nominal()
    assert per_area == 1.5e-15
    assert per_perimeter == 40e-18

    typical = varactor.cmim("tt")
    assert typical.per_area == pytest.approx(per_area, rel=1e-3)
    assert typical.per_perimeter == pytest.approx(per_perimeter, rel=1e-3)
    assert typical.capacitance(10, 10) == pytest.approx(151.6e-15, rel=1e-3)

    # wcs with the hot corner, bcs with the cold one, scaled by 1.1 and 0.9 on the area term only
    assert varactor.cmim("ss").per_area == pytest.approx(1.1 * per_area, rel=1e-3)
    assert varactor.cmim("ff").per_area == pytest.approx(0.9 * per_area, rel=1e-3)
    assert varactor.cmim("wcs") == varactor.cmim("ss")
    assert varactor.cmim("ss").cap_corner == "wcs"


def test_cmim_fit_recovers_geometry(tmp_path):
    write_fake_cmim(tmp_path)
    fake = varactor.cmim("ff", directory=tmp_path)
    assert fake.per_area == 1.35e-15
    assert fake.capacitance(20, 5) == pytest.approx(100 * 1.35e-15 + 50 * 4e-17)
