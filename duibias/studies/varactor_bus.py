"""Hand checks of the varactor bus: its time constant, its resistor noise, the hold switch's off current and the
level the bus settles at, each against a run of the vco_top schematic, and the carrier after short off times."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from duibias import measure, render, spice
from duibias.sizing.core import CORNERS
from duibias.sizing.network import BOLTZMANN, NOISE_KELVIN
from duibias.startup import reference_netlist
from duibias.studies.common import Crossing, corner_lines, deck, locked_corners, tree
from duibias.spec import ROOT

WORK = ROOT / "build" / "varactor_bus"
REPORT = ROOT / "doc" / "varactor_bus.rst"
COMMAND = "python3 -m duibias.studies.varactor_bus"
KICK_FC = 10.0
KICK_US = 1.0
DECAY_US = 60.0
NOISE_HZ = 1e6
HOT_FF = Crossing("ff_hot_high", "ff", "bcs", 1.26, 125)
SETTLED_VCTRL = (0.0, 0.6, 1.2)
# en high from 1 ns, low for OFF_NS from 200 ns, then high again
REARM = {"first_ns": 1.0, "off_at_ns": 200.0, "off_ns": 2.0, "stop_ns": 400.0}
STRESS_VCTRL = (0.0, 1.2)
# the startup point at vctrl 0.6 V after en was on for ON_NS and then low for each of OFF_NS
OFF_TIMES = {"vctrl": 0.6, "on_ns": 250.0, "off_ns": (2.0, 20.0)}


class StudyError(RuntimeError):
    """A run of the study that printed no figure or a figure it can't use."""


def sources(vdd, vctrl, enable):
    return "\n".join([f"Vdd vdd 0 {vdd}", f"Vdda vdda 0 {vdd}", enable, f"Vctrl vctrl 0 {vctrl}",
                      *[f"Vo{index} ib{index} 0 {vdd - 0.5}" for index in range(4)],
                      "Xdut vdd vdda 0 en vctrl outp outn ib0 ib1 ib2 ib3 vco_top"])


def inside_vco(netlist, lines):
    """The netlist with `lines` added at the end of the vco subcircuit."""
    if "\n.ends vco\n" not in netlist:
        raise StudyError("the netlist holds no vco subcircuit")
    return netlist.replace("\n.ends vco\n", "\n" + "\n".join(lines) + "\n.ends vco\n", 1)


def fit_decay(time, voltage, start, stop):
    """Time constant (s) of a + b exp(-t / tau) fitted between start and stop.

    A kick that leaves no step, a fit whose constant is not inside ten windows, or a residual over
    1 % of the step fails.
    """
    from scipy.optimize import curve_fit

    keep = (time >= start) & (time <= stop)
    span, value = time[keep] - time[keep][0], voltage[keep]
    step = value[0] - value[-1]
    if span.size < 10 or abs(step) < 1e-6:
        raise StudyError("the bus shows no decay to fit")

    def model(t, final, size, tau):
        return final + size * np.exp(-t / tau)

    try:
        (final, size, tau), _ = curve_fit(model, span, value, p0=(value[-1], step, span[-1] / 3), maxfev=5000)
    except RuntimeError as error:
        raise StudyError(f"the bus decay does not fit an exponential ({error})") from None
    residual = float(np.sqrt(np.mean((model(span, final, size, tau) - value) ** 2)))
    if not (0 < tau < 10 * span[-1]) or residual > 0.01 * abs(size):
        raise StudyError(f"the bus does not decay like one time constant (tau {tau:.3g} s, residual {residual:.3g} V)")
    return float(tau)


# runs

def decay_deck(corner, netlist):
    """Both buses kicked alike with the core enabled and at rest, so the tank stays balanced."""
    kick = f"pulse(0 {KICK_FC * 1e-15 / 10e-9:.4g} {KICK_US}u 1n 1n 10n 1)"
    netlist = inside_vco(netlist, [f"IKP vss busp {kick}", f"IKN vss busn {kick}"])
    return "\n".join(["* varactor bus: decay of a kick on both buses", corner_lines(corner, capacitors=True), netlist,
                      sources(corner.vdd, 0.6, f"Ven en 0 {corner.vdd}"), ".control", "set num_threads=1",
                      f"tran 20n {KICK_US + DECAY_US}u 0 20n", "wrdata bus.txt v(xdut.xvco.busp)", ".endc", ".end", ""])


