"""Tests of the varactors' move to the RF card: finding them by their terminals, the rewrite and the match."""

import json
import math
import re
from pathlib import Path

import pytest

from duibias import rfcard, spice

ROOT = Path(__file__).resolve().parents[1]
RECORDED_TEXT = (ROOT / "netlists" / "vco.spice").read_text()
RECORDED = json.loads((ROOT / "netlists" / "vco.json").read_text())["varactor"]

# the cases below hold the varactor of an earlier record, 27 groups of three 2.025 um fingers a side, in the
# shipped netlist, so that they do not move with the sizing
TABLE = {"devices": 27, "device_w_um": 6.075, "group_fingers": 3, "l_um": 0.25}
SHIPPED = re.sub(r"(?m)^(XV[PN] vctrl (?:out|bus)[pn] vctrl vdd sg13_lv_pmos) w=.*$",
                 r"\1 w=6.075u l=0.25u ng=3 m=27 pre_layout=1", RECORDED_TEXT)
# the same groups with their gates on the tank nodes, the form of the records before the varactor network
ON_TANK = re.sub(r"(?m)^(XV([PN]) vctrl )bus[pn]", lambda match: match.group(1) + "out" + match.group(2).lower(), SHIPPED)

# an extracted core: wire resistors cut vctrl, outp and outn into pieces, LVS rounds w to 10 nm
HEAD = """* vco extracted
.subckt vco vdd vss en vctrl outp outn iref
R1 vctrl vctrl__1 0.42
R2 vctrl__1 vctrl__2 0.38 tc1=0.0035
R3 outp outp__1 0.21
R4 outn__1 outn 0.21 tc1=0.0035
XM1 outp__1 outn__1 s vss sg13_lv_nmos w=64u l=0.13u ng=32 pre_layout=0
XM3 outp__1 outn__1 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64 pre_layout=0
"""
TAIL = ".ends vco\n"
GROUP = "w=6.08u l=0.25u ng=3 as=0.61p ad=0.61p ps=7.6u pd=7.6u pre_layout=0"
MERGED = "w=164.03u l=0.25u ng=81 as=16.47p ad=16.47p ps=205.2u pd=205.2u pre_layout=0"


def groups(side, gate, count=27):
    """`count` groups of one side as separate lines, drain and source on two pieces of vctrl, every third
    one with a continuation line."""
    lines = []
    for index in range(count):
        drain, source = ("vctrl__1", "vctrl__2") if index % 2 else ("vctrl__2", "vctrl")
        if index % 3:
            lines.append(f"X{side}{index} {drain} {gate} {source} vdd sg13_lv_pmos {GROUP} m=1")
        else:
            lines.append(f"X{side}{index} {drain} {gate} {source} vdd sg13_lv_pmos\n+ {GROUP}")
    return "\n".join(lines) + "\n"


SPLIT = HEAD + groups("a", "outp__1") + groups("b", "outn__1") + TAIL
ONE_DEVICE = (HEAD + f"XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos {MERGED}\n"
              f"XM$8 vctrl__2 outn vctrl__1 vdd sg13_lv_pmos {MERGED}\n" + TAIL)


def names(found):
    return {side: [line.name for line in lines] for side, lines in found.items()}


# AC-coupled gates: three groups a side, each gate coupled to its tank node by its own cap_cmim, the gates of
# a side on one bus behind a filter
BUS_TABLE = {"devices": 3, "device_w_um": 5.925, "group_fingers": 3, "l_um": 0.25}


def coupled(side, node, bus, count=3):
    lines = []
    for index in range(count):
        lines += [f"XV{side}{index} vctrl {bus} vctrl vdd sg13_lv_pmos w=5.925u l=0.25u ng=3 pre_layout=1",
                  f"XCC{side}{index} {node} {bus} cap_cmim w=7.77u l=7.77u"]
    lines += [f"XRF{side} {bus} hold{side} vss rhigh w=1.0u l=1.92u",
              f"XCF{side} hold{side} vss cap_cmim w=11.175u l=11.175u"]
    return "\n".join(lines) + "\n"


