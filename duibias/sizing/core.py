"""The VCO core: static stack, start-up margin, band and tail, from the tables and the tank model.

The pairs are sized for the start-up margin (gm1 + gm3)/2 Rp at the low end of
the band, where Rp is lowest, with the losses the layout will add. The varactor
then spans the band at every locked corner, and the tail is a degenerated
mirror whose ratio k holds the core current where it peaks.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from duibias import render, spice, varactor
from duibias.sizing import tank as tank_model
from duibias.sizing.common import RPPD, ROOT, DeviceView, Field, SpecError, check_fields, rppd_scale, snap

DEFAULT_SPEC = ROOT / "specs" / "vco.toml"
BIAS_RECORD = ROOT / "netlists" / "bias.json"

# mos, res and cap, vdd, temperature
CORNERS = {"tt": ("tt", "typ", 1.2, 27), "ss": ("ss", "wcs", 1.14, 125), "ff": ("ff", "bcs", 1.26, -40)}
PEAK = ("ff", "bcs", 1.26, 125)
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
BOLTZMANN = 1.380649e-23

FIELDS = tank_model.FIELDS + [
    Field("band", "f_low_max_ghz", 1.0, 20.0, "GHz"),
    Field("band", "f_high_min_ghz", 1.0, 20.0, "GHz"),
    Field("band", "edge_margin_ghz", 0.0, 1.0, "GHz"),
    Field("core", "margin_min", 1.0, 5.0),
    Field("core", "finger_w_um", 0.5, 5.0, "um"),
    Field("core", "l_um", 0.13, 0.13, "um"),
    Field("core", "pmos_ratio", 0.5, 4.0),
    Field("core", "current_max_ma", 0.1, 10.0, "mA"),
    Field("core", "current_margin", 0.0, 0.5),
    Field("core", "fingers_max", 4, 400, whole=True),
    Field("core", "fingers_start", 2, 400, whole=True),
    Field("allowance", "wire_ohm", 0.0, 20.0, "ohm"),
    Field("allowance", "node_ff", 0.0, 500.0, "fF"),
    Field("allowance", "varactor_q", 2.0, 1000.0),
    Field("varactor", "l_um", 0.13, 1.0, "um"),
    Field("varactor", "finger_w_um", 0.5, 5.0, "um"),
    Field("varactor", "fingers_start", 2, 400, whole=True),
    Field("tail", "l_um", 0.13, 2.0, "um"),
    Field("tail", "finger_w_um", 0.5, 5.0, "um"),
    Field("tail", "mr_fingers", 1, 20, whole=True),
    Field("tail", "rt_ohm", 1.0, 200.0, "ohm"),
    Field("tail", "rt_w_um", 1.0, 20.0, "um"),
    Field("tail", "rt_segments", 1, 20, whole=True),
    Field("tail", "rr_w_um", 0.5, 5.0, "um"),
    Field("tail", "footer_fingers", 1, 200, whole=True),
    Field("tail", "footer_finger_um", 0.5, 5.0, "um"),
    Field("tail", "bias_high", 0.0, 0.2),
    Field("tail", "k_max", 2, 400, whole=True),
]


def read_spec(path=DEFAULT_SPEC):
    spec = tank_model.read_toml(path)
    check_spec(spec, str(path))
    return spec


def check_spec(spec, where="specification"):
    check_fields(spec, FIELDS, where)
    band = spec["band"]
    if band["f_low_max_ghz"] >= band["f_high_min_ghz"]:
        raise SpecError(f"{where}: band.f_low_max_ghz = {band['f_low_max_ghz']} must lie under "
                        f"band.f_high_min_ghz = {band['f_high_min_ghz']}")


# resistors

def rppd_ohm(w_um, l_um, res="typ", temp=27):
    """One rppd piece: body at the corner's sheet plus the kit's two head resistances (35 ohm um each)."""
    body = RPPD_SHEET[res] * l_um / (w_um + 0.006)
    return (body + 2 * 35.0 / w_um) * rppd_scale(temp)


def rppd_length(w_um, ohm):
    """Length of one rppd piece of width w_um for ohm at tt and 27 degC."""
    body = ohm - 2 * 35.0 / w_um
    if body <= 0:
        raise SpecError(f"rppd: {ohm:.1f} ohm is under the two heads of a {w_um} um piece ({2 * 35.0 / w_um:.1f} ohm)")
    return snap(max(body * (w_um + 0.006) / RPPD["rsh"], 0.5))


def size_tail_resistors(spec, k):
    tail = spec["tail"]
    segments = int(tail["rt_segments"])
    rt_length = rppd_length(tail["rt_w_um"], tail["rt_ohm"] * segments)
    rt = rppd_ohm(tail["rt_w_um"], rt_length) / segments
    # R_R in series pieces of at most 40 um
    total = k * rt
    pieces = 1
    while True:
        try:
            rr_length = rppd_length(tail["rr_w_um"], total / pieces)
        except SpecError:
            raise SpecError(f"tail: R_R = k R_T = {total:.0f} ohm leaves no room for the heads") from None
        if rr_length <= 40.0:
            break
        pieces += 1
    return {"rt": {"count": segments, "w_um": tail["rt_w_um"], "l_um": rt_length},
            "rr": {"count": pieces, "w_um": tail["rr_w_um"], "l_um": rr_length},
            "rt_ohm": rt, "rr_ohm": pieces * rppd_ohm(tail["rr_w_um"], rr_length)}


def string_ohm(piece, res, temp, parallel):
    one = rppd_ohm(piece["w_um"], piece["l_um"], res, temp)
    return one / piece["count"] if parallel else one * piece["count"]


# tail reference current with M_R as the bias cell's load

def itail_deck(bias, corner, sizing):
    mos, res, vdd, temp = corner
    tail = sizing["tail"]
    rr = "\n".join(
        f"XRR{index} {'r' if index == 0 else f'rr{index}'} {f'rr{index + 1}' if index + 1 < tail['rr']['count'] else '0'} "
        f"0 rppd w={tail['rr']['w_um']}u l={tail['rr']['l_um']}u" for index in range(tail["rr"]["count"]))
    return "\n".join([
        "* itail into the tail reference M_R", spice.model_lines(mos, res), render.bias_netlist(bias),
        f"Vdda vdda 0 {vdd}", f"Ven en 0 {vdd}",
        *[f"Vo{index} ib{index} 0 {vdd - 0.5}" for index in range(bias["branches"])],
        f"Xbias vdda 0 en {' '.join(f'ib{index}' for index in range(bias['branches']))} itail bias",
        "Vsense itail iref 0",
        f"XMR iref iref r 0 sg13_lv_nmos w={tail['mr_w_um']}u l={tail['l_um']}u ng={tail['mr_fingers']}", rr,
        f".temp {temp}", ".control", "op", 'echo "itail = $&i(vsense)"', 'echo "vref = $&v(iref)"',
        ".endc", ".end", ""])


def loaded_itail(bias, corner, sizing, folder):
    """itail (A) and the M_R gate voltage, from an ngspice operating point of the bias cell with M_R as its load."""
    found = spice.values(spice.run(itail_deck(bias, corner, sizing), folder))
    if "itail" not in found or "vref" not in found:
        raise SpecError(f"the itail operating point in {folder} printed no current")
    return found["itail"], found["vref"]


# static stack

class Core:
    """Tables of the core's devices at one corner."""

    def __init__(self, spec, sizing, corner):
        self.spec = spec
        self.sizing = sizing
        self.mos, self.res, self.vdd, self.temp = corner
        self.nmos = DeviceView("nmos", self.mos)
        self.pmos = DeviceView("pmos", self.mos)

    def diode(self, device, current, width, length):
        """V_GS = V_DS of a device at current (A)."""
        return device.vgs_at_current(current, width=width, length=length, vds=None, temp=self.temp)

    def pair_voltages(self, current):
        pair = self.sizing["pair"]
        vn = self.diode(self.nmos, current / 2, pair["nmos"]["w_um"], pair["nmos"]["l_um"])
        vp = self.diode(self.pmos, current / 2, pair["pmos"]["w_um"], pair["pmos"]["l_um"])
        return vn, vp

    def footer_drop(self, current):
        tail = self.sizing["tail"]
        per_volt = self.nmos.current(tail["footer_w_um"], 0.13, min(self.vdd, 1.2), 0.05, self.temp) / 0.05
        return current / per_volt

    def static_current(self, gate):
        """Core current at the symmetric point, each pair device at V_GS = V_DS, M_T gate at `gate`."""
        tail = self.sizing["tail"]
        rt = string_ohm(tail["rt"], self.res, self.temp, parallel=True)

        def excess(current):
            vn, vp = self.pair_voltages(current)
            source = self.vdd - vn - vp
            bottom = current * rt + self.footer_drop(current)
            if source - bottom < 0.05 or gate - bottom <= 0:
                return -current
            drive = self.nmos.current(tail["mt_w_um"], tail["l_um"], gate - bottom, source - bottom, self.temp)
            return drive - current

        grid = np.geomspace(1e-5, 10e-3, 80)
        signs = [excess(value) for value in grid]
        for index in range(len(grid) - 1):
            if signs[index] > 0 >= signs[index + 1]:
                return brentq(excess, grid[index], grid[index + 1], xtol=1e-9)
        raise SpecError(f"core: no static point at {self.mos}, {self.vdd} V, {self.temp} degC "
                        f"(M_T gate {gate:.3f} V)")

    def node_voltage(self, current):
        _, vp = self.pair_voltages(current)
        return self.vdd - vp

    def pair_gm(self, current):
        pair = self.sizing["pair"]
        vn, vp = self.pair_voltages(current)
        gm = 0.0
        for device, part, v in ((self.nmos, pair["nmos"], vn), (self.pmos, pair["pmos"], vp)):
            density = device.table().lookup("gm", temp=self.temp, l=part["l_um"] * 1e-6, vgs=v, vds=v)
            gm += abs(float(np.ravel(density)[0])) * part["w_um"] * 1e-6
        return gm

    def pair_capacitance(self, current):
        """Per tank node to ground, and between the nodes (F), at the static point."""
        pair = self.sizing["pair"]
        vn, vp = self.pair_voltages(current)
        node, between = 0.0, 0.0
        for device, part, v in ((self.nmos, pair["nmos"], vn), (self.pmos, pair["pmos"], vp)):
            values = {}
            for name in ("cgg", "cgd", "cdd"):
                density = device.table().lookup(name, temp=self.temp, l=part["l_um"] * 1e-6, vgs=v, vds=v)
                values[name] = abs(float(np.ravel(density)[0])) * part["w_um"] * 1e-6
            node += (values["cgg"] - values["cgd"]) + (values["cdd"] - values["cgd"])
            between += 2 * values["cgd"]
        return node, between