def noise_deck(corner, netlist):
    return "\n".join(["* varactor bus: noise at the bus with the core at rest", corner_lines(corner, capacitors=True),
                      netlist, sources(corner.vdd, "dc 0.6 ac 1", f"Ven en 0 {corner.vdd}"), ".control",
                      "set num_threads=1", f"noise v(xdut.xvco.busp) vctrl lin 1 {NOISE_HZ:g} {NOISE_HZ:g}", "setplot noise1",
                      "let density = onoise_spectrum", "print density", ".endc", ".end", ""])


def switch_deck(corner, netlist, settings=render.TUNE):
    """The tune bench's point at vctrl 0.6 V with an ammeter in the p side's switch source."""
    netlist = netlist.replace("XMHP holdp hold vss vss", "XMHP holdp hold sense vss", 1)
    if "XMHP holdp hold sense vss" not in netlist:
        raise StudyError("the netlist holds no hold switch XMHP from holdp to vss")
    netlist = inside_vco(netlist, ["VSENSE sense vss 0"])
    sigma = math.sqrt(4 * BOLTZMANN * NOISE_KELVIN / 300.0 / (2 * settings["noise_ps"] * 1e-12))
    enable = f"Ven en 0 pulse(0 {corner.vdd} {settings['edge_ns']}n 100p 100p 1 2)"
    return "\n".join(["* varactor bus: hold switch current with the bus swinging", corner_lines(corner, capacitors=True),
                      netlist, sources(corner.vdd, 0.6, enable),
                      f"Inoise outp outn dc 0 trrandom(2 {settings['noise_ps']}p 0 {sigma:.4g} 0)",
                      ".option seed=11", ".option method=gear", ".control", "set num_threads=1",
                      "save v.xdut.xvco.vsense#branch xdut.xvco.holdp xdut.xvco.busp",
                      f"tran {settings['step_ps']}p {settings['stop_ns']}n 0 {settings['step_ps']}p",
                      "wrdata switch.txt v.xdut.xvco.vsense#branch v(xdut.xvco.holdp) v(xdut.xvco.busp)",
                      ".endc", ".end", ""])


def level_deck(corner, netlist):
    lines = ["* varactor bus: where the bus settles with the core enabled and at rest",
             corner_lines(corner, capacitors=True), netlist, sources(corner.vdd, 0.0, f"Ven en 0 {corner.vdd}"),
             ".control", "set num_threads=1"]
    for vctrl in SETTLED_VCTRL:
        lines += [f"alter vctrl dc = {vctrl:g}", "op", f"let bus_mv = v(xdut.xvco.busp) * 1e3",
                  f"echo \"bus_mv_{int(round(vctrl * 10))} = $&bus_mv\""]
    return "\n".join(lines + [".endc", ".end", ""])


def rearm_deck(corner, netlist):
    """No tank noise, so the core stays balanced and the run is cheap; only the hold's timing is read."""
    first, off_at, off, stop = (REARM[key] for key in ("first_ns", "off_at_ns", "off_ns", "stop_ns"))
    enable = (f"Ven en 0 pwl(0 0 {first}n 0 {first + 0.1}n {corner.vdd} {off_at}n {corner.vdd} {off_at + 0.1}n 0 "
              f"{off_at + off}n 0 {off_at + off + 0.1}n {corner.vdd})")
    return "\n".join(["* varactor bus: the hold after a first edge and after a short off time",
                      corner_lines(corner, capacitors=True), netlist, sources(corner.vdd, 0.6, enable), ".control",
                      "set num_threads=1", f"tran 0.1n {stop}n 0 0.1n", "wrdata hold.txt v(xdut.xvco.hold)",
                      ".endc", ".end", ""])


