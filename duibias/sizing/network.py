"""The varactors' gate network: coupling capacitors, bus bias resistor, filtered hold switch and its delay."""

import math
import re
from pathlib import Path

from duibias import spice, varactor
from duibias.sizing.common import SpecError, snap

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 300.15

# rhigh resistance against drawn length, per width, fitted to kit runs at 5, 50 and 500 um (w = 0.5 um) and
# at 5 and 50 um (w = 1 um) at each locked corner: ohm per um of length, and the two heads together
RHIGH = {
    0.5: {"tt": (3238.0, 320.0), "ss": (3214.0, 270.0), "ff": (2826.0, 371.0)},
    1.0: {"tt": (1478.0, 161.0), "ss": (1467.0, 135.0), "ff": (1284.0, 216.0)},
}
RHIGH_MIN_UM = 0.96
CMIM_MIN_UM = 5.0


# each bend of a serpentine adds 2 weff / kappa + ps of body, in the kit's model card
RHIGH_BEND_UM = {0.5: 2 * 0.46 / 1.85 + 0.18, 1.0: 2 * 0.96 / 1.85 + 0.18}


def rhigh_ohm(w_um, l_um, corner="tt", bends=0):
    try:
        per_um, heads = RHIGH[w_um][corner]
    except KeyError:
        raise SpecError(f"network: no rhigh fit for w = {w_um:g} um at {corner}; fitted widths are "
                        f"{', '.join(f'{width:g}' for width in RHIGH)} um") from None
    return heads + per_um * ((bends + 1) * l_um + RHIGH_BEND_UM[w_um] * bends)


def rhigh_length(w_um, ohm, bends=0):
    """Length of each straight body of an rhigh serpentine of `bends` bends and `ohm` at tt."""
    if w_um not in RHIGH:
        rhigh_ohm(w_um, 1.0)
    per_um, heads = RHIGH[w_um]["tt"]
    length = snap(((ohm - heads) / per_um - RHIGH_BEND_UM[w_um] * bends) / (bends + 1))
    if length < RHIGH_MIN_UM:
        raise SpecError(f"network: {ohm:.4g} ohm needs {length:g} um of rhigh at w = {w_um:g} um, under the "
                        f"kit's least {RHIGH_MIN_UM:g} um")
    return length


def cmim_side(c_ff, corner="tt"):
    """Side of a square cap_cmim of c_ff at a corner, from the cmim table's area and perimeter terms."""
    table = varactor.cmim(corner)
    area, perimeter = table.per_area * 1e15, table.per_perimeter * 1e15
    if not (math.isfinite(c_ff) and c_ff > 0):
        raise SpecError(f"network: capacitor of {c_ff!r} fF must be positive")
    side = snap((-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * c_ff)) / (2 * area))
    if side < CMIM_MIN_UM:
        raise SpecError(f"network: {c_ff:.4g} fF needs a cap_cmim of {side:g} um, under {CMIM_MIN_UM:g} um")
    return side


def cmim_ff(side_um, corner="tt"):
    table = varactor.cmim(corner)
    return (table.per_area * side_um ** 2 + table.per_perimeter * 4 * side_um) * 1e15


def fm_noise_dbc(gain_hz_per_v, ohm, bus_f, offset_hz):
    """Phase noise at offset_hz from the two buses' resistor noise, above the bus pole.

    Each bus carries 4kT / (R (2 pi f C)^2) and moves its side's varactors, half the tank, so its
    gain is K / 2. Two independent sides give L = K^2 kT / (4 pi^2 R C^2 f^4).
    """
    kt = BOLTZMANN * NOISE_KELVIN
    value = gain_hz_per_v ** 2 * kt / (4 * math.pi ** 2 * ohm * bus_f ** 2 * offset_hz ** 4)
    return 10 * math.log10(value)


def noise_ohm(gain_hz_per_v, bus_f, offset_hz, limit_dbc):
    """Least bus resistor for which fm_noise_dbc is at most limit_dbc."""
    kt = BOLTZMANN * NOISE_KELVIN
    return gain_hz_per_v ** 2 * kt / (4 * math.pi ** 2 * bus_f ** 2 * offset_hz ** 4 * 10 ** (limit_dbc / 10))


def rule_ohm(gain_hz_per_v):
    """The plan's floor on the bus resistor: 1 MOhm times (K / 1 GHz/V) squared."""
    return 1e6 * (gain_hz_per_v / 1e9) ** 2


def gate_current(varactor_record, corner, work, step=0.1):
    """Current (A) that one side's varactor gates drive into a bus held at vss, against vctrl from 0 to 1.2 V.

    `corner` is (MOS corner, resistor corner, vdd, degC). The current is the gates' tunnelling current,
    which flows from the channel on vctrl into the bus and, through the bus resistor, sets where the bus
    settles above the hold level.
    """
    mos, res, vdd, temp = corner
    deck = "\n".join([
        "* varactor gate current of one side against vctrl, gates at vss",
        spice.model_lines(mos, res), f".temp {temp}",
        "Vg g 0 0", "Vc c 0 0", f"Vw w 0 {vdd}",
        f"XV c g c w sg13_lv_pmos w={varactor_record['device_w_um']}u l={varactor_record['l_um']}u "
        f"ng={varactor_record['group_fingers']} m={varactor_record['devices']} pre_layout=1",
        ".control", f"dc vc 0 1.2 {step}", "print i(vg)", ".endc", ".end", ""])
    output = spice.run(deck, Path(work))
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s*$", output)
    currents = {}
    for vctrl, current in rows:
        try:
            point, value = round(float(vctrl), 3), float(current)
        except ValueError:
            point, value = None, math.nan
        if point is None or not math.isfinite(value):
            raise SpecError(f"network: unreadable gate current row {vctrl} {current} in {work}")
        currents[point] = value
    expected = int(round(1.2 / step)) + 1
    if len(currents) != expected:
        raise SpecError(f"network: {len(currents)} gate current points in {work}, expected {expected}")
    return currents


