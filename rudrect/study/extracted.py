# ============================================================================
# extracted.py    last stage of the sizing search, on extracted layouts
# ============================================================================
import argparse
import json
import math
import pathlib
import shutil
import subprocess
import sys

from rudrect import sizing
from rudrect.blocks import rectifier
from rudrect.study import closure, point, prelayout, search

CELL      = "rectifier"
EXTRACTED = pathlib.Path("build/extracted") / f"{CELL}.spice"
LIMITS    = "signoff/rectifier.limits.toml"
STEP      = 0.075       # the step at which the full search ended


class StageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout and extraction of one candidate
# ----------------------------------------------------------------------------
def config_text(folder):
    """Configuration that names the candidate's layout and schematic for
    `signoff extract`; the limits are the project's."""
    return "\n".join([
        f"# written by rudrect.study.extracted for one candidate layout",
        f'include = "{LIMITS}"',
        "[library]",
        f'cells      = ["{CELL}"]',
        f'layout     = "{folder.as_posix()}/{{cell}}.gds"',
        f'schematic  = "{folder.as_posix()}/{{cell}}.spice"',
        'parasitics = "rc"',
        "density    = false",
        "[[cell]]",
        f'name  = "{CELL}"',
        'ports = "IN OUT GND"',
        "",
    ])


def read_extracted(path):
    """Text of an extracted netlist; one that is missing or holds no rectifier
    subcircuit fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StageError(f"{path}: signoff extract wrote no netlist")
    text = path.read_text()
    heads = [line.split()[:2] for line in text.splitlines()
             if line.lower().startswith(".subckt")]
    if [".subckt", CELL] not in [[word.lower() for word in head] for head in heads]:
        raise StageError(f"{path}: no .subckt {CELL} in the extracted netlist")
    if not any(line[:1].upper() == "X" for line in text.splitlines()):
        raise StageError(f"{path}: the extracted netlist holds no device")
    return text


def area_um2(path, cell="active_diode"):
    """Bounding box of cell in a GDS, as signoff's area figure takes it."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    found = layout.cell(cell)
    if found is None:
        raise StageError(f"{path}: no cell {cell}")
    box = found.dbbox()
    return box.width() * box.height()


def extract(devices, folder, run=subprocess.run):
    """Draws the candidate, writes its schematic netlist and extracts it; returns
    (netlist text, active_diode area). Runs from the project's root."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        rectifier.write(folder / f"{CELL}.gds", CELL, devices)
        (folder / f"{CELL}.spice").write_text(point.netlist_text(devices))
    except ValueError as error:
        raise StageError(f"sizes the generators refuse: {error}")
    config = folder / "config.toml"
    config.write_text(config_text(folder))
    if EXTRACTED.exists():
        EXTRACTED.unlink()
    try:
        result = run(["signoff", "extract", str(config), CELL], capture_output=True, text=True,
                     timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StageError(f"signoff extract did not run: {error}")
    (folder / "extract.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StageError(f"signoff extract exit {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()[-300:]}")
    text = read_extracted(EXTRACTED)
    (folder / "extracted.spice").write_text(text)
    return text, area_um2(folder / f"{CELL}.gds")


# ----------------------------------------------------------------------------
# Objective on extracted netlists
# ----------------------------------------------------------------------------
FAILED = ("extract", "failed")


def prelaid(text):
    return prelayout.with_prelayout(text)[0]


class ExtractedObjective(search.Objective):
    """The search's objective, where each point runs on the netlist that
    signoff extract writes for its layout, as extracted and with the kit's
    pre-layout device capacitance. A point whose layout does not extract
    scores -inf at FAILED; layouts are extracted once per size."""

    FAILED = FAILED

    def __init__(self, folder, workers, crossings=False, samples=0, log=print,
                 extract_one=None, both=True):
        variants = {"": search.same, "_pre": prelaid} if both else None
        super().__init__(pathlib.Path(folder) / "runs", workers, crossings, samples, variants)
        self.layouts = pathlib.Path(folder) / "layouts"
        self.log = log
        self.extract_one = extract_one or extract
        self.cache = {}             # sizes as json: (label, netlist, area) or (label, error)

    def netlist(self, label, devices):
        key = search.key(devices)
        if key not in self.cache:
            index = len(self.cache)
            try:
                text, area = self.extract_one(devices, self.layouts / f"layout_{index}")
                self.cache[key] = (label, text, area)
                self.log(f"extracted {label} as layout_{index}: active_diode {area:.1f} um2")
            except StageError as error:
                self.cache[key] = (label, error)
                self.log(f"extracted {label} as layout_{index}: failed: {error}")
        found = self.cache[key]
        if len(found) != 3:
            raise point.PointError(str(found[1]))
        return found[1]

    def follow(self, result):
        if not result:
            raise StageError("the kept point does not extract")
        super().follow(result)


def locked_least(objective, result):
    """Least margin over the binding rows at the locked corners on every
    netlist variant, as the specification states them (without the search's
    1 point)."""
    conditions = [condition for condition in objective.conditions()
                  if objective.base[condition.name][0] in point.LOCKED]
    return closure.worst(closure.margins(result, conditions))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.extracted")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--limit", type=int, default=2000, help="most bench runs")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/extracted")
    parser.add_argument("--out", default="build/study/extracted.json")
    parser.add_argument("--crossings", action="store_true",
                        help="the search's objective with the crossings and their samples")
    parser.add_argument("--signed-only", action="store_true",
                        help="run only the netlist as extracted, without pre-layout caps")
    parser.add_argument("--set", dest="settings", action="append", default=[],
                        metavar="ROLE.KEY=VALUE", help="start from the record with these changes")
    args = parser.parse_args(argv)

    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    try:
        if not pathlib.Path(LIMITS).is_file():
            raise StageError(f"run from the project's root: no {LIMITS}")
        revision = point.commit()
        samples = closure.samples_of(closure.mismatch_plan()) if args.crossings else 0
        objective = ExtractedObjective(args.folder, args.workers, args.crossings, samples,
                                       log, both=not args.signed_only)
        start = search.with_rated_lengths(sizing.change(sizing.load(), args.settings))
        saved = EXTRACTED.read_bytes() if EXTRACTED.is_file() else None
        try:
            best, best_score, runs = search.search(start, objective, args.rounds, args.step,
                                                   args.limit, log)
        finally:
            if saved is not None:
                EXTRACTED.write_bytes(saved)
        final = best_score
        least, place = locked_least(objective, objective.full_results[search.key(best)])
        area = objective.cache[search.key(best)][2]
        log(f"kept point: {final:+.3f}; at the locked corners {least:+.3f} at {place}; "
            f"active_diode {area:.1f} um2")
    except (StageError, search.SearchError, closure.PlanError, prelayout.PrelayoutError,
            sizing.RecordError, point.PointError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    command = "python3 -m rudrect.study.extracted " + " ".join(
        sys.argv[1:] if argv is None else argv)
    pathlib.Path(args.out).write_text(json.dumps({
        "command": command.strip(), "commit": revision, "score": final,
        "runs": objective.runs, "devices": best, "locked": least,
        "area_um2": area, "layouts": len(objective.cache),
        "log": lines}, indent=2, allow_nan=False))
    log(f"best {final:+.3f} after {objective.runs} bench runs on "
        f"{len(objective.cache)} extracted layouts, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