# tank at one corner

def varactor_mean(table, node, amplitude, vctrl, width_um):
    """Varactor capacitance averaged over a sinusoidal swing of the tank node (large-signal)."""
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    gate = np.clip(node + amplitude * np.sin(phases), 0.0, 1.2)
    return float(np.mean(table.capacitance(gate, vctrl, width_um)))


def tank_at(spec, sizing, tank, core, current, vctrl, corner_name, rounds=6):
    """Frequency, differential Rp, margin and swing estimate at one vctrl.

    One round leaves the varactor at the static node voltage, which is the
    small-signal tank that the start-up sees.
    """
    allowance = spec["allowance"]
    table = varactor.load(corner_name)
    inductance = tank.inductance
    node_c, between_c = core.pair_capacitance(current)
    node_v = core.node_voltage(current)
    gm = core.pair_gm(current)
    fixed_node = node_c + allowance["node_ff"] * 1e-15
    mim = sizing["mim"]["count"] * sizing["mim"].get("c_ff", 0.0) * 1e-15

    amplitude = 0.0
    for _ in range(rounds):
        c_var = varactor_mean(table, node_v, amplitude, vctrl, sizing["varactor"]["w_um"])
        capacitance = (fixed_node + c_var) / 2 + between_c + mim
        omega = 1 / math.sqrt(inductance * capacitance)
        series = tank.resistance(core.temp) + allowance["wire_ohm"] * tank_model.temperature_scale(core.temp, tank.tc1)
        rp_spiral = (omega * inductance) ** 2 / series
        rp_varactor = 2 * allowance["varactor_q"] / (omega * c_var)
        rp = 1 / (1 / rp_spiral + 1 / rp_varactor)
        swing = min(2 * 4 / math.pi * current * rp, 2 * core.vdd)
        amplitude = swing / 4
    return {"f_ghz": omega / 2 / math.pi / 1e9, "rp_ohm": rp, "margin": gm / 2 * rp, "swing_vpp": swing,
            "c_diff_ff": capacitance * 1e15, "c_varactor_ff": c_var * 1e15}


