import math
import os
import re
import struct
from pathlib import Path

import pytest

from duibias import gmid

ROOT = Path(__file__).resolve().parents[1]


# fake tables

def fake_points(temps=(27,), lengths=(1e-6, 2e-6), vds_axis=(0.1, 1.2), vgs_axis=(0.0, 0.5, 1.0), gm_id=(20.0, 15.0, 5.0)):
    points = {}
    for temp in temps:
        for length in lengths:
            for vds in vds_axis:
                for index, vgs in enumerate(vgs_axis):
                    current = 1e-3 * math.exp(4 * vgs) * (1 + vds) * (1e-6 / length)
                    points[(temp, length, vds, vgs)] = {
                        "id": current,
                        "gm": gm_id[index] * current,
                        "gds": 0.1 * current / (1 + vds),
                        "cgg": 1e-9 * (1 + vgs),
                        "cgs": 0.7e-9 * (1 + vgs),
                        "cgd": 0.2e-9 * (1 + vds),
                        "cdd": 0.3e-9 * (2 + vds),
                    }
    return points


def write_fake(folder, device="nmos", corner="tt", **options):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{device}_{corner}.py"
    path.write_text(gmid.render_table(device, corner, fake_points(**options)))
    return path


@pytest.fixture
def fake(tmp_path):
    write_fake(tmp_path)
    return gmid.load("nmos", "tt", directory=tmp_path)


# writer

def test_writer_ignores_point_order(tmp_path):
    points = fake_points()
    reordered = dict(reversed(list(points.items())))
    first = gmid.render_table("nmos", "tt", points)
    assert first == gmid.render_table("nmos", "tt", reordered)

    (tmp_path / "a.py").write_text(first)
    (tmp_path / "b.py").write_text(gmid.render_table("nmos", "tt", reordered))
    assert (tmp_path / "a.py").read_bytes() == (tmp_path / "b.py").read_bytes()
    assert first.splitlines()[0] == gmid.HEADER.rstrip("\n")


def test_writer_number_format():
    assert gmid._number(1.23456e-5) == "1.235e-05"
    assert gmid._number(-2.5e-20) == "-2.500e-20"
    assert gmid._number(-0.0) == "0.000e+00"
    with pytest.raises(ValueError):
        gmid._number(float("nan"))


def test_writer_refuses_gaps_and_bad_values():
    points = fake_points()
    del points[next(iter(points))]
    with pytest.raises(ValueError, match="grid"):
        gmid.render_table("nmos", "tt", points)

    points = fake_points()
    points[next(iter(points))]["cgg"] = float("inf")
    with pytest.raises(ValueError):
        gmid.render_table("nmos", "tt", points)

    with pytest.raises(ValueError):
        gmid.render_table("nmos", "tt", {})


# sweep plumbing

