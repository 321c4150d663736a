# ============================================================================
# build.py    writes every cell layout into build/gds
# ============================================================================
import argparse
import pathlib
import sys

from rudrect import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.build")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("names", nargs="*", help="cells to write, default all")
    args = parser.parse_args(argv)

    # every name is checked before anything is written
    known = cells.CELLS + cells.BLOCKS
    unknown = [name for name in args.names if name not in known]
    if unknown:
        names = ", ".join(f"'{name}'" for name in unknown)
        print(f"build: no layout generator for {names} (known cells: {' '.join(known)})",
              file=sys.stderr)
        return 2

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.names or known:
        try:
            path = cells.write_gds(name, out / f"{name}.gds")
        except ValueError as error:
            print(f"build: {name}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
