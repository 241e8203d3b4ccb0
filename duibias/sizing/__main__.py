"""python3 -m duibias.sizing SPEC: size a block from its specification file."""

import argparse
import json
import os
import sys
from pathlib import Path

from duibias import spice
from duibias.sizing import bias
from duibias.sizing.common import ROOT, SpecError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duibias.sizing", description="Size the bias cell.")
    parser.add_argument("spec", nargs="?", default=str(ROOT / "specs" / "bias.toml"))
    parser.add_argument("-o", "--output", default=str(ROOT / "netlists" / "bias.json"))
    parser.add_argument("--work", default=str(ROOT / "build" / "sizing"), help="run folder of the trimming simulations")
    args = parser.parse_args(argv)
    try:
        spec = bias.read_spec(args.spec)
        result = bias.size_bias(spec)
        hand = result["hand"]
        print(f"sizing: hand model: PTAT share {hand['ptat_share'] * 100:.1f} %, R_B {hand['rb_ohm']:.0f} ohm, "
              f"R2 {hand['r2_ohm']:.0f} ohm")
        result = bias.refine(spec, result, Path(args.work) / "trim")
        print("sizing: operating points at the locked corners")
        result = bias.characterise(result, Path(args.work) / "corners")
    except (SpecError, ValueError, spice.SpiceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    result["spec"] = os.path.relpath(Path(args.spec).resolve(), ROOT)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(f"sizing: wrote {args.output}: R_B = {result['ptat']['rb_ohm']:.0f} ohm, R2 = {result['ctat']['r2_ohm']:.0f} ohm, "
          f"I_B = {result['ib_typ_ua']:.3f} uA, branch sigma {result['mirror']['ratio_sigma'] * 100:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
