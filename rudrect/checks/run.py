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


def fail(folder, reason, detail):
    print(f"checks {folder} error={reason}")
    print(f"  {detail}")
    return checks.ERROR


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.checks.run")
    parser.add_argument("folder", nargs="?", default="build/gds")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.folder)
    if folder.is_file():
        return fail(folder, "not_a_folder", f"{folder} is a file, give the folder that holds it")
    if not folder.is_dir():
        return fail(folder, "missing", f"no folder {folder}")
    files = sorted(folder.glob("*.gds"))
    if not files:
        return fail(folder, "no_gds", f"no *.gds in {folder}")

    # Unreadable input outranks a violation, as in the single checks.
    worst = checks.PASS
    failed = errors = 0
    for path in files:
        status = checks.PASS
        for name, check in CHECKS.items():
            status = max(status, checks.run_one(name, check, path))
        failed += status == checks.VIOLATION
        errors += status == checks.ERROR
        worst = max(worst, status)
    print(f"checks {folder} files={len(files)} failed={failed} errors={errors}")
    return worst


if __name__ == "__main__":
    checks.exit_with(main(sys.argv[1:]))
