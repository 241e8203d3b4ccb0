"""Bias cell sizing: a PTAT beta multiplier and a CTAT V_GS/R branch summed in every output.

We solve both loops from the gm/ID tables, pick the PTAT share that zeroes
dI/dT at 27 degC, and then trim R_B and R2 by a few ngspice operating points.
"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

from duibias import spice
from duibias.sizing.common import (
    GRID_UM, RESISTOR_MIN_L_UM, RPPD, DeviceView, Field, SpecError, check_fields, mismatch_constants,
    read_toml, rppd_scale, snap,
)

TEMPS = (-40, 27, 125)

# the locked corners: process, resistor corner, supply and temperature
CORNERS = {"tt": ("tt", "typ", 1.2, 27), "ss": ("ss", "wcs", 1.14, 125), "ff": ("ff", "bcs", 1.26, -40)}

FIELDS = [
    Field("supply", "vdda", 0.9, 1.5, "V"),
    Field("supply", "vdda_min", 0.9, 1.5, "V"),
    Field("supply", "vdda_max", 0.9, 1.5, "V"),
    Field("bias", "ib_ua", 1.0, 200.0, "uA"),
    Field("bias", "branches", 1, 16, whole=True),
    Field("bias", "compliance_v", 0.1, 0.6, "V"),
    Field("mirror", "unit_l_um", 0.5, 10.0, "um"),
    Field("mirror", "finger_w_um", 0.5, 5.0, "um"),
    Field("mirror", "unit_fingers", 2, 8, whole=True),
    Field("mirror", "ptat_units", 1, 8, whole=True),
    Field("mirror", "ctat_units", 1, 8, whole=True),
    Field("mirror", "tail_units", 1, 16, whole=True),
    Field("mirror", "sense_units", 1, 8, whole=True),
    Field("mirror", "ratio_sigma_max", 1e-4, 0.2),
    Field("ptat", "k_ratio", 2, 64, whole=True),
    Field("ptat", "diode_ratio", 1, 4, whole=True),
    Field("ptat", "loop_units", 1, 8, whole=True),
    Field("ptat", "nmos_l_um", 0.13, 2.0, "um"),
    Field("ptat", "finger_w_um", 0.5, 5.0, "um"),
    Field("ptat", "gm_id", 4.0, 25.0, "1/V"),
    Field("ctat", "feed_units", 1, 8, whole=True),
    Field("ctat", "diode_units", 1, 8, whole=True),
    Field("ctat", "m5_w_um", 0.5, 100.0, "um"),
    Field("ctat", "m5_l_um", 0.13, 2.0, "um"),
    Field("ctat", "m6_w_um", 0.5, 100.0, "um"),
    Field("ctat", "m6_l_um", 0.13, 2.0, "um"),
    Field("resistor", "width_um", 0.5, 5.0, "um"),
    Field("resistor", "segment_max_um", 2.0, 200.0, "um"),
    Field("enable", "header_w_um", 2.0, 200.0, "um"),
    Field("startup", "pulldown_w_um", 0.15, 2.0, "um"),
    Field("startup", "pulldown_l_um", 2.0, 40.0, "um"),
    Field("startup", "injector_w_um", 0.5, 20.0, "um"),
    Field("startup", "injector_l_um", 0.13, 2.0, "um"),
]

# switch sizes (um); every finger is at most 2 um wide
SWITCHES = {
    "inverter_p": {"w_um": 1.0, "l_um": 0.13, "fingers": 1},
    "inverter_n": {"w_um": 0.5, "l_um": 0.13, "fingers": 1},
    "loop": {"w_um": 8.0, "l_um": 0.13, "fingers": 2},
    "ctat": {"w_um": 4.0, "l_um": 0.13, "fingers": 2},
    "pullup": {"w_um": 1.0, "l_um": 0.13, "fingers": 1},
    "pulldown": {"w_um": 1.0, "l_um": 0.13, "fingers": 1},
}
SWITCH_FINGER_UM = 2.0


def read_spec(path):
    spec = read_toml(path)
    check_spec(spec, str(path))
    return spec


def check_spec(spec, where="specification"):
    check_fields(spec, FIELDS, where)
    supply = spec["supply"]
    if not supply["vdda_min"] <= supply["vdda"] <= supply["vdda_max"]:
        raise SpecError(f"{where}: supply.vdda = {supply['vdda']} V lies outside vdda_min to vdda_max")
    temps = spec["bias"].get("temps_c")
    if not isinstance(temps, list) or sorted(temps) != list(TEMPS):
        raise SpecError(f"{where}: bias.temps_c must be [-40, 27, 125], the temperatures of the tables")
    if spec["mirror"]["unit_fingers"] % 2:
        raise SpecError(f"{where}: mirror.unit_fingers = {spec['mirror']['unit_fingers']} must be even, "
                        f"so neighbouring units share their sources")


# hand model

def ptat_loop(nmos, w1, k_ratio, length, resistance, temp, diode_ratio):
    """M1's current from V_GS1(I) = V_GS2(B I) + B I R_B, with M2 at V_DS = 0.6 V."""

    def mismatch(current):
        vgs1 = nmos.vgs_at_current(current, width=w1, length=length, vds=None, temp=temp)
        vgs2 = nmos.vgs_at_current(current * diode_ratio, width=w1 * k_ratio, length=length, vds=0.6, temp=temp)
        return (vgs1 - vgs2) - current * diode_ratio * resistance

    first = nmos.current_range(w1, length, None, temp)
    second = nmos.current_range(w1 * k_ratio, length, 0.6, temp)
    low = max(first[0], second[0] / diode_ratio) * 1.001
    high = min(first[1], second[1] / diode_ratio) * 0.999
    if mismatch(low) * mismatch(high) > 0:
        raise SpecError(f"ptat: V_GS1(I) = V_GS2({diode_ratio} I) + {diode_ratio} I R_B has no root "
                        f"for R_B = {resistance:.0f} ohm at {temp} degC")
    return brentq(mismatch, low, high, xtol=1e-12)


