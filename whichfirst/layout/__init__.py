# Row-cell layout assembly

import argparse
import sys

from whichfirst import cdl, devices, recipe, template
from whichfirst.layout.assembly import Assembly, build, check_sizing
from whichfirst.layout.rules import LayoutError

ERRORS = (LayoutError, recipe.RecipeError, devices.DeviceError, cdl.CdlError, template.TemplateError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whichfirst.layout", description="Assemble a row cell's layout")
    parser.add_argument("cell")
    parser.add_argument("--generator", choices=["magic", "klayout"], default="magic")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        out, assembly = build(args.cell, args.out, args.generator)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {out}, {assembly.width * assembly.rule.dbu:.2f} um wide "
          f"({assembly.width // assembly.site} sites)")
    return 0
