"""Wide-metal spacing on Metal1 to Metal5 and TopMetal2."""

from dataclasses import dataclass

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple[int, int]
    space: float  # um, required beside a wide line
    width: float  # um, a line is wide above this
    run: float  # um, applies above this parallel run
    exempt: tuple[int, int] | None = None  # wide lines inside this marker are skipped


def _metal_rules():
    rules = [
        WideRule("M1.e", "Metal1", METAL1, 0.22, 0.30, 1.0),
        WideRule("M1.f", "Metal1", METAL1, 0.60, 10.0, 10.0),
    ]
    for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
        rules.append(WideRule(f"M{number}.e", f"Metal{number}", layer, 0.24, 0.39, 1.0))
        rules.append(WideRule(f"M{number}.f", f"Metal{number}", layer, 0.60, 10.0, 10.0))

    # The kit does not apply TM2.bR to the wide TopMetal2 inside IND, where
    # the inductor turns sit closer than 5 um by design.
    rules.append(WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0, exempt=IND))
    return tuple(rules)


RULES = _metal_rules()


@dataclass(frozen=True)
class SpacingViolation:
    rule: str
    layer_name: str
    required: float  # um
    measured: float  # um
    run: float  # um, length of the offending stretch
    box: tuple[float, float, float, float]  # left, bottom, right, top in um

    def __str__(self):
        left, bottom, right, top = self.box
        return (
            f"{self.rule}: {self.layer_name} space {self.measured:.3f} um "
            f"beside a wide line, needs {self.required:.3f} um, "
            f"over {self.run:.3f} um, box ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um"
        )


@dataclass(frozen=True)
class WideMetalResult:
    violations: tuple[SpacingViolation, ...]
    shapes: dict  # layer name to number of merged shapes checked

    @property
    def passed(self):
        return not self.violations

    @property
    def worst(self):
        """The violation with the smallest ratio of measured to required space."""
        if not self.violations:
            return None
        return min(self.violations, key=lambda violation: violation.measured / violation.required)

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        layers = ", ".join(f"{name} {count}" for name, count in self.shapes.items())
        text = f"wide-metal: {verdict}, {len(self.violations)} violation(s), shapes checked: {layers}"
        worst = self.worst
        if worst is not None:
            text += f", worst {worst.rule} {worst.measured:.3f} um of {worst.required:.3f} um"
        return text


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


def _edge_key(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def wide_parts(metal, width):
    """Parts of metal wider than width (dbu) in both directions."""
    # Shrink and regrow by half the width. A line of exactly the width
    # shrinks to nothing, so only lines strictly wider survive. Odd widths
    # are refused by the caller because the half would not be whole.
    half = width // 2
    return metal.sized(-half).sized(half)


def spacing_pairs(metal, wide, space, run):
    """Edge pairs closer than space beside a wide part, over more than run (dbu)."""
    # Shielding is off on purpose. The wide parts share their edges with the
    # metal they were cut from, and KLayout counts such an edge as a shield,
    # which hides the space between two wide lines.
    pairs = metal.separation_check(
        wide, space, False, db.Metrics.Projection, None, run + 1, None, False
    )

    # Between two wide lines every pair comes back once from each side
    unique = {}
    for pair in pairs.each():
        key = tuple(sorted((_edge_key(pair.first), _edge_key(pair.second))))
        unique.setdefault(key, pair)
    return [unique[key] for key in sorted(unique)]


def check_rule(cell, rule):
    dbu = cell.layout().dbu
    space = _to_dbu(rule.space, dbu)
    width = _to_dbu(rule.width, dbu)
    run = _to_dbu(rule.run, dbu)
    if width % 2:
        raise ValueError(f"{rule.name}: width {rule.width} um is an odd number of database units")

    metal = _region(cell, rule.layer).merged()
    source = metal
    if rule.exempt is not None:
        source = metal - _region(cell, rule.exempt)
    wide = wide_parts(source, width)

    violations = []
    for pair in spacing_pairs(metal, wide, space, run):
        box = pair.bbox()
        violations.append(
            SpacingViolation(
                rule=rule.name,
                layer_name=rule.layer_name,
                required=rule.space,
                measured=pair.distance() * dbu,
                run=min(pair.first.length(), pair.second.length()) * dbu,
                box=(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
            )
        )
    return violations, metal.count()


def check_wide_metal(cell, rules=RULES):
    if not isinstance(cell, db.Cell):
        raise TypeError(f"expected a klayout.db.Cell, got {type(cell).__name__}")

    violations = []
    shapes = {}
    for rule in rules:
        found, count = check_rule(cell, rule)
        violations.extend(found)
        shapes[rule.layer_name] = count
    return WideMetalResult(tuple(violations), shapes)