BUSES = (".subckt vco vdd vss en vctrl outp outn iref\n"
         "XL la lb vss inductor2 w=14.0u s=2.1u d=127.955u nr_r=2\n"
         "RWP outp la 1 tc1=0.0035\nRWN outn lb 1 tc1=0.0035\n"
         + coupled("p", "la", "busp") + coupled("n", "outn", "busn") + ".ends vco\n")


# finding by terminals

def test_the_shipped_netlist_holds_one_line_a_side():
    found = rfcard.find_varactors(SHIPPED, TABLE)
    assert names(found) == {"XVP": ["XVP"], "XVN": ["XVN"]}
    assert found["XVP"][0].groups == found["XVN"][0].groups == 27


def test_split_nets_are_resolved_through_the_wire_resistors():
    found = rfcard.find_varactors(SPLIT, TABLE)
    assert names(found) == {"XVP": [f"Xa{index}" for index in range(27)], "XVN": [f"Xb{index}" for index in range(27)]}
    assert all(line.groups == 1 and line.merged == 1 for lines in found.values() for line in lines)


def test_names_and_case_do_not_matter():
    text = ON_TANK.replace("XVP vctrl outp vctrl", "XC1 VCTRL OutP Vctrl").replace("XVN vctrl", "xvco.m2 vctrl")
    text = text.replace("sg13_lv_pmos w=6.075u l=0.25u ng=3 m=27", "SG13_LV_PMOS W=6.075U L=0.25U NG=3 M=27")
    assert names(rfcard.find_varactors(text, TABLE)) == {"XVP": ["XC1"], "XVN": ["xvco.m2"]}


def test_a_merged_device_holds_its_drawn_groups():
    found = rfcard.find_varactors(ONE_DEVICE, TABLE)
    assert [(line.name, line.groups, line.merged) for side in rfcard.KINDS for line in found[side]] == [
        ("XM$7", 27, 27), ("XM$8", 27, 27)]


def test_merged_devices_with_m_count_both():
    text = ONE_DEVICE.replace(f"XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos {MERGED}",
                              "XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos w=54.675u l=0.25u ng=27 m=3")
    found = rfcard.find_varactors(text, TABLE)
    assert (found["XVP"][0].groups, found["XVP"][0].merged) == (27, 9)


def test_coupled_gates_count_for_the_tank_node_of_their_bus():
    found = rfcard.find_varactors(BUSES, BUS_TABLE)
    assert names(found) == {"XVP": ["XVp0", "XVp1", "XVp2"], "XVN": ["XVn0", "XVn1", "XVn2"]}
    # a line without m= is one group
    assert all(line.groups == 1 and line.merged == 1 for lines in found.values() for line in lines)
    assert {line.bus for line in found["XVP"]} == {"busp"} and {line.bus for line in found["XVN"]} == {"busn"}
    assert rfcard.gate_phases(found["XVP"]) == rfcard.BUS_PHASES


def test_gates_on_the_tank_nodes_keep_the_tank_bias():
    found = rfcard.find_varactors(ON_TANK, TABLE)
    assert all(line.bus == "" for lines in found.values() for line in lines)
    assert rfcard.gate_phases(found["XVN"]) == rfcard.GATE_PHASES


def test_coupled_gates_are_matched_about_0_v():
    deck, cases = rfcard.capacitance_deck(rfcard.find_varactors(BUSES, BUS_TABLE), "header.spice")
    assert "dc -0.35 ac 1" in deck and "dc 1.1 ac 1" not in deck
    assert sorted({gate for _, _, gate, _ in cases}) == sorted(set(rfcard.BUS_PHASES))
    deck, _ = rfcard.capacitance_deck(rfcard.find_varactors(ON_TANK, TABLE), "header.spice")
    assert "dc 1.1 ac 1" in deck and "dc -0.35 ac 1" not in deck


