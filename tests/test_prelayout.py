import pytest

from duibias import render
from duibias.studies import prelayout

BARE = """\
* cells
.subckt bias vdda vss
XM1 a b vss vss sg13_lv_nmos w=2.0u l=1.0u ng=1
.ends bias
.subckt vco vdd vss en vctrl outp outn iref
XMI1 enb en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XVP vctrl outp vctrl vdd sg13_lv_pmos w=180.0u l=0.25u ng=90
XVN vctrl outn vctrl vdd sg13_lv_pmos w=180.0u l=0.25u ng=90
XM1 outp outn s vss sg13_lv_nmos w=64.0u l=0.13u ng=32
XM2 outn outp s vss sg13_lv_nmos w=64.0u l=0.13u ng=32
XM3 outp outn vdd vdd sg13_lv_pmos w=128.0u l=0.13u ng=64
XM4 outn outp vdd vdd sg13_lv_pmos w=128.0u l=0.13u ng=64
XMT s iref t vss sg13_lv_nmos w=220.0u l=0.5u ng=110
.ends vco
"""
# every kit MOS line ending in an explicit pre_layout=1
EXPLICIT = "\n".join(line + " pre_layout=1" if " sg13_lv_" in line else line for line in BARE.split("\n"))


def changed(before, after):
    old, new = before.split("\n"), after.split("\n")
    assert len(old) == len(new)
    return {line.split()[0]: (line, edited) for line, edited in zip(old, new) if line != edited}


@pytest.mark.parametrize("text", [BARE, EXPLICIT], ids=["bare", "explicit"])
def test_exactly_the_six_devices_change(text):
    edits = changed(text, prelayout.pre_layout_off(text))
    assert sorted(edits) == sorted(prelayout.DEVICES)
    for line, edited in edits.values():
        assert edited.endswith(" pre_layout=0") and edited.count("pre_layout") == 1
        assert edited.removesuffix(" pre_layout=0") == line.removesuffix(" pre_layout=1")


def test_bias_instance_of_the_same_name_is_left_alone():
    edited = prelayout.pre_layout_off(EXPLICIT).split("\n")
    assert edited[2] == "XM1 a b vss vss sg13_lv_nmos w=2.0u l=1.0u ng=1 pre_layout=1"


def test_switch_on_a_continuation_line():
    text = BARE.replace("XM3 outp outn vdd vdd sg13_lv_pmos w=128.0u l=0.13u ng=64",
                        "XM3 outp outn vdd vdd sg13_lv_pmos w=128.0u\n+ l=0.13u ng=64 pre_layout=1")
    edited = prelayout.pre_layout_off(text)
    assert "+ l=0.13u ng=64 pre_layout=0\n" in edited and "w=128.0u pre_layout" not in edited


@pytest.mark.parametrize("name", prelayout.DEVICES)
def test_missing_device_is_refused(name):
    start = EXPLICIT.index(".subckt vco")
    core = [line for line in EXPLICIT[start:].split("\n") if not line.startswith(name + " ")]
    with pytest.raises(prelayout.NetlistError, match=name):
        prelayout.pre_layout_off(EXPLICIT[:start] + "\n".join(core))


def test_no_vco_subcircuit_is_refused():
    with pytest.raises(prelayout.NetlistError, match="subcircuits named vco"):
        prelayout.pre_layout_off(BARE.replace(".subckt vco ", ".subckt vco_core "))


def test_rendered_netlist_of_the_sizing_record():
    cells = "\n".join(render.vco_netlists(render.load_sizing(render.VCO_SIZING)).values())
    assert sorted(changed(cells, prelayout.pre_layout_off(cells))) == sorted(prelayout.DEVICES)


def figures(f_low, f_high, dead=()):
    return {"f_low_ghz": f_low, "f_high_ghz": f_high, "swing_vpp": 1.1, "idd_core_ma": 1.2, "dead": list(dead)}


def test_report_gives_the_shift_and_names_a_dead_core():
    vco = render.load_sizing(render.VCO_SIZING)
    tt, ss = prelayout.locked_corners()[:2]
    results = {(tt, 1): figures(7.0, 7.6), (tt, 0): figures(7.1, 7.75),
               (ss, 1): figures(6.9, 7.8), (ss, 0): figures(1000.0, 0.0, dead=[1.2])}
    text = prelayout.report(results, "commit 0000000", vco)
    assert "commit 0000000" in text and "``make prelayout``" in text
    tt_shift = next(line for line in text.splitlines() if line.startswith("tt ") and "+100" in line)
    assert "+150" in tt_shift
    assert "at ss the core does not oscillate at ``vctrl`` 1.2 V" in text
