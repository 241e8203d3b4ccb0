"""The tune sweep with both varactors on the kit's RF card, run by signoff as the tune_rf bench."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from duibias import measure, render, spice, varactor
from duibias.rfcard import (CONTROL_V, GATE_PHASES, SCALES, MatchError, NetlistError, ScalingError, capacitance_match,
                            capacitance_scales, check_match, find_varactors, rf_netlist, scale_factor, worst_error)
from duibias.sizing.core import coupled_mean, varactor_mean
from duibias.startup import RunError, compose, required_file

BAND = 0.01

RF_NETLIST = "cells_rf.spice"


class BandError(RuntimeError):
    """The sweep's lowest frequency is not that of the signed-off card."""


# sweep

def run_points(runs, header, folder, jobs):
    """Run each (deck, netlist) in its own folder of `folder`; return the waveform files in order.

    Deck NAME.sp writes NAME.txt.
    """
    texts = [compose(required_file(deck, "deck").read_text(), header, netlist) for deck, netlist in runs]

    def one(index):
        deck = Path(runs[index][0])
        waveform = folder / deck.stem / f"{deck.stem}.txt"
        # a waveform left from an earlier run in the same folder would stand in for a deck that writes none
        waveform.unlink(missing_ok=True)
        began = time.monotonic()
        spice.run(texts[index], folder / deck.stem)
        print(f"tune_rf: {deck.name} ran in {time.monotonic() - began:.0f} s", file=sys.stderr)
        return waveform

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, range(len(texts))))


def read_point(path, vctrl, settings, floor=measure.SWING_FLOOR):
    samples = measure.read_tune_waveform(path, settings["stop_ns"] * 1e-9)
    point = measure.tune_point(*samples, vctrl, settings["settle_ns"] * 1e-9, settings["cycles"], floor)
    if not point.alive:
        print(f"tune_rf: {Path(path).name} (vctrl {vctrl:g} V) does not oscillate, {point.cycles} whole cycles "
              f"and {point.amplitude:.3g} V differential amplitude", file=sys.stderr)
    return point


def sweep_figures(paths, reference, settings=render.TUNE, required=True):
    """Figures of the RF sweep and of the reference point, and whether every RF point oscillates.

    A reference point that does not oscillate fails, unless it is not `required`, as in a study
    where the signed-off card's own rows already fail; its frequency is then None.
    """
    if len(paths) != len(settings["vctrl"]):
        raise measure.MeasureError(f"{len(paths)} tune_rf waveforms for {len(settings['vctrl'])} vctrl points")
    points = [read_point(path, vctrl, settings) for path, vctrl in zip(paths, settings["vctrl"])]
    figures = measure.tune_figures(points)
    top = read_point(reference, settings["vctrl"][-1], settings, REFERENCE_FLOOR)
    if not top.alive and not required:
        figures["f_low_ref_ghz"] = None
        return figures, all(point.alive for point in points)
    if not top.alive:
        raise measure.MeasureError("the reference point does not oscillate on the signed-off card, so the "
                                   "capacitance scaling can't be checked")
    figures["f_low_ref_ghz"] = top.frequency / 1e9
    return figures, all(point.alive for point in points)


def check_band(low, reference, band=BAND):
    if not abs(low / reference - 1) <= band:
        raise BandError(f"the lowest frequency {low:.4f} GHz is {(low / reference - 1) * 100:+.2f} % from the "
                        f"reference point's {reference:.4f} GHz, which carries the same loss on the signed-off card, "
                        f"outside {band * 100:g} %, the bench's check of the capacitance scaling")


# reference point: the signed-off card with the varactors' loss across the tank

# the reference's first resistor, before its own swing is known
REFERENCE_GUESS = {"swing_vpp": 1.0, "node_v": 0.6, "f_ghz": 7.0}
REFERENCE_TOLERANCE = 0.02
REFERENCE_RUNS = 4
# the reference gives a frequency and no row, so it counts as running from half the swing row's amplitude
REFERENCE_FLOOR = 0.2


# the gates of an AC-coupled varactor are held here by the bus bias resistors
BUS_V = 0.0


def gate_network(network, devices):
    """The coupling capacitance of one side in F and the bus's filter resistor in ohm, from the sizing
    record's network table and the side's varactor groups, one coupling capacitor each."""
    if not isinstance(network, dict):
        raise RunError(f"the sizing record's network table is {network!r}, not a table")
    values = {}
    for path in (("coupling", "c_ff"), ("filter", "r", "ohm")):
        value = network
        try:
            for key in path:
                value = value[key]
            value = float(value)
        except (KeyError, TypeError, ValueError):
            raise RunError(f"the sizing record's network table lacks a number at {'.'.join(path)}") from None
        if not (math.isfinite(value) and value > 0):
            raise RunError(f"the sizing record's network {'.'.join(path)} is {value!r}, not a positive number")
        values[path[0]] = value
    if not (isinstance(devices, (int, float)) and math.isfinite(devices) and devices >= 1
            and devices == round(devices)):
        raise RunError(f"the sizing record's varactor devices is {devices!r}, not a whole number of groups")
    return devices * values["coupling"] * 1e-15, values["filter"]