def ctat_current(nmos, ctat, feed_current, resistance, temp):
    """I_C = V_GS5 / R2, M5 at V_DS = 0.8 V, about where the follower holds it."""
    vgs5 = nmos.vgs_at_current(feed_current, width=ctat["m5_w_um"], length=ctat["m5_l_um"], vds=0.8, temp=temp)
    return vgs5 / resistance


def slope_at_27(values):
    """dI/dT at 27 degC of the parabola through the values at -40, 27 and 125 degC."""
    (t0, t1, t2), (f0, f1, f2) = TEMPS, values
    return (f0 * (t1 - t2) / ((t0 - t1) * (t0 - t2)) + f1 * (2 * t1 - t0 - t2) / ((t1 - t0) * (t1 - t2))
            + f2 * (t1 - t0) / ((t2 - t0) * (t2 - t1)))


class HandModel:
    """Output current of the cell from both loops, unit counts from the specification."""

    def __init__(self, spec, nmos, w1):
        self.spec = spec
        self.nmos = nmos
        self.w1 = w1
        ptat, mirror, ctat = spec["ptat"], spec["mirror"], spec["ctat"]
        self.loop = int(ptat["loop_units"])
        self.diode = int(ptat["diode_ratio"])
        self.ctat_share = mirror["ctat_units"] / ctat["diode_units"]

    def ptat_unit(self, rb, temp):
        ptat = self.spec["ptat"]
        current = ptat_loop(self.nmos, self.w1, int(ptat["k_ratio"]), ptat["nmos_l_um"], rb * rppd_scale(temp),
                            temp, self.diode)
        return current / self.loop

    def parts(self, rb, r2, temp):
        """PTAT unit current and CTAT branch current at one temperature."""
        unit = self.ptat_unit(rb, temp)
        feed = unit * self.spec["ctat"]["feed_units"]
        return unit, ctat_current(self.nmos, self.spec["ctat"], feed, r2 * rppd_scale(temp), temp)

    def output(self, rb, r2, temp):
        unit, ctat = self.parts(rb, r2, temp)
        return self.spec["mirror"]["ptat_units"] * unit + self.ctat_share * ctat


def size_ptat_m1(spec, nmos, unit_current):
    ptat = spec["ptat"]
    density = nmos.density_at_gm_id(ptat["gm_id"], length=ptat["nmos_l_um"], vds=None, temp=27)
    fingers = max(1, round(unit_current * ptat["loop_units"] / (density * ptat["finger_w_um"])))
    return fingers