def stress_deck(corner, netlist, vctrl, settings=render.TUNE):
    """The tune bench's point with both gate voltages of the varactors taken over the whole run."""
    sigma = math.sqrt(4 * BOLTZMANN * NOISE_KELVIN / 300.0 / (2 * settings["noise_ps"] * 1e-12))
    enable = f"Ven en 0 pulse(0 {corner.vdd} {settings['edge_ns']}n 100p 100p 1 2)"
    return "\n".join(["* varactor bus: gate to vctrl and gate to well over the whole run",
                      corner_lines(corner, capacitors=True), netlist, sources(corner.vdd, vctrl, enable),
                      f"Inoise outp outn dc 0 trrandom(2 {settings['noise_ps']}p 0 {sigma:.4g} 0)",
                      ".option seed=11", ".option method=gear", ".control", "set num_threads=1",
                      "save xdut.xvco.busp xdut.xvco.busn vctrl vdd",
                      f"tran {settings['step_ps']}p {settings['stop_ns']}n 0 {settings['step_ps']}p",
                      "let cp = abs(v(vctrl) - v(xdut.xvco.busp))", "let cn = abs(v(vctrl) - v(xdut.xvco.busn))",
                      "let wp = v(vdd) - v(xdut.xvco.busp)", "let wn = v(vdd) - v(xdut.xvco.busn)",
                      "let channel = (cp + cn + abs(cp - cn)) / 2", "let well = (wp + wn + abs(wp - wn)) / 2",
                      "wrdata stress.txt channel well", ".endc", ".end", ""])


def hold_times(time, hold, vdd, edges):
    """Seconds from each edge to the next fall of hold through half the supply."""
    falling = np.nonzero((hold[:-1] >= vdd / 2) & (hold[1:] < vdd / 2))[0]
    crossings = time[falling] + (vdd / 2 - hold[falling]) * (time[falling + 1] - time[falling]) / (
        hold[falling + 1] - hold[falling])
    found = []
    for edge in edges:
        after = crossings[crossings > edge]
        if not after.size:
            raise StudyError(f"hold does not fall after the edge at {edge * 1e9:g} ns")
        found.append(float(after[0] - edge))
    return found


def run_rearm(corner, netlist, folder):
    spice.run(rearm_deck(corner, netlist), folder)
    data = np.loadtxt(folder / "hold.txt", ndmin=2)
    edges = [(REARM["first_ns"] + 0.05) * 1e-9, (REARM["off_at_ns"] + REARM["off_ns"] + 0.05) * 1e-9]
    return [value * 1e9 for value in hold_times(data[:, 0], data[:, 1], corner.vdd, edges)]


def run_stress(corner, netlist, folder):
    found = {}
    for vctrl in STRESS_VCTRL:
        run = Path(folder) / f"vctrl_{vctrl:g}"
        spice.run(stress_deck(corner, netlist, vctrl), run)
        data = np.loadtxt(run / "stress.txt", ndmin=2)
        settled = data[:, 0] >= render.TUNE["settle_ns"] * 1e-9
        found[vctrl] = {"channel": float(data[:, 1].max()), "well": float(data[:, 3].max()),
                        "channel_settled": float(data[settled, 1].max()), "well_settled": float(data[settled, 3].max())}
    return found


def off_time_deck(record, corner, netlist, off_ns):
    """The startup deck of OFF_TIMES' point with en on from 10 ns, low for off_ns and on again at the judged edge."""
    index = render.STARTUP["vctrl"].index(OFF_TIMES["vctrl"])
    first = render.STARTUP["edge_ns"]
    edge = first + OFF_TIMES["on_ns"] + off_ns
    text = render.startup_bench(record, index, edge_ns=edge)
    pulse = f"Ven en 0 pulse(0 {{vdd}} {edge}n 100p 100p 1 2)"
    if pulse not in text:
        raise StudyError("the startup deck holds no enable pulse to replace")
    enable = (f"Ven en 0 pwl(0 0 {first:g}n 0 {first + 0.1:g}n {{vdd}} {first + OFF_TIMES['on_ns']:g}n {{vdd}} "
              f"{first + OFF_TIMES['on_ns'] + 0.1:g}n 0 {edge:g}n 0 {edge + 0.1:g}n {{vdd}})")
    return deck(text.replace(pulse, enable), netlist, corner, capacitors=True), edge * 1e-9, index


def run_off_time(record, corner, netlist, folder, off_ns):
    """Run the point with an off time; return its waveform's path and the enable edge that ends it (s)."""
    text, edge, index = off_time_deck(record, corner, netlist, off_ns)
    spice.run(text, folder)
    return Path(folder) / f"startup{index}.txt", edge


def run_reference(record, corner, netlist, folder):
    index = render.STARTUP["vctrl"].index(OFF_TIMES["vctrl"])
    spice.run(deck(render.startup_bench(record, index, reference=True), reference_netlist(netlist), corner,
                   capacitors=True), folder)
    time, difference = measure.read_startup_waveform(Path(folder) / f"startup_ref{index}.txt",
                                                     render.REFERENCE["run_ns"] * 1e-9)
    return measure.settled_frequency(time, difference)


