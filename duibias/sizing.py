"""Bias generator sizing from the gm/ID tables and hand equations.

The beta multiplier sets I_B = (V_GS1 - V_GS2) / R_B, where M2 is K times
wider than M1. We read both gate-source voltages from the tables, pick the
rsil/rppd split of R_B that gives zero dI_B/dT at 27 degC, and size the
mirror array for the branch-ratio sigma. The start-up leg is sized so its
sense device always beats the pull-down once the loop conducts.
"""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from duibias import gmid, spice

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "specs" / "bias.toml"

# kit resistor facts (sheet resistance in ohm/sq, first and second TC)
RSIL = {"rsh": 7.0, "tc1": 3100e-6, "tc2": 0.3e-6}
RPPD = {"rsh": 260.0, "tc1": 170e-6, "tc2": 0.4e-6}
RESISTOR_MIN_L_UM = 0.5
GRID_UM = 0.005


class SpecError(ValueError):
    """A specification that can't be sized, with the field or equation at fault."""


@dataclass(frozen=True)
class Field:
    section: str
    key: str
    low: float
    high: float
    unit: str = ""


FIELDS = [
    Field("supply", "vdda", 0.9, 1.5, "V"),
    Field("supply", "vdda_min", 0.9, 1.5, "V"),
    Field("supply", "vdda_max", 0.9, 1.5, "V"),
    Field("bias", "ib_ua", 1.0, 200.0, "uA"),
    Field("bias", "branches", 1, 16),
    Field("bias", "compliance_v", 0.1, 0.6, "V"),
    Field("mirror", "unit_l_um", 1.0, 10.0, "um"),
    Field("mirror", "finger_w_um", 0.5, 5.0, "um"),
    Field("mirror", "ratio_sigma_max", 1e-4, 0.2),
    Field("mirror", "sigma_margin", 1.0, 10.0),
    Field("mirror", "unit_fingers", 2, 8),
    Field("beta", "k_ratio", 2, 64),
    Field("beta", "diode_ratio", 1, 4),
    Field("beta", "nmos_l_um", 0.13, 2.0, "um"),
    Field("beta", "finger_w_um", 0.5, 5.0, "um"),
    Field("beta", "gm_id", 4.0, 25.0, "1/V"),
    Field("resistor", "width_um", 0.5, 5.0, "um"),
    Field("resistor", "segment_max_um", 2.0, 200.0, "um"),
    Field("startup", "sense_ratio", 0.1, 2.0),
    Field("startup", "pulldown_w_um", 0.15, 2.0, "um"),
    Field("startup", "pulldown_l_um", 2.0, 40.0, "um"),
    Field("startup", "injector_w_um", 0.5, 20.0, "um"),
    Field("startup", "injector_l_um", 0.13, 2.0, "um"),
]
INTEGER_FIELDS = {("bias", "branches"), ("beta", "k_ratio"), ("beta", "diode_ratio"),
                  ("mirror", "unit_fingers")}