# the sizing

def assemble(spec, pair_fingers, varactor_fingers, k, tank):
    core, tail, var = spec["core"], spec["tail"], spec["varactor"]
    finger = core["finger_w_um"]
    pmos_fingers = int(round(pair_fingers * core["pmos_ratio"]))
    sizing = {
        "tank": {"spiral": {"w_um": tank.spiral.w, "s_um": tank.spiral.s, "d_um": tank.spiral.d,
                            "turns": tank.spiral.nr_r},
                 "wire_ohm": spec["allowance"]["wire_ohm"], "wire_tc": tank.tc1,
                 "wire_ff": round(spec["allowance"]["node_ff"] - tank.capacitance * 1e15 / 2, 2)},
        "pair": {"nmos": {"w_um": snap(pair_fingers * finger), "l_um": core["l_um"], "fingers": pair_fingers},
                 "pmos": {"w_um": snap(pmos_fingers * finger), "l_um": core["l_um"], "fingers": pmos_fingers}},
        "varactor": {"w_um": snap(varactor_fingers * var["finger_w_um"]), "l_um": var["l_um"],
                     "fingers": varactor_fingers},
        "mim": {"count": 0},
        "tail": {"k": k, "l_um": tail["l_um"], "mr_fingers": int(tail["mr_fingers"]),
                 "mr_w_um": snap(tail["mr_fingers"] * tail["finger_w_um"]),
                 "mt_fingers": int(k * tail["mr_fingers"]),
                 "mt_w_um": snap(k * tail["mr_fingers"] * tail["finger_w_um"]),
                 "footer_fingers": int(tail["footer_fingers"]),
                 "footer_w_um": snap(tail["footer_fingers"] * tail["footer_finger_um"])},
    }
    sizing["tail"].update(size_tail_resistors(spec, k))
    return sizing


