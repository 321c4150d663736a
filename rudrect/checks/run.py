# ============================================================================
# run.py    runs the own layout checks on every GDS of a folder
# ============================================================================
import argparse
import pathlib
import sys

from rudrect import checks
from rudrect.checks import guard_rings, latchup, wide_metal

CHECKS = {
    guard_rings.NAME: guard_rings.check,
    latchup.NAME:     latchup.check,
    wide_metal.NAME:  wide_metal.check,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.checks.run")
    parser.add_argument("folder", nargs="?", default="build/gds")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    files = sorted(folder.glob("*.gds")) if folder.is_dir() else []
    if not files:
        print(f"checks {folder} error=no_gds")
        print(f"  no *.gds in {folder}")
        return checks.ERROR

    failed = 0
    for path in files:
        status = checks.PASS
        for name, check in CHECKS.items():
            status = max(status, checks.run_one(name, check, path))
        failed += status != checks.PASS
    print(f"checks {folder} files={len(files)} failed={failed}")
    return checks.VIOLATION if failed else checks.PASS


if __name__ == "__main__":
    checks.exit_with(main(sys.argv[1:]))
