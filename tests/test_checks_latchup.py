import klayout.db as db
import pytest

from duibias.checks.__main__ import InputError, load_top, main
from duibias.checks.latchup import ACTIV, CONT, METAL1, NWELL, PSD, check_latchup


class Drawing:
    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True, metal=True):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        middle_x = (left + right) / 2
        middle_y = (bottom + top) / 2
        if contact:
            self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
        if metal:
            self.box(METAL1, left, bottom, right, top)

    def check(self):
        return check_latchup(self.cell)

    def write(self, path):
        self.layout.write(str(path))
        return path


# distance limit, orthogonal


@pytest.mark.parametrize("reach, flagged", [(19.9, False), (20.0, False), (20.1, True)])
def test_far_edge_of_nplus(reach, flagged):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(10.0, 0.0, 1.0 + reach, 1.0)
    result = drawing.check()

    assert result.nplus_areas == 1
    assert result.ties == 1
    if not flagged:
        assert result.passed
        return
    assert len(result.violations) == 1
    assert result.violations[0].box == pytest.approx((21.0, 0.0, 21.1, 1.0))


def test_nplus_entirely_out_of_reach():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(21.1, 0.0, 22.0, 1.0)

    violations = drawing.check().violations
    assert len(violations) == 1
    assert violations[0].box == pytest.approx((21.1, 0.0, 22.0, 1.0))
    assert violations[0].area == pytest.approx(0.9)


# distance limit, diagonal


@pytest.mark.parametrize("reach, flagged", [(19.9, False), (20.1, True)])
def test_diagonal_corner(reach, flagged):
    # Offsets in the ratio 3 to 4, so the corner sits exactly at the reach
    dx = reach * 0.6
    dy = reach * 0.8
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(1.0 + dx - 0.5, 1.0 + dy - 0.5, 1.0 + dx, 1.0 + dy)

    assert drawing.check().passed is not flagged


# every part, not only the nearest edge


def test_long_strip_with_tie_at_one_end():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(2.0, 0.2, 60.0, 0.8)

    violations = drawing.check().violations
    assert len(violations) == 1
    assert violations[0].box == pytest.approx((21.0, 0.2, 60.0, 0.8))


@pytest.mark.parametrize("gap, flagged", [(39.8, False), (40.2, True)])
def test_strip_between_two_ties(gap, flagged):
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.tie(1.0 + gap, 0.0, 2.0 + gap, 1.0)
    drawing.nplus(1.5, 0.2, 0.5 + gap, 0.8)
    result = drawing.check()

    assert result.ties == 2
    assert result.passed is not flagged
    if flagged:
        middle = 1.0 + gap / 2
        assert result.violations[0].box == pytest.approx((middle - 0.1, 0.2, middle + 0.1, 0.8))


# nearest tie, in both orders


@pytest.mark.parametrize("near_on_left", [True, False])
def test_nearest_tie_decides(near_on_left):
    drawing = Drawing()
    near, far = ((0.0, 1.0), (60.0, 61.0)) if near_on_left else ((60.0, 61.0), (0.0, 1.0))
    drawing.tie(near[0], 0.0, near[1], 1.0)
    drawing.tie(far[0], 0.0, far[1], 1.0)
    # N+ 15 um from the near tie and 30 um or more from the far one
    start = near[1] + 5.0 if near_on_left else near[0] - 15.0
    drawing.nplus(start, 0.0, start + 10.0, 1.0)

    assert drawing.check().passed


@pytest.mark.parametrize("near_on_left", [True, False])
def test_uncontacted_near_tie_does_not_count(near_on_left):
    # The near p+ area has no contact, and the contacted tie is out of reach
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0, contact=not near_on_left)
    drawing.tie(60.0, 0.0, 61.0, 1.0, contact=near_on_left)
    box = (5.0, 0.0, 15.0, 1.0) if near_on_left else (46.0, 0.0, 56.0, 1.0)
    drawing.nplus(*box)
    result = drawing.check()

    assert result.ties == 1
    assert [violation.box for violation in result.violations] == [pytest.approx(box)]


# what is and is not a tie, and what is exempt


def test_nplus_inside_nwell_is_exempt():
    drawing = Drawing()
    drawing.box(NWELL, 49.0, -1.0, 61.0, 2.0)
    drawing.nplus(50.0, 0.0, 60.0, 1.0)
    result = drawing.check()

    assert result.passed
    assert result.nplus_areas == 0


def test_nplus_partly_inside_nwell():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.box(NWELL, 30.0, -1.0, 61.0, 2.0)
    drawing.nplus(10.0, 0.0, 60.0, 1.0)

    violations = drawing.check().violations
    assert len(violations) == 1
    assert violations[0].box == pytest.approx((21.0, 0.0, 30.0, 1.0))


def test_ptap_without_contact_is_not_a_tie():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0, contact=False)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    result = drawing.check()

    assert result.ties == 0
    assert len(result.violations) == 1


def test_contact_without_metal1_is_not_a_tie():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0, metal=False)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)

    assert drawing.check().ties == 0
    assert not drawing.check().passed


def test_pplus_inside_nwell_is_not_a_tie():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.box(NWELL, -1.0, -1.0, 2.0, 2.0)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    result = drawing.check()

    assert result.ties == 0
    assert len(result.violations) == 1


