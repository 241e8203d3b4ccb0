"""Test cell with one of each device generator, so sign-off checks them in DRC and LVS."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from duibias.layout import devices as dv
from duibias.layout import tech
from duibias.layout.mirror_array import mirror_array
from duibias.layout.router import Router, RoutingError

ROOT = Path(__file__).resolve().parents[2]
PORTS = ("cb", "ct", "ha", "hb", "ib0", "ib1", "ic0", "ic1", "mc", "mg", "mp", "nd", "ng", "pd", "pg",
         "ra", "rb", "sa", "sb", "vdd", "vdda", "vp", "vss")


def build() -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("primitives")

    nmos = dv.mos(layout, "nmos", 1.0, 0.13, fingers=4,
                  nets={"d": "nd", "g": "ng", "s": "vss"}).place(top, 0, 0)
    substrate = dv.ptap(layout, 2.0, 0.5).place(top, 0, -4)
    pmos = dv.mos(layout, "pmos", 2.0, 0.5, fingers=2, dummies=True, tap=True,
                  nets={"d": "pd", "g": "pg", "s": "vdd", "b": "vdd", "dummy_gate": "vdd"}
                  ).place(top, 8, 0)
    well = dv.ntap(layout, 2.0, 0.5).place(top, 8, -6)
    poly_p = dv.rppd(layout, 0.5, 2.0, segments=3, nets={"a": "ra", "b": "rb"}).place(top, 18, 0)
    poly_n = dv.rsil(layout, 0.5, 3.0, segments=4, nets={"a": "sa", "b": "sb"}).place(top, 24, 0)
    poly_high = dv.rhigh(layout, 0.5, 5.0, segments=4, nets={"a": "ha", "b": "hb"}).place(top, 31, 0)
    # about 150 fF, so one for each of the 29 varactor groups gives about 4.4 pF a side
    coupling = dv.cmim(layout, 10.0, 10.0, nets={"top": "ct", "bottom": "cb"}).place(top, 21, 7)
    stack = dv.via_stack(layout, "Metal1", "TopMetal2", 3.0, 3.0, net="vss").place(top, 0, -10)
    mirror = mirror_array(layout, "D A B D", {"A": "ib0", "B": "ib1"}, w=2.0, l=1.0,
                          fingers=2, gate="mg", source="vdda", name="mirror_unit_row"
                          ).place(top, 0, 8)
    two_lines = mirror_array(layout, "D A a B b D", {"A": "ic0", "a": "ic0", "B": "ic1", "b": "ic1"},
                             w=2.0, l=1.0, fingers=2, gate="mp", gates={"a": "mc", "b": "mc"},
                             source="vp", name="mirror_two_lines").place(top, 0, 16)

    area = tech.snap_box(top.bbox().enlarged(1000, 1000))
    router = Router(top, area, layers=("Metal1", "Metal2", "Metal3"), width=0.3)
    for device in (nmos, substrate, pmos, well, poly_p, poly_n, poly_high, coupling, stack, mirror,
                   two_lines):
        router.add_device(device)
    router.route("vss", [nmos.terminals["s"], substrate.terminals["tap"], stack.terminals["bottom"]])
    router.route("vdd", [pmos.terminals["b"], well.terminals["tap"]])

    ports = {}
    for device, names in ((nmos, "dgs"), (pmos, "dgs"), (poly_p, "ab"), (poly_n, "ab"),
                          (poly_high, "ab")):
        for name in names:
            ports[device.terminals[name].net] = device.terminals[name]
    for name in ("top", "bottom"):
        ports[coupling.terminals[name].net] = coupling.terminals[name]
    for name in ("A", "B", "g", "s"):
        ports[mirror.terminals[name].net] = mirror.terminals[name]
    for name in ("A", "B", "g", "g2", "s"):
        ports[two_lines.terminals[name].net] = two_lines.terminals[name]
    if set(ports) != set(PORTS):
        raise ValueError(f"primitives: ports {sorted(ports)} differ from {list(PORTS)}")
    for net, terminal in sorted(ports.items()):
        dv.add_pin(top, terminal.layer, terminal.boxes[0], net)
    return layout, top


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m duibias.layout.primitives",
                                     description="Draw the generator test cell.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "primitives.gds"))
    args = parser.parse_args(argv)
    try:
        layout, top = build()
    except (ValueError, RoutingError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"layout: wrote {out}: {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
