import pytest

from duibias import crossings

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
