"""Kit facts and the gm/ID questions that every block's sizing asks."""

import os
import re
from pathlib import Path

import numpy as np

from duibias import gmid
# the spec helpers are named here too, for the sizing modules that read them from this one
from duibias.spec import GRID_UM, ROOT, Field, SpecError, check_fields, read_toml, snap

# kit resistor facts (sheet resistance in ohm/sq, first and second TC)
RPPD = {"rsh": 260.0, "tc1": 170e-6, "tc2": 0.4e-6}
RESISTOR_MIN_L_UM = 0.5


def rppd_scale(temp):
    """R(T) / R(27 degC) of rppd."""
    delta = temp - 27.0
    return 1 + RPPD["tc1"] * delta + RPPD["tc2"] * delta ** 2


def mismatch_constants(device):
    """Pelgrom constants (V um, fraction um) of an lv device, read from the kit."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise SpecError(f"kit mismatch file {path} is missing")
    text = path.read_text()
    found = {}
    for key in ("delvto", "factuo"):
        match = re.search(rf"\.param\s+sg13g2_lv_{device}_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SpecError(f"{path}: no {key} mismatch constant for sg13_lv_{device}")
        found[key] = float(match[1])
    return found["delvto"], found["factuo"]


class DeviceView:
    """The questions sizing asks of one device's tables, in um and A."""

    def __init__(self, device, corner="tt"):
        self.device = device
        self.corner = corner
        self._tables = {}

    def table(self, corner=None):
        corner = corner or self.corner
        if corner not in self._tables:
            self._tables[corner] = gmid.load(self.device, corner)
        return self._tables[corner]

    def at(self, corner):
        """The same device at another corner."""
        view = DeviceView(self.device, corner)
        view._tables = self._tables
        return view

    def corners(self):
        return ("tt", "ss", "ff")

    def lengths_um(self):
        return [value * 1e6 for value in self.table().lengths]

    def current(self, width, length, vgs, vds, temp, corner=None):
        density = self.table(corner).lookup("id", temp=temp, l=length * 1e-6, vgs=vgs, vds=vds)
        return float(np.abs(np.ravel(density))[0]) * width * 1e-6

    def _sweep(self, length, vds, temp):
        """V_GS grid with I_D and gm per um of width."""
        table = self.table()
        vgs = np.linspace(0.0, 1.2, 241)
        # a diode below 0.1 V is read at 0.1 V, where it is saturated already
        drain = np.maximum(vgs, 0.1) if vds is None else np.full_like(vgs, vds)
        length_m = length * 1e-6
        ids = np.abs(np.ravel(table.lookup("id", temp=temp, l=length_m, vgs=vgs, vds=drain)))
        gms = np.abs(np.ravel(table.lookup("gm", temp=temp, l=length_m, vgs=vgs, vds=drain)))
        return vgs, ids * 1e-6, gms * 1e-6

    def density_at_gm_id(self, gm_id, length, vds, temp):
        vgs = self.vgs_at_gm_id(gm_id, length, vds, temp)
        grid, ids, _ = self._sweep(length, vds, temp)
        return float(np.interp(vgs, grid, ids))

    def gm_id_at_density(self, density, length, vds, temp):
        """gm/ID where the current per um of width is density (A/um)."""
        grid, ids, gms = self._sweep(length, vds, temp)
        if not ids[0] < density < ids[-1]:
            raise SpecError(f"{density * 1e6:.3g} uA/um is outside the tabled currents of "
                            f"sg13_lv_{self.device} at L = {length} um")
        vgs = float(np.interp(np.log(density), np.log(np.maximum(ids, 1e-30)), grid))
        return float(np.interp(vgs, grid, gms / np.maximum(ids, 1e-18)))

    def vgs_at_gm_id(self, gm_id, length, vds, temp):
        grid, ids, gms = self._sweep(length, vds, temp)
        ratio = gms / np.maximum(ids, 1e-18)
        # gm/ID falls monotonically with V_GS above weak inversion
        keep = ratio < ratio.max()
        if not ratio[keep].min() <= gm_id <= ratio.max():
            raise SpecError(f"gm/ID = {gm_id} /V is outside the tabled range "
                            f"{ratio[keep].min():.1f} to {ratio.max():.1f} /V of sg13_lv_{self.device} at L = {length} um")
        start = int(np.argmax(ratio))
        return float(np.interp(gm_id, ratio[start:][::-1], grid[start:][::-1]))

    def current_range(self, width, length, vds, temp):
        _, ids, _ = self._sweep(length, vds, temp)
        return ids[0] * width, ids[-1] * width

    def vgs_at_current(self, current, width, length, vds, temp):
        grid, ids, _ = self._sweep(length, vds, temp)
        wanted = current / width
        if not ids[0] < wanted < ids[-1]:
            raise SpecError(f"I_D/W = {wanted * 1e6:.3g} uA/um is outside the tabled range of sg13_lv_{self.device} "
                            f"at L = {length} um")
        return float(np.interp(np.log(wanted), np.log(np.maximum(ids, 1e-30)), grid))
