"""Tests of the startup command: decks run side by side under a header and netlist, then measured."""

import pytest

from duibias import render, startup

EDGE_NS = render.STARTUP["edge_ns"]
STOP_NS = EDGE_NS + render.STARTUP["run_ns"]
# a sine source starts rising at its delay, so its first rising crossing is a cycle later and the
# first 20-cycle average ends 21 cycles of 7 GHz after the delay
FIRST_AVERAGE_NS = 21 / 7


REFERENCE_NS = render.REFERENCE["run_ns"]
# the varactor buses of the drawn core, never instantiated here, for the reference netlist to find
BUSES = """.subckt vco vdd vss en vctrl outp outn
XVP vctrl busp vctrl vdd sg13_lv_pmos w=5.94u l=0.25u ng=3 m=38
XVN vctrl busn vctrl vdd sg13_lv_pmos w=5.94u l=0.25u ng=3 m=38
XCCP outp busp cap_cmim w=7.78u l=7.78u m=38
XCCN outn busn cap_cmim w=7.78u l=7.78u m=38
XRFP busp holdp vss rhigh w=1.0u l=1.92u
XRBP holdp vss vss rhigh w=0.5u l=98.65u b=14
XRFN busn holdn vss rhigh w=1.0u l=1.92u
XRBN holdn vss vss rhigh w=0.5u l=98.65u b=14
.ends vco
"""


def fake_deck(index, delay_ns, amplitude=0.6, frequency=7, reference=False):
    """A deck that writes a sine of fixed amplitude from `delay_ns`, as startup<index>.txt, or as a reference
    over the reference run, as startup_ref<index>.txt."""
    name, stop = (f"startup_ref{index}", REFERENCE_NS) if reference else (f"startup{index}", STOP_NS)
    return (f"* fake {name}\n"
            f"Xcell outp outn fake_cell\n"
            f"Vp outp 0 sin(0 {amplitude} {frequency}G {delay_ns}n)\n"
            f"Vn outn 0 0\n"
            f".control\n"
            f"tran 5p {stop}n 0 5p\n"
            f"let vdiff = v(outp) - v(outn)\n"
            f"wrdata {name}.txt vdiff\n"
            f".endc\n.end\n")


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fake_cell a b\nR1 a b 1k\n.ends fake_cell\n" + BUSES)
    decks, references = [], []
    for index, delay in enumerate((30, 60, 45, 40, 35)):
        deck = tmp_path / f"startup{index}.sp"
        deck.write_text(fake_deck(index, delay))
        decks.append(deck)
        reference = tmp_path / f"startup_ref{index}.sp"
        reference.write_text(fake_deck(index, 0, reference=True))
        references.append(reference)
    return tmp_path, header, netlist, decks, references


def arguments(folder, header, netlist, decks, references):
    return [*map(str, decks), "--reference", *map(str, references), "--dir", str(folder / "run"),
            "--header", str(header), "--netlist", str(netlist)]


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
    folder, header, netlist, decks, references = inputs
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 0
    figures = printed(capsys.readouterr().out)
    # each point settles at the first whole cycle after its delay
    for index, delay in enumerate((30, 60, 45, 40, 35)):
        assert figures[f"t_settle_ns_{index}"] == pytest.approx(delay - EDGE_NS, abs=0.3)
        assert figures[f"f_settle_ns_{index}"] == pytest.approx(delay - EDGE_NS + FIRST_AVERAGE_NS, abs=0.05)
    assert figures["t_settle_ns"] == figures["t_settle_ns_1"]
    assert figures["f_settle_ns"] == figures["f_settle_ns_1"]
    assert (folder / "run" / "point1" / "startup1.txt").is_file()


@pytest.mark.parametrize("delays", [(60, 30, 45, 40, 35), (30, 45, 35, 40, 60)])
def test_worst_point_in_either_order(inputs, capsys, delays):
    folder, header, netlist, decks, references = inputs
    for index, delay in enumerate(delays):
        decks[index].write_text(fake_deck(index, delay))
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_settle_ns"] == pytest.approx(60 - EDGE_NS, abs=0.3)
    assert figures["f_settle_ns"] == pytest.approx(60 - EDGE_NS + FIRST_AVERAGE_NS, abs=0.05)