def _raw(names, rows, flags="real"):
    header = [
        "Title: * fake", "Plotname: DC transfer characteristic", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [value for row in rows for value in row]
    return ("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values)


def test_read_raw(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(_raw(["v(v-sweep)", "i(vd0)", "@n.x0.nsg13_lv_nmos[gm]"], [(0.0, -1e-6, 2e-5), (0.05, -2e-6, 4e-5)]))
    vectors = gmid.read_raw(path)
    assert sorted(vectors) == ["@n.x0.nsg13_lv_nmos[gm]", "v-sweep", "vd0"]
    assert list(vectors["vd0"]) == [-1e-6, -2e-6]

    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(ValueError, match="data bytes"):
        gmid.read_raw(path)
    path.write_bytes(_raw(["v(v-sweep)"], [(0.0,)], flags="complex"))
    with pytest.raises(ValueError, match="complex"):
        gmid.read_raw(path)
    path.write_bytes(b"Title: * fake\nNo. Points: 1\n")
    with pytest.raises(ValueError):
        gmid.read_raw(path)


DIVIDER_DECK = """* raw reader check, 2k over 1k divider
v1 in 0 1.2
r1 in out 2k
r2 out 0 1k
.control
set filetype=binary
dc v1 0 1.2 0.3
write divider.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    gmid.run_ngspice(folder, "divider.cir", DIVIDER_DECK)
    return (folder / "divider.raw").read_bytes()


def test_read_ngspice_raw(tmp_path, divider_raw):
    path = tmp_path / "divider.raw"
    path.write_bytes(divider_raw)
    vectors = gmid.read_raw(path)
    assert sorted(vectors) == ["in", "out", "v-sweep", "v1"]
    assert list(vectors["v-sweep"]) == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2], abs=1e-12)
    assert vectors["out"][-1] == pytest.approx(0.4, rel=1e-9)
    assert list(vectors["out"]) == pytest.approx(list(vectors["in"] / 3), rel=1e-9, abs=1e-15)
    assert list(vectors["v1"]) == pytest.approx(list(-vectors["in"] / 3e3), rel=1e-9, abs=1e-18)


def test_missing_raw(tmp_path):
    with pytest.raises(FileNotFoundError, match="no raw file"):
        gmid.read_raw(tmp_path / "none.raw")


def _cut(blob, kind):
    if kind == "in the data":
        return blob[:-5]
    if kind == "at the binary line":
        return blob[: blob.index(b"Binary:")]
    if kind == "in the title":
        return blob[:12]
    if kind == "to nothing":
        return b""
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["in the data", "at the binary line", "in the title", "to nothing"])
def test_truncated_raw(tmp_path, divider_raw, kind):
    path = tmp_path / "divider.raw"
    path.write_bytes(_cut(divider_raw, kind))
    with pytest.raises(ValueError, match="divider.raw: truncated"):
        gmid.read_raw(path)


def _garble_raw(blob, kind):
    if kind == "noise":
        return bytes(range(256)) * 2
    if kind == "point count":
        return blob.replace(b"No. Points: 5", b"No. Points: five")
    if kind == "variable count":
        return blob.replace(b"No. Variables: 4", b"No. Variables: 5")
    if kind == "variable line":
        return blob.replace(b"\t2\tv(out)\tvoltage", b"\t2 v(out) voltage")
    if kind == "no plot name":
        return blob.replace(b"Plotname: ", b"Plot: ")
    if kind == "not a number":
        return blob[:-8] + b"\xff" * 8
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", ["noise", "point count", "variable count", "variable line", "no plot name", "not a number"])
def test_garbled_raw(tmp_path, divider_raw, kind):
    path = tmp_path / "divider.raw"
    garbled = _garble_raw(divider_raw, kind)
    assert garbled != divider_raw
    path.write_bytes(garbled)
    with pytest.raises(ValueError, match="divider.raw: garbled"):
        gmid.read_raw(path)


def test_missing_sweep_vector():
    vectors = {f"@n.x0.nsg13_lv_nmos[{name}]": 1.0 for name in gmid.PSP_VALUES if name != "cjd"}
    vectors["vd0"] = -1.0
    with pytest.raises(ValueError, match="cjd"):
        gmid._per_width(vectors, "sg13_lv_nmos", 0, 1)


def test_run_needs_kit_and_simulator(tmp_path, monkeypatch):
    kit = os.environ.get("PDK_ROOT", "")
    deck = "* empty\n.end\n"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        gmid.run_ngspice(tmp_path, "empty.cir", deck)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="not found"):
        gmid.run_ngspice(tmp_path, "empty.cir", deck)

    monkeypatch.setenv("PDK_ROOT", kit)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice"):
        gmid.run_ngspice(tmp_path, "empty.cir", deck)


def test_build_needs_a_job(tmp_path):
    with pytest.raises(SystemExit):
        gmid.main(["build", "--out", str(tmp_path), "--jobs", "0"])
    assert not list(tmp_path.iterdir())


def test_run_reports_simulator_errors(tmp_path):
    deck = "* unknown device\nvg g 0 0\nx1 g g 0 0 nokit_nmos w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="nokit_nmos"):
        gmid.run_ngspice(tmp_path / "errors", "unknown.cir", deck)


# lookup

def test_lookup_on_grid(fake):
    expected = fake_points()[(27, 1e-6, 0.1, 0.5)]
    for name in gmid.QUANTITIES:
        value = fake.lookup(name, temp=27, l=1e-6, vgs=0.5, vds=0.1)
        assert value == pytest.approx(expected[name], rel=1e-3)


def test_lookup_interpolates(fake):
    points = fake_points()
    low = points[(27, 1e-6, 0.1, 0.0)]
    high = points[(27, 1e-6, 0.1, 0.5)]

    current = fake.lookup("id", temp=27, l=1e-6, vgs=0.25, vds=0.1)
    assert current == pytest.approx(math.sqrt(low["id"] * high["id"]), rel=1e-3)
    assert fake.gm_id(temp=27, l=1e-6, vgs=0.25, vds=0.1) == pytest.approx(17.5, rel=1e-3)
    assert fake.lookup("cgg", temp=27, l=1e-6, vgs=0.25, vds=0.1) == pytest.approx(1.25e-9, rel=1e-3)

    # along V_DS the fake current is linear, so log interpolation lands below the straight line
    middle = fake.lookup("id", temp=27, l=1e-6, vgs=0.0, vds=0.65)
    assert middle == pytest.approx(1e-3 * math.sqrt(1.1 * 2.2), rel=1e-3)
    assert fake.lookup("cdd", temp=27, l=1e-6, vgs=0.0, vds=0.65) == pytest.approx(0.3e-9 * 2.65, rel=1e-3)

    rows = fake.lookup("id", temp=27, l=2e-6, vgs=[0.0, 0.5, 1.0], vds=0.1)
    assert list(rows) == pytest.approx([points[(27, 2e-6, 0.1, vgs)]["id"] for vgs in (0.0, 0.5, 1.0)], rel=1e-3)


@pytest.mark.parametrize("axis, value", [
    ("vgs", -1e-6), ("vgs", 1.0 + 1e-6),
    ("vds", 0.1 - 1e-6), ("vds", 1.2 + 1e-6),
    ("temp", 26), ("temp", 28),
    ("l", 0.99e-6), ("l", 2.01e-6),
])
def test_lookup_out_of_range(fake, axis, value):
    request = {"temp": 27, "l": 1e-6, "vgs": 0.5, "vds": 0.6}
    request[axis] = value
    with pytest.raises(ValueError, match=rf"^{axis}={re.escape(repr(value))} "):
        fake.lookup("id", **request)


def test_lookup_edges_and_names(fake):
    assert fake.lookup("id", temp=27, l=2e-6, vgs=1.0, vds=1.2) > 0
    assert fake.lookup("id", temp=27, l=1e-6, vgs=0.0, vds=0.1) > 0
    with pytest.raises(ValueError, match="quantity"):
        fake.lookup("vth", temp=27, l=1e-6, vgs=0.5, vds=0.6)


# gm/ID helpers

@pytest.mark.parametrize("curve, target, expected", [
    ((20.0, 15.0, 5.0), 10.0, 0.75),
    ((5.0, 15.0, 20.0), 10.0, 0.25),
    ((10.0, 20.0, 5.0), 15.0, 0.5 + 0.5 * 5 / 15),
    ((5.0, 20.0, 10.0), 15.0, 0.5 + 0.5 * 5 / 10),
])
def test_vgs_for_gm_id(tmp_path, curve, target, expected):
    write_fake(tmp_path, gm_id=curve)
    table = gmid.load("nmos", "tt", directory=tmp_path)
    vgs = table.vgs_for_gm_id(target, temp=27, l=1e-6, vds=0.1)

    # the table keeps four digits, so the crossing moves by up to a few tenths of a millivolt
    assert vgs == pytest.approx(expected, abs=1e-3)
    assert table.gm_id(temp=27, l=1e-6, vgs=vgs, vds=0.1) == pytest.approx(target, rel=1e-6)


@pytest.mark.parametrize("target", [20.001, 4.999, 0.0, -3.0])
def test_vgs_for_gm_id_out_of_reach(fake, target):
    with pytest.raises(ValueError, match="gm_id"):
        fake.vgs_for_gm_id(target, temp=27, l=1e-6, vds=0.1)


def test_width_for_current(fake):
    current = fake.lookup("id", temp=27, l=1e-6, vgs=0.5, vds=0.1)
    assert fake.width_for_current(2 * current * 1e-6, temp=27, l=1e-6, vgs=0.5, vds=0.1) == pytest.approx(2e-6)
    for wanted in (0.0, -1e-6):
        with pytest.raises(ValueError, match="current"):
            fake.width_for_current(wanted, temp=27, l=1e-6, vgs=0.5, vds=0.1)


# missing and garbled tables

def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load("nmos", "tt", directory=tmp_path)
    with pytest.raises(ValueError, match="device"):
        gmid.load("nfet", "tt")
    with pytest.raises(ValueError, match="corner"):
        gmid.load("nmos", "sf")


def _garble(text, kind):
    if kind == "truncated":
        return text[: len(text) // 2]
    if kind == "short row":
        return re.sub(r"\[([^\[\]]*), [^,\[\]]+\],", r"[\1],", text, count=1)
    if kind == "word":
        return re.sub(r"\d\.\d{3}e[+-]\d\d", "oops", text, count=1)
    if kind == "negative current":
        return re.sub(r"('id': \[\n[^\n]*\n[^\n]*\n\s+\[)", r"\1-", text, count=1)
    if kind == "other device":
        return text.replace("DEVICE = 'nmos'", "DEVICE = 'pmos'")
    if kind == "code":
        return text + "import os\n"
    if kind == "no gds":
        return text.replace("'gds': [", "'gdx': [")
    if kind == "unsorted axis":
        return text.replace("VGS = (0, 0.5, 1)", "VGS = (0, 1, 0.5)")
    raise AssertionError(kind)


@pytest.mark.parametrize("kind", [
    "truncated", "short row", "word", "negative current", "other device", "code", "no gds", "unsorted axis",
])
def test_garbled_table(tmp_path, kind):
    path = write_fake(tmp_path)
    text = path.read_text()
    garbled = _garble(text, kind)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(ValueError, match="garbled"):
        gmid.load("nmos", "tt", directory=tmp_path)


# shipped tables

def test_shipped_tables():
    total = 0
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            table = gmid.load(device, corner)
            assert list(table.temps) == list(gmid.TEMPS)
            assert list(table.lengths) == pytest.approx(gmid.LENGTHS)
            assert list(table.vgs) == pytest.approx(gmid.VGS)
            assert list(table.vds) == pytest.approx(gmid.VDS)
            assert table.path.read_text().splitlines()[0] == gmid.HEADER.rstrip("\n")
            total += table.path.stat().st_size
    # six V_DS points, down to 0.05 V for a tail device in triode
    assert total < 1_500_000


# hand check against the drawn device

HAND_DECK = """* gm/ID table hand check, sg13_lv_nmos L = 1 um
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.6
vd4 d4 0 0.6
vd1 d1 0 0.6
x4 d4 g 0 0 sg13_lv_nmos w=8u l=1u ng=4
x1 d1 g 0 0 sg13_lv_nmos w=8u l=1u ng=1
.control
dc vg 0.595 0.605 0.005
let id_four = -i(vd4)[1]
let gm_four = (i(vd4)[0] - i(vd4)[2]) / 0.01
let id_one = -i(vd1)[1]
let gm_one = (i(vd1)[0] - i(vd1)[2]) / 0.01
print id_four gm_four id_one gm_one
.endc
.end
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    log = gmid.run_ngspice(tmp_path_factory.mktemp("handcheck"), "handcheck.cir", HAND_DECK)
    values = dict(re.findall(r"^(id_four|gm_four|id_one|gm_one)\s*=\s*(\S+)", log, re.MULTILINE))
    assert sorted(values) == ["gm_four", "gm_one", "id_four", "id_one"], log[-2000:]
    return {name: float(value) / 8e-6 for name, value in values.items()}


def test_table_matches_four_fingers(drawn):
    table = gmid.load("nmos", "tt")
    point = {"temp": 27, "l": 1e-6, "vgs": 0.6, "vds": 0.6}
    assert table.lookup("id", **point) == pytest.approx(drawn["id_four"], rel=0.05)
    assert table.lookup("gm", **point) == pytest.approx(drawn["gm_four"], rel=0.05)


def test_single_wide_finger_differs(drawn):
    # measured: one 8 um finger gives 1.17 times the current and 1.10 times the gm of four 2 um fingers
    table = gmid.load("nmos", "tt")
    point = {"temp": 27, "l": 1e-6, "vgs": 0.6, "vds": 0.6}
    assert abs(drawn["id_one"] / table.lookup("id", **point) - 1) > 0.05
    assert abs(drawn["gm_one"] / table.lookup("gm", **point) - 1) > 0.05