class Reference:
    """itail and the M_R gate per corner, one ngspice point each, kept while the tail stays the same."""

    def __init__(self, bias, work):
        self.bias = bias
        self.work = Path(work)
        self.cache = {}

    def at(self, name, corner, sizing, scale=1.0):
        tail = sizing["tail"]
        key = (name, tail["mr_w_um"], tail["rr"]["l_um"], tail["rr"]["count"])
        if key not in self.cache:
            self.cache[key] = loaded_itail(self.bias, corner, sizing, self.work / f"itail_{name}_{len(self.cache)}")
        current, gate = self.cache[key]
        if scale == 1.0:
            return current, gate
        # a bias that runs high lifts the M_R gate by its V_GS and its drop on R_R
        mos, res, _, temp = corner
        nmos = DeviceView("nmos", mos)
        rr = string_ohm(tail["rr"], res, temp, parallel=False)
        shift = (nmos.vgs_at_current(current * scale, tail["mr_w_um"], tail["l_um"], None, temp)
                 - nmos.vgs_at_current(current, tail["mr_w_um"], tail["l_um"], None, temp)
                 + current * (scale - 1) * rr)
        return current * scale, gate + shift


def corner_figures(spec, sizing, tank, reference, name, corner, vctrls=(1.2, 0.0)):
    core = Core(spec, sizing, corner)
    current_ref, gate = reference.at(name, corner, sizing)
    current = core.static_current(gate)
    table_corner = name if name in CORNERS else corner[0]
    points = {v: tank_at(spec, sizing, tank, core, current, v, table_corner) for v in vctrls}
    low = points[max(vctrls)]
    return {"itail_ua": round(current_ref * 1e6, 3), "gate_v": round(gate, 4), "static_ma": round(current * 1e3, 4),
            "margin": round(low["margin"], 3), "rp_ohm": round(low["rp_ohm"], 1),
            "swing_vpp": round(low["swing_vpp"], 3), "f_low_ghz": round(low["f_ghz"], 4),
            "f_high_ghz": round(points[min(vctrls)]["f_ghz"], 4)}


