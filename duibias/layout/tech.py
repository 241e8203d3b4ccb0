"""Layers, grid and the SG13G2 layout rules our generators use (values from the kit's DRC deck)."""

from __future__ import annotations

from dataclasses import dataclass

# database unit and manufacturing grid, in um
DBU = 0.001
GRID = 0.005

LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "Activ.pin": (1, 2),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "prBoundary": (189, 4),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# metal widths, spaces and areas (M1.a/b/e/d, Mn.a/b/e/d, TM1.a/b, TM2.a/b)
METAL_MIN_WIDTH = {
    "Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
    "TopMetal1": 1.64, "TopMetal2": 2.00,
}
METAL_SPACE = {
    "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
    "TopMetal1": 1.64, "TopMetal2": 2.00,
}
# Space once one line is wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5)
# over a 1 um run. The generators and the router always keep this one.
METAL_SPACE_WIDE = {
    "Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
    "TopMetal1": 1.64, "TopMetal2": 2.00,
}
METAL_MIN_AREA = {
    "Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144,
    "TopMetal1": 0.0, "TopMetal2": 0.0,
}


@dataclass(frozen=True)
class ViaRule:
    name: str
    below: str
    above: str
    size: float
    space: float
    space_array: float
    enclosure_below: float
    enclosure_above: float


# Via1 to Via4 use the 0.05 um endcap enclosure on every side, so any via
# may sit at a wire end or corner.
VIAS = (
    ViaRule("Via1", "Metal1", "Metal2", 0.19, 0.22, 0.29, 0.05, 0.05),
    ViaRule("Via2", "Metal2", "Metal3", 0.19, 0.22, 0.29, 0.05, 0.05),
    ViaRule("Via3", "Metal3", "Metal4", 0.19, 0.22, 0.29, 0.05, 0.05),
    ViaRule("Via4", "Metal4", "Metal5", 0.19, 0.22, 0.29, 0.05, 0.05),
    ViaRule("TopVia1", "Metal5", "TopMetal1", 0.42, 0.42, 0.42, 0.10, 0.42),
    ViaRule("TopVia2", "TopMetal1", "TopMetal2", 0.90, 1.06, 1.06, 0.50, 0.50),
)
VIA_ARRAY_LIMIT = 3  # V1.b1: more than 3 rows and 3 columns take space_array

# contacts (Cnt.*, M1.c1)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_SPACE_ARRAY = 0.20
CONT_ARRAY_LIMIT = 4
ACTIV_CONT_ENCLOSURE = 0.07
POLY_CONT_ENCLOSURE = 0.07
CONT_GATE_SPACE = 0.11
POLY_CONT_ACTIV_SPACE = 0.14
METAL1_CONT_ENDCAP = 0.05

# active and gate poly (Act.*, Gat.*)
ACTIV_MIN_WIDTH = 0.15
ACTIV_SPACE = 0.21
ACTIV_MIN_AREA = 0.122
ACTIV_SD_EXTENSION = 0.23
POLY_MIN_WIDTH = 0.13
POLY_SPACE = 0.18
POLY_ENDCAP = 0.18
POLY_ACTIV_SPACE = 0.07
POLY_MIN_AREA = 0.09

# implants and wells (pSD.*, NW.*)
PSD_MIN_WIDTH = 0.31
PSD_MIN_AREA = 0.25
PSD_PACTIV_ENCLOSURE_NWELL = 0.18
PSD_PACTIV_ENCLOSURE_SUBSTRATE = 0.03
PSD_PGATE_ENCLOSURE = 0.30
PSD_NGATE_SPACE = 0.30
PSD_NACTIV_SPACE = 0.18
PSD_NACTIV_SPACE_NWELL = 0.03
NWELL_MIN_WIDTH = 0.62
NWELL_SPACE = 0.62
NWELL_PACTIV_ENCLOSURE = 0.31
NWELL_NTAP_ENCLOSURE = 0.24
NWELL_NACTIV_SPACE = 0.31
NWELL_PTAP_SPACE = 0.24
LATCHUP_TIE_DISTANCE = 20.0
TIE_CONT_EXTENSION_MAX = 6.0

# poly resistors (Rsil.*, Rppd.*, Sal.*, EXT.*)
RES_MIN_WIDTH = 0.50
RES_MIN_LENGTH = 0.50
RSIL_RES_CONT_SPACE = 0.12
RSIL_PSD_SPACE = 0.18
RSIL_EXTBLOCK_ENCLOSURE = 0.18
RPPD_SALBLOCK_CONT_SPACE = 0.20   # a minimum and a maximum
RPPD_PSD_ENCLOSURE = 0.18
RPPD_EXTBLOCK_ENCLOSURE = 0.18
SALBLOCK_POLY_EXTENSION = 0.20
SALBLOCK_SPACE = 0.42
EXTBLOCK_PSD_SPACE = 0.31

# rhigh (Rhi.*): pSD and nSD drawn identical, the rest as rppd
RHIGH_MIN_LENGTH = 0.96   # the kit PCell's least l, over Rhi.f's 0.5 um
RHIGH_IMPLANT_ENCLOSURE = 0.18
RHIGH_EXTBLOCK_ENCLOSURE = 0.18
RHIGH_SALBLOCK_CONT_SPACE = 0.20   # a minimum and a maximum

# sheet resistance of the resistor bodies, ohm per square (kit model values)
RSIL_SHEET = 7.0
RPPD_SHEET = 260.0
RHIGH_SHEET = 1360.0

# MIM capacitor (MIM.*); the Vmim pitch and the TopMetal1 margin are the kit PCell's
MIM_MIN_WIDTH = 1.14
MIM_MIN_AREA = 1.3
MIM_MAX_AREA = 5625.0
MIM_METAL5_ENCLOSURE = 0.60
MIM_VMIM_ENCLOSURE = 0.36
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
TOPMETAL1_VMIM_ENCLOSURE = 0.42
CMIM_PER_AREA = 1.5e-15        # F/um2
CMIM_PER_PERIMETER = 0.04e-15  # F/um

# MOS generator limits
MOS_MAX_FINGER_WIDTH = 5.0
MOS_MIN_FINGER_WIDTH = 0.30   # one contact per stripe
MOS_MIN_LENGTH = 0.13


def to_dbu(value: float) -> int:
    """Convert um to database units, refusing values off the 5 nm grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % round(GRID / DBU):
        raise ValueError(f"{value} um is not on the {GRID} um grid")
    return units


def snap(value: float) -> int:
    """Round um to the nearest grid point, in database units."""
    step = round(GRID / DBU)
    return round(value / GRID) * step


def snap_down(units: int) -> int:
    """Round database units down to the grid."""
    step = round(GRID / DBU)
    return (units // step) * step


def snap_box(box):
    """A klayout.db Box with every edge snapped down to the grid."""
    return type(box)(snap_down(box.left), snap_down(box.bottom), snap_down(box.right), snap_down(box.top))


def layer_index(layout, name: str) -> int:
    """The layout's layer index for a layer name of LAYERS."""
    if name not in LAYERS:
        raise KeyError(f"unknown layer {name}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def via_between(below: str, above: str) -> ViaRule:
    """The via rule joining two adjacent metals."""
    for rule in VIAS:
        if rule.below == below and rule.above == above:
            return rule
    raise KeyError(f"no via joins {below} and {above}")


def metal_order(name: str) -> int:
    """Position of a metal in the stack, Metal1 first."""
    if name not in METALS:
        raise KeyError(f"{name} is not a metal")
    return METALS.index(name)