def leak_ohm(frequencies, currents, share_pct):
    """Largest bus resistor whose gate-current offset moves the carrier by at most share_pct of itself.

    `frequencies` and `currents` map vctrl to the hand frequency (Hz) and the gate current (A). On each
    segment between neighbouring points the bus offset I R moves the carrier by K I R, K the segment's
    gain, against the lower of its two frequencies, with the mean of its two end currents.
    """
    points = sorted(frequencies)
    if len(points) < 2 or any(point not in currents for point in points):
        raise SpecError("network: the leak bound needs the gate current at every hand frequency's vctrl")
    bound = math.inf
    for low, high in zip(points, points[1:]):
        gain = abs(frequencies[high] - frequencies[low]) / (high - low)
        current = (abs(currents[low]) + abs(currents[high])) / 2
        if gain > 0 and current > 0:
            bound = min(bound, share_pct / 100 * min(frequencies[low], frequencies[high]) / (gain * current))
    return bound


def size_network(spec, varactor_record, gain_hz_per_v, leak_bound=math.inf):
    """The network record for a varactor of `varactor_record`, a peak tuning gain at tt and the largest bus
    resistor that the gate current allows."""
    net = spec["network"]
    group_um = varactor_record["device_w_um"]
    table = varactor.load("tt")
    largest = table.capacitance(0.0, 1.2, group_um)
    coupling_ff = net["coupling_ratio"] * largest * 1e15
    coupling_side = cmim_side(coupling_ff)
    coupling_ff = cmim_ff(coupling_side)

    filter_l = rhigh_length(1.0, net["filter_ohm"])
    filter_ohm = rhigh_ohm(1.0, filter_l)
    filter_ff = net["filter_attenuation"] / (2 * math.pi * varactor.FREQUENCY * filter_ohm) * 1e15
    filter_side = cmim_side(filter_ff)

    devices = varactor_record["devices"]
    bus_f = (devices * (coupling_ff + largest * 1e15) + cmim_ff(filter_side)) * 1e-15
    limit = net["pn_row_dbc"] - net["noise_margin_db"]
    floor = max(noise_ohm(gain_hz_per_v, bus_f, net["offset_mhz"] * 1e6, limit), rule_ohm(gain_hz_per_v))
    # the bus is held at vss and settles I R above it, so the gate current caps R below the noise floor
    ohm = min(floor, leak_bound)
    segments = max(1, math.ceil(((ohm - RHIGH[0.5]["tt"][1]) / RHIGH[0.5]["tt"][0]) / net["segment_um"]))
    segment_l = rhigh_length(0.5, ohm, segments - 1)
    bias_ohm = rhigh_ohm(0.5, segment_l, bends=segments - 1)

    delay_l = rhigh_length(0.5, net["delay_ohm"])
    delay_ohm = rhigh_ohm(0.5, delay_l)
    delay_side = cmim_side(net["delay_rc_ns"] * 1e-9 / delay_ohm * 1e15)

    switch_fingers = int(net["switch_fingers"])
    return {
        "coupling": {"w_um": coupling_side, "l_um": coupling_side, "c_ff": round(coupling_ff, 2)},
        "filter": {"r": {"w_um": 1.0, "l_um": filter_l, "ohm": round(filter_ohm, 1)},
                   "c": {"w_um": filter_side, "l_um": filter_side, "c_ff": round(cmim_ff(filter_side), 2)}},
        "bias": {"w_um": 0.5, "l_um": segment_l, "segments": segments, "ohm": round(bias_ohm)},
        "switch": {"w_um": snap(2.0 * switch_fingers), "fingers": switch_fingers},
        "delay": {"r": {"w_um": 0.5, "l_um": delay_l, "ohm": round(delay_ohm)},
                  "c": {"w_um": delay_side, "l_um": delay_side, "c_ff": round(cmim_ff(delay_side), 2)}},
        "bus_pf": round(bus_f * 1e12, 4),
        "bus_tau_us": round(bias_ohm * bus_f * 1e6, 3),
        "hold_tau_ns": round((filter_ohm + net["switch_ohm"]) * bus_f * 1e9, 2),
        "gain_ghz_per_v": round(gain_hz_per_v / 1e9, 4),
        "noise_dbc": round(fm_noise_dbc(gain_hz_per_v, bias_ohm, bus_f, net["offset_mhz"] * 1e6), 2),
        "noise_limit_dbc": limit,
        "noise_floor_ohm": round(floor),
        "leak_ohm": round(leak_bound) if math.isfinite(leak_bound) else None,
    }
