"""Run the startup decks and their references side by side under signoff's header and netlist, then print
t_settle_ns, f_settle_ns and carrier_err_pct.

signoff runs this as the command of the startup bench, once for each corner.
Each committed deck holds one vctrl point, and deck k writes startupk.txt, so
the 300 ns transients run as ngspice processes of one thread each, in folders
point0, point1 and so on of $SIGNOFF_DIR. Reference deck k runs the same point
settled, on a copy of the netlist in which each varactor bus resistor is
bypassed (the reference folders are ref0, ref1 and so on), and gives the
settled frequency that the carrier is judged against.

A missing header, netlist or deck, a netlist without its bus resistors, an
ngspice error or a waveform that can't be measured ends the command with a
non-zero exit, so the row fails.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import measure, render, rfcard, spice


class RunError(RuntimeError):
    """The command was called without what it needs."""


def compose(deck_text, header, netlist):
    """The deck with signoff's models and cells included after its title line."""
    title, _, body = deck_text.partition("\n")
    if not title.startswith("*") or not body.strip():
        raise RunError("a deck must start with a title line and hold more than that")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def required_file(value, what):
    if not value:
        raise RunError(f"{what} is not given")
    path = Path(value)
    if not path.is_file():
        raise RunError(f"{what} {path} does not exist")
    return path


def reference_netlist(text, reference=render.REFERENCE):
    """The netlist with a bypass beside each varactor bus resistor, named as the reference decks alter them.

    A bus resistor is an rhigh from vss to the node that an rhigh filter joins to a bus of varactor gates.
    Each side must hold exactly one, on the hold node that the reference decks read.
    """
    try:
        found = rfcard.varactor_lines(text)
    except rfcard.NetlistError as error:
        raise RunError(f"no reference netlist: {error}") from None
    cards = rfcard.statements(text)
    nets = rfcard.scope_nets(cards)
    scope_of = {card.first: card.scope for card in cards}
    resistors = [card for card in cards if card.words[0][0].lower() == "x" and len(card.words) >= 5
                 and card.words[4].lower() == "rhigh"]
    added = {}
    for kind, side in zip(rfcard.KINDS, reference["sides"]):
        lines = found[kind]
        if not lines or not all(line.bus for line in lines):
            raise RunError(f"no reference netlist: the {kind} varactors' gates do not sit on a bus")
        scope = scope_of[lines[0].first]
        pieces = nets.setdefault(scope, rfcard.Nets())
        bus = lines[0].bus
        holds = set()
        for card in resistors:
            if card.scope != scope:
                continue
            ends = card.words[1:3]
            for end, other in (ends, ends[::-1]):
                if pieces.same(end, bus) and not pieces.same(other, bus):
                    holds.add(pieces.find(other))
        bias = [card for card in resistors if card.scope == scope and any(
            pieces.find(end) in holds and pieces.same(other, "vss")
            for end, other in (card.words[1:3], card.words[2:0:-1]))]
        if len(bias) != 1:
            raise RunError(f"no reference netlist: the bus {bus} of {kind} has {len(bias)} rhigh resistors from "
                           f"its filtered node to vss, and the reference bypasses exactly one")
        card = bias[0]
        hold = next(end for end in card.words[1:3] if pieces.find(end) in holds)
        if hold.lower() != side["hold"]:
            raise RunError(f"no reference netlist: the bus resistor {card.words[0]} sits on {hold}, and the "
                           f"reference decks read {side['hold']}")
        node = f"vref_{side['hold']}"
        added[card.last] = [f"{side['resistor'].upper()} {hold} {node} {reference['ohm']:g}",
                            f"{side['source'].upper()} {node} vss 0"]
    lines = text.splitlines()
    out = []
    for index, line in enumerate(lines):
        out.append(line)
        out.extend(added.get(index, []))
    return "\n".join(out) + "\n"


def run_points(decks, header, netlist, work, jobs, references=(), reference=None):
    """Run each deck in work/point<k> and each reference deck in work/ref<k> on `reference`, the netlist with
    its bypasses; return the waveform files of the points and of the references, each in deck order."""
    runs = [(compose(required_file(deck, "deck").read_text(), header, netlist), work / f"point{index}",
             f"startup{index}.txt", Path(deck).name) for index, deck in enumerate(decks)]
    runs += [(compose(required_file(deck, "reference deck").read_text(), header, reference), work / f"ref{index}",
              f"startup_ref{index}.txt", Path(deck).name) for index, deck in enumerate(references)]

    def one(run):
        text, folder, waveform, name = run
        began = time.monotonic()
        spice.run(text, folder)
        print(f"startup: {folder.name} ({name}) ran in {time.monotonic() - began:.0f} s", file=sys.stderr)
        return folder / waveform

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        paths = list(pool.map(one, runs))
    return paths[:len(decks)], paths[len(decks):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.startup", description=__doc__.splitlines()[0])
    parser.add_argument("decks", nargs="+", help="one startup deck for each vctrl point, in vctrl order")
    parser.add_argument("--reference", nargs="+", required=True,
                        help="one reference deck for each vctrl point, in vctrl order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--jobs", type=int, default=None,
                        help="ngspice runs at once (default: one for each deck and reference deck)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise RunError("the run folder is not given (--dir or $SIGNOFF_DIR)")
        header = required_file(args.header, "the header (--header or $SIGNOFF_HEADER)")
        netlist = required_file(args.netlist, "the netlist (--netlist or $SIGNOFF_NETLIST)")
        if len(args.reference) != len(args.decks):
            raise RunError(f"{len(args.reference)} reference decks for {len(args.decks)} startup decks")
        work = Path(args.dir)
        work.mkdir(parents=True, exist_ok=True)
        reference = work / "reference.spice"
        reference.write_text(reference_netlist(netlist.read_text()))
        paths, settled = run_points(args.decks, header, netlist, work,
                                    args.jobs or len(args.decks) + len(args.reference), args.reference, reference)
        figures = measure.measure_startup(paths, render.STARTUP, settled)
    except (RunError, measure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
