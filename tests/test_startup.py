"""Tests of the startup command: decks run side by side under a header and netlist, then measured."""

import pytest

from duibias import render, startup

EDGE_NS = render.STARTUP["edge_ns"]
STOP_NS = EDGE_NS + render.STARTUP["run_ns"]
# a sine source starts rising at its delay, so its first rising crossing is a cycle later and the
# first 20-cycle average ends 21 cycles of 7 GHz after the delay
FIRST_AVERAGE_NS = 21 / 7


def fake_deck(index, delay_ns, amplitude=0.6):
    """A deck that writes a sine of fixed amplitude from `delay_ns`, as startup<index>.txt."""
    return (f"* fake startup point {index}\n"
            f"Xcell outp outn fake_cell\n"
            f"Vp outp 0 sin(0 {amplitude} 7G {delay_ns}n)\n"
            f"Vn outn 0 0\n"
            f".control\n"
            f"tran 5p {STOP_NS}n 0 5p\n"
            f"let vdiff = v(outp) - v(outn)\n"
            f"wrdata startup{index}.txt vdiff\n"
            f".endc\n.end\n")


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fake_cell a b\nR1 a b 1k\n.ends fake_cell\n")
    decks = []
    for index, delay in enumerate((30, 60, 45)):
        deck = tmp_path / f"startup{index}.sp"
        deck.write_text(fake_deck(index, delay))
        decks.append(deck)
    return tmp_path, header, netlist, decks


def arguments(folder, header, netlist, decks):
    return [*map(str, decks), "--dir", str(folder / "run"), "--header", str(header), "--netlist", str(netlist)]


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_compose_puts_header_and_netlist_after_the_title():
    text = startup.compose("* title\nV1 a 0 1\n.end\n", "/h.spice", "/c.spice")
    assert text.splitlines()[:4] == ["* title", '.include "/h.spice"', '.include "/c.spice"', "V1 a 0 1"]


@pytest.mark.parametrize("text", ["", "V1 a 0 1\n.end\n", "* title only\n"])
def test_compose_refuses_a_deck_without_title_or_body(text):
    with pytest.raises(startup.RunError):
        startup.compose(text, "/h.spice", "/c.spice")


def test_points_run_and_the_worst_is_printed(inputs, capsys):
    folder, header, netlist, decks = inputs
    assert startup.main(arguments(folder, header, netlist, decks)) == 0
    figures = printed(capsys.readouterr().out)
    # each point settles at the first whole cycle after its delay
    for index, delay in enumerate((30, 60, 45)):
        assert figures[f"t_settle_ns_{index}"] == pytest.approx(delay - EDGE_NS, abs=0.3)
        assert figures[f"f_settle_ns_{index}"] == pytest.approx(delay - EDGE_NS + FIRST_AVERAGE_NS, abs=0.05)
    assert figures["t_settle_ns"] == figures["t_settle_ns_1"]
    assert figures["f_settle_ns"] == figures["f_settle_ns_1"]
    assert (folder / "run" / "point1" / "startup1.txt").is_file()


@pytest.mark.parametrize("delays", [(60, 30, 45), (30, 45, 60)])
def test_worst_point_in_either_order(inputs, capsys, delays):
    folder, header, netlist, decks = inputs
    for index, delay in enumerate(delays):
        decks[index].write_text(fake_deck(index, delay))
    assert startup.main(arguments(folder, header, netlist, decks)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_settle_ns"] == pytest.approx(60 - EDGE_NS, abs=0.3)
    assert figures["f_settle_ns"] == pytest.approx(60 - EDGE_NS + FIRST_AVERAGE_NS, abs=0.05)


def test_a_dead_point_reads_the_run_length(inputs, capsys):
    folder, header, netlist, decks = inputs
    decks[2].write_text(fake_deck(2, 45, amplitude=0.1))
    assert startup.main(arguments(folder, header, netlist, decks)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_settle_ns"] == pytest.approx(render.STARTUP["run_ns"])
    assert figures["f_settle_ns"] == pytest.approx(render.STARTUP["run_ns"])


@pytest.mark.parametrize("missing", ["header", "netlist", "deck"])
def test_a_missing_input_fails(inputs, capsys, missing):
    folder, header, netlist, decks = inputs
    {"header": header, "netlist": netlist, "deck": decks[1]}[missing].unlink()
    assert startup.main(arguments(folder, header, netlist, decks)) == 2
    assert capsys.readouterr().err.startswith("startup: ")


def test_no_run_folder_fails(inputs, capsys, monkeypatch):
    folder, header, netlist, decks = inputs
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([*map(str, decks), "--header", str(header), "--netlist", str(netlist)]) == 2
    assert "run folder" in capsys.readouterr().err


def test_an_ngspice_error_fails(inputs, capsys):
    folder, header, netlist, decks = inputs
    decks[0].write_text("* broken point 0\nXcell outp outn nokit_cell\n.control\ntran 5p 1n\n.endc\n.end\n")
    assert startup.main(arguments(folder, header, netlist, decks)) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_a_deck_that_writes_the_wrong_file_fails(inputs, capsys):
    folder, header, netlist, decks = inputs
    decks[1].write_text(fake_deck(1, 60).replace("startup1.txt", "startup7.txt"))
    assert startup.main(arguments(folder, header, netlist, decks)) == 2
    assert "no such waveform file" in capsys.readouterr().err


def test_fewer_decks_than_points_fail(inputs, capsys):
    folder, header, netlist, decks = inputs
    assert startup.main(arguments(folder, header, netlist, decks[:2])) == 2
    assert "2 startup waveforms for 3 vctrl points" in capsys.readouterr().err


def test_committed_decks_hold_one_point_each():
    decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
    for index, vctrl in enumerate(render.STARTUP["vctrl"]):
        text = decks[f"startup{index}.sp"]
        assert text.count("\ntran ") == 1 and f"wrdata startup{index}.txt" in text
        assert f"\nVctrl vctrl 0 {vctrl:g}\n" in text