def solve_mix(spec, nmos):
    """R_B and R2 for I_B at 27 degC and zero dI/dT there, by the hand model."""
    ptat, mirror = spec["ptat"], spec["mirror"]
    target = spec["bias"]["ib_ua"] * 1e-6
    length, diode = ptat["nmos_l_um"], int(ptat["diode_ratio"])
    ptat_units = mirror["ptat_units"]

    def design(unit, fingers):
        """R_B, R2 and the model that give a PTAT unit current `unit` at 27 degC."""
        model = HandModel(spec, nmos, fingers * ptat["finger_w_um"])
        loop = unit * ptat["loop_units"]
        vgs1 = nmos.vgs_at_current(loop, width=model.w1, length=length, vds=None, temp=27)
        vgs2 = nmos.vgs_at_current(loop * diode, width=model.w1 * ptat["k_ratio"], length=length, vds=0.6, temp=27)
        if vgs1 - vgs2 <= 0.01:
            raise SpecError(f"ptat: V_GS1 - V_GS2 = {(vgs1 - vgs2) * 1e3:.1f} mV leaves no room for R_B; "
                            f"raise ptat.k_ratio or ptat.gm_id")
        rb = (vgs1 - vgs2) / (loop * diode)
        ctat = (target - ptat_units * unit) / model.ctat_share
        feed = unit * spec["ctat"]["feed_units"]
        vgs5 = nmos.vgs_at_current(feed, width=spec["ctat"]["m5_w_um"], length=spec["ctat"]["m5_l_um"],
                                   vds=0.8, temp=27)
        return rb, vgs5 / ctat, model

    def tilt(unit, fingers):
        rb, r2, model = design(unit, fingers)
        return slope_at_27([model.output(rb, r2, temp) for temp in TEMPS]) / target

    # the PTAT share runs from 10 to 90 % of every output
    low, high = 0.1 * target / ptat_units, 0.9 * target / ptat_units
    fingers = size_ptat_m1(spec, nmos, 0.3 * target / ptat_units)
    for _ in range(5):
        ends = tilt(low, fingers), tilt(high, fingers)
        if ends[0] * ends[1] > 0:
            raise SpecError(f"mix: no PTAT share between 10 and 90 % zeroes dI/dT at 27 degC "
                            f"({ends[0] * 1e6:+.0f} and {ends[1] * 1e6:+.0f} ppm/K at the two ends)")
        unit = brentq(lambda value: tilt(value, fingers), low, high, xtol=1e-10)
        again = size_ptat_m1(spec, nmos, unit)
        if again == fingers:
            break
        fingers = again
    rb, r2, model = design(unit, fingers)
    return {"m1_fingers": fingers, "unit_ua": unit * 1e6, "rb_ohm": rb, "r2_ohm": r2,
            "share": ptat_units * unit / target, "model": model}


# mirror array

def group_sigma(pmos, units, unit_current, spec, length):
    """sigma/mean of the current of `units` array units in parallel, at ff and -40 degC."""
    mirror = spec["mirror"]
    avt, abeta = mismatch_constants("pmos")
    width = units * mirror["unit_fingers"] * mirror["finger_w_um"]
    gm_id = pmos.at("ff").gm_id_at_density(units * unit_current / width, length=length, vds=0.5, temp=-40)
    return math.hypot(gm_id * avt, abeta) / math.sqrt(width * length), gm_id


