"""Run the startup decks side by side under signoff's header and netlist, then print t_settle_ns and f_settle_ns.

signoff runs this as the command of the startup bench, once for each corner.
Each committed deck holds one vctrl point, and deck k writes startupk.txt, so
the three 300 ns transients run as three ngspice processes of one thread each,
in folders point0 to point2 of $SIGNOFF_DIR. A corner then takes as long as its
slowest point instead of the sum of the three.

A missing header, netlist or deck, an ngspice error or a waveform that can't be
measured ends the command with a non-zero exit, so the row fails.
"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from duibias import measure, render, spice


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


def run_points(decks, header, netlist, work, jobs):
    """Run each deck in work/point<k>; return the waveform files in deck order."""
    texts = [compose(required_file(deck, "deck").read_text(), header, netlist) for deck in decks]

    def one(index):
        began = time.monotonic()
        spice.run(texts[index], work / f"point{index}")
        print(f"startup: point {index} ({Path(decks[index]).name}) ran in {time.monotonic() - began:.0f} s",
              file=sys.stderr)
        return work / f"point{index}" / f"startup{index}.txt"

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, range(len(texts))))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.startup", description=__doc__.splitlines()[0])
    parser.add_argument("decks", nargs="+", help="one startup deck for each vctrl point, in vctrl order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and supply (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per deck)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise RunError("the run folder is not given (--dir or $SIGNOFF_DIR)")
        header = required_file(args.header, "the header (--header or $SIGNOFF_HEADER)")
        netlist = required_file(args.netlist, "the netlist (--netlist or $SIGNOFF_NETLIST)")
        paths = run_points(args.decks, header, netlist, Path(args.dir), args.jobs or len(args.decks))
        figures = measure.measure_startup(paths, render.STARTUP)
    except (RunError, measure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
