"""Tests of the tune_rf command: the varactor rewrite, the capacitance scaling and the sweep."""

import json
from pathlib import Path

import pytest

from duibias import render, spice, tune_rf

ROOT = Path(__file__).resolve().parents[1]
STOP_NS = render.TUNE["stop_ns"]
SHIPPED_TABLE = json.loads((ROOT / "netlists" / "vco.json").read_text())["varactor"]

VCO = """.subckt fake_vco vdd vctrl outp outn
XL outp outn vss inductor2 w=14u s=2.1u d=127.955u nr_r=2
XVP vctrl outp vctrl vdd sg13_lv_pmos w=4.0u l=0.25u ng=2 m=45 pre_layout=1
XVN vctrl outn vctrl vdd sg13_lv_pmos w=4.0u l=0.25u ng=2 m=45 pre_layout=1
XM3 outp outn vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64
.ends fake_vco
"""
XVP = VCO.splitlines()[2]
# the fake core's varactor, 45 groups a side of two 2 um fingers
TABLE = {"devices": 45, "device_w_um": 4.0, "group_fingers": 2, "l_um": 0.25}


def varactor_lines(text):
    return [line for line in text.splitlines() if line.split() and line.split()[0].lower().endswith(("xvp", "xvn"))]


# rewrite

def test_rewrite_moves_both_varactors_to_the_rf_card():
    lines = tune_rf.rf_netlist(VCO, {"XVP": 0.75, "XVN": 0.5}, TABLE).splitlines()
    assert lines[2] == "XVP vctrl outp vctrl vdd sg13_lv_pmos w=4.0u l=0.25u ng=2 m=33.75 pre_layout=1 rfmode=1"
    assert lines[3] == "XVN vctrl outn vctrl vdd sg13_lv_pmos w=4.0u l=0.25u ng=2 m=22.5 pre_layout=1 rfmode=1"
    assert [lines[index] for index in (0, 1, 4, 5)] == [VCO.splitlines()[index] for index in (0, 1, 4, 5)]


def test_rewrite_of_an_extracted_netlist():
    text = (".subckt vco_top vdd vctrl outp outn\n"
            "Xvco.XVN vctrl outn vctrl vdd sg13_lv_pmos w=4.2u l=0.25u ng=2 m=4.5e1\n"
            "+ as=0.4p ad=0.3p ps=5.1u pd=4.4u pre_layout=0 rfmode=0\n"
            "xvco/xvp vctrl outp vctrl vdd sg13_lv_pmos w=4.2u l=0.25u ng=2 m=45 pre_layout=0\n"
            ".ends vco_top\n")
    lines = varactor_lines(tune_rf.rf_netlist(text, {"XVP": 0.8, "XVN": 0.8}, dict(TABLE, device_w_um=4.2)))
    assert lines == ["Xvco.XVN vctrl outn vctrl vdd sg13_lv_pmos w=4.2u l=0.25u ng=2 m=36 as=0.4p ad=0.3p ps=5.1u "
                     "pd=4.4u pre_layout=0 rfmode=1",
                     "xvco/xvp vctrl outp vctrl vdd sg13_lv_pmos w=4.2u l=0.25u ng=2 m=36 pre_layout=0 rfmode=1"]


def test_varactors_are_found_by_their_terminals_not_their_names():
    text = VCO.replace("XVP", "XCP").replace("XVN", "XCN")
    lines = [line for line in tune_rf.rf_netlist(text, {"XVP": 0.75, "XVN": 0.5}, TABLE).splitlines()
             if "rfmode=1" in line]
    assert [line.split()[0] for line in lines] == ["XCP", "XCN"] and "m=22.5" in lines[1]


@pytest.mark.parametrize("text, message", [
    (VCO.replace("XVP", "XC").replace("XVN", "XD").replace("vctrl outp vctrl", "vdd outp vdd").replace(
        "vctrl outn vctrl", "vdd outn vdd"), "holds no varactor"),
    (VCO.replace(XVP, XVP + "\n" + XVP.replace("XVP", "xdummy_XVP")), r"XVP side holds 90 varactor groups"),
    (VCO.replace("XVN vctrl outn", "XVN vctrl outp"), r"XVP side holds 90 varactor groups \(XVP, XVN\)"),
    (VCO.replace("XVP vctrl outp vctrl", "XVP vctrl outp vdd"), "XVP side holds 0 varactor groups"),
    (VCO.replace(" m=45 pre_layout=1\nXVN", " pre_layout=1\nXVN"), "XVP side holds 1 varactor group"),
    (VCO.replace("m=45 pre_layout=1\nXVN", "m=4x5 pre_layout=1\nXVN"), "'m=4x5' is not a parameter"),
    (VCO.replace("w=4.0u l=0.25u ng=2 m=45 pre_layout=1\nXVN", "w=4.0u l=0.25u ng=2 m=0 pre_layout=1\nXVN"),
     "must be positive"),
    (VCO.replace("l=0.25u ng=2 m=45 pre_layout=1\nXVN", "l= ng=2 m=45 pre_layout=1\nXVN"), "'l=' is not"),
    (VCO.replace("outp vctrl vdd sg13_lv_pmos", "outp vctrl vdd sg13_lv_nmos"), "XVP side holds 0"),
])
def test_rewrite_refuses(text, message):
    with pytest.raises(tune_rf.NetlistError, match=message):
        tune_rf.rf_netlist(text, {"XVP": 0.75, "XVN": 0.75}, TABLE)


