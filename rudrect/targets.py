# ============================================================================
# targets.py    generator targets of the passive cells for the benches
# ============================================================================
import argparse
import pathlib
import sys

from rudrect import cells
from rudrect.layout import capacitor, resistor


def targets():
    values = {}
    for name, params in cells.RESISTORS.items():
        values[f"target_{params.kind}"] = resistor.plan(params).ohms
    for name, params in cells.CAPACITORS.items():
        values[f"target_{name}"] = capacitor.plan(params).farads
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.targets")
    parser.add_argument("--out", default="build/netlist/targets.spice")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["* generator targets, written by rudrect.targets"]
    lines += [f".param {name} = {value:.9g}" for name, value in targets().items()]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
