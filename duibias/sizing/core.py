"""The VCO core: static stack, start-up margin, band and tail, from the tables and the tank model.

The pairs are sized for the start-up margin (gm1 + gm3)/2 Rp at the low end of
the band, where Rp is lowest, with the losses the layout will add and the
varactor's Q on the kit's RF card. The varactor then spans the band at every
locked corner, and the tail is a degenerated mirror whose ratio k is set at the
locked corners.
"""

import json
import math
import tempfile
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from duibias import render, rfcard, spice, varactor
from duibias.sizing import network as gate_network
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
    Field("core", "rf_swing_min_vpp", 0.1, 2.4, "Vpp"),
    Field("core", "fingers_max", 4, 400, whole=True),
    Field("core", "fingers_start", 2, 400, whole=True),
    Field("allowance", "wire_ohm", 0.0, 20.0, "ohm"),
    Field("allowance", "node_ff", 0.0, 500.0, "fF"),
    Field("varactor", "l_um", 0.13, 1.0, "um"),
    Field("varactor", "group_fingers", 1, 20, whole=True),
    Field("varactor", "finger_w_um", 0.5, 5.0, "um"),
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
    Field("tail", "k_start", 2, 400, whole=True),
    Field("tail", "k_step", 1, 100, whole=True),
    Field("network", "coupling_ratio", 1.0, 50.0),
    Field("network", "filter_ohm", 500.0, 1e5, "ohm"),
    Field("network", "filter_attenuation", 2.0, 200.0),
    Field("network", "switch_fingers", 1, 20, whole=True),
    Field("network", "switch_ohm", 10.0, 1e5, "ohm"),
    Field("network", "delay_ohm", 1e4, 1e7, "ohm"),
    Field("network", "delay_rc_ns", 1.0, 1000.0, "ns"),
    Field("network", "pn_row_dbc", -200.0, 0.0, "dBc/Hz"),
    Field("network", "noise_margin_db", 0.0, 40.0, "dB"),
    Field("network", "offset_mhz", 0.001, 100.0, "MHz"),
    Field("network", "segment_um", 5.0, 1000.0, "um"),
    Field("network", "gate_offset_pct", 0.001, 0.1, "%"),
]


def read_spec(path=DEFAULT_SPEC):
    spec = tank_model.read_toml(path)
    check_spec(spec, str(path))
    return spec


def check_spec(spec, where="specification"):
    check_fields(spec, FIELDS, where)
    band = spec["band"]
    if spec["varactor"]["group_fingers"] != varactor.GROUP_FINGERS:
        raise SpecError(f"{where}: varactor.group_fingers = {spec['varactor']['group_fingers']} differs from the "
                        f"{varactor.GROUP_FINGERS} fingers a device of the varactor tables")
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
        f"XMR iref iref r 0 sg13_lv_nmos w={tail['mr_w_um']}u l={tail['l_um']}u ng={tail['mr_fingers']} pre_layout=1", rr,
        f".temp {temp}", ".control", "op", 'echo "itail = $&i(vsense)"', 'echo "vref = $&v(iref)"',
        ".endc", ".end", ""])


def loaded_itail(bias, corner, sizing, folder):
    """itail (A) and the M_R gate voltage, from an ngspice operating point of the bias cell with M_R as its load."""
    found = spice.values(spice.run(itail_deck(bias, corner, sizing), folder))
    if "itail" not in found or "vref" not in found:
        raise SpecError(f"the itail operating point in {folder} printed no current")
    return found["itail"], found["vref"]


# static stack

FINGER_QUANTITIES = ("cgg", "cgd", "cdd")