def test_rewrite_of_coupled_gates_keeps_the_capacitors():
    text = rfcard.rf_netlist(BUSES, {"XVP": 0.8, "XVN": 0.7}, BUS_TABLE)
    assert "XVp1 vctrl busp vctrl vdd sg13_lv_pmos w=5.925u l=0.25u ng=3 pre_layout=1 m=0.8 rfmode=1" in text
    assert "XVn2 vctrl busn vctrl vdd sg13_lv_pmos w=5.925u l=0.25u ng=3 pre_layout=1 m=0.7 rfmode=1" in text
    assert "XCCn2 outn busn cap_cmim w=7.77u l=7.77u" in text
    assert {side: len(lines) for side, lines in rfcard.rf_lines(text).items()} == {"XVP": 3, "XVN": 3}


@pytest.mark.parametrize("text, message", [
    (BUSES.replace("XCCn1 outn busn", "XCCn1 outp busn"),
     "XVn0 has its gate on the bus busn, whose cap_cmim capacitors reach both outp and outn"),
    (re.sub(r"(?m)^XCCn\d.*\n", "", BUSES), "XVn0 has drain vctrl and source vctrl on vctrl but its gate on busn, "
                                            "which is neither outp nor outn nor a bus"),
    (BUSES.replace("XVn2 vctrl busn", "XVn2 vctrl holdn"), "XVn2 .* its gate on holdn, which is neither"),
    (BUSES.replace("XVn2 vctrl busn", "XVn2 vctrl outn"), "XVN side holds gates both on its tank node and on a bus"),
    (BUSES.replace("XCCp0 la busp cap_cmim", "XCCp0 la cap_cmim"), "XCCp0 needs both plates ahead of cap_cmim"),
    (BUSES.replace("XVp2 vctrl", "* XVp2 vctrl"), "XVP side holds 2 varactor groups"),
])
def test_coupled_gates_refuse(text, message):
    with pytest.raises(rfcard.NetlistError, match=message):
        rfcard.find_varactors(text, BUS_TABLE)


def test_resistors_of_another_subcircuit_join_nothing():
    other = ".subckt other vctrl outp\nR9 vctrl vctrl__1 0.1\nR8 outp outp__1 0.1\n.ends other\n"
    text = other + SPLIT.replace("R1 vctrl vctrl__1 0.42\n", "")
    with pytest.raises(rfcard.NetlistError, match="no varactor"):
        rfcard.find_varactors(text, TABLE)


@pytest.mark.parametrize("text, message", [
    (SPLIT.replace("Xa26 ", "* Xa26 "), r"XVP side holds 26 varactor groups"),
    (SPLIT.replace("Xb26 vctrl__2 outn__1", "Xb27 vctrl__2 outn__1 vctrl vdd sg13_lv_pmos\n+ " + GROUP +
                   "\nXb26 vctrl__2 outn__1"), r"XVN side holds 28 varactor groups"),
    (ONE_DEVICE.replace("w=164.03u l=0.25u ng=81 as", "w=158u l=0.25u ng=78 as", 1), "holds 26 varactor"),
    # gate and vctrl swapped on one side: its devices no longer sit on vctrl
    (SPLIT.replace("Xa5 vctrl__1 outp__1 vctrl__2", "Xa5 outp__1 vctrl__1 outp").replace(
        "Xa12 vctrl__2 outp__1 vctrl ", "Xa12 outp__1 vctrl__2 outp "), "XVP side holds 25"),
    (ON_TANK.replace("XVP vctrl outp vctrl", "XVP outp vctrl outp").replace("XVN vctrl outn vctrl",
                                                                            "XVN outn vctrl outn"), "no varactor"),
    (SPLIT.replace("Xb3 vctrl__1 outn__1", "Xb3 vctrl__1 vss"), "Xb3 has drain vctrl__1 and source vctrl__2 on "
                                                                "vctrl but its gate on vss"),
    (SPLIT.replace("R3 outp outp__1 0.21", "R3 outp vctrl__2 0.21"), "join vctrl, outp and outn"),
    (SHIPPED.replace("sg13_lv_pmos w=6.075u", "sg13_lv_nmos w=6.075u"), "no varactor"),
    (ON_TANK.replace("XVN vctrl outn vctrl vdd", "XVN vctrl outn vctrl"), "needs drain, gate, source and well"),
    ("* nothing\n.subckt vco vdd vctrl outp outn\nR1 outp outn 1k\n.ends vco\n", "no varactor"),
    ("", "no varactor"),
])
def test_finding_refuses(text, message):
    with pytest.raises(rfcard.NetlistError, match=message):
        rfcard.find_varactors(text, TABLE)


