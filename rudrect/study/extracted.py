# ============================================================================
# extracted.py    last stage of the sizing search, on extracted layouts
# ============================================================================
# Candidates around the chosen point are drawn with the project's generators,
# extracted by `signoff extract` and scored on the extracted netlist with the
# objective of the search. The candidate with the best least margin after
# extraction is kept.
import argparse
import json
import math
import pathlib
import shutil
import subprocess
import sys

from rudrect import sizing
from rudrect.blocks import rectifier
from rudrect.study import closure, point, search
from rudrect.study import crossings as crossings_module

CELL      = "rectifier"
EXTRACTED = pathlib.Path("build/extracted") / f"{CELL}.spice"
LIMITS    = "signoff/rectifier.limits.toml"
STEP      = 0.075       # the step at which the full search ended
FIGURES   = ("pce", "vce", "reverse_pct")


class StageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def candidates(devices, step, names):
    """The chosen point as 'record' and each named variable moved up and down
    by step; a move that lands on a point already listed is left out."""
    unknown = [name for name in names if name not in search.VARIABLES]
    if unknown:
        raise StageError(f"no variable {', '.join(unknown)} (known: "
                         f"{' '.join(search.VARIABLES)})")
    found = {"record": devices}
    for name in names:
        for factor in (1 + step, 1 / (1 + step)):
            candidate = search.moved(devices, name, factor)
            if candidate not in found.values():
                found[f"{name}*{factor:.3f}"] = candidate
    return found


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
# Choice
# ----------------------------------------------------------------------------
def choose(scores):
    """Label of the greatest score; 'record' wins a tie, and a failed
    candidate (score -inf) is never chosen over one that ran."""
    if not scores:
        raise StageError("no candidate was scored")
    best = max(score for score, _ in scores.values())
    if best == float("-inf"):
        raise StageError("every candidate failed")
    if "record" in scores and scores["record"][0] == best:
        return "record"
    return next(label for label, (score, _) in scores.items() if score == best)


def locked_least(result):
    """Least margin over the binding rows at the locked corners, as the
    specification states them (without the search's 1 point)."""
    return closure.worst(closure.margins(result, list(point.LOCKED.values())))


def stage(start, step, names, objective, folder, log):
    """Extracts every candidate and scores it; returns the output record."""
    points = candidates(start, step, names)
    netlists, areas, failed = {}, {}, {}
    for index, (label, devices) in enumerate(points.items()):
        try:
            netlists[label], areas[label] = extract(devices, folder / f"layout_{index}")
            log(f"extracted {label:12s} active_diode {areas[label]:.1f} um2")
        except StageError as error:
            failed[label] = str(error)
            log(f"extracted {label:12s} failed: {error}")
    if "record" in failed:
        raise StageError(f"the chosen point does not extract: {failed['record']}")
    ran = {label: points[label] for label in netlists}
    # the record alone first, to find the worst crossing where the sample runs
    scores, results = objective.evaluate({"record": ran["record"]}, full=("record",),
                                         netlists=netlists)
    objective.follow(results["record"])
    scores, results = objective.evaluate(ran, full=tuple(ran), netlists=netlists)
    for label in failed:
        scores[label] = (float("-inf"), ("extract", label))
    chosen = choose(scores)
    table = {}
    for label in points:
        entry = {"devices": points[label], "score": scores[label][0],
                 "where": list(scores[label][1]), "area_um2": areas.get(label)}
        if label in results:
            least, place = locked_least(results[label])
            entry.update(locked=least, locked_where=list(place), figures={
                f"{name} {freq:g}": {figure: value.get(figure) for figure in FIGURES}
                for (name, freq), value in results[label].items() if isinstance(value, dict)})
        else:
            entry.update(locked=float("-inf"), locked_where=["extract", label],
                         error=failed[label])
        table[label] = entry
        log(f"candidate {label:12s} {entry['score']:+.3f} at {tuple(entry['where'])}, "
            f"locked {entry['locked']:+.3f} at {tuple(entry['locked_where'])}")
    log(f"kept {chosen} at {scores[chosen][0]:+.3f}")
    return chosen, table


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def describe(devices):
    parts = []
    for role, size in devices.items():
        if role.startswith("M"):
            parts.append(f"{role} {size['w']:g}/{size['l']:g} um in {size['ng']}")
        elif role.startswith("Rb"):
            parts.append(f"{role} {size['model']} {size['ohms'] / 1e3:g} kOhm")
    return ", ".join(parts)