def off_time_figures(path, edge, final):
    time, difference = measure.read_startup_waveform(path, edge + render.STARTUP["run_ns"] * 1e-9)
    error = measure.carrier_error(time, difference, edge, final, render.STARTUP["carrier_ns"] * 1e-9)
    if error is None:
        raise StudyError(f"{path}: the core does not oscillate after the off time")
    settle = measure.frequency_settle_from_edge(time, difference, edge, final=final)
    return {"carrier_pct": error * 100, "f_settle_ns": settle * 1e9}


def run_decay(corner, netlist, folder):
    spice.run(decay_deck(corner, netlist), folder)
    data = np.loadtxt(folder / "bus.txt", ndmin=2)
    start = (KICK_US + 0.5) * 1e-6
    return fit_decay(data[:, 0], data[:, 1], start, data[-1, 0])


def ideal_bias(netlist, record, noisy):
    """The netlist with each bus resistor replaced by an ideal one of the record's value, noisy or not."""
    ohm = record["network"]["bias"]["ohm"]
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] in (["XRBP"], ["XRBN"]):
            line = f"R{words[0][1:]} {words[1]} {words[2]} {ohm:.6g} noisy={int(noisy)}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if text.count(f" {ohm:.6g} noisy=") != 2:
        raise StudyError("the netlist holds no bus resistors XRBP and XRBN")
    return text


def run_noise(corner, netlist, folder, record):
    """Noise density (V^2/Hz) at the bus from its resistor: the kit's rhigh and an ideal thermal resistor of
    the same value, each as the difference to a run with a noiseless resistor, which leaves the rest of the
    circuit's noise (the tank's common mode through the coupling capacitors) out."""
    densities = {}
    for name, text in (("kit", netlist), ("ideal", ideal_bias(netlist, record, True)),
                       ("quiet", ideal_bias(netlist, record, False))):
        found = spice.values(spice.run(noise_deck(corner, text), Path(folder) / name))
        if "density" not in found:
            raise StudyError(f"{folder}: the noise run {name} printed no density")
        densities[name] = found["density"] ** 2
    return {"kit": densities["kit"] - densities["quiet"], "ideal": densities["ideal"] - densities["quiet"],
            "rest": densities["quiet"]}


# long enough that the hold node has recharged from the release before the switch current is averaged
SWITCH_RUN = {"settle_ns": 120, "stop_ns": 200}


def run_switch(corner, netlist, folder, settings=None):
    settings = settings or dict(render.TUNE, **SWITCH_RUN)
    spice.run(switch_deck(corner, netlist, settings), folder)
    data = np.loadtxt(folder / "switch.txt", ndmin=2)
    time = data[:, 0]
    keep = time >= settings["settle_ns"] * 1e-9
    if np.count_nonzero(keep) < 100:
        raise StudyError(f"{folder}: no samples after the release")
    mean = float(np.trapezoid(data[keep, 1], time[keep]) / (time[keep][-1] - time[keep][0]))
    return {"current_na": mean * 1e9, "hold_ripple_mv": float(np.ptp(data[keep, 3])) * 1e3 / 2,
            "bus_amplitude_mv": float(np.ptp(data[keep, 5])) * 1e3 / 2}


def run_level(corner, netlist, folder):
    found = spice.values(spice.run(level_deck(corner, netlist), folder))
    names = [f"bus_mv_{int(round(vctrl * 10))}" for vctrl in SETTLED_VCTRL]
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{folder}: the operating points printed no {missing[0]}")
    return dict(zip(SETTLED_VCTRL, (found[name] for name in names)))


# hand figures

def hand_noise(network, offset_hz=NOISE_HZ):
    """Resistor noise density on the bus above its pole, 4kT / (R (2 pi f C)^2), in V^2/Hz."""
    ohm, capacitance = network["bias"]["ohm"], network["bus_pf"] * 1e-12
    return 4 * BOLTZMANN * NOISE_KELVIN / (ohm * (2 * math.pi * offset_hz * capacitance) ** 2)