@lru_cache(maxsize=None)
def finger_factors(mos, temp, vdd, nmos_fingers, pmos_fingers, finger_um, length_um, vn, vp):
    """Drawn over table capacitance of each pair device, cgg, cgd and cdd, from one AC run at 7.3 GHz.

    The gm/ID tables hold a single 2 um finger with its own diffusions and fringe, while the pairs
    are drawn with shared diffusions, which carry 25 to 35 % less capacitance. The ratio is taken
    at the static V_GS = V_DS of each device, rounded to 10 mV for the cache.
    """
    lines = ["* pair capacitance: drawn devices against single fingers", spice.model_lines(mos), f".temp {temp}",
             f"vdd vdd 0 {vdd}"]
    devices = {"n": ("sg13_lv_nmos", nmos_fingers, vn), "p": ("sg13_lv_pmos", pmos_fingers, vp)}
    for kind, (model, count, bias) in devices.items():
        level, bulk = (bias, "0") if kind == "n" else (vdd - bias, "vdd")
        for shape, geometry in (("drawn", f"w={count * finger_um:g}u l={length_um:g}u ng={count} m=1"),
                                ("table", f"w={finger_um:g}u l={length_um:g}u ng=1 m={count}")):
            name = f"{kind}{shape}"
            lines += [f"vd{name} d{name} 0 dc {level:g} ac 1", f"vg{name} g{name} 0 dc {level:g}",
                      f"x{name} d{name} g{name} {bulk} {bulk} {model} {geometry} pre_layout=1",
                      f"ve{name} e{name} 0 dc {level:g}", f"vh{name} h{name} 0 dc {level:g} ac 1",
                      f"xx{name} e{name} h{name} {bulk} {bulk} {model} {geometry} pre_layout=1"]
    lines += [".control", "set num_threads=1", "set numdgt=8", "ac lin 1 7.3g 7.3g"]
    for kind in devices:
        for shape in ("drawn", "table"):
            name = f"{kind}{shape}"
            lines += [f"let cdd_{name} = imag(-i(vd{name})) / (2 * pi * 7.3e9)",
                      f"let cgg_{name} = imag(-i(vh{name})) / (2 * pi * 7.3e9)",
                      f"let cgd_{name} = -imag(-i(ve{name})) / (2 * pi * 7.3e9)",
                      f"print cdd_{name} cgg_{name} cgd_{name}"]
    lines += [".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="fingers_") as folder:
        found = spice.values(spice.run("\n".join(lines), folder))
    factors = {}
    for kind in devices:
        for quantity in FINGER_QUANTITIES:
            drawn, table = found.get(f"{quantity}_{kind}drawn"), found.get(f"{quantity}_{kind}table")
            if not (drawn and table and drawn > 0 and table > 0):
                raise SpecError(f"core: the pair capacitance run printed no positive {quantity} for the {kind} device")
            factors[kind, quantity] = drawn / table
    return factors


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

    def pair_capacitance(self, current, amplitude=0.0):
        """Per tank node to ground, and between the nodes (F), averaged over a swing of each node.

        Each device of a pair sees its gate and drain swing in opposite senses about the static
        V_GS = V_DS, so over a cycle it spends time from cut-off to triode. At zero amplitude
        this is the static point.
        """
        pair = self.sizing["pair"]
        vn, vp = self.pair_voltages(current)
        finger_um = pair["nmos"]["w_um"] / pair["nmos"]["fingers"]
        factors = finger_factors(self.mos, self.temp, self.vdd, pair["nmos"]["fingers"], pair["pmos"]["fingers"],
                                 finger_um, pair["nmos"]["l_um"], round(vn, 2), round(vp, 2))
        swing = amplitude * np.sin(np.linspace(0, 2 * math.pi, 32, endpoint=False))
        node, between = 0.0, 0.0
        for kind, device, part, v in (("n", self.nmos, pair["nmos"], vn), ("p", self.pmos, pair["pmos"], vp)):
            table = device.table()
            gate = np.clip(v - swing, table.vgs[0], table.vgs[-1])
            drain = np.clip(v + swing, table.vds[0], table.vds[-1])
            values = {}
            for name in FINGER_QUANTITIES:
                density = table.lookup(name, temp=self.temp, l=part["l_um"] * 1e-6, vgs=gate, vds=drain)
                values[name] = float(np.mean(np.abs(np.ravel(density)))) * part["w_um"] * 1e-6 * factors[kind, name]
            node += (values["cgg"] - values["cgd"]) + (values["cdd"] - values["cgd"])
            between += 2 * values["cgd"]
        return node, between


# tank at one corner

def varactor_mean(table, node, amplitude, vctrl, width_um, loss=None):
    """Varactor capacitance averaged over a sinusoidal swing of the tank node (large-signal).

    With a loss table it also gives the mean parallel conductance omega C / Q, the
    capacitance from `table` and the Q from `loss`.
    """
    phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    gate = np.clip(node + amplitude * np.sin(phases), float(table.v_gate[0]), float(table.v_gate[-1]))
    capacitance = np.asarray(table.capacitance(gate, vctrl, width_um))
    if loss is None:
        return float(np.mean(capacitance))
    omega = 2 * math.pi * table.frequency
    return float(np.mean(capacitance)), float(np.mean(omega * capacitance / np.asarray(loss.quality(gate, vctrl))))


def coupled_mean(table, loss, node_amplitude, vctrl, width_um, coupling_f, bus_v=0.0, rounds=3):
    """Capacitance and conductance at the tank node of one side's varactors behind their coupling capacitors.

    The bus swings by the capacitive divider Cc / (Cc + Cv) of the node's amplitude, around
    bus_v. For a Q well above one, Cc in series with Cv || G gives Cc Cv / (Cc + Cv) and
    G (Cc / (Cc + Cv))^2 at the node. Returns the node's capacitance and conductance, and the
    bus's amplitude.
    """
    divider = 1.0
    for _ in range(rounds):
        c_var, g_var = varactor_mean(table, bus_v, divider * node_amplitude, vctrl, width_um, loss)
        divider = coupling_f / (coupling_f + c_var)
    return coupling_f * c_var / (coupling_f + c_var), g_var * divider ** 2, divider * node_amplitude


def filter_conductance(filter_ohm, node_f, coupling_f):
    """The filter branch's load at the tank node: 1/R on the bus, because its capacitor is nearly a short at
    the band, through the coupling divider, which node_f (the coupled varactors' C at the node) gives."""
    return (1 - node_f / coupling_f) ** 2 / filter_ohm


def tank_at(spec, sizing, tank, core, current, vctrl, corner_name, rounds=6, card="rf"):
    """Frequency, differential Rp, margin and swing estimate at one vctrl.

    The varactor's capacitance is the signed-off card's and its Q that of `card`:
    the kit's RF card at the drawn grouping for the design, the quasi-static card
    for what the signed-off benches see. One round leaves the varactor at the
    static node voltage, which is the small-signal tank that the start-up sees.
    """
    allowance = spec["allowance"]
    table = varactor.load(corner_name)
    loss = varactor.load(corner_name, card=card)
    inductance = tank.inductance
    node_v = core.node_voltage(current)
    gm = core.pair_gm(current)
    mim = sizing["mim"]["count"] * sizing["mim"].get("c_ff", 0.0) * 1e-15

    network = sizing.get("network")
    amplitude = 0.0
    for _ in range(rounds):
        node_c, between_c = core.pair_capacitance(current, amplitude)
        fixed_node = node_c + allowance["node_ff"] * 1e-15
        if network:
            coupling = sizing["varactor"]["devices"] * network["coupling"]["c_ff"] * 1e-15
            c_var, g_var, _ = coupled_mean(table, loss, amplitude, vctrl, sizing["varactor"]["w_um"], coupling)
            g_filter = filter_conductance(network["filter"]["r"]["ohm"], c_var, coupling)
        else:
            c_var, g_var = varactor_mean(table, node_v, amplitude, vctrl, sizing["varactor"]["w_um"], loss)
            g_filter = 0.0
        capacitance = (fixed_node + c_var) / 2 + between_c + mim
        omega = 1 / math.sqrt(inductance * capacitance)
        series = tank.resistance(core.temp) + allowance["wire_ohm"] * tank_model.temperature_scale(core.temp, tank.tc1)
        rp_spiral = (omega * inductance) ** 2 / series
        # the table's conductance is at its own frequency, and a channel's loss goes as omega^2
        g_var *= (omega / (2 * math.pi * table.frequency)) ** 2
        rp_varactor = 2 / (g_var + g_filter)
        rp = 1 / (1 / rp_spiral + 1 / rp_varactor)
        swing = min(2 * 4 / math.pi * current * rp, 2 * core.vdd)
        amplitude = swing / 4
    return {"f_ghz": omega / 2 / math.pi / 1e9, "rp_ohm": rp, "margin": gm / 2 * rp, "swing_vpp": swing,
            "c_diff_ff": capacitance * 1e15, "c_varactor_ff": c_var * 1e15,
            "varactor_q": omega * c_var / g_var, "rp_spiral_ohm": rp_spiral, "rp_varactor_ohm": rp_varactor}


# the sizing

def varactor_size(spec, width_um):
    """Devices and finger width of a varactor of about width_um per side.

    The devices are whole groups of group_fingers, and the finger width moves
    a little from its nominal value to give the width, because one group moves
    the band edges by more than their margin.
    """
    var = spec["varactor"]
    group = int(var["group_fingers"])
    if not (math.isfinite(width_um) and width_um > 0):
        raise SpecError(f"varactor: width {width_um!r} um must be positive")
    devices = max(1, round(width_um / (group * var["finger_w_um"])))
    finger = snap(width_um / (devices * group))
    return {"w_um": snap(devices * group * finger), "l_um": var["l_um"], "fingers": devices * group,
            "finger_w_um": finger, "group_fingers": group, "device_w_um": snap(group * finger), "devices": devices}


def assemble(spec, pair_fingers, varactor_w, k, tank):
    core, tail = spec["core"], spec["tail"]
    finger = core["finger_w_um"]
    pmos_fingers = int(round(pair_fingers * core["pmos_ratio"]))
    sizing = {
        "tank": {"spiral": {"w_um": tank.spiral.w, "s_um": tank.spiral.s, "d_um": tank.spiral.d,
                            "turns": tank.spiral.nr_r},
                 "wire_ohm": spec["allowance"]["wire_ohm"], "wire_tc": tank.tc1,
                 "wire_ff": round(spec["allowance"]["node_ff"] - tank.capacitance * 1e15 / 2, 2)},
        "pair": {"nmos": {"w_um": snap(pair_fingers * finger), "l_um": core["l_um"], "fingers": pair_fingers},
                 "pmos": {"w_um": snap(pmos_fingers * finger), "l_um": core["l_um"], "fingers": pmos_fingers}},
        "varactor": varactor_size(spec, varactor_w),
        "mim": {"count": 0},
        "tail": {"k": k, "l_um": tail["l_um"], "mr_fingers": int(tail["mr_fingers"]),
                 "mr_w_um": snap(tail["mr_fingers"] * tail["finger_w_um"]),
                 "mt_fingers": int(k * tail["mr_fingers"]),
                 "mt_w_um": snap(k * tail["mr_fingers"] * tail["finger_w_um"]),
                 "footer_fingers": int(tail["footer_fingers"]),
                 "footer_w_um": snap(tail["footer_fingers"] * tail["footer_finger_um"])},
    }
    sizing["tail"].update(size_tail_resistors(spec, k))
    if "network" in spec:
        # the bus resistor needs the tuning gain and the gate current, which complete() finds; until then
        # it is sized for 1 GHz/V, and it does not move a band run, which measures right after the release
        sizing["network"] = gate_network.size_network(spec, sizing["varactor"], 1e9)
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
    """Hand figures of one corner: the start-up margin of the small-signal tank at the low end, with the
    varactor's Q on the RF card, and the band and swing of the large-signal tank."""
    core = Core(spec, sizing, corner)
    current_ref, gate = reference.at(name, corner, sizing)
    current = core.static_current(gate)
    table_corner = name if name in CORNERS else corner[0]
    points = {v: tank_at(spec, sizing, tank, core, current, v, table_corner) for v in vctrls}
    small = tank_at(spec, sizing, tank, core, current, max(vctrls), table_corner, rounds=1)
    low = points[max(vctrls)]
    return {"itail_ua": round(current_ref * 1e6, 3), "gate_v": round(gate, 4), "static_ma": round(current * 1e3, 4),
            "margin": round(small["margin"], 3), "rp_ohm": round(small["rp_ohm"], 1),
            "varactor_q": round(small["varactor_q"], 2), "rp_spiral_ohm": round(small["rp_spiral_ohm"], 1),
            "swing_vpp": round(low["swing_vpp"], 3), "f_low_ghz": round(low["f_ghz"], 4),
            "f_high_ghz": round(points[min(vctrls)]["f_ghz"], 4)}


def hold_resistance(spec, sizing, tank, reference, name, corner):
    """Differential resistance across the tank at which the core stops starting, at the low end.

    The benches use the quasi-static varactor card, so this takes the
    varactor's Q from that card: the pairs' (gm1 + gm3)/2 must exceed the
    tank's own conductance plus that of the added resistor.
    """
    point = Core(spec, sizing, corner)
    current = point.static_current(reference.at(name, corner, sizing)[1])
    rp = tank_at(spec, sizing, tank, point, current, 1.2, name, rounds=1, card="qs")["rp_ohm"]
    spare = point.pair_gm(current) / 2 - 1 / rp
    if spare <= 0:
        raise SpecError(f"core: no start-up margin at {name} without an added resistor")
    return 1 / spare


def growth_constant(spec, sizing, name, vctrl):
    """C_diff / ((gm1 + gm3)/2 - 1/Rp) of the small-signal tank at a locked corner (s), and its parts.

    The M_T gate comes from the sizing record, so no simulation is needed. The
    varactor's Q is the quasi-static card's, as in hold_resistance, because the
    startup bench uses that card.
    """
    tank = tank_model.design(spec)
    point = Core(spec, sizing, CORNERS[name])
    current = point.static_current(sizing["corners"][name]["gate_v"])
    small = tank_at(spec, sizing, tank, point, current, vctrl, name, rounds=1, card="qs")
    capacitance = small["c_diff_ff"] * 1e-15
    spare = (small["margin"] - 1) / small["rp_ohm"]
    if spare <= 0:
        raise SpecError(f"core: no start-up margin at {name} and vctrl {vctrl:g} V")
    return capacitance / spare, {"c_diff_ff": small["c_diff_ff"], "rp_ohm": small["rp_ohm"],
                                 "margin": small["margin"], "f_ghz": small["f_ghz"]}


GAIN_STEP = 0.1


def hand_frequencies(spec, sizing, tank, reference, name="tt"):
    """Oscillation frequency (GHz) of the large-signal hand tank at every GAIN_STEP of vctrl, at one corner."""
    corner = CORNERS[name]
    point = Core(spec, sizing, corner)
    current = point.static_current(reference.at(name, corner, sizing)[1])
    steps = int(round(1.2 / GAIN_STEP))
    return [tank_at(spec, sizing, tank, point, current, index * GAIN_STEP, name, card="qs")["f_ghz"]
            for index in range(steps + 1)]


def hand_gain(spec, sizing, tank, reference, name="tt"):
    """Tuning gain (GHz/V) of each GAIN_STEP segment of vctrl at one corner, by the large-signal hand tank."""
    frequencies = hand_frequencies(spec, sizing, tank, reference, name)
    return {f"{index * GAIN_STEP:.1f}-{(index + 1) * GAIN_STEP:.1f}":
            round((frequencies[index + 1] - frequencies[index]) / GAIN_STEP, 4)
            for index in range(len(frequencies) - 1)}


def leak_bound(spec, sizing, tank, reference, work):
    """Largest bus resistor (ohm) over the locked corners for which the varactors' gate current moves the
    carrier by at most the network's gate_offset_pct, by the hand tank's frequencies."""
    bound = math.inf
    for name, corner in CORNERS.items():
        frequencies = hand_frequencies(spec, sizing, tank, reference, name)
        currents = gate_network.gate_current(sizing["varactor"], corner, Path(work) / f"gate_{name}", GAIN_STEP)
        points = {round(index * GAIN_STEP, 3): value * 1e9 for index, value in enumerate(frequencies)}
        bound = min(bound, gate_network.leak_ohm(points, currents, spec["network"]["gate_offset_pct"]))
    return bound


def peak_current(spec, sizing, reference):
    """Static core current at ff, 1.26 V, 125 degC with the bias running high (A)."""
    core = Core(spec, sizing, PEAK)
    _, gate = reference.at("peak", PEAK, sizing, 1 + spec["tail"]["bias_high"])
    return core.static_current(gate)


def size_pairs(spec, tank, reference, pair_fingers, varactor_w, k, progress):
    """Fewest pair fingers, from pair_fingers up, for the margin at the low end at every corner.

    The pairs are the largest part of the tank's capacitance, so fingers_max is
    the band's limit. Where the margin is still short there, the sizing keeps
    fingers_max and says by how much, and the record carries the shortfall.
    """
    core = spec["core"]
    while True:
        sizing = assemble(spec, pair_fingers, varactor_w, k, tank)
        margins = {name: corner_figures(spec, sizing, tank, reference, name, corner, (1.2,))["margin"]
                   for name, corner in CORNERS.items()}
        if min(margins.values()) >= core["margin_min"] or pair_fingers + 2 > core["fingers_max"]:
            break
        pair_fingers += 2
    worst = min(margins, key=margins.get)
    progress(f"sizing: pairs of {pair_fingers} and {int(round(pair_fingers * core['pmos_ratio']))} fingers at k = {k}, "
             "margin " + ", ".join(f"{name} {value:.2f}" for name, value in margins.items()))
    if margins[worst] < core["margin_min"]:
        progress(f"sizing: the margin at {worst} stays {core['margin_min'] - margins[worst]:.2f} under "
                 f"core.margin_min with core.fingers_max = {core['fingers_max']} fingers")
    return pair_fingers


HAND_GROUPS = 120


def hand_varactor(spec, tank, reference, pair_fingers, k, high_target, low_target, progress):
    """Varactor width with the most band slack at both edges by the hand tank model, in whole groups.

    The top's slack falls and the bottom's rises as the varactor grows, so the least of the two is
    largest where they cross, which a bisection on their difference finds between 3 and HAND_GROUPS.
    """
    step = spec["varactor"]["group_fingers"] * spec["varactor"]["finger_w_um"]
    sizing = assemble(spec, pair_fingers, 3 * step, k, tank)
    statics = {}
    for name, corner in CORNERS.items():
        point = Core(spec, sizing, corner)
        statics[name] = (point, point.static_current(reference.at(name, corner, sizing)[1]))
    slacks = {}

    def slack(groups):
        if groups not in slacks:
            trial = assemble(spec, pair_fingers, groups * step, k, tank)
            top, bottom = math.inf, math.inf
            for name, (point, current) in statics.items():
                point.sizing = trial
                top = min(top, tank_at(spec, trial, tank, point, current, 0.0, name)["f_ghz"] - high_target)
                bottom = min(bottom, low_target - tank_at(spec, trial, tank, point, current, 1.2, name)["f_ghz"])
            slacks[groups] = (top, bottom, trial["varactor"]["w_um"])
        return slacks[groups]

    low, high = 3, HAND_GROUPS
    if slack(low)[0] < slack(low)[1]:
        high = low
    elif slack(high)[0] >= slack(high)[1]:
        low = high
    while high - low > 1:
        middle = (low + high) // 2
        top, bottom, _ = slack(middle)
        low, high = (middle, high) if top >= bottom else (low, middle)
    # ties go to the fewer groups, as a scan from 3 upwards keeps the first
    best = max(sorted({low, high}), key=lambda groups: (min(slack(groups)[:2]), -groups))
    top, bottom, width = slack(best)
    progress(f"sizing: varactor of {width:g} um by hand, band slack {min(top, bottom) * 1e3:+.0f} MHz")
    return width


START_ROUNDS = 4


def start_varactor(spec, tank, reference, k, high_target, low_target, progress):
    """The trim's first varactor, by hand: the width for the band and the pairs for the margin at that width,
    in turn from the least pairs until the pairs stay the same, at most START_ROUNDS times."""
    fingers = int(spec["core"]["fingers_start"])
    for _ in range(START_ROUNDS):
        width = hand_varactor(spec, tank, reference, fingers, k, high_target, low_target, progress)
        following = size_pairs(spec, tank, reference, int(spec["core"]["fingers_start"]), width, k, progress)
        if following == fingers:
            break
        fingers = following
    return width


def static_currents(spec, sizing, reference):
    """Hand static core current at each locked corner (A)."""
    return {name: Core(spec, sizing, corner).static_current(reference.at(name, corner, sizing)[1])
            for name, corner in CORNERS.items()}


PASSES = 8


def band_targets(spec):
    """The top and bottom the trim aims at (GHz): the specification's edges with its margin beyond each."""
    band = spec["band"]
    return band["f_high_min_ghz"] + band["edge_margin_ghz"], band["f_low_max_ghz"] - band["edge_margin_ghz"]
STATUS = {"holds": "holds", "band": "misses the band", "swing": "RF swing at ss under its floor",
          "current": "current over its limit", "dead": "a dead core"}


def next_k(outcomes, step, k_max):
    """The k of the next pass, or None when the search is done.

    `outcomes` maps each k tried to its status ("holds", "band", "swing",
    "current" or "dead") and its band shortfall in MHz. While some k holds, the
    search steps up and then halves between the greatest that held and the least
    above it. While none holds, it walks from the least shortfall towards less,
    one step a pass, and stops where the shortfall grows on both sides or the RF
    swing at ss fails.
    """
    held = [k for k, outcome in outcomes.items() if outcome["status"] == "holds"]
    starved = [k for k, outcome in outcomes.items() if outcome["status"] == "swing"]
    over = [k for k, outcome in outcomes.items() if outcome["status"] in ("current", "dead")]
    missed = [k for k, outcome in outcomes.items() if outcome["status"] == "band"]
    floor, ceiling = max(starved, default=1), min(over, default=k_max + 1)
    if held:
        low = max(held)
        above = [k for k in outcomes if k > low]
        if not above:
            following = min(low + step, k_max)
        elif min(above) - low <= 1:
            return None
        else:
            following = (low + min(above)) // 2
    elif missed:
        best = min(missed, key=lambda k: (outcomes[k]["shortfall_mhz"], -k))
        # a smaller swing raises the top at ff more than the bottom, so the lower k is tried first
        following = next((k for k in (best - step, best + step) if floor < k < ceiling and k not in outcomes), None)
    elif starved and over:
        if ceiling - floor <= 1:
            return None
        following = (floor + ceiling) // 2
    elif starved:
        following = min(floor + step, k_max)
    else:
        following = ceiling - step
    if following is None or following < 2 or following in outcomes:
        return None
    return following


def pass_outcome(spec, sizing):
    """Status of one trimmed pass: a current over its limit first, then the RF swing at ss, then the band."""
    core = spec["core"]
    limit = core["current_max_ma"] * (1 - core["current_margin"])
    if max(sizing["oscillating_ma"].values()) > limit:
        return "current"
    if sizing["rf_swing_ss_vpp"] < core["rf_swing_min_vpp"]:
        return "swing"
    return "band" if sizing["band_shortfall"] else "holds"


def size_vco(spec, bias, work, progress=print, trim=True):
    """The whole core by hand equations and tables, k and the band set by transients; returns the sizing record.

    Each pass sizes the pairs for the margin at one k, trims the varactor on
    transients on both varactor cards and reads the oscillating core current of
    every locked corner from the same runs. A k holds when the band holds on both
    cards, the RF card's swing at ss stays over its floor and the current stays
    under the row less its margin. More current raises the swing at ss, and it
    also lowers the top of the band at ff, where the larger swing holds the
    varactors deeper in inversion, so k lies in a window. When no k tried holds
    the band, the one with the least shortfall is shipped and the shortfall is
    recorded.
    """
    check_spec(spec)
    tank = tank_model.design(spec)
    reference = Reference(bias, work)
    core, tail = spec["core"], spec["tail"]
    high_target, low_target = band_targets(spec)
    k, step = int(tail["k_start"]), int(tail["k_step"])
    outcomes, trimmed, passes, hands = {}, {}, [], {}
    for attempt in range(PASSES):
        # each pass starts from the hand varactor of its own k, so its pairs and its trim agree
        hands[k] = start_varactor(spec, tank, reference, k, high_target, low_target, progress)
        pair_fingers = size_pairs(spec, tank, reference, int(core["fingers_start"]), hands[k], k, progress)
        sizing = assemble(spec, pair_fingers, hands[k], k, tank)
        if not trim:
            break
        record = {"k": k, "pair_fingers": pair_fingers}
        try:
            sizing = trim_band(spec, sizing, bias, tank, Path(work) / f"band{attempt}", high_target, low_target,
                               progress)
        except DeadCoreError as error:
            # a core that dies on the RF card at ss has too little current, any other dead run too much
            status = "swing" if error.case == RF_SWING_CASE else "dead"
            outcomes[k] = {"status": status, "shortfall_mhz": None}
            record.update(outcome=status, band=str(error))
            progress(f"sizing: pass {attempt}: k = {k} does not hold, {STATUS[status]} ({error})")
        else:
            varactor_w = sizing["varactor"]["w_um"]
            status = pass_outcome(spec, sizing)
            shortfall = sizing["band_shortfall"]["mhz"] if sizing["band_shortfall"] else 0.0
            outcomes[k] = {"status": status, "shortfall_mhz": shortfall}
            trimmed[k] = sizing
            record.update(outcome=status, varactor_w_um=varactor_w, oscillating_ma=sizing["oscillating_ma"],
                          rf_swing_ss_vpp=sizing["rf_swing_ss_vpp"], band_shortfall=sizing["band_shortfall"])
            progress(f"sizing: pass {attempt}: k = {k} {STATUS[status]}, oscillating core current "
                     + ", ".join(f"{name} {value:.3f} mA" for name, value in sizing["oscillating_ma"].items())
                     + f", RF swing at ss {sizing['rf_swing_ss_vpp']:.3f} Vpp, {shortfall_text(sizing['band_shortfall'])}")
        passes.append(record)

        following = next_k(outcomes, step, int(tail["k_max"]))
        if following is None:
            break
        k = following
    else:
        progress(f"sizing: the limit of {PASSES} passes ended the search for k, with "
                 + ", ".join(f"k = {key} {STATUS[value['status']]}" for key, value in sorted(outcomes.items())))
    if trim:
        held = [key for key, value in outcomes.items() if value["status"] == "holds"]
        missed = [key for key, value in outcomes.items() if value["status"] == "band"]
        if held:
            sizing = trimmed[max(held)]
        elif missed:
            # ties, to the 0.1 MHz of the record, go to the greater k, which has more swing and margin at ss
            best = min(missed, key=lambda key: (outcomes[key]["shortfall_mhz"], -key))
            sizing = trimmed[best]
            progress(f"sizing: no k tried holds the band on both cards; k = {best} is shipped, "
                     f"{shortfall_text(sizing['band_shortfall'])}")
        else:
            raise SpecError("core: no k tried holds the RF swing at ss and the current: "
                            + "; ".join(f"k = {record['k']}: {STATUS[record['outcome']]}" for record in passes))
        sizing["k_passes"] = passes
    return complete(spec, sizing, bias, work, tank, reference, hands[sizing["tail"]["k"]], progress, trim)


def complete(spec, sizing, bias, work, tank, reference, hand_width, progress=print, trim=True):
    """The record's figures that follow from the chosen k, pairs and varactor: the hand figures of every
    corner, the peak crossing, and with `trim` the tops at tt and ss beside the peak's transients."""
    core = spec["core"]
    high_target, low_target = band_targets(spec)
    sizing["hand_varactor_w_um"] = hand_width
    sizing["corners"] = {name: corner_figures(spec, sizing, tank, reference, name, corner)
                         for name, corner in CORNERS.items()}
    margins = {name: value["margin"] for name, value in sizing["corners"].items()}
    sizing["margin_target"] = core["margin_min"]
    sizing["margin_shortfall"] = round(max(0.0, core["margin_min"] - min(margins.values())), 3)
    sizing["static_ma"] = {name: value["static_ma"] for name, value in sizing["corners"].items()}
    sizing["peak_static_ma"] = round(peak_current(spec, sizing, reference) * 1e3, 4)
    if trim:
        # the tops at tt and ss complete the record and run beside the peak crossing
        peak = [("peak", 0.0, "qs"), ("peak", 1.2, "qs")]
        tops = [(name, 0.0, card) for name in CORNERS if name != "ff" for card in CARDS]
        runs = band_runs(dict(sizing, rp_ohm_hand=300.0), bias, Path(work) / "final", dict(CORNERS, peak=PEAK),
                         peak + tops)
        sizing["peak_oscillating_ma"] = round(max(runs[case][2] for case in peak) * 1e3, 4)
        frequencies = edge_frequencies(sizing["band_edges"]) | {case: runs[case][0] for case in tops}
        sizing["band_edges"] = band_edges(frequencies, high_target, low_target, tops=tuple(CORNERS))
        sizing["band_shortfall"] = band_shortfall(sizing["band_edges"])
        progress(f"sizing: band on both cards: {band_text(sizing)}")
    if "network" in spec:
        sizing["hand_gain_ghz_per_v"] = hand_gain(spec, sizing, tank, reference)
        peak = max(abs(value) for value in sizing["hand_gain_ghz_per_v"].values())
        sizing["network"] = gate_network.size_network(spec, sizing["varactor"], peak * 1e9,
                                                      leak_bound(spec, sizing, tank, reference, work))
    sizing["rp_ohm"] = sizing["corners"]["tt"]["rp_ohm"]
    sizing["hold_ohm"] = {name: round(hold_resistance(spec, sizing, tank, reference, name, corner), 1)
                          for name, corner in CORNERS.items()}
    sizing["tank"]["model"] = {key: round(value, 5) if isinstance(value, float) else value
                               for key, value in tank.record().items()}
    sizing["resistor_tail"] = size_resistor_tail(spec, sizing)
    sizing["generator"] = "python3 -m duibias.sizing specs/vco.toml"
    return sizing


CARRIED = ("k_passes", "band_trim")


def confirm_vco(spec, bias, work, committed, progress=print):
    """The record again at the committed k and varactor, with one band step instead of the search for k.

    The hand equations are derived again from the specification, and the band
    transients run once at the committed width. What only the search can know
    (the passes over k and the widths the trim tried before) is carried over
    from the committed record, after the committed width's own entry is held
    to this run. A record that does not follow from its specification fails.
    """
    check_spec(spec)
    tank = tank_model.design(spec)
    reference = Reference(bias, work)
    core, tail = spec["core"], spec["tail"]
    high_target, low_target = band_targets(spec)
    try:
        k, width = int(committed["tail"]["k"]), float(committed["varactor"]["w_um"])
        carried = {key: committed[key] for key in CARRIED}
        committed_fingers = int(committed["pair"]["nmos"]["fingers"])
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"the committed record lacks what a confirmation needs ({error})") from None

    hand_width = start_varactor(spec, tank, reference, k, high_target, low_target, progress)
    pair_fingers = size_pairs(spec, tank, reference, int(core["fingers_start"]), hand_width, k, progress)
    if pair_fingers != committed_fingers:
        raise SpecError(f"confirm: the pairs come out at {pair_fingers} fingers at k = {k}, the committed record "
                        f"holds {committed_fingers}")

    trial = assemble(spec, pair_fingers, width, k, tank)
    trial["rp_ohm_hand"] = 300.0
    figures = step_figures(band_runs(trial, bias, Path(work) / "confirm"), high_target, low_target)
    edges = figures["edges"]
    slack = [round(binding(edges, edge)[1]["slack_mhz"] / 1e3, 4) for edge in ("top", "bottom")]
    entry = carried["band_trim"].get(f"{trial['varactor']['w_um']:g}") if isinstance(carried["band_trim"], dict) else None
    if entry != slack:
        raise SpecError(f"confirm: at k = {k} and {trial['varactor']['w_um']:g} um the band's slack is "
                        f"{slack[0] * 1e3:+.1f} MHz at the top and {slack[1] * 1e3:+.1f} MHz at the bottom, the "
                        f"committed trim holds {entry}")
    progress(f"sizing: confirmed at k = {k} and {trial['varactor']['w_um']:g} um: top {slack[0] * 1e3:+.1f} MHz, "
             f"bottom {slack[1] * 1e3:+.1f} MHz")

    sizing = assemble(spec, pair_fingers, width, k, tank)
    sizing.update(carried)
    sizing["band_edges"] = edges
    sizing["band_shortfall"] = band_shortfall(edges)
    sizing["rf_swing_ss_vpp"] = figures["swing"]
    sizing["oscillating_ma"] = figures["currents"]
    return complete(spec, sizing, bias, work, tank, reference, hand_width, progress)


