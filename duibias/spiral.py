"""The spiral inductor inductor2: inductance, stated Q and oxide capacitance, as its netlist computes them."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from duibias import spice
from duibias.spec import ROOT, Field, SpecError, check_fields, read_toml, snap

DEFAULT_SPEC = ROOT / "specs" / "vco.toml"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# Mohan's current-sheet coefficients for the octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# perimeter of a regular octagon over its width across flats
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)

TNOM_C = 27.0
TEMP_RANGE_C = (-40.0, 125.0)

# TopMetal2 rules TM2.a and TM2.b
MIN_WIDTH_UM = 2.0
MIN_SPACE_UM = 2.0

ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")

FIELDS = [
    Field("tank", "l_nh", 0.2, 5.0, "nH"),
    Field("tank", "w_um", MIN_WIDTH_UM, 30.0, "um"),
    Field("tank", "s_um", MIN_SPACE_UM, 20.0, "um"),
    Field("tank", "nr_r", 1, 6, whole=True),
    Field("tank", "f_ghz", 1.0, 20.0, "GHz"),
    Field("tank", "substrate_q", 5.0, 500.0),
    Field("tank", "tc1_per_k", 1e-3, 5e-3, "1/K"),
    Field("tank", "opening_min_um", 10.0, 200.0, "um"),
    Field("tank", "outer_max_um", 50.0, 340.0, "um"),
]


def read_spec(path=DEFAULT_SPEC):
    spec = read_toml(path)
    check_spec(spec, str(path))
    return spec


def check_spec(spec, where="specification"):
    check_fields(spec, FIELDS, where)

    # check_fields lets a TOML nan or inf through, because every comparison with nan is false
    for field in FIELDS:
        if not math.isfinite(spec[field.section][field.key]):
            raise SpecError(f"{where}: {field.section}.{field.key} must be a finite number")


def _number(name, value, low=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{name} must be a finite number, not {value!r}")
    if low is not None and value < low:
        raise SpecError(f"{name} = {value:g} is {low - value:.4g} under its least value {low:g}")
    if above is not None and value <= above:
        raise SpecError(f"{name} = {value:g} must be above {above:g}")
    return float(value)


# kit process data

@dataclass(frozen=True)
class TopMetal2:
    sheet_ohm: float
    thickness_um: float
    stack: tuple   # (name, thickness in um, relative permittivity) from TopMetal2 down to the substrate
    source: str

    @property
    def resistivity(self):
        return self.sheet_ohm * self.thickness_um * 1e-6

    @property
    def oxide_um(self):
        return sum(thickness for _, thickness, _ in self.stack)

    @property
    def cap_per_m2(self):
        """Parallel-plate capacitance of the dielectric stack, layers in series."""
        return EPS0 / sum(thickness * 1e-6 / permittivity for _, thickness, permittivity in self.stack)


def topmetal2(kit=None):
    """TopMetal2 sheet resistance, thickness and the dielectrics under it, from the kit's typical ITF file."""
    kit = Path(kit) if kit else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.PDK
    path = kit / ITF
    if not path.is_file():
        raise SpecError(f"kit process file {path} is missing")

    # the ITF lists its layers from the top down
    conductor, stack = None, []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", line)
        if not match:
            continue
        kind, name, body = match.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        try:
            if kind == "CONDUCTOR" and name == "TopMetal2":
                conductor = (float(values["RPSQ"]), float(values["THICKNESS"]))
            elif kind == "DIELECTRIC" and conductor is not None:
                stack.append((name, float(values["THICKNESS"]), float(values["ER"])))
        except (KeyError, ValueError):
            raise SpecError(f"{path}: {kind} {name} has no readable THICKNESS, RPSQ or ER") from None
    if conductor is None:
        raise SpecError(f"{path}: no CONDUCTOR TopMetal2 line")
    if not stack:
        raise SpecError(f"{path}: no dielectric under TopMetal2")
    for name, thickness, permittivity in stack:
        if thickness <= 0 or permittivity < 1:
            raise SpecError(f"{path}: dielectric {name} has thickness {thickness:g} um and ER {permittivity:g}")
    if conductor[0] <= 0 or conductor[1] <= 0:
        raise SpecError(f"{path}: TopMetal2 has RPSQ {conductor[0]} and THICKNESS {conductor[1]}")
    return TopMetal2(conductor[0], conductor[1], tuple(stack), str(path))