def read_spec(path):
    """Read and range-check a sizing specification; raise SpecError on any fault."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    check_spec(spec, str(path))
    return spec


def check_spec(spec, where="specification"):
    for field in FIELDS:
        name = f"{field.section}.{field.key}"
        section = spec.get(field.section)
        if not isinstance(section, dict) or field.key not in section:
            raise SpecError(f"{where}: {name} is missing")
        value = section[field.key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}: {name} must be a number, not {value!r}")
        if (field.section, field.key) in INTEGER_FIELDS and value != int(value):
            raise SpecError(f"{where}: {name} must be a whole number, not {value}")
        if value < field.low:
            raise SpecError(f"{where}: {name} = {value} {field.unit} is {field.low - value:.4g} {field.unit} under its least value {field.low}")
        if value > field.high:
            raise SpecError(f"{where}: {name} = {value} {field.unit} is {value - field.high:.4g} {field.unit} over its greatest value {field.high}")
    supply = spec["supply"]
    if not supply["vdda_min"] <= supply["vdda"] <= supply["vdda_max"]:
        raise SpecError(f"{where}: supply.vdda = {supply['vdda']} V lies outside vdda_min to vdda_max")
    temps = spec["bias"].get("temps_c")
    if not isinstance(temps, list) or sorted(temps) != [-40, 27, 125]:
        raise SpecError(f"{where}: bias.temps_c must be [-40, 27, 125], the temperatures of the tables")


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def mismatch_constants(device):
    """Pelgrom constants (V um, fraction um) of an lv device, read from the kit."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise SpecError(f"kit mismatch file {path} is missing")
    text = path.read_text()
    found = {}
    for key in ("delvto", "factuo"):
        match = re.search(rf"\.param\s+sg13g2_lv_{device}_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SpecError(f"{path}: no {key} mismatch constant for sg13_lv_{device}")
        found[key] = float(match[1])
    return found["delvto"], found["factuo"]


# mirror array

def size_mirror(spec, pmos):
    """Branch width and length of the PMOS array from compliance and mismatch."""
    bias, mirror = spec["bias"], spec["mirror"]
    current = bias["ib_ua"] * 1e-6
    finger = mirror["finger_w_um"]
    unit = int(mirror["unit_fingers"])
    if unit % 2:
        raise SpecError(f"mirror.unit_fingers = {unit} must be even, so neighbouring units share their sources")

    # An output in saturation needs V_DS above about 2/(gm/ID), so the compliance
    # fixes the least gm/ID the branch may run at.
    gm_id = 2.0 / bias["compliance_v"]
    avt, abeta = mismatch_constants("pmos")

    target = mirror["ratio_sigma_max"] / mirror["sigma_margin"]
    lengths = [value for value in pmos.lengths_um() if value >= mirror["unit_l_um"] - 1e-9]
    if not lengths:
        raise SpecError(f"mirror.unit_l_um = {mirror['unit_l_um']} um is longer than the longest tabled L")
    for length in lengths:
        density = pmos.density_at_gm_id(gm_id, length=length, vds=0.5, temp=27)
        # whole units of the array, each unit_fingers fingers
        units = max(1, math.ceil(current / (density * finger * unit) - 1e-9))
        fingers = units * unit
        width = fingers * finger
        area = width * length
        # whole units make the device wider, which raises gm/ID and the V_T term
        working = pmos.gm_id_at_density(current / width, length=length, vds=0.5, temp=27)
        device_sigma = math.hypot(working * avt / math.sqrt(area), abeta / math.sqrt(area))
        ratio_sigma = math.sqrt(2.0) * device_sigma
        if ratio_sigma <= target:
            break
    if ratio_sigma > target:
        raise SpecError(
            f"mirror: sqrt(2) * hypot(gm/ID * A_VT, A_beta) / sqrt(W L) = {ratio_sigma:.4f} "
            f"needs to be under ratio_sigma_max / sigma_margin = {target:.4f}, "
            f"{(ratio_sigma / target - 1) * 100:.0f} % over at the longest tabled L")
    vsg = pmos.vgs_at_gm_id(working, length=length, vds=0.5, temp=27)
    return {"fingers": fingers, "unit_fingers": unit, "finger_w_um": finger, "l_um": snap(length),
            "w_um": snap(width), "gm_id": round(working, 3), "vsg_v": round(vsg, 4),
            "ratio_sigma": round(ratio_sigma, 5)}


# beta multiplier

def resistor_scale(temp, fraction):
    """R_B(T) / R_B(27 degC) for a string that is `fraction` rsil."""
    delta = temp - 27.0
    sil = 1 + RSIL["tc1"] * delta + RSIL["tc2"] * delta ** 2
    ppd = 1 + RPPD["tc1"] * delta + RPPD["tc2"] * delta ** 2
    return fraction * sil + (1 - fraction) * ppd


def loop_current(nmos, w1_um, k_ratio, length, resistance, temp, diode_ratio=1):
    """Solve V_GS1(I) = V_GS2(B I) + B I R with the tables, M2 at V_DS = 0.6 V.

    I is the current of M1 and of each output, B the diode_ratio: the diode
    leg M2 carries B times as much.
    """

    def mismatch(current):
        vgs1 = nmos.vgs_at_current(current, width=w1_um, length=length, vds=None, temp=temp)
        vgs2 = nmos.vgs_at_current(current * diode_ratio, width=w1_um * k_ratio, length=length,
                                   vds=0.6, temp=temp)
        return (vgs1 - vgs2) - current * diode_ratio * resistance

    first = nmos.current_range(w1_um, length, None, temp)
    second = nmos.current_range(w1_um * k_ratio, length, 0.6, temp)
    low = max(first[0], second[0] / diode_ratio) * 1.001
    high = min(first[1], second[1] / diode_ratio) * 0.999
    if mismatch(low) * mismatch(high) > 0:
        raise SpecError(f"beta: V_GS1(I) = V_GS2({diode_ratio} I) + {diode_ratio} I R_B has no root "
                        f"for R_B = {resistance:.0f} ohm at {temp} degC")
    return brentq(mismatch, low, high, xtol=1e-12)


def size_beta(spec, nmos, fraction=None):
    """M1, M2 and R_B; `fraction` forces the rsil share of R_B instead of the zero-TC split."""
    bias, beta = spec["bias"], spec["beta"]
    current = bias["ib_ua"] * 1e-6
    length, finger, k_ratio = beta["nmos_l_um"], beta["finger_w_um"], int(beta["k_ratio"])
    diode_ratio = int(beta["diode_ratio"])

    density = nmos.density_at_gm_id(beta["gm_id"], length=length, vds=None, temp=27)
    fingers = max(1, round(current / (density * finger)))
    w1 = fingers * finger

    vgs1 = nmos.vgs_at_current(current, width=w1, length=length, vds=None, temp=27)
    vgs2 = nmos.vgs_at_current(current * diode_ratio, width=w1 * k_ratio, length=length, vds=0.6, temp=27)
    if vgs1 - vgs2 <= 0.01:
        raise SpecError(f"beta: V_GS1 - V_GS2 = {(vgs1 - vgs2) * 1e3:.1f} mV leaves no room for R_B; "
                        f"raise k_ratio or gm_id")
    resistance = (vgs1 - vgs2) / (current * diode_ratio)

    # Zero dI_B/dT at 27 degC, taken as equal currents at -40 and 125 degC.
    def tilt(fraction):
        hot = loop_current(nmos, w1, k_ratio, length, resistance * resistor_scale(125, fraction), 125,
                           diode_ratio)
        cold = loop_current(nmos, w1, k_ratio, length, resistance * resistor_scale(-40, fraction), -40,
                            diode_ratio)
        return (hot - cold) / current

    if fraction is None:
        low_tilt, high_tilt = tilt(0.0), tilt(1.0)
        if low_tilt * high_tilt > 0:
            raise SpecError(f"beta: no rsil fraction zeroes dI_B/dT (tilt {low_tilt * 100:+.1f} % with rppd alone, "
                            f"{high_tilt * 100:+.1f} % with rsil alone)")
        fraction = brentq(tilt, 0.0, 1.0, xtol=1e-4)
    currents = {t: loop_current(nmos, w1, k_ratio, length, resistance * resistor_scale(t, fraction), t,
                                diode_ratio)
                for t in (-40, 27, 125)}
    return {"m1_fingers": fingers, "m1_w_um": snap(w1), "m2_fingers": fingers * k_ratio,
            "m2_w_um": snap(w1 * k_ratio), "l_um": length, "finger_w_um": finger, "k_ratio": k_ratio,
            "diode_ratio": diode_ratio,
            "vgs1_v": round(vgs1, 4), "vgs2_v": round(vgs2, 4), "rb_ohm": round(resistance, 1),
            "rsil_fraction": round(fraction, 4),
            "ib_table_ua": {str(t): round(i * 1e6, 3) for t, i in currents.items()}}


def split_resistor(spec, resistance, fraction):
    """Lay R_B out as rsil segments in series with one rppd piece."""
    width = spec["resistor"]["width_um"]
    longest = spec["resistor"]["segment_max_um"]
    sil_length = resistance * fraction / RSIL["rsh"] * width

    # A short rppd piece is widened rather than cut under the least length, so
    # the zero-TC split holds, up to ten times the string's width.
    ppd_ohm = resistance * (1 - fraction)
    ppd_width = width
    if ppd_ohm > 0:
        needed = RPPD["rsh"] * RESISTOR_MIN_L_UM / ppd_ohm
        ppd_width = min(10 * width, max(width, math.ceil(needed / GRID_UM) * GRID_UM))
    ppd_length = max(RESISTOR_MIN_L_UM, ppd_ohm / RPPD["rsh"] * ppd_width)
    segments = max(1, math.ceil(sil_length / longest))
    return {"width_um": width, "rsil_segments": segments,
            "rsil_segment_l_um": snap(max(RESISTOR_MIN_L_UM, sil_length / segments)),
            "rppd_w_um": snap(ppd_width), "rppd_l_um": snap(ppd_length)}


def size_startup(spec, nmos, mirror):
    bias, startup = spec["bias"], spec["startup"]
    current = bias["ib_ua"] * 1e-6
    finger = spec["mirror"]["finger_w_um"]
    # the sense device is built of whole units of the mirror array
    unit = int(spec["mirror"]["unit_fingers"])
    sense_fingers = unit * max(1, round(mirror["fingers"] * startup["sense_ratio"] / unit))
    sense_current = current * sense_fingers / mirror["fingers"]

    # The tables stop at L = 2 um and V_GS = 1.2 V, so the long pull-down is
    # scaled from there as 1/L and by the square of the supply ratio, both upper bounds.
    tabled = max(nmos.lengths_um())
    top = min(spec["supply"]["vdda_max"], 1.2)
    pulldown = max(
        nmos.current(width=startup["pulldown_w_um"], length=tabled, vgs=top, vds=0.6, temp=-40, corner=corner)
        for corner in nmos.corners())
    pulldown *= tabled / startup["pulldown_l_um"] * (spec["supply"]["vdda_max"] / top) ** 2
    # The sense device must win with margin at the weakest bias current.
    weakest = 0.75 * sense_current
    if pulldown * 2 > weakest:
        raise SpecError(f"startup: 2 * I_pulldown = {pulldown * 2e6:.2f} uA must stay under 0.75 * I_sense = "
                        f"{weakest * 1e6:.2f} uA, {(pulldown * 2 / weakest - 1) * 100:.0f} % over")
    return {"sense_fingers": sense_fingers, "sense_w_um": snap(sense_fingers * finger),
            "sense_l_um": mirror["l_um"], "pulldown_w_um": startup["pulldown_w_um"],
            "pulldown_l_um": startup["pulldown_l_um"], "pulldown_max_ua": round(pulldown * 1e6, 3),
            "injector_w_um": startup["injector_w_um"], "injector_l_um": startup["injector_l_um"]}


def size_bias(spec, tables=None, fraction=None):
    """Size the whole bias cell; `tables` maps ("nmos"|"pmos") to a gm/ID view."""
    check_spec(spec)
    tables = tables or {"nmos": DeviceView("nmos"), "pmos": DeviceView("pmos")}
    mirror = size_mirror(spec, tables["pmos"])
    beta = size_beta(spec, tables["nmos"], fraction)
    return {
        "generator": "python3 -m duibias.sizing",
        "ib_ua": spec["bias"]["ib_ua"],
        "branches": int(spec["bias"]["branches"]),
        "vdda": spec["supply"]["vdda"],
        "mirror": mirror,
        "beta": beta,
        "resistor": split_resistor(spec, beta["rb_ohm"], beta["rsil_fraction"]),
        "startup": size_startup(spec, tables["nmos"], mirror),
    }


OP_DECK = """* bias operating point for sizing
{models}
{netlist}
Vdda vdda 0 {vdda}
Ven en 0 {vdda}
{loads}
Xdut vdda 0 en {outputs} bias
.control
op
print i(vo0)
.endc
.end
"""


def simulate_ib(result, folder, mos="tt", res="typ", temp=27):
    """I_B of the rendered netlist at one corner, by an ngspice operating point."""
    from duibias import render

    outputs = " ".join(f"ib{k}" for k in range(result["branches"]))
    loads = "\n".join(f"Vo{k} ib{k} 0 {result['vdda'] - 0.5}" for k in range(result["branches"]))
    deck = OP_DECK.format(models=spice.model_lines(mos, res) + f"\n.temp {temp}", netlist=render.bias_netlist(result),
                          vdda=result["vdda"], loads=loads, outputs=outputs)
    found = spice.values(spice.run(deck, folder))
    if "i(vo0)" not in found:
        raise SpecError(f"the operating point in {folder} printed no i(vo0)")
    return found["i(vo0)"]


def refine(spec, result, folder, steps=8):
    """Trim R_B by simulation until I_B is within 0.2 % of the target at tt.

    The tables hold no body effect, and M2's source sits I_B R_B above vss, so
    the table value of R_B comes out a little high.
    """
    target = spec["bias"]["ib_ua"] * 1e-6
    beta = result["beta"]
    resistance = beta["rb_ohm"]
    for step in range(steps):
        result["resistor"] = split_resistor(spec, resistance, beta["rsil_fraction"])
        current = simulate_ib(result, Path(folder) / f"step{step}")
        if abs(current / target - 1) < 0.002:
            break
        # I_B goes as about 1/R^1.6 here, between weak and strong inversion
        resistance *= (current / target) ** (1 / 1.6)
    else:
        raise SpecError(f"refine: I_B = {current * 1e6:.3f} uA after {steps} steps, "
                        f"{(current / target - 1) * 100:+.2f} % off {target * 1e6:g} uA")
    result["rb_table_ohm"] = beta["rb_ohm"]
    result["beta"]["rb_ohm"] = round(resistance, 1)
    result["ib_typ_ua"] = round(current * 1e6, 4)
    return result


class DeviceView:
    """The questions sizing asks of one device's tables, in um and A."""

    def __init__(self, device, corner="tt"):
        self.device = device
        self.corner = corner
        self._tables = {}

    def table(self, corner=None):
        corner = corner or self.corner
        if corner not in self._tables:
            self._tables[corner] = gmid.load(self.device, corner)
        return self._tables[corner]

    def corners(self):
        return ("tt", "ss", "ff")

    def lengths_um(self):
        return [value * 1e6 for value in self.table().lengths]

    def max_length_um(self):
        return max(self.lengths_um())

    def current(self, width, length, vgs, vds, temp, corner=None):
        density = self.table(corner).lookup("id", temp=temp, l=length * 1e-6, vgs=vgs, vds=vds)
        return float(np.abs(np.ravel(density))[0]) * width * 1e-6

    def _sweep(self, length, vds, temp):
        """V_GS grid with I_D and gm per um of width."""
        table = self.table()
        vgs = np.linspace(0.0, 1.2, 241)
        # a diode below 0.1 V is read at 0.1 V, where it is saturated already
        drain = np.maximum(vgs, 0.1) if vds is None else np.full_like(vgs, vds)
        length_m = length * 1e-6
        ids = np.abs(np.ravel(table.lookup("id", temp=temp, l=length_m, vgs=vgs, vds=drain)))
        gms = np.abs(np.ravel(table.lookup("gm", temp=temp, l=length_m, vgs=vgs, vds=drain)))
        return vgs, ids * 1e-6, gms * 1e-6

    def density_at_gm_id(self, gm_id, length, vds, temp):
        vgs = self.vgs_at_gm_id(gm_id, length, vds, temp)
        grid, ids, _ = self._sweep(length, vds, temp)
        return float(np.interp(vgs, grid, ids))

    def gm_id_at_density(self, density, length, vds, temp):
        """gm/ID where the current per um of width is density (A/um)."""
        grid, ids, gms = self._sweep(length, vds, temp)
        if not ids[0] < density < ids[-1]:
            raise SpecError(f"{density * 1e6:.3g} uA/um is outside the tabled currents of "
                            f"sg13_lv_{self.device} at L = {length} um")
        vgs = float(np.interp(density, ids, grid))
        return float(np.interp(vgs, grid, gms / np.maximum(ids, 1e-18)))

    def vgs_at_gm_id(self, gm_id, length, vds, temp):
        grid, ids, gms = self._sweep(length, vds, temp)
        ratio = gms / np.maximum(ids, 1e-18)
        # gm/ID falls monotonically with V_GS above weak inversion
        keep = ratio < ratio.max()
        if not ratio[keep].min() <= gm_id <= ratio.max():
            raise SpecError(f"gm/ID = {gm_id} /V is outside the tabled range "
                            f"{ratio[keep].min():.1f} to {ratio.max():.1f} /V of sg13_lv_{self.device} at L = {length} um")
        start = int(np.argmax(ratio))
        return float(np.interp(gm_id, ratio[start:][::-1], grid[start:][::-1]))

    def current_range(self, width, length, vds, temp):
        _, ids, _ = self._sweep(length, vds, temp)
        return ids[0] * width, ids[-1] * width

    def vgs_at_current(self, current, width, length, vds, temp):
        grid, ids, _ = self._sweep(length, vds, temp)
        wanted = current / width
        if not ids[0] < wanted < ids[-1]:
            raise SpecError(f"I_D/W = {wanted * 1e6:.3g} uA/um is outside the tabled range of sg13_lv_{self.device} "
                            f"at L = {length} um")
        return float(np.interp(np.log(wanted), np.log(np.maximum(ids, 1e-30)), grid))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.sizing", description="Size the bias cell.")
    parser.add_argument("spec", nargs="?", default=str(DEFAULT_SPEC))
    parser.add_argument("-o", "--output", default=str(ROOT / "netlists" / "bias.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"), help="run folder of the refining simulations")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        result = refine(spec, size_bias(spec), args.work)
    except (SpecError, ValueError, spice.SpiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    result["spec"] = os.path.relpath(Path(args.spec).resolve(), ROOT)
    Path(args.output).write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"sizing: wrote {args.output}: R_B = {result['beta']['rb_ohm']:.0f} ohm, "
          f"{result['beta']['rsil_fraction'] * 100:.1f} % rsil, branch sigma {result['mirror']['ratio_sigma'] * 100:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