# band trim by transients

class DeadCoreError(SpecError):
    """A band run in which the core does not oscillate; `case` names the run where it is known."""

    def __init__(self, message, case=None):
        super().__init__(message)
        self.case = case


# from the enable edge, as the tune bench runs, measured after the varactor bus is released
BAND_RUN = {"step_ps": 2, "edge_ns": render.TUNE["edge_ns"], "stop_ns": render.TUNE["settle_ns"] + 16,
            "from_ns": render.TUNE["settle_ns"], "noise_ps": 10}
CARDS = ("qs", "rf")
RF_SWING_CASE = ("ss", 1.2, "rf")
TRIM_STEPS = 5


def vco_text(sizing):
    return render.environment().get_template("vco.spice.j2").render(sizing=sizing, allowance=True)


def band_deck(sizing, bias, corner, vctrl, run=BAND_RUN, extra=(), scales=None):
    """The band transient; with `scales` the varactors are on the kit's RF card, rewritten as tune_rf does."""
    mos, res, vdd, temp = corner
    templates = render.environment()
    cells = vco_text(sizing)
    if scales is not None:
        cells = rfcard.rf_netlist(cells, scales, sizing["varactor"])
    # the tune bench's noise, samples every 10 ps: the same density sampled every 2 ps put the band
    # edges 9 to 14 MHz above tune's
    sigma = math.sqrt(4 * BOLTZMANN * 300.15 / sizing["rp_ohm_hand"] / (2 * run["noise_ps"] * 1e-12))
    return "\n".join([
        "* band edge of the VCO core, for the sizing", spice.model_lines(mos, res, res),
        (ROOT / "netlists" / "inductor2.spice").read_text(), render.bias_netlist(bias),
        cells, templates.get_template("vco_top.spice.j2").render(),
        f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}", f"Ven en 0 pulse(0 {vdd} {run['edge_ns']}n 100p 100p 1 2)",
        f"Vctrl vctrl 0 {vctrl}",
        *[f"Vo{index} ib{index} 0 {vdd - 0.5}" for index in range(bias["branches"])],
        f"Inoise outp outn dc 0 trrandom(2 {run['noise_ps']}p 0 {sigma:.4g} 0)",
        f"Xdut vdd vdda 0 en vctrl outp outn {' '.join(f'ib{index}' for index in range(bias['branches']))} vco_top",
        *extra, f".temp {temp}", ".option seed=11", ".option method=gear", ".control",
        f"tran {run['step_ps']}p {run['stop_ns']}n 0 {run['step_ps']}p",
        "let vd = v(outp) - v(outn)", "let idd = -i(vdd)", "wrdata band.txt vd idd", ".endc", ".end", ""])


