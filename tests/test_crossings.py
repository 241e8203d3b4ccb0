import pytest

from duibias import crossings, vco_crossings

CORNER = crossings.CROSSINGS[0]


def figures(drift, settle, final=0.1, retrigger=50.0):
    return {"drift_pct": drift, "ib_ua": 20.0, "settle_ns": settle, "final_err_pct": final,
            "retrigger_ns": retrigger}


def test_limits_just_past_each_side():
    text, misses = crossings.report([(CORNER, figures(14.99, 99.9))], "schematic")
    assert misses == [] and "meets" in text
    _, misses = crossings.report([(CORNER, figures(15.01, 99.9))], "schematic")
    assert [name for _, name, _ in misses] == ["drift_pct"]
    _, misses = crossings.report([(CORNER, figures(1.0, 100.1))], "schematic")
    assert [name for _, name, _ in misses] == ["settle_ns"]
    _, misses = crossings.report([(CORNER, figures(1.0, 50.0, final=2.01))], "schematic")
    assert [name for _, name, _ in misses] == ["final_err_pct"]
    _, misses = crossings.report([(CORNER, figures(1.0, 50.0, final=1.99, retrigger=100.1))], "schematic")
    assert [name for _, name, _ in misses] == ["retrigger_ns"]


def test_every_miss_is_listed_in_either_order():
    other = crossings.CROSSINGS[1]
    for order in ([(CORNER, figures(20, 50)), (other, figures(5, 150))], [(other, figures(5, 150)), (CORNER, figures(20, 50))]):
        _, misses = crossings.report(order, "schematic")
        assert sorted((crossing.name, name) for crossing, name, _ in misses) == sorted(
            [(CORNER.name, "drift_pct"), (other.name, "settle_ns")])


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        crossings.report([(CORNER, {"drift_pct": 1.0, "ib_ua": 20.0})], "schematic")


def test_extracted_netlist_must_exist(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        crossings.netlist_text(extracted=True)


# vco_top


def vco_figures(**changes):
    figures = {"f_low_ghz": 6.95, "f_high_ghz": 7.61, "swing_vpp": 1.1, "idd_core_ma": 1.6, "static_ma": 1.2,
               "t_settle_ns": 60.0, "settle_ns": 55.0, "dead": []}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name,inside,outside", [("f_low_ghz", 7.089, 7.091), ("f_high_ghz", 7.521, 7.519),
                                                 ("swing_vpp", 0.801, 0.799), ("idd_core_ma", 1.999, 2.001),
                                                 ("t_settle_ns", 249.9, 250.1), ("settle_ns", 99.9, 100.1)])
def test_vco_limits_just_past_each_side(name, inside, outside):
    text, misses = vco_crossings.report([(CORNER, vco_figures(**{name: inside}))])
    assert misses == [] and "meets" in text
    text, misses = vco_crossings.report([(CORNER, vco_figures(**{name: outside}))])
    assert [found for _, found, _ in misses] == [name] and f"``{name}``" in text


def test_vco_dead_core_is_named_with_its_bias():
    dead = vco_figures(f_low_ghz=1000.0, f_high_ghz=0.0, swing_vpp=0.0, idd_core_ma=1000.0, t_settle_ns=400.0,
                       dead=[1.2])
    text, misses = vco_crossings.report([(CORNER, dead)])
    assert "does not oscillate at ``vctrl`` 1.2 V" in text and "``t_settle_ns`` is 400.000" in text
    assert sorted(name for _, name, _ in misses) == ["f_high_ghz", "f_low_ghz", "idd_core_ma", "swing_vpp",
                                                     "t_settle_ns"]
    assert "55.0" in text


def test_vco_missing_figure_fails():
    figures = vco_figures()
    del figures["t_settle_ns"]
    with pytest.raises(KeyError):
        vco_crossings.report([(CORNER, figures)])


def test_vco_table_is_valid_rst():
    docutils = pytest.importorskip("docutils.core")
    text, _ = vco_crossings.report([(crossing, vco_figures(dead=[0.0, 1.2] * (index == 0)))
                                    for index, crossing in enumerate(crossings.CROSSINGS)])
    docutils.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 2})


def test_each_section_keeps_the_other(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossing corners\n================\n\nIntro.\n")
    crossings.write_section(path, "The bias cell", "bias one\n")
    crossings.write_section(path, vco_crossings.HEADING, "vco one\n")
    crossings.write_section(path, "The bias cell", "bias two\n")
    text = path.read_text()
    assert text.startswith("Crossing corners\n") and "Intro." in text
    assert "bias two" in text and "bias one" not in text and "vco one" in text
    assert text.index("bias two") < text.index("vco one")


# limits from the sign-off files

def test_limits_come_from_the_locked_and_project_rows():
    assert crossings.row_limit("tune.f_low_ghz") == ("max", 7.09)
    assert crossings.row_limit("tune.swing_vpp") == ("min", 0.8)
    assert crossings.row_limit("bias_retrigger.settle_ns") == ("max", 100.0)
    assert vco_crossings.LIMITS["t_settle_ns"] == ("max", 250.0)
    assert crossings.LIMITS == {"drift_pct": 15.0, "settle_ns": 100.0, "final_err_pct": 2.0, "retrigger_ns": 100.0}


def fake_spec_files(root, rows):
    (root / "signoff").mkdir()
    (root / "signoff" / "duibias.limits.toml").write_text(rows)
    (root / "signoff" / "duibias.toml").write_text("")
    return root


def test_an_unjudged_figure_fails(tmp_path):
    root = fake_spec_files(tmp_path, '[[spec]]\nname = "a"\nfigure = "tune.f_low_ghz"\nmax = 7.09\n')
    with pytest.raises(KeyError, match="tune.f_high_ghz"):
        crossings.row_limit("tune.f_high_ghz", root)


def test_a_row_with_two_bounds_fails(tmp_path):
    root = fake_spec_files(tmp_path, '[[spec]]\nname = "a"\nfigure = "tune.f_low_ghz"\nmax = 7.09\nmin = 6.0\n')
    with pytest.raises(ValueError, match="2 bounds"):
        crossings.row_limit("tune.f_low_ghz", root)


def test_missing_spec_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.row_limit("tune.f_low_ghz", tmp_path)


def test_bias_crossings_refuse_a_minimum():
    with pytest.raises(ValueError, match="minimum"):
        crossings.maxima({"swing_vpp": "tune.swing_vpp"})