def size_mirror(spec, pmos, unit_ua, share):
    """Unit length of the array from the ratio sigma of two outputs and the compliance."""
    mirror = spec["mirror"]
    target = spec["bias"]["ib_ua"] * 1e-6
    ptat_current = unit_ua * 1e-6
    ctat_current = target * (1 - share) / mirror["ctat_units"]
    unit_w = mirror["unit_fingers"] * mirror["finger_w_um"]
    lengths = [value for value in pmos.lengths_um() if value >= mirror["unit_l_um"] - 1e-9]
    if not lengths:
        raise SpecError(f"mirror.unit_l_um = {mirror['unit_l_um']} um is longer than the longest tabled L")
    for length in lengths:
        ptat_sigma, ptat_gm_id = group_sigma(pmos, mirror["ptat_units"], ptat_current, spec, length)
        ctat_sigma, ctat_gm_id = group_sigma(pmos, mirror["ctat_units"], ctat_current, spec, length)
        ratio = math.sqrt(2.0) * math.hypot(share * ptat_sigma, (1 - share) * ctat_sigma)
        if ratio <= mirror["ratio_sigma_max"]:
            break
    if ratio > mirror["ratio_sigma_max"]:
        raise SpecError(
            f"mirror: sqrt(2) * hypot(x sigma_PTAT, (1 - x) sigma_CTAT) = {ratio:.4f} at ff, -40 degC must stay "
            f"under mirror.ratio_sigma_max = {mirror['ratio_sigma_max']}, "
            f"{(ratio / mirror['ratio_sigma_max'] - 1) * 100:.0f} % over at the longest tabled L")

    # An output in saturation needs V_SD above about 2/(gm/ID) at tt, 27 degC.
    least = min(pmos.gm_id_at_density(current / unit_w, length=length, vds=0.5, temp=27)
                for current in (ptat_current, ctat_current))
    if 2.0 / least > spec["bias"]["compliance_v"]:
        raise SpecError(f"mirror: 2 / (gm/ID) = {2.0 / least:.3f} V of the output units exceeds "
                        f"bias.compliance_v = {spec['bias']['compliance_v']} V by {2.0 / least - spec['bias']['compliance_v']:.3f} V")
    return {"finger_w_um": mirror["finger_w_um"], "unit_fingers": int(mirror["unit_fingers"]),
            "unit_w_um": snap(unit_w), "l_um": snap(length),
            "loop_units": int(spec["ptat"]["loop_units"]),
            "diode_units": int(spec["ptat"]["loop_units"] * spec["ptat"]["diode_ratio"]),
            "feed_units": int(spec["ctat"]["feed_units"]), "ctat_diode_units": int(spec["ctat"]["diode_units"]),
            "ptat_units": int(mirror["ptat_units"]), "ctat_units": int(mirror["ctat_units"]),
            "tail_units": int(mirror["tail_units"]), "sense_units": int(mirror["sense_units"]),
            "gm_id_ff_cold": [round(ptat_gm_id, 3), round(ctat_gm_id, 3)],
            "ratio_sigma": round(ratio, 5)}


# resistors, switches and start-up leg

def split_resistor(spec, resistance):
    """An rppd string of equal segments no longer than resistor.segment_max_um."""
    width = spec["resistor"]["width_um"]
    length = resistance / RPPD["rsh"] * width
    segments = max(1, math.ceil(length / spec["resistor"]["segment_max_um"]))
    piece = length / segments
    if piece < RESISTOR_MIN_L_UM:
        raise SpecError(f"resistor: {resistance:.0f} ohm gives {piece:.3f} um segments, under the "
                        f"{RESISTOR_MIN_L_UM} um least length of rppd")
    return {"segments": segments, "segment_l_um": snap(piece)}


def string_ohm(spec, part):
    return part["segments"] * part["segment_l_um"] / spec["resistor"]["width_um"] * RPPD["rsh"]


def size_switches(spec):
    switches = {name: dict(size) for name, size in SWITCHES.items()}
    width = spec["enable"]["header_w_um"]
    switches["header"] = {"w_um": width, "l_um": 0.13, "fingers": max(1, math.ceil(width / SWITCH_FINGER_UM))}
    return switches


def size_startup(spec, nmos, sense_current):
    startup = spec["startup"]
    # The tables stop at L = 2 um and V_GS = 1.2 V, so the long pull-down is
    # scaled from there as 1/L and by the square of the supply ratio, both upper bounds.
    tabled = max(nmos.lengths_um())
    top = min(spec["supply"]["vdda_max"], 1.2)
    pulldown = max(
        nmos.current(width=startup["pulldown_w_um"], length=tabled, vgs=top, vds=0.6, temp=-40, corner=corner)
        for corner in nmos.corners())
    pulldown *= tabled / startup["pulldown_l_um"] * (spec["supply"]["vdda_max"] / top) ** 2
    # the sense device must win with margin at the weakest bias current
    weakest = 0.75 * sense_current
    if pulldown * 2 > weakest:
        raise SpecError(f"startup: 2 * I_pulldown = {pulldown * 2e6:.2f} uA must stay under 0.75 * I_sense = "
                        f"{weakest * 1e6:.2f} uA, {(pulldown * 2 / weakest - 1) * 100:.0f} % over")
    return {"pulldown_w_um": startup["pulldown_w_um"], "pulldown_l_um": startup["pulldown_l_um"],
            "pulldown_max_ua": round(pulldown * 1e6, 3), "sense_ua": round(sense_current * 1e6, 3),
            "injector_w_um": startup["injector_w_um"], "injector_l_um": startup["injector_l_um"]}