def rf_scales(sizing, corner, folder):
    """Factor on m of each varactor that gives its RF group the drawn group's capacitance at one corner."""
    mos, res, vdd, temp = corner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the capacitance deck includes the header by path from its own run folder
    header = folder / "header.spice"
    header.write_text("\n".join(["* models, temperature and supply", spice.model_lines(mos, res, res),
                                 f".temp {temp}", f".param vdd={vdd}", ""]))
    varactors = rfcard.find_varactors(vco_text(sizing), sizing["varactor"])
    return rfcard.capacitance_scales(varactors, header, folder / "capacitance")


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
        raise DeadCoreError(f"band: the core in {Path(path).parent} does not oscillate")
    crossings = time[rising] - voltage[rising] * (time[rising + 1] - time[rising]) / (voltage[rising + 1] - voltage[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0]), voltage.max() - voltage.min()


def mean_current(path, start):
    """Mean core supply current (A) after `start` seconds, from the band run's fourth column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4:
        raise SpecError(f"band: {path} holds no supply current column")
    keep = data[:, 0] >= start
    time, current = data[keep, 0], data[keep, 3]
    if time.size < 2 or not np.all(np.isfinite(current)):
        raise SpecError(f"band: {path} holds no current after {start * 1e9:g} ns")
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def band_runs(sizing, bias, folder, corners=CORNERS, cases=None):
    """Frequency (Hz), swing and mean core current of each (corner, vctrl, card) case, by transients.

    By default the top of the band at ff, where it is lowest, and the bottom at
    every corner, each on both cards.
    """
    from concurrent.futures import ThreadPoolExecutor

    if cases is None:
        cases = [(name, vctrl, card) for name, vctrl in [("ff", 0.0)] + [(name, 1.2) for name in corners]
                 for card in CARDS]
    unknown = sorted({card for _, _, card in cases} - set(CARDS))
    if unknown:
        raise SpecError(f"band: unknown varactor card {', '.join(unknown)}; the cards are {', '.join(CARDS)}")

    # the AC runs of the capacitance match take about a second each, so they go first
    rf_corners = sorted({name for name, _, card in cases if card == "rf"})
    with ThreadPoolExecutor(max(1, len(rf_corners))) as pool:
        scales = dict(zip(rf_corners, pool.map(
            lambda name: rf_scales(sizing, corners[name], Path(folder) / f"{name}_scales"), rf_corners)))

    def one(case):
        name, vctrl, card = case
        run = Path(folder) / f"{name}_{vctrl:g}_{card}"
        spice.run(band_deck(sizing, bias, corners[name], vctrl, scales=scales.get(name) if card == "rf" else None),
                  run)
        start = BAND_RUN["from_ns"] * 1e-9
        try:
            frequency, swing = oscillation(run / "band.txt", start)
        except DeadCoreError as error:
            raise DeadCoreError(str(error), case) from None
        return frequency, swing, mean_current(run / "band.txt", start)

    with ThreadPoolExecutor(len(cases)) as pool:
        return dict(zip(cases, pool.map(one, cases)))


# band edges on both cards

def band_edges(frequencies, high_target, low_target, tops=("ff",), bottoms=tuple(CORNERS)):
    """The binding edges of each corner: the lower top (vctrl 0) and the higher bottom (vctrl 1.2 V) of the two cards.

    `frequencies` maps (corner, vctrl, card) to Hz and the targets are in GHz.
    Each edge gives its card, its frequency, both cards' frequencies and its
    slack in MHz, which is positive inside the band's targets.
    """
    edges = {}
    for edge, corners, vctrl in (("top", tops, 0.0), ("bottom", bottoms, 1.2)):
        for corner in corners:
            found = {}
            for card in CARDS:
                value = frequencies.get((corner, vctrl, card))
                if value is None:
                    raise SpecError(f"band: no {edge} (vctrl {vctrl:g} V) at {corner} on the {card} card")
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise SpecError(f"band: the {edge} at {corner} on the {card} card is {value!r}, not a frequency")
                found[card] = value / 1e9
            card = (min if edge == "top" else max)(CARDS, key=found.get)
            slack = found[card] - high_target if edge == "top" else low_target - found[card]
            edges.setdefault(corner, {})[edge] = {
                "card": card, "ghz": round(found[card], 5), "slack_mhz": round(slack * 1e3, 1),
                "cards_ghz": {name: round(value, 5) for name, value in found.items()}}
    return edges


def binding(edges, edge):
    """Corner and figures of the edge ("top" or "bottom") with the least slack over the corners."""
    corner = min((name for name in edges if edge in edges[name]), key=lambda name: edges[name][edge]["slack_mhz"])
    return corner, edges[corner][edge]


def band_shortfall(edges):
    """The edge, corner, card and shortfall (MHz) of the worst miss, or None where the band holds."""
    corner, edge = min(((name, edge) for name in edges for edge in edges[name]),
                       key=lambda pair: edges[pair[0]][pair[1]]["slack_mhz"])
    figures = edges[corner][edge]
    if figures["slack_mhz"] >= 0:
        return None
    return {"edge": edge, "corner": corner, "card": figures["card"], "mhz": -figures["slack_mhz"]}


def edge_frequencies(edges):
    """Both cards' frequencies of recorded edges, keyed as band_runs keys its cases (Hz)."""
    return {(corner, 0.0 if edge == "top" else 1.2, card): ghz * 1e9
            for corner, named in edges.items() for edge, figures in named.items()
            for card, ghz in figures["cards_ghz"].items()}