@pytest.mark.parametrize("old, new, message", [
    ("l=0.25u ng=3 m=27", "l=0.2526u ng=3 m=27", "l 0.2526 um"),
    ("l=0.25u ng=3 m=27", "l=0.2474u ng=3 m=27", "l 0.2474 um"),
    ("w=6.075u l=0.25u", "w=6.14u l=0.25u", r"fingers of 2.047 um \(w/ng\)"),
    ("w=6.075u l=0.25u", "w=6.01u l=0.25u", "fingers of 2.003 um"),
    ("w=6.075u l=0.25u ng=3 m=27", "w=8.1u l=0.25u ng=4 m=27", "ng=4, not a whole number of 3-finger groups"),
    ("w=6.075u l=0.25u ng=3 m=27", "w=2.025u l=0.25u ng=1 m=27", "ng=1, not a whole number"),
    ("ng=3 m=27", "ng=3 m=27.5", "m=27.5, not a whole number"),
    ("ng=3 m=27", "ng=3 m=27 m=27", "2 m= parameters"),
    ("ng=3 m=27", "ng=3 m=4x5", "'m=4x5' is not a parameter"),
    ("ng=3 m=27", "ng=3 m=0", "m=0, which must be positive"),
    ("l=0.25u", "l=", "'l=' is not"),
    ("w=6.075u l=0.25u", "l=0.25u", "no w="),
])
def test_geometry_off_the_drawn_group_fails(old, new, message):
    xvn = next(line for line in ON_TANK.splitlines() if line.startswith("XVN"))
    text = ON_TANK.replace(xvn, xvn.replace(old, new))
    assert text != ON_TANK
    with pytest.raises(rfcard.NetlistError, match=message):
        rfcard.find_varactors(text, TABLE)


@pytest.mark.parametrize("width, length", [(6.13, 0.2524), (6.02, 0.2476)])
def test_geometry_just_inside_holds(width, length):
    text = ON_TANK.replace("XVN vctrl outn vctrl vdd sg13_lv_pmos w=6.075u l=0.25u",
                           f"XVN vctrl outn vctrl vdd sg13_lv_pmos w={width}u l={length}u")
    assert rfcard.find_varactors(text, TABLE)["XVN"][0].groups == 27


@pytest.mark.parametrize("table, message", [
    ({key: value for key, value in TABLE.items() if key != "group_fingers"}, "lacks a number: 'group_fingers'"),
    (dict(TABLE, devices="many"), "lacks a number"),
    (dict(TABLE, l_um=0), "not positive"),
    (dict(TABLE, devices=27.5), "devices is 27.5, not a whole number"),
    (None, "not a table"),
])
def test_a_garbled_varactor_table_fails(table, message):
    with pytest.raises(rfcard.NetlistError, match=message):
        rfcard.find_varactors(SHIPPED, table)


# rewrite

def rewritten(text, scale=0.8):
    return [line for line in rfcard.rf_netlist(text, {"XVP": scale, "XVN": scale}, TABLE).splitlines()
            if "rfmode=1" in line]


def test_rewrite_keeps_every_other_line():
    text = rfcard.rf_netlist(SPLIT, {"XVP": 0.8, "XVN": 0.7}, TABLE)
    kept = [line for line in text.splitlines() if "sg13_lv_pmos" not in line and not line.startswith("+")]
    assert kept == [line for line in SPLIT.splitlines() if "sg13_lv_pmos" not in line and not line.startswith("+")]
    assert "XM3 outp__1 outn__1 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64 pre_layout=0" in text