def quasi_static(spec):
    """A copy of the specification without the varactor loss allowance, as the benches' quasi-static card."""
    copy = json.loads(json.dumps(spec))
    copy["allowance"]["varactor_q"] = 1e6
    return copy


def hold_resistance(spec, sizing, tank, reference, name, corner):
    """Differential resistance across the tank at which the core stops starting, at the low end.

    The benches use the quasi-static varactor card, so this leaves the
    varactor allowance out: the pairs' (gm1 + gm3)/2 must exceed the tank's
    own conductance plus that of the added resistor.
    """
    point = Core(spec, sizing, corner)
    current = point.static_current(reference.at(name, corner, sizing)[1])
    rp = tank_at(quasi_static(spec), sizing, tank, point, current, 1.2, name)["rp_ohm"]
    spare = point.pair_gm(current) / 2 - 1 / rp
    if spare <= 0:
        raise SpecError(f"core: no start-up margin at {name} without an added resistor")
    return 1 / spare


def growth_constant(spec, sizing, name, vctrl):
    """C_diff / ((gm1 + gm3)/2 - 1/Rp) of the small-signal tank at a locked corner (s), and its parts.

    The M_T gate comes from the sizing record, so no simulation is needed. The
    varactor allowance is left out as in hold_resistance, because the benches
    use the quasi-static card.
    """
    tank = tank_model.design(spec)
    point = Core(spec, sizing, CORNERS[name])
    current = point.static_current(sizing["corners"][name]["gate_v"])
    small = tank_at(quasi_static(spec), sizing, tank, point, current, vctrl, name, rounds=1)
    capacitance = small["c_diff_ff"] * 1e-15
    spare = (small["margin"] - 1) / small["rp_ohm"]
    if spare <= 0:
        raise SpecError(f"core: no start-up margin at {name} and vctrl {vctrl:g} V")
    return capacitance / spare, {"c_diff_ff": small["c_diff_ff"], "rp_ohm": small["rp_ohm"],
                                 "margin": small["margin"], "f_ghz": small["f_ghz"]}


def peak_current(spec, sizing, reference):
    """Static core current at ff, 1.26 V, 125 degC with the bias running high (A)."""
    core = Core(spec, sizing, PEAK)
    _, gate = reference.at("peak", PEAK, sizing, 1 + spec["tail"]["bias_high"])
    return core.static_current(gate)


def size_pairs(spec, tank, reference, pair_fingers, varactor_fingers, k, progress):
    """Fewest pair fingers, from pair_fingers up, for the margin at the low end at every corner."""
    core = spec["core"]
    while True:
        sizing = assemble(spec, pair_fingers, varactor_fingers, k, tank)
        margins = {name: corner_figures(spec, sizing, tank, reference, name, corner, (1.2,))["margin"]
                   for name, corner in CORNERS.items()}
        if min(margins.values()) >= core["margin_min"]:
            break
        pair_fingers += 2
        if pair_fingers > core["fingers_max"]:
            worst = min(margins, key=margins.get)
            raise SpecError(f"core: (gm1 + gm3)/2 Rp = {margins[worst]:.2f} at {worst} stays "
                            f"{core['margin_min'] - margins[worst]:.2f} under core.margin_min with "
                            f"{core['fingers_max']} fingers")
    progress(f"sizing: pairs of {pair_fingers} and {int(round(pair_fingers * core['pmos_ratio']))} fingers, margin "
             + ", ".join(f"{name} {value:.2f}" for name, value in margins.items()))
    return pair_fingers