def number(value):
    return "failed" if value is None or math.isinf(value) else f"{value:+.3f}"


def report(text):
    """Stage result (json text) as the appendix of doc/sizing.rst."""
    found = json.loads(text)
    if not found.get("candidates") or found.get("chosen") not in found["candidates"]:
        raise StageError("the stage result names no candidates or no kept candidate")
    lines = [
        ".. " + "=" * 75,
        ".. sizing_extracted.rst    last stage of the sizing search, after extraction",
        ".. " + "=" * 75,
        ".. generated by python3 -m rudrect.study.extracted --report; rerun it, never edit",
        "", "",
        "B. Candidates after extraction",
        "------------------------------", "",
        f"The stage was run at commit {found['commit']} by ``{found['command']}``. It drew "
        f"{len(found['candidates'])} candidate layouts, extracted each with ``signoff "
        f"extract`` and took {found['runs']} bench runs on the extracted netlists. It kept "
        f"'{found['chosen']}' at a least margin of {number(found['score'])} points with "
        f"{describe(found['devices'])}.", "",
        "The score is the search's objective on the extracted netlist; the locked "
        "column is the least margin over the binding rows at tt, ss_hot and ff_cold "
        "as the specification states them.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Candidate", "     - Area (um2)", "     - Score", "     - Where",
        "     - Locked", "     - Where",
    ]
    for label, entry in found["candidates"].items():
        area = entry.get("area_um2")
        lines += [f"   * - {label}", f"     - {area:.1f}" if area else "     - failed",
                  f"     - {number(entry['score'])}", f"     - {' '.join(entry['where'])}",
                  f"     - {number(entry['locked'])}",
                  f"     - {' '.join(entry['locked_where'])}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.extracted")
    parser.add_argument("--step", type=float, default=STEP)
    parser.add_argument("--variables", default=",".join(search.VARIABLES),
                        help="comma-separated variables moved up and down by step")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/extracted")
    parser.add_argument("--out", default="build/study/extracted.json")
    parser.add_argument("--crossings", action="store_true",
                        help="the search's objective with the crossings and the worst sample")
    parser.add_argument("--values", default="build/signoff/rectifier/spec/values.csv",
                        help="values.csv of the sign-off run that names the worst sample")
    parser.add_argument("--set", dest="settings", action="append", default=[],
                        metavar="ROLE.KEY=VALUE", help="start from the record with these changes")
    parser.add_argument("--report", nargs=2, metavar=("JSON", "OUT"),
                        help="write the report of a finished stage and stop")
    args = parser.parse_args(argv)

    try:
        if args.report:
            source, out = args.report
            pathlib.Path(out).write_text(report(pathlib.Path(source).read_text()))
            print(f"wrote {out}")
            return 0
        if not pathlib.Path(LIMITS).is_file():
            raise StageError(f"run from the project's root: no {LIMITS}")
        revision = crossings_module.commit()
        lines = []

        def log(text):
            print(text, flush=True)
            lines.append(text)

        mc_sample = None
        if args.crossings:
            corner, mc_sample, row, margin = crossings_module.worst_sample(args.values)
            log(f"worst mismatch sample {mc_sample} ({corner}, {row}, margin {margin:+.2f})")
        objective = search.Objective(pathlib.Path(args.folder) / "runs", args.workers,
                                     args.crossings, mc_sample)
        start = sizing.change(sizing.load(), args.settings)
        names = [name for name in args.variables.split(",") if name]
        saved = EXTRACTED.read_bytes() if EXTRACTED.is_file() else None
        try:
            chosen, table = stage(start, args.step, names, objective,
                                  pathlib.Path(args.folder), log)
        finally:
            if saved is not None:
                EXTRACTED.write_bytes(saved)
    except (StageError, crossings_module.CrossingError, sizing.RecordError,
            point.PointError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    command = "python3 -m rudrect.study.extracted " + " ".join(
        sys.argv[1:] if argv is None else argv)
    pathlib.Path(args.out).write_text(json.dumps({
        "command": command.strip(), "commit": revision, "score": table[chosen]["score"],
        "runs": objective.runs, "chosen": chosen, "devices": table[chosen]["devices"],
        "candidates": table, "log": lines}, indent=2))
    log(f"kept {chosen}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