def assemble(spec, rb, r2, mix, mirror):
    ptat, ctat = spec["ptat"], spec["ctat"]
    w1 = mix["m1_fingers"] * ptat["finger_w_um"]
    resistor = {"width_um": spec["resistor"]["width_um"], "rb": split_resistor(spec, rb),
                "r2": split_resistor(spec, r2)}
    return {
        "generator": "python3 -m duibias.sizing",
        "ib_ua": spec["bias"]["ib_ua"],
        "branches": int(spec["bias"]["branches"]),
        "vdda": spec["supply"]["vdda"],
        "mirror": mirror,
        "ptat": {"m1_fingers": mix["m1_fingers"], "m1_w_um": snap(w1),
                 "m2_fingers": mix["m1_fingers"] * int(ptat["k_ratio"]), "m2_w_um": snap(w1 * ptat["k_ratio"]),
                 "l_um": ptat["nmos_l_um"], "finger_w_um": ptat["finger_w_um"], "k_ratio": int(ptat["k_ratio"]),
                 "diode_ratio": int(ptat["diode_ratio"]), "rb_ohm": round(string_ohm(spec, resistor["rb"]), 1)},
        "ctat": {"m5_w_um": ctat["m5_w_um"], "m5_l_um": ctat["m5_l_um"],
                 "m5_fingers": max(1, math.ceil(ctat["m5_w_um"] / SWITCH_FINGER_UM)),
                 "m6_w_um": ctat["m6_w_um"], "m6_l_um": ctat["m6_l_um"],
                 "m6_fingers": max(1, math.ceil(ctat["m6_w_um"] / SWITCH_FINGER_UM)),
                 "r2_ohm": round(string_ohm(spec, resistor["r2"]), 1)},
        "resistor": resistor,
        "switches": size_switches(spec),
    }


def size_bias(spec, tables=None):
    """The whole cell by the hand model, before the trim by simulation."""
    check_spec(spec)
    tables = tables or {"nmos": DeviceView("nmos"), "pmos": DeviceView("pmos")}
    mix = solve_mix(spec, tables["nmos"])
    mirror = size_mirror(spec, tables["pmos"], mix["unit_ua"], mix["share"])
    result = assemble(spec, mix["rb_ohm"], mix["r2_ohm"], mix, mirror)
    sense = mix["unit_ua"] * 1e-6 * spec["mirror"]["sense_units"]
    result["startup"] = size_startup(spec, tables["nmos"], sense)
    result["hand"] = {"ptat_unit_ua": round(mix["unit_ua"], 4), "ptat_share": round(mix["share"], 4),
                      "rb_ohm": round(mix["rb_ohm"], 1), "r2_ohm": round(mix["r2_ohm"], 1)}
    return result


# trim by simulation

def load_lines(branches, vdda):
    outputs = [f"ib{k}" for k in range(branches)] + ["itail"]
    return outputs, "\n".join(f"Vo_{net} {net} 0 {vdda - 0.5}" for net in outputs)