def hand_varactor(spec, tank, reference, pair_fingers, varactor_fingers, k, high_target, low_target, progress):
    """Varactor fingers with the most band slack at both edges by the hand tank model."""
    sizing = assemble(spec, pair_fingers, varactor_fingers, k, tank)
    statics = {}
    for name, corner in CORNERS.items():
        point = Core(spec, sizing, corner)
        statics[name] = (point, point.static_current(reference.at(name, corner, sizing)[1]))
    best = None
    for count in range(10, 3 * varactor_fingers, 2):
        trial = assemble(spec, pair_fingers, count, k, tank)
        top, bottom = math.inf, math.inf
        for name, (point, current) in statics.items():
            point.sizing = trial
            top = min(top, tank_at(spec, trial, tank, point, current, 0.0, name)["f_ghz"] - high_target)
            bottom = min(bottom, low_target - tank_at(spec, trial, tank, point, current, 1.2, name)["f_ghz"])
        if best is None or min(top, bottom) > best[0]:
            best = (min(top, bottom), count)
    progress(f"sizing: varactor of {best[1]} fingers by hand, band slack {best[0] * 1e3:+.0f} MHz")
    return best[1]


def size_vco(spec, bias, work, progress=print, trim=True):
    """The whole core by hand equations and tables, the band trimmed by transients; returns the sizing record."""
    check_spec(spec)
    tank = tank_model.design(spec)
    reference = Reference(bias, work)
    core, band, tail = spec["core"], spec["band"], spec["tail"]
    # the peak is a crossing, recorded rather than bound, so it is held to the row's limit itself;
    # the locked corners keep the margin
    limit = core["current_max_ma"] * 1e-3
    corner_limit = core["current_max_ma"] * (1 - core["current_margin"]) * 1e-3
    high_target = band["f_high_min_ghz"] + band["edge_margin_ghz"]
    low_target = band["f_low_max_ghz"] - band["edge_margin_ghz"]
    pair_fingers, varactor_fingers = int(core["fingers_start"]), int(spec["varactor"]["fingers_start"])

    # k from the static current where it peaks, then pairs for the margin, then the varactor; again
    # while the pairs push the peak over its limit or the trimmed varactor takes the margin back
    k = int(tail["k_max"])
    hand_fingers = None
    for attempt in range(6):
        while peak_current(spec, assemble(spec, pair_fingers, varactor_fingers, k, tank), reference) > limit:
            k -= 1
            if k < 2:
                raise SpecError(f"tail: even k = 2 draws more than {limit * 1e3:.2f} mA at ff, 1.26 V, 125 degC")
        progress(f"sizing: k = {k} holds the static core current at ff, 1.26 V, 125 degC with the bias "
                 f"{tail['bias_high'] * 100:.1f} % high under {limit * 1e3:.2f} mA")
        pair_fingers = size_pairs(spec, tank, reference, pair_fingers, varactor_fingers, k, progress)
        if peak_current(spec, assemble(spec, pair_fingers, varactor_fingers, k, tank), reference) > limit:
            continue
        if hand_fingers is None:
            hand_fingers = hand_varactor(spec, tank, reference, pair_fingers, varactor_fingers, k,
                                         high_target, low_target, progress)
            varactor_fingers = hand_fingers
        sizing = assemble(spec, pair_fingers, varactor_fingers, k, tank)
        if trim:
            sizing = trim_band(spec, sizing, bias, tank, Path(work) / f"band{attempt}", high_target, low_target,
                               progress)
        sizing["hand_varactor_fingers"] = hand_fingers
        varactor_fingers = sizing["varactor"]["fingers"]
        margins = {name: corner_figures(spec, sizing, tank, reference, name, corner, (1.2,))["margin"]
                   for name, corner in CORNERS.items()}
        peak = peak_current(spec, sizing, reference)
        statics = [corner_figures(spec, sizing, tank, reference, name, corner, (1.2,))["static_ma"] * 1e-3
                   for name, corner in CORNERS.items()]
        if max(statics) > corner_limit:
            raise SpecError(f"core: the static current {max(statics) * 1e3:.3f} mA at a locked corner is over "
                            f"core.current_max_ma less its margin, {corner_limit * 1e3:.2f} mA")
        if min(margins.values()) >= core["margin_min"] and peak <= limit:
            break
        progress(f"sizing: after the trim the margin is {min(margins.values()):.3f} and the peak "
                 f"{peak * 1e3:.3f} mA; again")
    else:
        raise SpecError("core: k, pairs and varactor do not settle on the margin and the peak current in six rounds")
    sizing["corners"] = {name: corner_figures(spec, sizing, tank, reference, name, corner)
                         for name, corner in CORNERS.items()}
    sizing["static_ma"] = {name: value["static_ma"] for name, value in sizing["corners"].items()}
    sizing["peak_static_ma"] = round(peak_current(spec, sizing, reference) * 1e3, 4)
    sizing["rp_ohm"] = sizing["corners"]["tt"]["rp_ohm"]
    sizing["hold_ohm"] = {name: round(hold_resistance(spec, sizing, tank, reference, name, corner), 1)
                          for name, corner in CORNERS.items()}
    sizing["tank"]["model"] = {key: round(value, 5) if isinstance(value, float) else value
                               for key, value in tank.record().items()}
    sizing["resistor_tail"] = size_resistor_tail(spec, sizing)
    sizing["generator"] = "python3 -m duibias.sizing specs/vco.toml"
    return sizing