# capacitance scaling, against the kit

def test_scaled_rf_group_holds_the_signed_off_capacitance(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + spice.model_lines("tt", "typ") + "\n.temp 27\n.param vdd=1.2\n")
    # the shipped varactor lines, three-finger groups
    shipped = (ROOT / "netlists" / "vco.spice").read_text()
    scales = tune_rf.capacitance_scales(tune_rf.find_varactors(shipped, SHIPPED_TABLE), header, tmp_path / "scale")
    assert 0.5 < scales["XVP"] < 1 and scales["XVN"] == scales["XVP"]

    # both whole varactors side by side at each gate voltage of the swing, as drawn on the signed-off card
    # against the scaled m on the RF card, averaged over the swing
    signed_off = varactor_lines(shipped)[0].split(maxsplit=5)[5]
    rf = varactor_lines(tune_rf.rf_netlist(shipped, scales, SHIPPED_TABLE))[0].split(maxsplit=5)[5]
    lines = ["* scaled RF varactor against the signed-off one at 10 MHz", f'.include "{header}"',
             "vwell well 0 1.2", "vctl ctl 0 1.2"]
    for index, gate in enumerate(tune_rf.GATE_PHASES):
        lines += [f"vgq{index} gq{index} 0 dc {gate} ac 1", f"xq{index} ctl gq{index} ctl well {signed_off}",
                  f"vgr{index} gr{index} 0 dc {gate} ac 1", f"xr{index} ctl gr{index} ctl well {rf}"]
    lines += [".control", "set numdgt=10", "ac lin 1 10e6 10e6"]
    for index in range(len(tune_rf.GATE_PHASES)):
        lines += [f"let cq{index} = imag(-i(vgq{index})) / (2 * pi * 10e6)",
                  f"let cr{index} = imag(-i(vgr{index})) / (2 * pi * 10e6)", f"print cq{index} cr{index}"]
    found = spice.values(spice.run("\n".join(lines + [".endc", ".end", ""]), tmp_path / "direct"))
    count = len(tune_rf.GATE_PHASES)
    signed_off = sum(found[f"cq{index}"] for index in range(count)) / count
    scaled = sum(found[f"cr{index}"] for index in range(count)) / count
    assert "rfmode=1" in rf and scaled == pytest.approx(signed_off, rel=0.01)
    # a match at 0.6 V alone would be another factor
    assert abs(found["cr0"] / found["cq0"] - 1) > 0.001


@pytest.mark.parametrize("target", [0.4e-15, 1.3e-15])
def test_a_capacitance_outside_the_scales_fails(target):
    capacitances = [scale * 1e-15 for scale in tune_rf.SCALES]
    assert tune_rf.scale_factor(0.75e-15, capacitances) == pytest.approx(0.75)
    with pytest.raises(tune_rf.ScalingError, match="outside"):
        tune_rf.scale_factor(target, capacitances)


# band

@pytest.mark.parametrize("ratio", [0.9905, 1.0095])
def test_band_holds_just_inside(ratio):
    tune_rf.check_band(7.0 * ratio, 7.0)


@pytest.mark.parametrize("ratio", [0.9895, 1.0105])
def test_band_fails_just_outside(ratio):
    with pytest.raises(tune_rf.BandError):
        tune_rf.check_band(7.0 * ratio, 7.0)


# the command, on fake decks

def fake_deck(name, ghz, amplitude=0.6, write=None):
    """A deck that writes a sine of `ghz` about 0.6 V and a steady supply current, as NAME.txt."""
    return (f"* fake tune_rf {name}\n"
            f"Vp outp 0 sin(0.6 {amplitude} {ghz}G)\n"
            f"Vn outn 0 0.6\n"
            f"Vdd vdd 0 {{vdd}}\n"
            f"Rdd vdd 0 1k\n"
            f".control\n"
            f"tran 5p {STOP_NS}n 0 5p\n"
            f"let vdiff = v(outp) - v(outn)\n"
            f"let idd = -i(vdd)\n"
            f"let vcm = (v(outp) + v(outn)) / 2\n"
            f"{write or f'wrdata {name}.txt vdiff idd vcm'}\n"
            f".endc\n.end\n")