def loss_resistance(corner, width_um, swing_vpp, node_v, f_ghz, vctrl=CONTROL_V, *, network, devices=None):
    """2/G between outp and outn, with G the conductance omega C / Q of one side's varactors averaged over
    a sinusoidal swing of its gate: C from the signed-off card's table, Q from the RF card's.

    With the record's `network` table the gates sit on a bus at BUS_V behind a coupling capacitor a
    group, `devices` of them a side, and G is the varactors' conductance that reaches the tank node.
    The bus's filter resistor is left out, because the reference runs the netlist that holds it.
    With None the gates sit on the tank node at node_v.

    The tables hold Q at their own frequency, and a channel's loss goes as omega squared,
    so G is scaled to f_ghz as the sizing scales it.
    """
    if corner not in varactor.CORNERS:
        raise RunError(f"no varactor tables for corner {corner!r}; they cover {', '.join(varactor.CORNERS)}")
    for name, value in (("width", width_um), ("swing", swing_vpp), ("frequency", f_ghz)):
        if not (math.isfinite(value) and value > 0):
            raise RunError(f"the reference's {name} {value!r} must be a positive number")
    signed_off, rf = varactor.load(corner), varactor.load(corner, card="rf")
    scale = (f_ghz * 1e9 / signed_off.frequency) ** 2
    if network is None:
        _, conductance = varactor_mean(signed_off, node_v, swing_vpp / 4, vctrl, width_um, rf)
        return 2 / (conductance * scale)

    coupling_f, _ = gate_network(network, devices)
    _, conductance, _ = coupled_mean(signed_off, rf, swing_vpp / 4, vctrl, width_um, coupling_f, bus_v=BUS_V)
    return 2 / (conductance * scale)


def common_mode(path, settings=render.TUNE):
    """Mean of (v(outp) + v(outn))/2 over the measured part of a tune_rf run, the waveform's sixth column."""
    data = measure._read_rows(path, 6)
    keep = data[:, 0] >= settings["settle_ns"] * 1e-9
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"{path}: no common mode after {settings['settle_ns']:g} ns")
    return float(np.mean(data[keep, 5]))


def swing_of(waveform, settings=render.TUNE):
    """Swing, common mode and frequency of the top vctrl point, the reference's first guess where it runs."""
    point = read_point(waveform, settings["vctrl"][-1], settings, REFERENCE_FLOOR)
    if not point.alive:
        return REFERENCE_GUESS
    return {"swing_vpp": point.swing, "node_v": common_mode(waveform, settings), "f_ghz": point.frequency / 1e9}


def run_reference(deck, header, netlist, folder, corner, width_um, settings=render.TUNE, required=True,
                  guess=REFERENCE_GUESS, network=None, devices=None):
    """Run the reference point until its resistor agrees with its own swing, common mode and frequency.
    `network` and `devices` go to loss_resistance, None for gates on the tank nodes.

    The first run takes the resistor of `guess`, each further one the resistor that the run
    before gives, and a run whose resistor lies within REFERENCE_TOLERANCE of the one it gives
    stands. Returns the waveform, the resistor and the number of runs. A reference that does
    not oscillate fails, unless it is not `required`, in which case its waveform is returned.
    """
    deck = required_file(deck, "the reference deck")
    text = compose(deck.read_text(), header, netlist)
    title, _, body = text.partition("\n")
    vctrl = settings["vctrl"][-1]
    gates = {"network": network, "devices": devices}
    ohm = loss_resistance(corner, width_um, **guess, vctrl=vctrl, **gates)
    for run in range(1, REFERENCE_RUNS + 1):
        run_folder = Path(folder) / f"{deck.stem}_{run}"
        waveform = run_folder / f"{deck.stem}.txt"
        waveform.unlink(missing_ok=True)
        began = time.monotonic()
        spice.run("\n".join([title, f".param rloss={ohm:.6g}", body]), run_folder)
        print(f"tune_rf: {deck.name} with {ohm:.1f} ohm across the tank ran in {time.monotonic() - began:.0f} s",
              file=sys.stderr)
        point = read_point(waveform, vctrl, settings, REFERENCE_FLOOR)
        if not point.alive:
            if required:
                raise measure.MeasureError(f"the reference point does not oscillate with {ohm:.1f} ohm across the "
                                           "tank, so the capacitance scaling can't be checked")
            return waveform, ohm, run
        following = loss_resistance(corner, width_um, point.swing, common_mode(waveform, settings),
                                    point.frequency / 1e9, vctrl, **gates)
        if abs(following / ohm - 1) <= REFERENCE_TOLERANCE:
            return waveform, ohm, run
        ohm = following
    raise RunError(f"the reference's resistor still moves by more than {REFERENCE_TOLERANCE * 100:g} % after "
                   f"{REFERENCE_RUNS} runs (last {ohm:.1f} ohm)")


