import klayout.db as db
import pytest

from duibias.checks.wide_metal import (
    IND,
    METAL1,
    METAL2,
    METAL3,
    METAL4,
    METAL5,
    RULES,
    TOPMETAL2,
    check_wide_metal,
)


def check(shapes, dbu=0.001):
    # The layout must outlive the check, because a Cell does not keep it alive
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("TOP")
    for layer, (left, bottom, right, top) in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    return check_wide_metal(cell)


def of_rule(result, rule):
    return [violation for violation in result.violations if violation.rule == rule]


def line_pair(layer, width, space, run, neighbour_width):
    """A wide line at x = 0 and a narrower neighbour to its right, overlapping over run."""
    return [
        (layer, (0.0, -1.0, width, run + 1.0)),
        (layer, (width + space, 0.0, width + space + neighbour_width, run)),
    ]


# rule, layer, wide line width, space, parallel run, neighbour width, flagged
LIMIT_CASES = [
    # Metal1, M1.e
    ("M1.e", METAL1, 0.40, 0.215, 3.0, 0.16, True),
    ("M1.e", METAL1, 0.40, 0.220, 3.0, 0.16, False),
    ("M1.e", METAL1, 0.300, 0.20, 3.0, 0.16, False),
    ("M1.e", METAL1, 0.305, 0.20, 3.0, 0.16, True),
    ("M1.e", METAL1, 0.40, 0.20, 1.0, 0.16, False),
    ("M1.e", METAL1, 0.40, 0.20, 1.005, 0.16, True),
    # Metal1, M1.f
    ("M1.f", METAL1, 12.0, 0.595, 12.0, 0.16, True),
    ("M1.f", METAL1, 12.0, 0.600, 12.0, 0.16, False),
    ("M1.f", METAL1, 10.0, 0.50, 12.0, 0.16, False),
    ("M1.f", METAL1, 10.005, 0.50, 12.0, 0.16, True),
    ("M1.f", METAL1, 12.0, 0.50, 10.0, 0.16, False),
    ("M1.f", METAL1, 12.0, 0.50, 10.005, 0.16, True),
    # Metal3, M3.e
    ("M3.e", METAL3, 0.50, 0.235, 3.0, 0.20, True),
    ("M3.e", METAL3, 0.50, 0.240, 3.0, 0.20, False),
    ("M3.e", METAL3, 0.390, 0.21, 3.0, 0.20, False),
    ("M3.e", METAL3, 0.395, 0.21, 3.0, 0.20, True),
    ("M3.e", METAL3, 0.50, 0.21, 1.0, 0.20, False),
    ("M3.e", METAL3, 0.50, 0.21, 1.005, 0.20, True),
    # Metal3, M3.f
    ("M3.f", METAL3, 12.0, 0.595, 12.0, 0.20, True),
    ("M3.f", METAL3, 12.0, 0.600, 12.0, 0.20, False),
    ("M3.f", METAL3, 10.0, 0.50, 12.0, 0.20, False),
    ("M3.f", METAL3, 10.005, 0.50, 12.0, 0.20, True),
    ("M3.f", METAL3, 12.0, 0.50, 10.0, 0.20, False),
    ("M3.f", METAL3, 12.0, 0.50, 10.005, 0.20, True),
    # TopMetal2, TM2.bR
    ("TM2.bR", TOPMETAL2, 6.0, 4.995, 55.0, 2.0, True),
    ("TM2.bR", TOPMETAL2, 6.0, 5.000, 55.0, 2.0, False),
    ("TM2.bR", TOPMETAL2, 5.000, 3.0, 55.0, 2.0, False),
    ("TM2.bR", TOPMETAL2, 5.005, 3.0, 55.0, 2.0, True),
    ("TM2.bR", TOPMETAL2, 6.0, 3.0, 50.0, 2.0, False),
    ("TM2.bR", TOPMETAL2, 6.0, 3.0, 50.005, 2.0, True),
]


@pytest.mark.parametrize("rule, layer, width, space, run, neighbour, flagged", LIMIT_CASES)
def test_limits(rule, layer, width, space, run, neighbour, flagged):
    shapes = line_pair(layer, width, space, run, neighbour)
    found = of_rule(check(shapes), rule)

    if not flagged:
        assert found == []
        return
    assert len(found) == 1
    violation = found[0]
    assert violation.measured == pytest.approx(space)
    assert violation.run == pytest.approx(run)
    assert violation.box[0] == pytest.approx(width)
    assert violation.box[2] == pytest.approx(width + space)


@pytest.mark.parametrize("number, layer", [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)])
def test_every_lower_metal(number, layer):
    shapes = line_pair(layer, 0.5, 0.235, 3.0, 0.2)
    result = check(shapes)

    assert [(violation.rule, violation.layer_name) for violation in result.violations] == [
        (f"M{number}.e", f"Metal{number}")
    ]
    assert result.violations[0].required == pytest.approx(0.24)