MATCHED = []


def fake_match(errors):
    def measure(drawn, rewritten, varactor, header, folder):
        MATCHED.append((drawn, rewritten, varactor))
        return errors
    return measure


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    monkeypatch.setattr(tune_rf, "capacitance_scales", lambda varactors, header, folder: {"XVP": 0.75, "XVN": 0.75})
    monkeypatch.setattr(tune_rf, "capacitance_match", fake_match({"XVP": 0.2, "XVN": -0.3}))
    MATCHED.clear()
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(VCO)
    decks = []
    for index, ghz in enumerate((7.4, 7.3, 7.2, 7.1, 7.0)):
        deck = tmp_path / f"tune_rf{index}.sp"
        deck.write_text(fake_deck(deck.stem, ghz))
        decks.append(deck)
    reference = tmp_path / "tune_rf_ref.sp"
    reference.write_text(fake_deck(reference.stem, 7.02))
    (tmp_path / "vco.json").write_text(json.dumps({"varactor": dict(TABLE, w_um=164.025)}))
    return tmp_path, header, netlist, decks, reference


def arguments(folder, header, netlist, decks, reference):
    return [*map(str, decks), "--reference", str(reference), "--dir", str(folder / "run"), "--header", str(header),
            "--netlist", str(netlist), "--jobs", "3", "--corner", "tt", "--record", str(folder / "vco.json")]


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_sweep_prints_its_figures(inputs, capsys):
    assert tune_rf.main(arguments(*inputs)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["f_ghz_0"] == pytest.approx(7.4, rel=1e-3) and figures["f_low_ghz"] == pytest.approx(7.0, rel=1e-3)
    assert figures["f_low_ref_ghz"] == pytest.approx(7.02, rel=1e-3)
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=1e-2) and figures["idd_core_ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["scale_xvp"] == figures["scale_xvn"] == 0.75
    assert figures["c_scale_err_pct"] == -0.3
    rewritten = (inputs[0] / "run" / tune_rf.RF_NETLIST).read_text()
    assert "m=33.75 pre_layout=1 rfmode=1" in rewritten
    # the match is measured on the file as written, against the netlist as given
    assert MATCHED == [(VCO, rewritten, dict(TABLE, w_um=164.025))]


@pytest.mark.parametrize("errors, worst", [({"XVP": 0.4, "XVN": -1.05}, -1.05), ({"XVP": 1.05, "XVN": -0.4}, 1.05)])
def test_a_capacitance_mismatch_fails_with_its_figures(inputs, capsys, monkeypatch, errors, worst):
    monkeypatch.setattr(tune_rf, "capacitance_match", fake_match(errors))
    assert tune_rf.main(arguments(*inputs)) == 1
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["c_scale_err_pct"] == worst and figures["f_low_ghz"] == pytest.approx(7.0, rel=1e-3)
    assert "from the drawn group's, outside 1 %" in output.err


def test_a_capacitance_match_just_inside_holds(inputs, capsys, monkeypatch):
    monkeypatch.setattr(tune_rf, "capacitance_match", fake_match({"XVP": -0.95, "XVN": 0.95}))
    assert tune_rf.main(arguments(*inputs)) == 0
    assert abs(printed(capsys.readouterr().out)["c_scale_err_pct"]) == 0.95


@pytest.mark.parametrize("record, message", [
    (None, "does not exist"),
    ("{ garbled", "sizing record"),
    (json.dumps({"core": {}}), "sizing record"),
    (json.dumps({"varactor": {"w_um": 164.025}}), "varactor table lacks a number: 'devices'"),
    (json.dumps({"varactor": dict(TABLE, w_um=164.025), "network": {"filter": {"r": {"ohm": 3000}}}}),
     "network table lacks a number at coupling.c_ff"),
])
def test_a_missing_or_garbled_record_fails(inputs, capsys, record, message):
    path = inputs[0] / "vco.json"
    if record is None:
        path.unlink()
    else:
        path.write_text(record)
    assert tune_rf.main(arguments(*inputs)) == 2
    assert message in capsys.readouterr().err


def test_a_record_with_a_network_puts_the_coupled_loss_across_the_tank(inputs, capsys):
    network = {"coupling": {"c_ff": 91.8}, "filter": {"r": {"ohm": 2998.8}}}
    (inputs[0] / "vco.json").write_text(json.dumps({"varactor": dict(TABLE, w_um=164.025), "network": network}))
    assert tune_rf.main(arguments(*inputs)) == 0
    # the fake reference swings 1.2 Vpp at 7.02 GHz
    coupled = tune_rf.loss_resistance("tt", 164.025, 1.2, 0.6, 7.02, network=network, devices=45)
    assert printed(capsys.readouterr().out)["ref_ohm"] == pytest.approx(coupled, rel=tune_rf.REFERENCE_TOLERANCE)


def test_rf_points_include_the_rewritten_netlist_and_the_reference_the_given_one(inputs):
    folder, netlist = inputs[0], inputs[2]
    assert tune_rf.main(arguments(*inputs)) == 0
    assert f'.include "{folder / "run" / tune_rf.RF_NETLIST}"' in (folder / "run" / "tune_rf4" / "deck.sp").read_text()
    reference = (folder / "run" / "tune_rf_ref_1" / "deck.sp").read_text()
    assert f'.include "{netlist}"' in reference and "\n.param rloss=" in reference


@pytest.mark.parametrize("ghz", [6.9, 7.1])
def test_a_reference_outside_the_band_fails(inputs, capsys, ghz):
    inputs[4].write_text(fake_deck("tune_rf_ref", ghz))
    assert tune_rf.main(arguments(*inputs)) == 1
    assert "outside 1 %" in capsys.readouterr().err


def test_a_dead_point_reads_no_swing(inputs, capsys):
    inputs[3][2].write_text(fake_deck("tune_rf2", 7.2, amplitude=0.1))
    assert tune_rf.main(arguments(*inputs)) == 0
    output = capsys.readouterr()
    assert printed(output.out)["swing_vpp"] == 0 and "tune_rf2.txt (vctrl 0.6 V) does not oscillate" in output.err


def test_a_dead_reference_fails(inputs, capsys):
    inputs[4].write_text(fake_deck("tune_rf_ref", 7.0, amplitude=0.1))
    assert tune_rf.main(arguments(*inputs)) == 2
    assert "reference point does not oscillate" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["header", "netlist", "deck", "reference"])
