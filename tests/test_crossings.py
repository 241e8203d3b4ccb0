import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from duibias import render, spice
from duibias.studies import common, crossings, vco_crossings

CORNER = common.CROSSINGS[0]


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
    other = common.CROSSINGS[1]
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
               "t_settle_ns": 60.0, "settle_ns": 55.0, "dead": [], "rf_swing_vpp": 0.95, "rf_band": True,
               "rf_band_pct": 0.42, "rf_dead": []}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name,inside,outside", [("f_low_ghz", 7.089, 7.091), ("f_high_ghz", 7.521, 7.519),
                                                 ("swing_vpp", 0.801, 0.799), ("idd_core_ma", 1.999, 2.001),
                                                 ("static_ma", 1.999, 2.001), ("rf_swing_vpp", 0.801, 0.799),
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


def table_rows(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(tuple(
        crossing.name + " " for crossing in common.CROSSINGS))}


@pytest.mark.parametrize("swing,result", [(0.801, "meets"), (0.799, "miss")])
def test_vco_rf_swing_column_is_judged_by_its_row(swing, result):
    text, misses = vco_crossings.report([(CORNER, vco_figures(rf_swing_vpp=swing))])
    assert "RF swing" in text and "RF band" in text
    line = table_rows(text)[CORNER.name]
    assert line.split()[-5:] == [f"{swing:.2f}", "holds", "60.0", "55.0", result]
    assert [name for _, name, _ in misses] == ([] if result == "meets" else ["rf_swing_vpp"])


def test_vco_report_names_the_tree_it_was_made_on():
    text, _ = vco_crossings.report([(CORNER, vco_figures())], "commit abc1234")
    assert "(``make vco-crossings``) on commit abc1234." in " ".join(text.split())


def test_band_check_can_be_left_out_of_the_judgement():
    failing = vco_figures(rf_band=False, rf_band_pct=2.57)
    assert common.misses_of(failing, ("rf_swing_vpp",)) == ["rf_band_pct"]
    assert common.misses_of(failing, ("rf_swing_vpp",), band=False) == []
    assert common.misses_of(vco_figures(rf_swing_vpp=0.79), ("rf_swing_vpp",), band=False) == ["rf_swing_vpp"]


def test_vco_rf_band_that_fails_is_a_miss():
    text, misses = vco_crossings.report([(CORNER, vco_figures(rf_band=False, rf_band_pct=2.57))])
    assert table_rows(text)[CORNER.name].split()[-4:] == ["fails", "60.0", "55.0", "miss"]
    assert [(name, value) for _, name, value in misses] == [("rf_band_pct", 2.57)]
    assert "lies +2.57 % from the reference point's, outside 1 %" in text


def test_vco_rf_dead_point_is_named():
    text, misses = vco_crossings.report([(CORNER, vco_figures(rf_swing_vpp=0.0, rf_band=None, rf_band_pct=None,
                                                              rf_dead=[1.2]))])
    assert table_rows(text)[CORNER.name].split()[-5:-2] == ["dead", "dead", "60.0"]
    assert "does not oscillate at ``vctrl`` 1.2 V in ``tune_rf``" in text and "rf_swing_vpp``" not in text
    assert [name for _, name, _ in misses] == ["rf_swing_vpp"]


def test_vco_peak_crossing_gives_both_core_currents():
    peak = next(crossing for crossing in common.CROSSINGS if crossing.name == vco_crossings.PEAK)
    assert (peak.mos, peak.res, peak.vdd, peak.temp) == ("ff", "bcs", 1.26, 125)
    text, misses = vco_crossings.report([(CORNER, vco_figures()),
                                         (peak, vco_figures(idd_core_ma=1.91, static_ma=2.004))])
    flat = " ".join(text.split())
    assert "draws 2.004 mA static and 1.910 mA at most while it oscillates" in flat
    assert "over the 2.0 mA of ``core_current`` is listed as a ``misses:`` row" in flat
    assert [(crossing.name, name) for crossing, name, _ in misses] == [(peak.name, "static_ma")]
    text, _ = vco_crossings.report([(CORNER, vco_figures())])
    assert "``misses:``" not in text


def test_vco_missing_figure_fails():
    figures = vco_figures()
    del figures["t_settle_ns"]
    with pytest.raises(KeyError):
        vco_crossings.report([(CORNER, figures)])


def test_vco_table_is_valid_rst():
    docutils = pytest.importorskip("docutils.core")
    text, _ = vco_crossings.report([(crossing, vco_figures(dead=[0.0, 1.2] * (index == 0)))
                                    for index, crossing in enumerate(common.CROSSINGS)])
    docutils.publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 2})


