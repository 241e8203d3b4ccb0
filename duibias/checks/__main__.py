"""Run the LU.b and wide-metal checks on a GDS: python3 -m duibias.checks GDS [--cell TOP]."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from duibias.checks.latchup import check_latchup
from duibias.checks.wide_metal import check_wide_metal

PASSED = 0
VIOLATIONS = 1
CANNOT_RUN = 2


class InputError(Exception):
    pass


def _has_shapes(cell):
    layout = cell.layout()
    for index in layout.layer_indexes():
        if not db.Region(cell.begin_shapes_rec(index)).is_empty():
            return True
    return False


def load_top(path, name=None):
    """Read a layout and pick its top cell, returning both.

    The caller must hold on to the layout, because a Cell does not keep it alive.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read layout: {error}") from error

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path}: no cell named {name}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise InputError(f"{path}: layout contains no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(f"{path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]

    if not _has_shapes(cell):
        raise InputError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m duibias.checks",
        description="LU.b latch-up and wide-metal spacing checks on a GDS",
    )
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load_top(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return CANNOT_RUN

    # Run both checks even if one fails, so that one run shows everything
    status = PASSED
    for name, check in (("LU.b", check_latchup), ("wide-metal", check_wide_metal)):
        try:
            result = check(cell)
        except Exception as error:
            print(f"{name}: ERROR, cannot run: {type(error).__name__}: {error}")
            status = CANNOT_RUN
            continue
        for violation in result.violations:
            print(violation)
        print(result.summary())
        if not result.passed and status == PASSED:
            status = VIOLATIONS
    return status


if __name__ == "__main__":
    sys.exit(main())