def test_a_missing_input_fails(inputs, capsys, missing):
    folder, header, netlist, decks, reference = inputs
    {"header": header, "netlist": netlist, "deck": decks[3], "reference": reference}[missing].unlink()
    assert tune_rf.main(arguments(*inputs)) == 2
    assert "does not exist" in capsys.readouterr().err


def test_a_netlist_without_varactors_fails(inputs, capsys):
    inputs[2].write_text(VCO.replace("vctrl outp vctrl", "vdd outp vdd").replace("vctrl outn vctrl", "vdd outn vdd"))
    assert tune_rf.main(arguments(*inputs)) == 2
    assert "holds no varactor, no sg13_lv_pmos with drain and source on vctrl" in capsys.readouterr().err


def test_an_ngspice_error_fails(inputs, capsys):
    inputs[3][1].write_text("* broken point 1\nXcell outp outn nokit_cell\n.control\ntran 5p 1n\n.endc\n.end\n")
    assert tune_rf.main(arguments(*inputs)) == 1
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("write, message", [
    ("wrdata tune_rf0.txt vdiff", "expected 4 columns"),
    ("echo 0 0.1 0 garbage > tune_rf0.txt", "not a row of numbers"),
    ("wrdata tune_rf7.txt vdiff idd", "no such waveform file"),
])
def test_a_garbled_waveform_fails(inputs, capsys, write, message):
    inputs[3][0].write_text(fake_deck("tune_rf0", 7.4, write=write))
    assert tune_rf.main(arguments(*inputs)) == 2
    assert message in capsys.readouterr().err


def test_a_waveform_left_from_an_earlier_run_is_not_read(inputs, capsys):
    assert tune_rf.main(arguments(*inputs)) == 0
    inputs[3][2].write_text(fake_deck("tune_rf2", 7.2, write="wrdata tune_rf7.txt vdiff idd"))
    assert tune_rf.main(arguments(*inputs)) == 2
    assert "no such waveform file" in capsys.readouterr().err


def test_fewer_decks_than_points_fail(inputs, capsys):
    folder, header, netlist, decks, reference = inputs
    assert tune_rf.main(arguments(folder, header, netlist, decks[:4], reference)) == 2
    assert "4 decks for 5 vctrl points" in capsys.readouterr().err


def test_committed_decks_hold_one_point_each():
    decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
    for name, vctrl in [*((f"tune_rf{index}", vctrl) for index, vctrl in enumerate(render.TUNE["vctrl"])),
                        ("tune_rf_ref", render.TUNE["vctrl"][-1])]:
        text = decks[f"{name}.sp"]
        assert text.count("\ntran ") == 1 and f"\nwrdata {name}.txt vdiff idd vcm\n" in text
        assert ("\nRloss outp outn {rloss}\n" in text) == (name == "tune_rf_ref")
        assert f"\nVctrl vctrl 0 {vctrl:g}\n" in text