# band trim by transients

BAND_RUN = {"step_ps": 2, "stop_ns": 40, "from_ns": 25}


def band_deck(sizing, bias, corner, vctrl, run=BAND_RUN, extra=()):
    mos, res, vdd, temp = corner
    templates = render.environment()
    sigma = math.sqrt(4 * BOLTZMANN * 300.0 / sizing["rp_ohm_hand"] / (2 * run["step_ps"] * 1e-12))
    return "\n".join([
        "* band edge of the VCO core, for the sizing", spice.model_lines(mos, res, res),
        (ROOT / "netlists" / "inductor2.spice").read_text(), render.bias_netlist(bias),
        templates.get_template("vco.spice.j2").render(sizing=sizing, allowance=True),
        templates.get_template("vco_top.spice.j2").render(),
        f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}", f"Ven en 0 {vdd}", f"Vctrl vctrl 0 {vctrl}",
        *[f"Vo{index} ib{index} 0 {vdd - 0.5}" for index in range(bias["branches"])],
        f"Inoise outp outn dc 0 trrandom(2 {run['step_ps']}p 0 {sigma:.4g} 0)",
        f"Xdut vdd vdda 0 en vctrl outp outn {' '.join(f'ib{index}' for index in range(bias['branches']))} vco_top",
        *extra, f".temp {temp}", ".option seed=11", ".control", f"tran {run['step_ps']}p {run['stop_ns']}n 0 {run['step_ps']}p",
        "let vd = v(outp) - v(outn)", "wrdata band.txt vd", ".endc", ".end", ""])


def oscillation(path, start, floor=0.4):
    """Frequency (Hz) and peak-to-peak swing after `start` seconds, from rising zero crossings.

    A swing under `floor` (Vpp) counts as no oscillation.
    """
    data = np.loadtxt(path)
    time, voltage = data[:, 0], data[:, 1]
    keep = time >= start
    time, voltage = time[keep], voltage[keep]
    rising = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    if rising.size < 20 or voltage.max() - voltage.min() < floor:
        raise SpecError(f"band: the core in {Path(path).parent} does not oscillate")
    crossings = time[rising] - voltage[rising] * (time[rising + 1] - time[rising]) / (voltage[rising + 1] - voltage[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0]), voltage.max() - voltage.min()