def test_rewrite_of_split_nets_scales_every_line():
    lines = rfcard.rf_netlist(SPLIT, {"XVP": 0.8, "XVN": 0.7}, TABLE).splitlines()
    rf = [line for line in lines if "rfmode=1" in line]
    assert len(rf) == 54 and not any(line.startswith("+") for line in lines)
    assert f"Xa0 vctrl__2 outp__1 vctrl vdd sg13_lv_pmos {GROUP} m=0.8 rfmode=1" in rf
    assert f"Xa1 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos {GROUP} m=0.8 rfmode=1" in rf
    assert f"Xb1 vctrl__1 outn__1 vctrl__2 vdd sg13_lv_pmos {GROUP} m=0.7 rfmode=1" in rf


def test_rewrite_splits_a_merged_device_into_its_groups():
    assert rewritten(ONE_DEVICE) == [
        "XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos w=6.075u l=0.25u ng=3 as=0.61p ad=0.61p ps=7.6u pd=7.6u "
        "pre_layout=0 m=21.6 rfmode=1",
        "XM$8 vctrl__2 outn vctrl__1 vdd sg13_lv_pmos w=6.075u l=0.25u ng=3 as=0.61p ad=0.61p ps=7.6u pd=7.6u "
        "pre_layout=0 m=21.6 rfmode=1"]


def test_rewrite_of_a_merged_device_with_m_keeps_m_in_place():
    text = ONE_DEVICE.replace(f"XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos {MERGED}",
                              "XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos w=54.675u l=0.25u ng=27 m=3 "
                              "as=5.49e-12 rfmode=0")
    assert rewritten(text)[0] == ("XM$7 vctrl__1 outp__1 vctrl__2 vdd sg13_lv_pmos w=6.075u l=0.25u ng=3 m=21.6 "
                                  "as=6.1e-13 rfmode=1")


def test_rewrite_of_the_shipped_netlist():
    assert rewritten(SHIPPED, 0.75) == [
        "XVP vctrl busp vctrl vdd sg13_lv_pmos w=6.075u l=0.25u ng=3 m=20.25 pre_layout=1 rfmode=1",
        "XVN vctrl busn vctrl vdd sg13_lv_pmos w=6.075u l=0.25u ng=3 m=20.25 pre_layout=1 rfmode=1"]


def test_rewrite_refuses_what_finding_refuses():
    with pytest.raises(rfcard.NetlistError, match="XVP side holds 26"):
        rfcard.rf_netlist(SPLIT.replace("Xa26 ", "* Xa26 "), {"XVP": 0.8, "XVN": 0.8}, TABLE)


# capacitance match: the worst side and the limit

@pytest.mark.parametrize("errors, worst", [({"XVP": 0.3, "XVN": -0.5}, -0.5), ({"XVP": -0.5, "XVN": 0.3}, -0.5),
                                           ({"XVP": 0.7, "XVN": -0.2}, 0.7), ({"XVP": -0.2, "XVN": 0.7}, 0.7)])
def test_the_worst_side_is_the_larger_error_with_its_sign(errors, worst):
    assert rfcard.worst_error(errors) == worst


@pytest.mark.parametrize("error", [0.99, -0.99, 0.0])
def test_a_match_just_inside_holds(error):
    rfcard.check_match(error)


@pytest.mark.parametrize("error", [1.01, -1.01, math.nan, math.inf])
def test_a_match_just_outside_fails(error):
    with pytest.raises(rfcard.MatchError, match="outside 1 %"):
        rfcard.check_match(error)


def test_rf_lines_need_the_rf_card():
    rf = rfcard.rf_netlist(SPLIT, {"XVP": 0.8, "XVN": 0.8}, TABLE)
    assert {side: len(lines) for side, lines in rfcard.rf_lines(rf).items()} == {"XVP": 27, "XVN": 27}
    with pytest.raises(rfcard.NetlistError, match="XVN of the rewritten netlist is not on the RF card"):
        rfcard.rf_lines(ON_TANK.replace("pre_layout=1\nXVN", "pre_layout=1 rfmode=1\nXVN"))
    with pytest.raises(rfcard.NetlistError, match="no varactor on its XVN side"):
        rfcard.rf_lines(rewritten(ON_TANK)[0])