# command line

RECORD = render.VCO_SIZING


def read_record(path):
    """The VCO sizing record, with the varactor table that the bench needs and a network table, where it
    holds one, that the reference can read."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the sizing record {path} does not exist")
    try:
        record = json.loads(path.read_text())
        width = float(record["varactor"]["w_um"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"the sizing record {path} holds no varactor width ({error})") from None
    if not (math.isfinite(width) and width > 0):
        raise RunError(f"the sizing record {path} gives a varactor width of {width} um")
    # checked here rather than at the reference, which starts only after the top point has run
    if "network" in record:
        gate_network(record["network"], record["varactor"].get("devices"))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.tune_rf", description=__doc__.splitlines()[0])
    parser.add_argument("decks", nargs="+", help="one tune_rf deck for each vctrl point, in vctrl order")
    parser.add_argument("--reference", required=True, help="the deck of the reference point on the signed-off card")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="locked corner of the varactor tables that give the reference's loss "
                             "(default: $SIGNOFF_CORNER)")
    parser.add_argument("--record", default=str(RECORD), help="the VCO sizing record (default: netlists/vco.json)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per deck)")
    args = parser.parse_args(argv)

    figures = {}
    try:
        if not args.dir:
            raise RunError("the run folder is not given (--dir or $SIGNOFF_DIR)")
        folder = Path(args.dir).resolve()
        header = required_file(args.header, "the header (--header or $SIGNOFF_HEADER)").resolve()
        netlist = required_file(args.netlist, "the netlist (--netlist or $SIGNOFF_NETLIST)").resolve()
        decks = [required_file(deck, "deck") for deck in args.decks]
        reference = required_file(args.reference, "the reference deck")
        if not args.corner:
            raise RunError("no corner for the reference's loss; give --corner or set SIGNOFF_CORNER")
        record = read_record(args.record)
        if len(decks) != len(render.TUNE["vctrl"]):
            raise RunError(f"{len(decks)} decks for {len(render.TUNE['vctrl'])} vctrl points")

        folder.mkdir(parents=True, exist_ok=True)
        text = netlist.read_text()
        scales = capacitance_scales(find_varactors(text, record["varactor"]), header, folder / "capacitance")
        rf = folder / RF_NETLIST
        rf.write_text(rf_netlist(text, scales, record["varactor"]))
        # measured on the file as written, so a rewrite that misplaces m shows here
        match = worst_error(capacitance_match(text, rf.read_text(), record["varactor"], header, folder / "match"))

        # the top of vctrl first, because the reference starts from the swing of that point on the RF card
        jobs = max(1, args.jobs or len(decks) + 1)
        order = list(reversed(range(len(decks))))
        with ThreadPoolExecutor(jobs) as pool:
            sweep = {index: pool.submit(run_points, [(decks[index], rf)], header, folder, 1)
                     for index in order[:jobs]}
            pending = pool.submit(lambda: run_reference(reference, header, netlist, folder, args.corner,
                                                        record["varactor"]["w_um"],
                                                        guess=swing_of(sweep[order[0]].result()[0]),
                                                        network=record.get("network"),
                                                        devices=record["varactor"].get("devices")))
            sweep.update({index: pool.submit(run_points, [(decks[index], rf)], header, folder, 1)
                          for index in order[jobs:]})
            paths = [sweep[index].result()[0] for index in range(len(decks))]
            top, ohm, _ = pending.result()
        figures, alive = sweep_figures(paths, top)
        figures.update({f"scale_{kind.lower()}": scale for kind, scale in scales.items()})
        figures["c_scale_err_pct"] = match
        figures["ref_ohm"] = ohm
        if alive:
            figures["ref_offset_pct"] = (figures["f_low_ghz"] / figures["f_low_ref_ghz"] - 1) * 100
        if alive:
            check_band(figures["f_low_ghz"], figures["f_low_ref_ghz"])
        else:
            print("tune_rf: a point does not oscillate, so swing_vpp is 0 and the band is not compared",
                  file=sys.stderr)
        check_match(match)
    except (RunError, NetlistError, ScalingError, measure.MeasureError) as error:
        print(f"tune_rf: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"tune_rf: {error}", file=sys.stderr)
        return 1
    except (BandError, MatchError) as error:
        measure.print_figures(figures, 4)
        print(f"tune_rf: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