# geometry

@dataclass(frozen=True)
class Spiral:
    """The kit's inductor2 parameters in um: track width w, spacing s, inner opening d and turns nr_r.

    The kit's d is the opening inside the innermost turn, measured across flats, which is what its
    LVS deck extracts. Mohan's outer diameter follows from it.
    """
    w: float
    s: float
    d: float
    nr_r: int

    @property
    def outer(self):
        return self.d + 2 * self.nr_r * self.w + 2 * (self.nr_r - 1) * self.s

    @property
    def mean(self):
        return (self.outer + self.d) / 2

    @property
    def fill(self):
        return (self.outer - self.d) / (self.outer + self.d)

    @property
    def length_um(self):
        """Track length along the centre line, leads and crossings left out."""
        return OCTAGON_PERIMETER * self.nr_r * self.mean

    @property
    def area_um2(self):
        return self.length_um * self.w


def check_spiral(spiral):
    _number("inductor2 w", spiral.w, low=MIN_WIDTH_UM)
    _number("inductor2 d", spiral.d, above=0.0)
    turns = _number("inductor2 nr_r", spiral.nr_r, low=1)
    if turns != int(turns):
        raise SpecError(f"inductor2 nr_r must be a whole number of turns, not {spiral.nr_r}")
    if turns > 1:
        _number("inductor2 s", spiral.s, low=MIN_SPACE_UM)
    return spiral


def inductance(spiral):
    """Differential inductance (H) from Mohan's current-sheet expression for the octagon."""
    check_spiral(spiral)
    fill = spiral.fill
    return (MU0 * spiral.nr_r ** 2 * spiral.mean * 1e-6 * C1 / 2
            * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2))


def solve_diameter(target, w, s, nr_r, opening_min, outer_max):
    """The spiral of w, s and nr_r whose inductance is target (H), with d on the 5 nm grid."""
    target = _number("target inductance", target, above=0.0)
    opening_min = _number("least opening", opening_min, above=0.0)
    outer_max = _number("greatest outer diameter", outer_max, above=0.0)
    smallest = check_spiral(Spiral(w, s, opening_min, nr_r))
    ring = 2 * nr_r * w + 2 * (nr_r - 1) * s
    largest = Spiral(w, s, outer_max - ring, nr_r)
    if largest.d <= opening_min:
        raise SpecError(f"inductor2: {nr_r} turns of {w} um at {s} um spacing fill {ring:g} um of the outer "
                        f"{outer_max:g} um, leaving {largest.d:g} um where the opening needs {opening_min:g} um")

    least, most = inductance(smallest), inductance(largest)
    if target < least:
        raise SpecError(f"Mohan's current-sheet L: the smallest spiral (d = {opening_min:g} um) gives "
                        f"{least * 1e9:.4g} nH, {(least - target) * 1e9:.3g} nH over the target {target * 1e9:.4g} nH")
    if target > most:
        raise SpecError(f"Mohan's current-sheet L: the largest spiral (outer {outer_max:g} um) gives "
                        f"{most * 1e9:.4g} nH, {(target - most) * 1e9:.3g} nH short of the target "
                        f"{target * 1e9:.4g} nH")

    opening = brentq(lambda d: inductance(Spiral(w, s, d, nr_r)) - target, smallest.d, largest.d, xtol=1e-6)
    return Spiral(w, s, snap(opening), nr_r)


# loss

def skin_depth(resistivity, frequency):
    """Skin depth (m) of a non-magnetic metal of resistivity (ohm m) at frequency (Hz)."""
    resistivity = _number("resistivity", resistivity, above=0.0)
    frequency = _number("frequency", frequency, above=0.0)
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def metal_resistance(spiral, metal, frequency):
    """Series resistance of the track at frequency, with the current in one skin depth of its lower face."""
    check_spiral(spiral)
    depth = skin_depth(metal.resistivity, frequency)
    effective = depth * (1 - math.exp(-metal.thickness_um * 1e-6 / depth))
    return metal.resistivity * spiral.length_um / spiral.w / effective


def stated_q(metal_q, substrate_q):
    """Metal and substrate losses in series."""
    metal_q = _number("metal Q", metal_q, above=0.0)
    substrate_q = _number("substrate Q", substrate_q, above=0.0)
    return 1 / (1 / metal_q + 1 / substrate_q)