# capacitance match, against the kit at tt

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rfcard")
    header = folder / "header.spice"
    header.write_text("* tt\n" + spice.model_lines("tt", "typ") + "\n.temp 27\n.param vdd=1.2\n")
    scales = rfcard.capacitance_scales(rfcard.find_varactors(SHIPPED, TABLE), header, folder / "scale")
    return folder, header, scales


def test_the_shipped_netlist_matches_within_the_limit(kit):
    folder, header, _ = kit
    scales = rfcard.capacitance_scales(rfcard.find_varactors(RECORDED_TEXT, RECORDED), header, folder / "recorded")
    rf = rfcard.rf_netlist(RECORDED_TEXT, scales, RECORDED)
    errors = rfcard.capacitance_match(RECORDED_TEXT, rf, RECORDED, header, folder / "shipped")
    assert set(errors) == {"XVP", "XVN"} and abs(rfcard.worst_error(errors)) < 1
    rfcard.check_match(rfcard.worst_error(errors))


def test_a_merged_device_matches_once_split(kit):
    folder, header, _ = kit
    varactors = rfcard.find_varactors(ONE_DEVICE, TABLE)
    scales = rfcard.capacitance_scales(varactors, header, folder / "merged_scale")
    errors = rfcard.capacitance_match(ONE_DEVICE, rfcard.rf_netlist(ONE_DEVICE, scales, TABLE), TABLE, header,
                                      folder / "merged")
    assert abs(rfcard.worst_error(errors)) < 1


def test_a_wrong_m_fails(kit):
    folder, header, scales = kit
    rf = rfcard.rf_netlist(SHIPPED, scales, TABLE)
    # m 10 % high on the XVN side only
    xvn = next(line for line in rf.splitlines() if line.startswith("XVN"))
    multiplier = float(re.search(r" m=(\S+)", xvn).group(1))
    wrong = rf.replace(xvn, xvn.replace(f" m={multiplier:.6g}", f" m={multiplier * 1.1:.6g}"))
    assert wrong != rf
    errors = rfcard.capacitance_match(SHIPPED, wrong, TABLE, header, folder / "wrong")
    assert errors["XVN"] == pytest.approx(10, abs=1) and abs(errors["XVP"]) < 1
    with pytest.raises(rfcard.MatchError):
        rfcard.check_match(rfcard.worst_error(errors))


def test_coupled_gates_match_within_the_limit(kit):
    folder, header, _ = kit
    scales = rfcard.capacitance_scales(rfcard.find_varactors(BUSES, BUS_TABLE), header, folder / "bus_scale")
    rf = rfcard.rf_netlist(BUSES, scales, BUS_TABLE)
    errors = rfcard.capacitance_match(BUSES, rf, BUS_TABLE, header, folder / "bus")
    assert set(errors) == {"XVP", "XVN"} and abs(rfcard.worst_error(errors)) < 1
    assert 0.5 < scales["XVP"] < 1.2 and scales["XVN"] == pytest.approx(scales["XVP"], rel=1e-6)
    # the same groups with their gates on the tank nodes, matched at the tank's bias, take another factor
    direct = BUSES.replace("busp", "la").replace("busn", "outn")
    tank = rfcard.capacitance_scales(rfcard.find_varactors(direct, BUS_TABLE), header, folder / "bus_direct")
    assert abs(scales["XVP"] / tank["XVP"] - 1) > 0.005


@pytest.mark.parametrize("text, message", [(SHIPPED, "not on the RF card"), (HEAD + TAIL, "no varactor")])
def test_a_rewritten_netlist_without_rf_lines_fails(kit, text, message):
    folder, header, _ = kit
    with pytest.raises(rfcard.NetlistError, match=message):
        rfcard.capacitance_match(SHIPPED, text, TABLE, header, folder / "none")
