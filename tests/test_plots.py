"""Tests of the tuning-curve plots."""

import pytest

from duibias import plots

GOOD = """f_ghz_0 = 7.78
f_ghz_1 = 7.74
f_ghz_2 = 7.69
f_ghz_3 = 7.58
f_ghz_4 = 6.96
swing_vpp = 1.38
"""


def test_figures_are_read_in_vctrl_order(tmp_path):
    (tmp_path / "post.log").write_text(GOOD)
    frequencies, swing = plots.tune_figures(tmp_path)
    assert frequencies == [7.78, 7.74, 7.69, 7.58, 6.96] and swing == 1.38


def test_plot_is_written(tmp_path):
    plots.plot("tt", [7.78, 7.74, 7.69, 7.58, 6.96], 1.38, tmp_path / "tuning_tt.png", "a run")
    assert (tmp_path / "tuning_tt.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [GOOD.replace("f_ghz_3 = 7.58\n", ""), GOOD.replace("swing_vpp = 1.38\n", ""),
                                  GOOD.replace("7.69", "7.6.9")])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(ValueError):
        plots.tune_figures(tmp_path)


def test_missing_log_and_report(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        plots.tune_figures(tmp_path)
    assert plots.main([str(tmp_path)]) == 2
