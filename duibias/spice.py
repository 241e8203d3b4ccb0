"""Running ngspice on the kit's models, one thread and one folder per run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"


class SpiceError(RuntimeError):
    """ngspice could not run the deck or reported an error."""


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK).is_dir():
        raise SpiceError(f"kit {PDK} not found under PDK_ROOT={root}")
    return root


def model_lines(mos="tt", res="typ", cap=None, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    lines = [f".lib cornerMOSlv.lib mos_{mos}{suffix}", f".lib cornerRES.lib res_{res}{suffix}"]
    if cap:
        lines.append(f".lib cornerCAP.lib cap_{cap}{suffix}")
    return "\n".join(lines)


def run(deck, folder, timeout_points=None):
    """Run `deck` (text) in `folder` with the kit's .spiceinit beside it; return stdout."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
    if "\n.control\n" in deck and "set num_threads" not in deck:
        deck = deck.replace("\n.control\n", "\n.control\nset num_threads=1\n", 1)
    shutil.copyfile(pdk_root() / PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "aborted" in line]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder}: {(errors or [f'exit {done.returncode}'])[0].strip()}")
    return output


def values(output):
    """The 'name = number' lines that a deck printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([\w().#]+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", output):
        try:
            found.setdefault(name.lower(), float(number))
        except ValueError:
            continue
    return found
