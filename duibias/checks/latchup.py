"""LU.b latch-up check: every part of N+ active outside NWell must lie within 20 um of a substrate tie."""

import math
from dataclasses import dataclass

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

RULE = "LU.b"
TIE_REACH = 20.0  # um

# The reach disc is a 256-gon inscribed in the true circle, so the check
# errs on the safe side by at most 1.5 nm on a diagonal and is exact along
# the axes.
DISC_POINTS = 256


@dataclass(frozen=True)
class LatchupViolation:
    box: tuple[float, float, float, float]  # left, bottom, right, top in um
    area: float  # um2

    def __str__(self):
        left, bottom, right, top = self.box
        return (
            f"{RULE}: N+ active beyond {TIE_REACH:g} um of a substrate tie, "
            f"box ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um, "
            f"area {self.area:.3f} um2"
        )


@dataclass(frozen=True)
class LatchupResult:
    violations: tuple[LatchupViolation, ...]
    nplus_areas: int
    ties: int

    @property
    def passed(self):
        return not self.violations

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (
            f"{RULE}: {verdict}, {len(self.violations)} violation(s), "
            f"{self.nplus_areas} N+ area(s) outside NWell, {self.ties} substrate tie(s)"
        )


def _region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is not a whole number of database units ({dbu} um)")
    return round(steps)


def _disc(radius):
    # Truncate toward the centre so that no vertex lies outside the circle
    points = []
    for step in range(DISC_POINTS):
        angle = 2.0 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_reach(ties, radius):
    """Area within radius (dbu) of any tie, by Euclidean distance."""
    # A Minkowski sum with the disc is exact as well but far slower on rings.
    # Instead we add a band along every edge and a disc on every vertex.
    reach = ties.dup()
    reach += ties.edges().extended(0, 0, radius, 0, False)
    disc = _disc(radius)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            reach.insert(disc.moved(edge.p1.x, edge.p1.y))
    return reach.merged()


def substrate_ties(cell):
    activ = _region(cell, ACTIV)
    psd = _region(cell, PSD)
    nwell = _region(cell, NWELL)
    ptap = (activ & psd) - nwell
    contacts = _region(cell, CONT) & _region(cell, METAL1) & ptap
    return ptap.interacting(contacts)


def nplus_outside_nwell(cell):
    return _region(cell, ACTIV) - _region(cell, PSD) - _region(cell, NWELL)


def check_latchup(cell, reach=TIE_REACH):
    if not isinstance(cell, db.Cell):
        raise TypeError(f"expected a klayout.db.Cell, got {type(cell).__name__}")
    dbu = cell.layout().dbu
    radius = _to_dbu(reach, dbu)

    nplus = nplus_outside_nwell(cell)
    ties = substrate_ties(cell)
    far = (nplus - tie_reach(ties, radius)).merged()

    violations = []
    for polygon in far.each():
        box = polygon.bbox()
        violations.append(
            LatchupViolation(
                box=(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                area=polygon.area() * dbu * dbu,
            )
        )
    violations.sort(key=lambda violation: (violation.box[1], violation.box[0]))
    return LatchupResult(tuple(violations), nplus.count(), ties.count())