def shortfall_text(shortfall):
    if not shortfall:
        return "band held"
    return (f"band short by {shortfall['mhz']:.1f} MHz at the {shortfall['edge']} at {shortfall['corner']} "
            f"on the {shortfall['card']} card")


def band_text(sizing):
    """The binding edges of every corner and the shortfall, for the console."""
    parts = []
    for corner, named in sizing["band_edges"].items():
        parts.append(f"{corner} " + ", ".join(
            f"{edge} {figures['ghz']:.4f} GHz {figures['card']} ({figures['slack_mhz']:+.1f} MHz)"
            for edge, figures in sorted(named.items(), reverse=True)))
    return "; ".join(parts) + f"; {shortfall_text(sizing['band_shortfall'])}"


def step_figures(runs, high_target, low_target):
    """Both cards' band edges, the RF card's swing at ss and each corner's oscillating current (mA, on the
    signed-off card as the tune bench reads it) of one trim step's runs."""
    return {"edges": band_edges({case: run[0] for case, run in runs.items()}, high_target, low_target),
            "swing": round(float(runs[RF_SWING_CASE][1]), 3),
            "currents": {name: round(max(run[2] for case, run in runs.items() if case[0] == name and case[2] == "qs")
                                     * 1e3, 4) for name in CORNERS}}


