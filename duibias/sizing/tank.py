"""The spiral inductor inductor2 held to ngspice. The model itself is in duibias.spiral."""

import math

from duibias import spice
# the model and the spec helpers are named here too, for the sizing that reads them from this module
from duibias.spec import ROOT, Field, SpecError, check_fields, read_toml, snap
from duibias.spiral import (
    C1, C2, C3, C4, DEFAULT_SPEC, EPS0, FIELDS, ITF, MIN_SPACE_UM, MIN_WIDTH_UM, MU0, OCTAGON_PERIMETER,
    TEMP_RANGE_C, TNOM_C, Spiral, Tank, TopMetal2, check_spec, check_spiral, design, inductance, metal_resistance,
    netlist_values, read_spec, skin_depth, solve_diameter, stated_q, temperature_scale, topmetal2,
)


# held to ngspice

def ac_deck(model, spiral, frequency, temp=TNOM_C):
    """One frequency point of the model alone, driven from LA to LB with sub grounded."""
    return "\n".join([
        "* inductor2 alone, differential",
        model.strip(),
        f"XL1 la lb 0 inductor2 w={spiral.w:g}u s={spiral.s:g}u d={spiral.d:g}u nr_r={spiral.nr_r}",
        "* both ends float at DC, so each gets a path to ground that the 7 GHz point cannot see",
        "RA la 0 1e12",
        "RB lb 0 1e12",
        "I1 lb la dc 0 ac 1",
        f".temp {temp:g}",
        ".control",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let zdiff = v(la) - v(lb)",
        "let zre = real(zdiff)",
        "let zim = imag(zdiff)",
        "print zre zim",
        ".endc",
        ".end",
        "",
    ])


def read_ac(output, frequency):
    """Terminal L (H) and Q from the printed impedance of ac_deck."""
    found = spice.values(output)
    if "zre" not in found or "zim" not in found:
        raise SpecError("ac run printed no zre and zim")
    real, imaginary = found["zre"], found["zim"]
    if not (math.isfinite(real) and math.isfinite(imaginary)) or real <= 0 or imaginary <= 0:
        raise SpecError(f"ac run printed an impedance of {real:g} + j{imaginary:g} ohm, not an inductor with loss")
    return imaginary / (2 * math.pi * frequency), imaginary / real


def agree(name, simulated, expected, tolerance=0.05):
    """Raise when simulated is more than tolerance (a fraction) away from expected."""
    error = (simulated - expected) / expected
    if not abs(error) <= tolerance:
        side = "over" if error > 0 else "under"
        raise SpecError(f"{name}: ngspice {simulated:.4g} is {abs(error) * 100:.2f} % {side} the model's "
                        f"{expected:.4g}, past {tolerance * 100:g} %")
    return error