def test_guard_ring_covers_its_inside():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 40.0, 1.0)
    drawing.tie(0.0, 39.0, 40.0, 40.0, contact=False)
    drawing.box(ACTIV, 0.0, 0.0, 1.0, 40.0)
    drawing.box(ACTIV, 39.0, 0.0, 40.0, 40.0)
    drawing.box(PSD, -0.1, -0.1, 40.1, 40.1)
    drawing.nplus(2.0, 19.0, 38.0, 21.0)
    result = drawing.check()

    # The ring is one tie through its single contact, and every N+ point is
    # within 19 um of it
    assert result.ties == 1
    assert result.passed


def test_no_tie_at_all():
    drawing = Drawing()
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    result = drawing.check()

    assert result.ties == 0
    assert [violation.box for violation in result.violations] == [pytest.approx((5.0, 0.0, 6.0, 1.0))]


def test_tie_in_a_subcell():
    drawing = Drawing()
    tie_cell = drawing.layout.create_cell("TIE")
    for layer, box in ((ACTIV, (0.0, 0.0, 1.0, 1.0)), (PSD, (-0.1, -0.1, 1.1, 1.1)),
                       (CONT, (0.42, 0.42, 0.58, 0.58)), (METAL1, (0.0, 0.0, 1.0, 1.0))):
        tie_cell.shapes(drawing.layout.layer(*layer)).insert(db.DBox(*box))
    drawing.cell.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(db.DVector(100.0, 0.0))))
    drawing.nplus(105.0, 0.0, 110.0, 1.0)
    result = drawing.check()

    assert result.ties == 1
    assert result.passed


def test_report_line():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(2.0, 0.0, 30.0, 1.0)
    result = drawing.check()

    assert str(result.violations[0]) == (
        "LU.b: N+ active beyond 20 um of a substrate tie, "
        "box (21.000, 0.000) to (30.000, 1.000) um, area 9.000 um2"
    )
    assert result.summary() == (
        "LU.b: FAIL, 1 violation(s), 1 N+ area(s) outside NWell, 1 substrate tie(s)"
    )


def test_not_a_cell():
    with pytest.raises(TypeError):
        check_latchup("TOP")


def test_reach_off_the_database_grid():
    drawing = Drawing(dbu=0.003)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    with pytest.raises(ValueError):
        drawing.check()


# command line


def clean_drawing():
    drawing = Drawing()
    drawing.tie(0.0, 0.0, 1.0, 1.0)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    return drawing


def test_command_line_passes(tmp_path, capsys):
    path = clean_drawing().write(tmp_path / "clean.gds")

    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("LU.b: PASS")
    assert lines[1].startswith("wide-metal: PASS")


def test_command_line_reports_latchup(tmp_path, capsys):
    drawing = clean_drawing()
    drawing.nplus(5.0, 10.0, 30.0, 11.0)
    path = drawing.write(tmp_path / "far.gds")

    assert main([str(path), "--cell", "TOP"]) == 1
    out = capsys.readouterr().out
    assert "LU.b: N+ active beyond 20 um" in out
    assert "LU.b: FAIL, 1 violation(s)" in out


def test_command_line_reports_wide_metal(tmp_path, capsys):
    drawing = clean_drawing()
    drawing.box(METAL1, 10.0, 0.0, 10.4, 5.0)
    drawing.box(METAL1, 10.6, 0.0, 10.76, 5.0)
    path = drawing.write(tmp_path / "metal.gds")

    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "M1.e: Metal1 space 0.200 um" in out
    assert "wide-metal: FAIL, 1 violation(s)" in out


def test_command_line_check_that_cannot_run(tmp_path, capsys):
    drawing = Drawing(dbu=0.003)
    drawing.nplus(5.0, 0.0, 6.0, 1.0)
    path = drawing.write(tmp_path / "grid.gds")

    assert main([str(path)]) == 2
    assert "LU.b: ERROR, cannot run" in capsys.readouterr().out


# inputs that must fail


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err
    with pytest.raises(InputError):
        load_top(tmp_path / "absent.gds")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")

    assert main([str(path)]) == 2
    assert "cannot read layout" in capsys.readouterr().err


def test_truncated_gds(tmp_path, capsys):
    whole = clean_drawing().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])

    assert main([str(path)]) == 2
    assert "cannot read layout" in capsys.readouterr().err


def test_missing_top_cell(tmp_path, capsys):
    path = clean_drawing().write(tmp_path / "clean.gds")

    assert main([str(path), "--cell", "nokit_top"]) == 2
    assert "no cell named nokit_top" in capsys.readouterr().err


def test_several_top_cells(tmp_path, capsys):
    drawing = clean_drawing()
    other = drawing.layout.create_cell("OTHER")
    other.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    path = drawing.write(tmp_path / "two.gds")

    assert main([str(path)]) == 2
    assert "several top cells (OTHER, TOP)" in capsys.readouterr().err
    assert main([str(path), "--cell", "TOP"]) == 0


def test_empty_cell(tmp_path, capsys):
    path = Drawing().write(tmp_path / "empty.gds")

    assert main([str(path)]) == 2
    assert "has no shapes" in capsys.readouterr().err


def test_layout_without_cells(tmp_path, capsys):
    path = tmp_path / "nocells.gds"
    db.Layout().write(str(path))

    assert main([str(path)]) == 2
    assert "contains no cells" in capsys.readouterr().err
