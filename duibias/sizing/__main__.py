"""python3 -m duibias.sizing SPEC: size a block from its specification file."""

import argparse
import json
import os
import sys
from pathlib import Path

from duibias import render, spice
from duibias.sizing import bias, core
from duibias.sizing.common import ROOT, SpecError, read_toml


def size_bias(args):
    spec = bias.read_spec(args.spec)
    result = bias.size_bias(spec)
    hand = result["hand"]
    print(f"sizing: hand model: PTAT share {hand['ptat_share'] * 100:.1f} %, R_B {hand['rb_ohm']:.0f} ohm, "
          f"R2 {hand['r2_ohm']:.0f} ohm")
    result = bias.refine(spec, result, Path(args.work) / "trim")
    print("sizing: operating points at the locked corners")
    result = bias.characterise(result, Path(args.work) / "corners")
    summary = (f"R_B = {result['ptat']['rb_ohm']:.0f} ohm, R2 = {result['ctat']['r2_ohm']:.0f} ohm, "
               f"I_B = {result['ib_typ_ua']:.3f} uA, branch sigma {result['mirror']['ratio_sigma'] * 100:.2f} %")
    return result, summary


def size_vco(args):
    spec = core.read_spec(args.spec)
    bias_record = render.load_sizing(args.bias)
    if args.confirm:
        result = core.confirm_vco(spec, bias_record, Path(args.work) / "vco", render.load_sizing(args.confirm))
    else:
        result = core.size_vco(spec, bias_record, Path(args.work) / "vco")
    corners = result["corners"]
    summary = (f"pairs {result['pair']['nmos']['w_um']:g} and {result['pair']['pmos']['w_um']:g} um, varactor "
               f"{result['varactor']['w_um']:g} um, k = {result['tail']['k']}, margin "
               + ", ".join(f"{name} {value['margin']:.2f}" for name, value in corners.items())
               + ", oscillating " + ", ".join(f"{name} {value:.3f} mA" for name, value in result["oscillating_ma"].items())
               + f", RF swing at ss {result['rf_swing_ss_vpp']:.3f} Vpp; band {core.band_text(result)}")
    return result, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.sizing",
                                     description="Size a block (bias or VCO core) from its specification file.")
    parser.add_argument("spec", nargs="?", default=str(ROOT / "specs" / "bias.toml"))
    parser.add_argument("-o", "--output", help="default: netlists/bias.json or netlists/vco.json")
    parser.add_argument("--bias", default=str(ROOT / "netlists" / "bias.json"),
                        help="the bias record whose itail feeds the VCO tail")
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"), help="run folder of the simulations")
    parser.add_argument("--confirm", metavar="RECORD",
                        help="VCO only: derive RECORD again at its k and varactor with one band step, "
                             "instead of searching for k")
    args = parser.parse_args(argv)
    try:
        block = "vco" if "core" in read_toml(args.spec) else "bias"
        if args.confirm and block != "vco":
            raise SpecError(f"--confirm derives a VCO record again, and {args.spec} specifies the bias")
        result, summary = (size_vco if block == "vco" else size_bias)(args)
    except (SpecError, ValueError, FileNotFoundError, spice.SpiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    result["spec"] = os.path.relpath(Path(args.spec).resolve(), ROOT)
    output = Path(args.output or ROOT / "netlists" / f"{block}.json")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"sizing: wrote {output}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