def op_deck(result, corner, temps, startup_leg=True):
    """Output currents at the given temperatures, every output held 0.5 V under vdda."""
    from duibias import render

    mos, res, vdda, _ = corner
    outputs, loads = load_lines(result["branches"], vdda)
    lines = ["* bias operating points for sizing", spice.model_lines(mos, res),
             render.bias_netlist(result, startup_leg=startup_leg),
             f"Vdda vdda 0 {vdda}", f"Ven en 0 {vdda}", loads,
             f"Xdut vdda 0 en {' '.join(outputs)} bias"]
    if not startup_leg:
        # without the leg the zero-current state is a solution too, so start from the on state
        lines.append(f".nodeset v(xdut.pg)={vdda - 0.6} v(xdut.pc)={vdda - 0.6} v(xdut.n1)=0.4")
    lines.append(".control")
    for index, temp in enumerate(temps):
        lines += [f"set temp = {temp}", "op",
                  f"let ib_{index} = i(vo_ib0)", f"let tail_{index} = i(vo_itail)",
                  f'echo "ib_{index} = $&ib_{index}"', f'echo "tail_{index} = $&tail_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(result, folder, corner=CORNERS["tt"], temps=(27,), startup_leg=True):
    """ib0 and itail (A) at each temperature, from ngspice operating points."""
    found = spice.values(spice.run(op_deck(result, corner, temps, startup_leg), folder))
    currents = []
    for index in range(len(temps)):
        for name in (f"ib_{index}", f"tail_{index}"):
            if name not in found:
                raise SpecError(f"the operating points in {folder} printed no {name}")
        currents.append((found[f"ib_{index}"], found[f"tail_{index}"]))
    return currents


def trim_figures(spec, result, folder):
    """I_B at 27 degC and its relative slope (1/K) from operating points at 22, 27 and 32 degC."""
    (cool, _), (typical, _), (warm, _) = simulate(result, folder, temps=(22, 27, 32))
    return typical, (warm - cool) / 10.0 / typical


def with_resistors(spec, result, rb, r2):
    trial = json.loads(json.dumps(result))
    trial["resistor"]["rb"] = split_resistor(spec, rb)
    trial["resistor"]["r2"] = split_resistor(spec, r2)
    trial["ptat"]["rb_ohm"] = round(string_ohm(spec, trial["resistor"]["rb"]), 1)
    trial["ctat"]["r2_ohm"] = round(string_ohm(spec, trial["resistor"]["r2"]), 1)
    return trial


def refine(spec, result, folder, steps=8, progress=print):
    """Trim R_B and R2 by Newton steps until I_B is within 0.2 % and |dI/dT| under 20 ppm/K at tt, 27 degC.

    The tables hold no body effect, and M2 sits on R_B, so the hand values
    come out a little off. Each step takes the Jacobian from two more runs.
    """
    folder = Path(folder)
    target = spec["bias"]["ib_ua"] * 1e-6
    rb, r2 = result["hand"]["rb_ohm"], result["hand"]["r2_ohm"]
    with ThreadPoolExecutor(3) as pool:
        for step in range(steps):
            trials = [(rb, r2), (rb * 1.02, r2), (rb, r2 * 1.02)]
            runs = list(pool.map(
                lambda item: trim_figures(spec, with_resistors(spec, result, *item[1]), folder / f"step{step}_{item[0]}"),
                enumerate(trials)))
            (current, slope), (current_b, slope_b), (current_2, slope_2) = runs
            error = (current / target - 1, slope)
            progress(f"sizing: trim step {step}: I_B = {current * 1e6:.3f} uA, dI/dT = {slope * 1e6:+.1f} ppm/K "
                     f"(R_B {rb:.0f}, R2 {r2:.0f} ohm)")
            if abs(error[0]) < 0.002 and abs(error[1]) < 20e-6:
                break
            # Jacobian in log R
            step_log = math.log(1.02)
            jacobian = [[(current_b - current) / target / step_log, (current_2 - current) / target / step_log],
                        [(slope_b - slope) / step_log, (slope_2 - slope) / step_log]]
            determinant = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0]
            if abs(determinant) < 1e-12:
                raise SpecError("refine: I_B and dI/dT do not move apart with R_B and R2; the mix has no trim")
            delta_b = (-error[0] * jacobian[1][1] + error[1] * jacobian[0][1]) / determinant
            delta_2 = (-error[1] * jacobian[0][0] + error[0] * jacobian[1][0]) / determinant
            # at most 20 % a step, so a poor hand value can't throw the loop out of range
            scale = min(1.0, 0.2 / max(abs(delta_b), abs(delta_2), 1e-12))
            rb *= math.exp(delta_b * scale)
            r2 *= math.exp(delta_2 * scale)
        else:
            raise SpecError(f"refine: I_B = {current * 1e6:.3f} uA and dI/dT = {slope * 1e6:+.1f} ppm/K after "
                            f"{steps} steps, {error[0] * 100:+.2f} % off {target * 1e6:g} uA")
    trimmed = with_resistors(spec, result, rb, r2)
    trimmed["ib_typ_ua"] = round(current * 1e6, 4)
    trimmed["slope_ppm_per_k"] = round(slope * 1e6, 2)
    return trimmed


def characterise(result, folder):
    """DC current of each locked corner without the start-up leg, and itail at every corner and temperature."""
    folder = Path(folder)
    jobs = [(name, corner, False) for name, corner in CORNERS.items()]
    jobs += [(name, corner, True) for name, corner in CORNERS.items()]

    def run(job):
        name, corner, leg = job
        temps = TEMPS if leg else (corner[3],)
        return job, simulate(result, folder / f"{name}_{'leg' if leg else 'dc'}", corner, temps, startup_leg=leg)

    with ThreadPoolExecutor(3) as pool:
        done = list(pool.map(run, jobs))
    result["ib_dc_ua"] = {}
    result["itail_ua"] = {}
    for (name, corner, leg), currents in done:
        if leg:
            result["itail_ua"][name] = {str(temp): round(tail * 1e6, 3) for temp, (_, tail) in zip(TEMPS, currents)}
        else:
            result["ib_dc_ua"][name] = round(currents[0][0] * 1e6, 4)
    return result