def test_run_set_by_the_shorter_wide_line():
    shapes = [
        (METAL1, (0.0, 0.0, 0.4, 1.005)),
        (METAL1, (0.6, -2.0, 0.76, 4.0)),
    ]
    found = of_rule(check(shapes), "M1.e")

    assert len(found) == 1
    assert found[0].run == pytest.approx(1.005)

    shapes[0] = (METAL1, (0.0, 0.0, 0.4, 1.0))
    assert of_rule(check(shapes), "M1.e") == []


def test_narrow_lines_are_not_judged():
    shapes = line_pair(METAL1, 0.2, 0.18, 20.0, 0.2)
    assert check(shapes).violations == ()


def test_two_wide_lines_give_one_violation():
    shapes = line_pair(METAL2, 0.5, 0.2, 3.0, 0.5)
    found = of_rule(check(shapes), "M2.e")

    assert len(found) == 1
    assert found[0].measured == pytest.approx(0.2)


def test_notch_within_one_shape():
    # A U whose wide arm faces its own narrow arm
    shapes = [
        (METAL1, (0.0, 0.0, 0.4, 5.0)),
        (METAL1, (0.0, 0.0, 2.0, 0.4)),
        (METAL1, (0.6, 0.0, 0.76, 5.0)),
    ]
    found = of_rule(check(shapes), "M1.e")

    assert len(found) == 1
    assert found[0].measured == pytest.approx(0.2)
    assert found[0].run == pytest.approx(4.6)


def test_wide_line_with_narrow_continuation_is_clean():
    shapes = [
        (METAL1, (0.0, 0.0, 0.4, 5.0)),
        (METAL1, (0.0, 5.0, 0.2, 9.0)),
        (METAL1, (2.0, 0.0, 2.4, 9.0)),
    ]
    assert check(shapes).violations == ()


@pytest.mark.parametrize("left, right", [(0.20, 0.21), (0.21, 0.20)])
def test_worst_in_both_orders(left, right):
    shapes = [
        (METAL1, (0.0, 0.0, 0.4, 5.0)),
        (METAL1, (-left - 0.16, 1.0, -left, 4.0)),
        (METAL1, (0.4 + right, 1.0, 0.4 + right + 0.16, 4.0)),
    ]
    result = check(shapes)
    found = of_rule(result, "M1.e")

    assert sorted(violation.measured for violation in found) == pytest.approx([0.20, 0.21])
    worst = result.worst
    assert worst.measured == pytest.approx(0.20)
    if left < right:
        assert worst.box[2] == pytest.approx(0.0)
    else:
        assert worst.box[0] == pytest.approx(0.4)


@pytest.mark.parametrize(
    "metal1_space, metal2_space, expected",
    [(0.20, 0.23, "M1.e"), (0.21, 0.215, "M2.e")],
)
def test_worst_across_layers_in_both_orders(metal1_space, metal2_space, expected):
    # The worst is the smallest share of the required space, not the smallest space
    shapes = line_pair(METAL1, 0.4, metal1_space, 3.0, 0.16)
    shapes += line_pair(METAL2, 0.5, metal2_space, 3.0, 0.2)
    result = check(shapes)

    assert sorted(violation.rule for violation in result.violations) == ["M1.e", "M2.e"]
    assert result.worst.rule == expected


def test_inductor_is_exempt_from_tm2_br():
    shapes = line_pair(TOPMETAL2, 6.0, 3.0, 55.0, 2.0)
    assert len(of_rule(check(shapes), "TM2.bR")) == 1

    shapes.append((IND, (-10.0, -10.0, 30.0, 70.0)))
    assert of_rule(check(shapes), "TM2.bR") == []


def test_hierarchy_is_flattened():
    layout = db.Layout()
    top = layout.create_cell("TOP")
    child = layout.create_cell("LINE")
    child.shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, -1.0, 0.4, 4.0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0.6, 0.0, 0.76, 3.0))

    found = of_rule(check_wide_metal(top), "M1.e")
    assert len(found) == 1


def test_report_line():
    shapes = line_pair(METAL1, 0.4, 0.2, 3.0, 0.16)
    result = check(shapes)

    text = str(result.violations[0])
    assert text.startswith("M1.e: Metal1 space 0.200 um")
    assert "needs 0.220 um" in text
    assert "box (0.400, 0.000) to (0.600, 3.000) um" in text
    assert result.summary().startswith("wide-metal: FAIL, 1 violation(s)")


def test_clean_layout_counts_shapes():
    shapes = line_pair(METAL1, 0.4, 0.3, 3.0, 0.16)
    result = check(shapes)

    assert result.passed
    assert result.worst is None
    assert result.shapes["Metal1"] == 2
    assert result.shapes["TopMetal2"] == 0
    assert result.summary().startswith("wide-metal: PASS")


def test_rules_cover_the_layers():
    names = {rule.name for rule in RULES}
    assert names == {
        "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
        "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR",
    }


def test_not_a_cell():
    with pytest.raises(TypeError):
        check_wide_metal(None)


def test_rule_off_the_database_grid():
    # 0.39 um is 39 units of 0.01 um, so the half width is not whole
    with pytest.raises(ValueError):
        check(line_pair(METAL2, 0.5, 0.3, 3.0, 0.2), dbu=0.01)