def band_edges(sizing, bias, folder):
    """Top edge (ff, vctrl 0) and bottom edges (every corner, vctrl 1.2) in GHz, by transients."""
    from concurrent.futures import ThreadPoolExecutor

    cases = [("ff", 0.0)] + [(name, 1.2) for name in CORNERS]

    def one(case):
        name, vctrl = case
        run = Path(folder) / f"{name}_{vctrl:g}"
        spice.run(band_deck(sizing, bias, CORNERS[name], vctrl), run)
        return oscillation(run / "band.txt", BAND_RUN["from_ns"] * 1e-9)[0] / 1e9

    with ThreadPoolExecutor(len(cases)) as pool:
        values = list(pool.map(one, cases))
    return values[0], max(values[1:])


def trim_band(spec, sizing, bias, tank, folder, high_target, low_target, progress=print):
    """Move the varactor until the simulated band has equal slack at both edges.

    The hand capacitance of the pairs is taken at the static point, and the
    band edges leave only a few fF per node, so the last step is simulated.
    """
    sizing = json.loads(json.dumps(sizing))
    sizing["rp_ohm_hand"] = 300.0
    tried = {}
    count = sizing["varactor"]["fingers"]
    for step in range(5):
        trial = assemble(spec, sizing["pair"]["nmos"]["fingers"], count, sizing["tail"]["k"], tank)
        trial["rp_ohm_hand"] = 300.0
        top, bottom = band_edges(trial, bias, Path(folder) / f"step{step}")
        tried[count] = (top - high_target, low_target - bottom)
        progress(f"sizing: band trim step {step}: varactor {count} fingers, top {top:.3f} GHz at ff, "
                 f"bottom {bottom:.3f} GHz at worst")
        # secant on the difference of the two slacks, which falls as the varactor grows
        difference = tried[count][0] - tried[count][1]
        if abs(difference) < 0.02:
            break
        if len(tried) >= 2:
            (count_a, slack_a), (count_b, slack_b) = list(tried.items())[-2:]
            slope = ((slack_b[0] - slack_b[1]) - (slack_a[0] - slack_a[1])) / (count_b - count_a) if count_b != count_a else -0.02
        else:
            # each finger moves the two edges' slack difference by about 20 MHz
            slope = -0.02
        following = int(round(count - difference / slope))
        following = max(2, min(following, 3 * count))
        if following == count or following in tried:
            break
        count = following
    count = max(tried, key=lambda value: min(tried[value]))
    if min(tried[count]) < 0:
        raise SpecError(f"band: no varactor meets both band edges with the specification's margin; the best, "
                        f"{count} fingers, misses by {-min(tried[count]) * 1e3:.0f} MHz")
    final = assemble(spec, sizing["pair"]["nmos"]["fingers"], count, sizing["tail"]["k"], tank)
    final["band_trim"] = {str(key): [round(value[0], 4), round(value[1], 4)] for key, value in sorted(tried.items())}
    return final


def size_resistor_tail(spec, sizing):
    """The plain rppd tail of the same static current at tt, kept for the tail study."""
    core = Core(spec, sizing, CORNERS["tt"])
    target = sizing["static_ma"]["tt"] * 1e-3
    vn, vp = core.pair_voltages(target)
    ohm = (core.vdd - vn - vp - core.footer_drop(target)) / target
    if ohm <= 0:
        raise SpecError("resistor tail: the pairs leave no voltage for the resistor at tt")
    width = spec["tail"]["rt_w_um"]
    pieces = 1
    while rppd_length(width, ohm * pieces) < 0.5 or rppd_length(width, ohm * pieces) / width < 0.2:
        pieces += 1
    return {"ohm": round(ohm, 2), "count": pieces, "w_um": width, "l_um": rppd_length(width, ohm * pieces)}