def test_each_section_keeps_the_other(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text("Crossing corners\n================\n\nIntro.\n")
    common.write_section(path, "The bias cell", "bias one\n")
    common.write_section(path, vco_crossings.HEADING, "vco one\n")
    common.write_section(path, "The bias cell", "bias two\n")
    text = path.read_text()
    assert text.startswith("Crossing corners\n") and "Intro." in text
    assert "bias two" in text and "bias one" not in text and "vco one" in text
    assert text.index("bias two") < text.index("vco one")


# limits from the sign-off files

def test_limits_come_from_the_locked_and_project_rows():
    assert common.row_limit("tune.f_low_ghz") == ("max", 7.09)
    assert common.row_limit("tune.swing_vpp") == ("min", 0.8)
    assert common.row_limit("bias_retrigger.settle_ns") == ("max", 100.0)
    assert common.VCO_LIMITS["t_settle_ns"] == ("max", 250.0)
    assert common.VCO_LIMITS["rf_swing_vpp"] == ("min", 0.8)
    assert crossings.LIMITS == {"drift_pct": 15.0, "settle_ns": 100.0, "final_err_pct": 2.0, "retrigger_ns": 100.0}


def fake_spec_files(root, rows):
    (root / "signoff").mkdir()
    (root / "signoff" / "duibias.limits.toml").write_text(rows)
    (root / "signoff" / "duibias.toml").write_text("")
    return root


def test_an_unjudged_figure_fails(tmp_path):
    root = fake_spec_files(tmp_path, '[[spec]]\nname = "a"\nfigure = "tune.f_low_ghz"\nmax = 7.09\n')
    with pytest.raises(KeyError, match="tune.f_high_ghz"):
        common.row_limit("tune.f_high_ghz", root)


def test_a_row_with_two_bounds_fails(tmp_path):
    root = fake_spec_files(tmp_path, '[[spec]]\nname = "a"\nfigure = "tune.f_low_ghz"\nmax = 7.09\nmin = 6.0\n')
    with pytest.raises(ValueError, match="2 bounds"):
        common.row_limit("tune.f_low_ghz", root)


def test_missing_spec_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        common.row_limit("tune.f_low_ghz", tmp_path)


def test_bias_crossings_refuse_a_minimum():
    with pytest.raises(ValueError, match="minimum"):
        crossings.maxima({"swing_vpp": "tune.swing_vpp"})


# tune_rf figures and the job pool

def waveform(path, ghz, amplitude=0.6):
    time = np.arange(0, render.TUNE["stop_ns"] * 1e-9 + 1e-15, 5e-12)
    difference = amplitude * np.sin(2 * np.pi * ghz * 1e9 * time)
    np.savetxt(path, np.column_stack([time, difference, time, np.full_like(time, 1.2e-3)]))
    return path


@pytest.mark.parametrize("reference,band,offset", [(7.0, True, 0.0), (7.08, False, -1.13), (6.92, False, 1.16)])
def test_rf_figures_judge_the_band(tmp_path, reference, band, offset):
    paths = [waveform(tmp_path / f"{index}.txt", ghz) for index, ghz in enumerate((7.4, 7.3, 7.2, 7.1, 7.0))]
    figures = common.rf_figures([*paths, waveform(tmp_path / "ref.txt", reference)])
    assert figures["rf_swing_vpp"] == pytest.approx(1.2, rel=1e-2) and figures["rf_dead"] == []
    assert figures["rf_band"] is band and figures["rf_band_pct"] == pytest.approx(offset, abs=0.01)


def test_rf_figures_name_a_dead_point(tmp_path):
    paths = [waveform(tmp_path / f"{index}.txt", 7.0, 0.1 if index == 4 else 0.6) for index in range(6)]
    figures = common.rf_figures(paths)
    assert figures["rf_dead"] == [1.2] and figures["rf_swing_vpp"] == 0 and figures["rf_band"] is None


def test_rf_figures_of_a_dead_reference_leave_the_band_unjudged(tmp_path):
    paths = [waveform(tmp_path / f"{index}.txt", 7.0, 0.1 if index == 5 else 0.6) for index in range(6)]
    figures = common.rf_figures(paths)
    assert figures["rf_f_low_ref_ghz"] is None and figures["rf_band"] is None and figures["rf_band_pct"] is None
    assert figures["rf_swing_vpp"] == pytest.approx(1.2, rel=1e-2)


def test_first_error_is_raised_and_the_queue_cancelled():
    ran = []

    def job(name):
        if name == "bad":
            raise spice.SpiceError("ngspice failed in bad")
        time.sleep(0.05)
        ran.append(name)

    with ThreadPoolExecutor(1) as pool:
        failing = pool.submit(job, "bad")
        queued = [pool.submit(job, str(index)) for index in range(20)]
        # a cancelled job ahead of the failure in the list must not hide it
        with pytest.raises(spice.SpiceError, match="in bad"):
            common.results([*queued, failing])
    assert len(ran) < 3