def temperature_scale(temp, tc1):
    """R(T) / R(27 degC) of the aluminium track."""
    temp = _number("temperature", temp)
    low, high = TEMP_RANGE_C
    if not low <= temp <= high:
        raise SpecError(f"temperature {temp:g} degC is outside the {low:g} to {high:g} degC that tc1 is stated for")
    return 1 + tc1 * (temp - TNOM_C)


# the model

@dataclass(frozen=True)
class Tank:
    spiral: Spiral
    metal: TopMetal2
    frequency: float
    substrate_q: float
    tc1: float

    @property
    def inductance(self):
        return inductance(self.spiral)

    @property
    def reactance(self):
        return 2 * math.pi * self.frequency * self.inductance

    @property
    def skin_depth(self):
        return skin_depth(self.metal.resistivity, self.frequency)

    @property
    def metal_resistance(self):
        return metal_resistance(self.spiral, self.metal, self.frequency)

    @property
    def metal_q(self):
        return self.reactance / self.metal_resistance

    @property
    def q(self):
        return stated_q(self.metal_q, self.substrate_q)

    def resistance(self, temp=TNOM_C):
        """Series resistance of the stated Q, scaled with the aluminium's tc1."""
        return self.reactance / self.q * temperature_scale(temp, self.tc1)

    @property
    def capacitance(self):
        """Oxide capacitance of the whole track to the substrate; each end gets half."""
        return self.metal.cap_per_m2 * self.spiral.area_um2 * 1e-12

    def impedance(self, frequency, temp=TNOM_C):
        """Impedance from LA to LB with sub grounded: the series branch beside both end capacitors in series."""
        omega = 2 * math.pi * frequency
        series = self.resistance(temp) + 1j * omega * self.inductance
        return 1 / (1 / series + 1j * omega * self.capacitance / 4)

    def terminal(self, frequency=None, temp=TNOM_C):
        """L and Q that a measurement across the terminals sees."""
        frequency = frequency or self.frequency
        impedance = self.impedance(frequency, temp)
        return impedance.imag / (2 * math.pi * frequency), impedance.imag / impedance.real

    def record(self):
        spiral = self.spiral
        return {
            "w_um": spiral.w, "s_um": spiral.s, "d_um": spiral.d, "nr_r": spiral.nr_r, "outer_um": spiral.outer,
            "length_um": spiral.length_um, "l_nh": self.inductance * 1e9, "skin_depth_um": self.skin_depth * 1e6,
            "metal_r_ohm": self.metal_resistance, "metal_q": self.metal_q, "substrate_q": self.substrate_q,
            "q": self.q, "r27_ohm": self.resistance(), "c_ff": self.capacitance * 1e15,
        }


def netlist_values(tank):
    """Numbers of templates/inductor2.spice.j2, as text."""
    exact = "{:.10g}".format
    spiral, metal = tank.spiral, tank.metal
    return {
        "w": f"{spiral.w:g}", "s": f"{spiral.s:g}", "d": f"{spiral.d:g}", "nr_r": str(spiral.nr_r),
        "mu0": exact(MU0), "pi": exact(math.pi), "c1": exact(C1), "c2": exact(C2), "c3": exact(C3),
        "c4": exact(C4), "perimeter": exact(OCTAGON_PERIMETER), "f_ghz": f"{tank.frequency / 1e9:g}",
        "frequency": exact(tank.frequency), "sheet": f"{metal.sheet_ohm:g}", "thickness_um": f"{metal.thickness_um:g}",
        "thickness": exact(metal.thickness_um * 1e-6), "resistivity": exact(metal.resistivity),
        "substrate_q": exact(tank.substrate_q), "oxide_um": f"{metal.oxide_um:.4g}",
        "cap_per_m2": exact(metal.cap_per_m2), "tc1": exact(tank.tc1),
    }


def design(spec, kit=None):
    check_spec(spec)
    tank = spec["tank"]
    spiral = solve_diameter(tank["l_nh"] * 1e-9, tank["w_um"], tank["s_um"], int(tank["nr_r"]),
                            tank["opening_min_um"], tank["outer_max_um"])
    return Tank(spiral, topmetal2(kit), tank["f_ghz"] * 1e9, float(tank["substrate_q"]), tank["tc1_per_k"])