def trim_band(spec, sizing, bias, tank, folder, high_target, low_target, progress=print):
    """Move the varactor until the binding top and bottom of both cards have equal slack.

    The hand capacitance of the pairs is taken at the static point, and the
    band edges leave only a few fF per node, so the last step is simulated. The
    same runs give the oscillating core current of each corner, on the signed-off
    card as the tune bench reads it, and the RF card's swing at ss. Both edges
    move about linearly with the varactor, so after two steps the lines tell
    whether any width can meet both. Where none can, one more step goes to the
    width of equal slack, the least miss, and the trim stops there.
    """
    sizing = json.loads(json.dumps(sizing))
    tried, results = {}, {}
    width = sizing["varactor"]["w_um"]
    closing = False
    for step in range(TRIM_STEPS):
        trial = assemble(spec, sizing["pair"]["nmos"]["fingers"], width, sizing["tail"]["k"], tank)
        trial["rp_ohm_hand"] = 300.0
        width = trial["varactor"]["w_um"]
        runs = band_runs(trial, bias, Path(folder) / f"step{step}")
        results[width] = step_figures(runs, high_target, low_target)
        edges = results[width]["edges"]
        (top_corner, top), (bottom_corner, bottom) = binding(edges, "top"), binding(edges, "bottom")
        tried[width] = (top["slack_mhz"] / 1e3, bottom["slack_mhz"] / 1e3)
        progress(f"sizing: band trim step {step}: varactor {width:g} um, top {top['ghz']:.4f} GHz at {top_corner} "
                 f"on {top['card']} ({top['slack_mhz']:+.1f} MHz), bottom {bottom['ghz']:.4f} GHz at {bottom_corner} "
                 f"on {bottom['card']} ({bottom['slack_mhz']:+.1f} MHz), RF swing at ss "
                 f"{results[width]['swing']:.3f} Vpp")
        # secant on the difference of the two slacks, which falls as the varactor grows
        difference = tried[width][0] - tried[width][1]
        if abs(difference) < 0.005 or closing:
            break
        if len(tried) >= 2:
            (width_a, slack_a), (width_b, slack_b) = list(tried.items())[-2:]
            top_slope = (slack_b[0] - slack_a[0]) / (width_b - width_a)
            bottom_slope = (slack_b[1] - slack_a[1]) / (width_b - width_a)
            slope = top_slope - bottom_slope
            if slope >= 0:
                break
            even = width_b - (slack_b[0] - slack_b[1]) / slope
            best = slack_b[0] + top_slope * (even - width_b)
            if best < -0.002:
                closing = True
                progress(f"sizing: at k = {sizing['tail']['k']} the band cannot be held; the best varactor, about "
                         f"{even:.1f} um, misses both edges by about {-best * 1e3:.0f} MHz")
        else:
            # each um of varactor moves the two edges' slack difference by about 13 MHz
            slope = -0.013
        following = assemble(spec, sizing["pair"]["nmos"]["fingers"], width - difference / slope,
                             sizing["tail"]["k"], tank)["varactor"]["w_um"]
        if following in tried:
            break
        width = following
    width = max(tried, key=lambda value: min(tried[value]))
    final = assemble(spec, sizing["pair"]["nmos"]["fingers"], width, sizing["tail"]["k"], tank)
    final["band_trim"] = {f"{key:g}": [round(value[0], 4), round(value[1], 4)] for key, value in sorted(tried.items())}
    final["band_edges"] = results[width]["edges"]
    final["band_shortfall"] = band_shortfall(results[width]["edges"])
    final["rf_swing_ss_vpp"] = results[width]["swing"]
    final["oscillating_ma"] = results[width]["currents"]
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