def test_a_dead_point_reads_the_run_length(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    decks[2].write_text(fake_deck(2, 45, amplitude=0.1))
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_settle_ns"] == pytest.approx(render.STARTUP["run_ns"])
    assert figures["f_settle_ns"] == pytest.approx(render.STARTUP["run_ns"])


@pytest.mark.parametrize("missing", ["header", "netlist", "deck"])
def test_a_missing_input_fails(inputs, capsys, missing):
    folder, header, netlist, decks, references = inputs
    {"header": header, "netlist": netlist, "deck": decks[1]}[missing].unlink()
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 2
    assert capsys.readouterr().err.startswith("startup: ")


def test_no_run_folder_fails(inputs, capsys, monkeypatch):
    folder, header, netlist, decks, references = inputs
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([*map(str, decks), "--reference", *map(str, references), "--header", str(header),
                         "--netlist", str(netlist)]) == 2
    assert "run folder" in capsys.readouterr().err


def test_an_ngspice_error_fails(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    decks[0].write_text("* broken point 0\nXcell outp outn nokit_cell\n.control\ntran 5p 1n\n.endc\n.end\n")
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_a_deck_that_writes_the_wrong_file_fails(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    decks[1].write_text(fake_deck(1, 60).replace("startup1.txt", "startup7.txt"))
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 2
    assert "no such waveform file" in capsys.readouterr().err


def test_fewer_decks_than_points_fail(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    assert startup.main(arguments(folder, header, netlist, decks[:2], references[:2])) == 2
    assert "2 startup waveforms for 5 vctrl points" in capsys.readouterr().err


def test_a_reference_for_each_deck(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    assert startup.main(arguments(folder, header, netlist, decks, references[:4])) == 2
    assert "4 reference decks for 5 startup decks" in capsys.readouterr().err


def test_a_missing_reference_deck_fails(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    references[3].unlink()
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 2
    assert "reference deck" in capsys.readouterr().err


def test_the_reference_sets_the_settled_frequency(inputs, capsys):
    # a reference 0.2 % above the run's 7 GHz leaves the point off its carrier for the whole run
    folder, header, netlist, decks, references = inputs
    references[2].write_text(fake_deck(2, 0, frequency=7.014, reference=True))
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["carrier_err_pct_2"] == pytest.approx(0.2, abs=0.002) == figures["carrier_err_pct"]
    assert figures["carrier_err_pct_0"] < 0.002
    assert figures["f_settle_ns_2"] == pytest.approx(render.STARTUP["run_ns"])
    assert figures["f_settled_ghz_2"] == pytest.approx(7.014, abs=1e-4)


def test_a_netlist_without_its_buses_fails(inputs, capsys):
    folder, header, netlist, decks, references = inputs
    netlist.write_text(".subckt fake_cell a b\nR1 a b 1k\n.ends fake_cell\n")
    assert startup.main(arguments(folder, header, netlist, decks, references)) == 2
    assert "no reference netlist" in capsys.readouterr().err


# the reference netlist

def test_the_reference_bypasses_each_bus_resistor():
    text = (render.ROOT / "netlists" / "vco.spice").read_text()
    lines = startup.reference_netlist(text).splitlines()
    for side in render.REFERENCE["sides"]:
        resistor = next(index for index, line in enumerate(lines) if line.startswith("XRB") and side["hold"] in line)
        assert lines[resistor + 1] == (f"{side['resistor'].upper()} {side['hold']} vref_{side['hold']} "
                                       f"{render.REFERENCE['ohm']:g}")
        assert lines[resistor + 2] == f"{side['source'].upper()} vref_{side['hold']} vss 0"
    assert len(lines) == len(text.splitlines()) + 4


@pytest.mark.parametrize("change, message", [
    (("XRBP holdp vss vss rhigh w=0.5u l=98.65u b=14\n", ""), "0 rhigh resistors"),
    (("XRBP holdp vss vss", "XRBP holdp vss vss rhigh w=1u l=5u\nXRB2 holdp vss vss"), "2 rhigh resistors"),
    (("holdn", "filtn"), "decks read holdn"),
    (("XRFP busp holdp", "XRFP busp busp"), "0 rhigh resistors"),
    (("XVN vctrl busn", "XVN vctrl outn"), "do not sit on a bus"),
])
def test_a_reference_netlist_that_cannot_be_made_fails(change, message):
    with pytest.raises(startup.RunError, match=message):
        startup.reference_netlist(BUSES.replace(*change))


def test_committed_reference_decks_alter_the_bypasses():
    decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
    path = render.REFERENCE["path"]
    for index, vctrl in enumerate(render.STARTUP["vctrl"]):
        text = decks[f"startup_ref{index}.sp"]
        assert text.count("\ntran ") == 1 and f"wrdata startup_ref{index}.txt" in text
        assert f"\nVctrl vctrl 0 {vctrl:g}\n" in text and "\nVen en 0 {vdd}\n" in text
        # the bypass is opened for the level and closed before the transient
        for side in render.REFERENCE["sides"]:
            opened = text.index(f"alter @r.{path}.{side['resistor']}[resistance] = 1e15")
            closed = text.index(f"alter @r.{path}.{side['resistor']}[resistance] = {render.REFERENCE['ohm']:g}")
            assert opened < text.index("\nop\n") < closed < text.index("\ntran ")


def test_committed_decks_hold_one_point_each():
    decks = render.vco_benches(render.load_sizing(render.VCO_SIZING))
    for index, vctrl in enumerate(render.STARTUP["vctrl"]):
        text = decks[f"startup{index}.sp"]
        assert text.count("\ntran ") == 1 and f"wrdata startup{index}.txt" in text
        assert f"\nVctrl vctrl 0 {vctrl:g}\n" in text