def study(work=WORK, jobs=4, record_path=render.VCO_SIZING):
    record = render.load_sizing(record_path)
    network = record.get("network")
    if not network:
        raise StudyError(f"the VCO record {record_path} has no varactor network")
    bias = render.load_sizing()
    netlist = "\n".join([(ROOT / "netlists" / "inductor2.spice").read_text(), render.bias_netlist(bias),
                         *render.vco_netlists(record).values()])
    tt = locked_corners()[0]
    jobs_list = [("decay", tt, run_decay), ("noise", tt, run_noise), ("switch", HOT_FF, run_switch)]
    every = every_corner()
    jobs_list += [(f"level_{corner.name}", corner, run_level) for corner in every]
    jobs_list += [(f"rearm_{corner.name}", corner, run_rearm) for corner in every]
    jobs_list += [(f"stress_{corner.name}", corner, run_stress) for corner in every]
    with ThreadPoolExecutor(jobs) as pool:
        # the long off-time runs first, so the pool ends together
        off_times = {(corner.name, off): pool.submit(run_off_time, record, corner, netlist,
                                                     Path(work) / f"off_{corner.name}_{off:g}", off)
                     for corner in locked_corners() for off in OFF_TIMES["off_ns"]}
        references = {corner.name: pool.submit(run_reference, record, corner, netlist,
                                               Path(work) / f"reference_{corner.name}") for corner in locked_corners()}
        futures = {name: pool.submit(run, corner, netlist, Path(work) / name, *([record] if run is run_noise else []))
                   for name, corner, run in jobs_list}
        found = {name: future.result() for name, future in futures.items()}
        found["off_times"] = {key: off_time_figures(*future.result(), references[key[0]].result())
                              for key, future in off_times.items()}
    return record, found


