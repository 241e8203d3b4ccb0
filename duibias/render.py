"""Render the netlists and testbenches from the sizing result and the specifications."""

import argparse
import json
import sys
from pathlib import Path

import jinja2

from duibias import spiral
from duibias.spec import ROOT, SpecError

SIZING = ROOT / "netlists" / "bias.json"
VCO_SIZING = ROOT / "netlists" / "vco.json"
VCO_SPEC = ROOT / "specs" / "vco.toml"

SETTLE = {"edge_ns": 20, "stop_ns": 320, "points": 3200}
# en on at 20 ns, falling at 220 ns and rising again 1 ns after it is low,
# while pg is still on its way up: the slowest low time of a sweep from 1 to 8 ns
# vctrl points, each from en low: the edge at 1 ns, the varactor bus held for about 153 ns at ss,
# the measurement from 159 ns after the edge with room for 100 cycles down to 5 GHz, and the
# start-up noise sampled every 10 ps
TUNE = {"vctrl": (0.0, 0.3, 0.6, 0.9, 1.2), "edge_ns": 1, "settle_ns": 160, "stop_ns": 180, "step_ps": 2,
        "cycles": 100, "noise_ps": 10}
RETRIGGER = {"on_ns": 20, "off_ns": 220, "edge_ns": 222, "stop_ns": 522, "points": 5220}
# en rises 10 ns into each point and the run goes on for 300 ns after it, long enough for a start at
# 250 ns to be followed by the 40 ns window of the settled amplitude; the carrier is judged from 250 ns
STARTUP = {"vctrl": (0.0, 0.3, 0.6, 0.9, 1.2), "edge_ns": 10, "run_ns": 300, "step_ps": 3, "noise_ps": 10,
           "noise_scale": 1.0, "reltol": 1e-4, "carrier_ns": 250}
# The reference of each point is the core settled with en high from the operating point, each bus resistor
# bypassed by 1 kOhm to a source at the bus's DC level, so the bus settles in tens of ns instead of tens of
# us. The run's last 40 ns give the settled frequency. The duibias.startup command adds the bypasses,
# named here, to the netlist it is given.
REFERENCE = {"ohm": 1000, "run_ns": 200, "path": "xdut.xvco",
             "sides": ({"hold": "holdp", "resistor": "rrefp", "source": "vrefp"},
                       {"hold": "holdn", "resistor": "rrefn", "source": "vrefn"})}
PD = {"vctrl": (0.0, 0.6, 1.2)}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def load_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sizing result; run python3 -m duibias.sizing first")
    return json.loads(path.read_text())


def bias_netlist(sizing, startup_leg=True):
    """The bias subcircuit; the sizing takes its reference operating points without the start-up leg."""
    return environment().get_template("bias.spice.j2").render(sizing=sizing, startup_leg=startup_leg)


def inductor_netlist(spec_path=VCO_SPEC):
    """The spiral's lumped model, its defaults the shipped spiral of the specification."""
    model = spiral.design(spiral.read_spec(spec_path))
    return environment().get_template("inductor2.spice.j2").render(**spiral.netlist_values(model))


def vco_netlists(vco, allowance=True):
    """vco and vco_top from the VCO sizing record, by file name.

    The allowance puts the tank wiring the layout will add (resistance and
    capacitance) into the schematic, until the core is drawn and extracted.
    """
    templates = environment()
    return {"vco.spice": templates.get_template("vco.spice.j2").render(sizing=vco, allowance=allowance),
            "vco_top.spice": templates.get_template("vco_top.spice.j2").render()}


def startup_bench(vco, index, reference=False, **changes):
    """The startup deck of vctrl point `index`, which writes startup<index>.txt, or its reference, which writes
    startup_ref<index>.txt; `changes` override STARTUP."""
    settings = dict(STARTUP, **changes)
    return environment().get_template("bench_startup.sp.j2").render(
        sizing=vco, index=index, reference=reference, reference_ns=REFERENCE["run_ns"],
        reference_ohm=REFERENCE["ohm"], reference_path=REFERENCE["path"], reference_sides=REFERENCE["sides"],
        **dict(settings, vctrl=settings["vctrl"][index]))


def tune_rf_bench(vco, index=None):
    """The tune_rf deck of vctrl point `index`, or with None the reference point at the top of the sweep.

    Deck tune_rf<index>.sp writes tune_rf<index>.txt and tune_rf_ref.sp writes tune_rf_ref.txt.
    """
    reference = index is None
    vctrl = TUNE["vctrl"][-1 if reference else index]
    name = "tune_rf_ref" if reference else f"tune_rf{index}"
    return environment().get_template("bench_tune_rf.sp.j2").render(
        sizing=vco, index=index, name=name, reference=reference, **dict(TUNE, vctrl=vctrl))


def vco_benches(vco):
    """Deck text of each VCO bench, by file name."""
    templates = environment()
    return {"tune.sp": templates.get_template("bench_tune.sp.j2").render(sizing=vco, **TUNE),
            # one deck for each vctrl point, so that the startup command runs them side by side
            **{f"startup{index}.sp": startup_bench(vco, index) for index in range(len(STARTUP["vctrl"]))},
            **{f"startup_ref{index}.sp": startup_bench(vco, index, reference=True)
               for index in range(len(STARTUP["vctrl"]))},
            **{f"tune_rf{index}.sp": tune_rf_bench(vco, index) for index in range(len(TUNE["vctrl"]))},
            "tune_rf_ref.sp": tune_rf_bench(vco),
            "pd.sp": templates.get_template("bench_pd.sp.j2").render(**PD)}


def benches(sizing):
    """Deck text of each bias bench, by file name."""
    templates = environment()
    common = {"branches": sizing["branches"], "ib_typ_ua": sizing["ib_typ_ua"]}
    return {
        "bias.sp": templates.get_template("bench_bias.sp.j2").render(**common),
        "bias_settle.sp": templates.get_template("bench_bias_settle.sp.j2").render(**common, **SETTLE),
        "mirror.sp": templates.get_template("bench_mirror.sp.j2").render(**common),
        "bias_pd.sp": templates.get_template("bench_bias_pd.sp.j2").render(**common),
        "bias_retrigger.sp": templates.get_template("bench_bias_retrigger.sp.j2").render(**common,
                                                                                      **RETRIGGER),
    }


def write_all(sizing, netlists=ROOT / "netlists", bench_folder=ROOT / "benches", vco_spec=VCO_SPEC, vco=None):
    netlists, bench_folder = Path(netlists), Path(bench_folder)
    netlists.mkdir(parents=True, exist_ok=True)
    bench_folder.mkdir(parents=True, exist_ok=True)
    texts = {netlists / "bias.spice": bias_netlist(sizing), netlists / "inductor2.spice": inductor_netlist(vco_spec)}
    texts.update({bench_folder / name: text for name, text in benches(sizing).items()})
    if vco is not None:
        texts.update({netlists / name: text for name, text in vco_netlists(vco).items()})
        texts.update({bench_folder / name: text for name, text in vco_benches(vco).items()})
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.render")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--netlists", default=str(ROOT / "netlists"))
    parser.add_argument("--benches", default=str(ROOT / "benches"))
    parser.add_argument("--vco-spec", default=str(VCO_SPEC))
    parser.add_argument("--vco", default=str(VCO_SIZING), help="the VCO sizing record")
    args = parser.parse_args(argv)
    try:
        sizing = load_sizing(args.sizing)
        vco = load_sizing(args.vco)
        written = write_all(sizing, args.netlists, args.benches, args.vco_spec, vco)
    except (FileNotFoundError, KeyError, jinja2.TemplateError, SpecError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"render: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