def report(record, found, made_on):
    network = record["network"]
    noise = hand_noise(network)
    switch = found["switch"]
    shift_mv = switch["current_na"] * 1e-9 * network["bias"]["ohm"] * 1e3
    ripple_hand = switch["bus_amplitude_mv"] / (2 * math.pi * 7.3e9 * network["filter"]["r"]["ohm"]
                                                * network["filter"]["c"]["c_ff"] * 1e-15)
    lines = [
        ".. Generated by " + COMMAND + ". Edit duibias/studies/varactor_bus.py, not this file.",
        "",
        "Varactor bus hand checks",
        "========================",
        "",
        f"Made on {made_on} with the k = {record['tail']['k']} record, {record['varactor']['devices']} varactor "
        f"groups a side, {network['coupling']['c_ff']:g} fF of coupling a group, "
        f"{network['bias']['ohm'] / 1e6:.3f} MOhm of bus resistor and {network['bus_pf']:g} pF on each bus.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - check",
        "     - by hand",
        "     - simulated",
        "     - ratio",
        "   * - bus time constant, kick on both buses at tt (us)",
        f"     - {network['bus_tau_us']:.3f}",
        f"     - {found['decay'] * 1e6:.3f}",
        f"     - {found['decay'] * 1e6 / network['bus_tau_us']:.3f}",
        f"   * - bus resistor's noise on the bus at {NOISE_HZ / 1e6:g} MHz, tt, ideal resistor (nV/rtHz)",
        f"     - {math.sqrt(noise) * 1e9:.3f}",
        f"     - {math.sqrt(found['noise']['ideal']) * 1e9:.3f}",
        f"     - {found['noise']['ideal'] / noise:.3f} (power)",
        f"   * - the same with the kit's rhigh (nV/rtHz)",
        f"     - {math.sqrt(noise) * 1e9:.3f}",
        f"     - {math.sqrt(max(found['noise']['kit'], 0.0)) * 1e9:.3f}",
        f"     - {found['noise']['kit'] / noise:.3f} (power)",
        "   * - hold node ripple at ff, 1.26 V, 125 degC (mV)",
        f"     - {ripple_hand:.2f}",
        f"     - {switch['hold_ripple_mv']:.2f}",
        f"     - {switch['hold_ripple_mv'] / ripple_hand:.3f}",
        "",
        f"The hand noise is 4kT / (R (2 pi f C)^2) with R the bus resistor and C the bus's whole capacitance, "
        f"which gives {network['noise_dbc']:.1f} dBc/Hz of phase noise at {network['gain_ghz_per_v']:g} GHz/V "
        f"against the sizing's limit of {network['noise_limit_dbc']:g} dBc/Hz, which the gate current's cap on the "
        f"resistor ({network['leak_ohm'] / 1e6:.3f} MOhm) keeps it from meeting. Each simulated figure is the "
        f"difference of ``.noise`` at ``xdut.xvco.busp`` with the resistor in place and with a noiseless one, "
        f"because the rest of the circuit adds {math.sqrt(found['noise']['rest']) * 1e9:.2f} nV/rtHz there, "
        f"mostly the tank's common mode through the coupling capacitors, which the gates saw whole when they sat "
        f"on the tank. The hold ripple by hand is the bus's amplitude divided by omega R C of the filter.",
        "",
        f"With the core oscillating at ff, 1.26 V, 125 degC and vctrl 0.6 V, the released hold switch carries, "
        f"from {SWITCH_RUN['settle_ns']} to {SWITCH_RUN['stop_ns']} ns after the start, "
        f"{switch['current_na']:.3f} nA on average, which would move the bus by {shift_mv:.3f} mV through its "
        f"resistor. The bus swings {switch['bus_amplitude_mv']:.0f} mV there.",
        "",
        "Where the bus settles with the core enabled and at rest (mV above vss; the hold holds it at 0):",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        *[f"     - vctrl {vctrl:g} V" for vctrl in SETTLED_VCTRL],
    ]
    for name in [corner.name for corner in every_corner()]:
        lines.append(f"   * - {name}")
        lines += [f"     - {found['level_' + name][vctrl]:.2f}" for vctrl in SETTLED_VCTRL]
    lines += ["", f"The hold after the first edge and after en was low for {REARM['off_ns']:g} ns, following "
              f"{REARM['off_at_ns']:g} ns on (ns):", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - first edge", "     - after the short off time"]
    for name in [corner.name for corner in every_corner()]:
        first, again = found["rearm_" + name]
        lines += [f"   * - {name}", f"     - {first:.1f}", f"     - {again:.1f}"]
    lines += ["", "The varactors' largest gate voltages, gate to vctrl and gate to the n-well on vdd, over the "
              "whole tune point from the enable edge and, in brackets, over its measured window (V, against the "
              "1.65 V of the SG13G2 process specification, section 2.2, at 125 degC):", "", ".. list-table::",
              "   :header-rows: 1", "", "   * - corner",
              *[f"     - vctrl {vctrl:g} V, gate to {kind}" for vctrl in STRESS_VCTRL for kind in ("vctrl", "well")]]
    for name in [corner.name for corner in every_corner()]:
        entry = found["stress_" + name]
        lines.append(f"   * - {name}")
        for vctrl in STRESS_VCTRL:
            lines += [f"     - {entry[vctrl]['channel']:.3f} ({entry[vctrl]['channel_settled']:.3f})",
                      f"     - {entry[vctrl]['well']:.3f} ({entry[vctrl]['well_settled']:.3f})"]
    lines += ["", f"The carrier at vctrl {OFF_TIMES['vctrl']:g} V after ``en`` was on for {OFF_TIMES['on_ns']:g} ns "
              "and then low for a short time, judged as ``startup`` judges it: the largest distance of the 20-cycle "
              f"average from {render.STARTUP['carrier_ns']:g} ns after the new edge to the end of the run from the "
              "point's settled reference, and ``f_settle_ns`` against the same reference (the row ``carrier_settle`` "
              "holds 0.1 %):", "", ".. list-table::", "   :header-rows: 1", "", "   * - corner",
              *[f"     - off {off:g} ns: carrier (%), f_settle (ns)" for off in OFF_TIMES["off_ns"]]]
    for corner in locked_corners():
        lines.append(f"   * - {corner.name}")
        for off in OFF_TIMES["off_ns"]:
            entry = found["off_times"][(corner.name, off)]
            lines.append(f"     - {entry['carrier_pct']:.3f}, {entry['f_settle_ns']:.1f}")
    return "\n".join(lines) + "\n"


def every_corner():
    return locked_corners() + [HOT_FF]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--record", default=str(render.VCO_SIZING), help="the VCO sizing record")
    args = parser.parse_args(argv)
    try:
        record, found = study(Path(args.work), args.jobs, Path(args.record))
    except (StudyError, spice.SpiceError, FileNotFoundError) as error:
        print(f"varactor_bus: {error}", file=sys.stderr)
        return 2
    Path(args.report).write_text(report(record, found, tree()))
    print(f"varactor_bus: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
