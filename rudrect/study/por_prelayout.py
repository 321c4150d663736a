# ============================================================================
# por_prelayout.py    power-on reset rows with pre-layout device capacitance
# ============================================================================
# The sign-off's extracted netlist carries pre_layout=0 on every transistor,
# which drops hv gate overlap that Magic does not extract either. The rows
# are run again on that netlist with pre_layout=1, on the sign-off's corners
# and seeds (sample N is .option seed=N with the _mismatch model sections).
import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

from rudrect.study import point, por_crossings, prelayout

COMMAND  = "python3 -m rudrect.study.por_prelayout"
NETLIST  = "build/signoff/por/netlists/por.spice"
LIMITS   = por_crossings.LIMITS
LOCKED   = ("tt", "ss_hot", "ff_cold")
ROWS     = ("trip_rise", "trip_fall", "hysteresis", "trip_rise_mc", "trip_fall_mc", "width",
            "low_ramp", "stall", "brownout", "brownout_width", "glitch", "power_cycle", "iq",
            "iq_low")
UNSHOWN  = ("area", "release_cycles", "release_cycles_1v8", "rail_hold")
SAMPLED  = re.compile(r"^(\w+?)_sample(\d+)$")
TITLE    = "A. Power-on reset rows with the kit's pre-layout device capacitance"


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def prepared(path):
    """(netlist text with pre_layout=1, transistors changed) of the cell por."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist; run signoff run signoff/por.toml first")
    text = path.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+por\s", text, re.MULTILINE | re.IGNORECASE):
        raise StudyError(f"{path}: no subcircuit por")
    try:
        return prelayout.with_prelayout(text)
    except prelayout.PrelayoutError as error:
        raise StudyError(f"{path}: {error}")


# ----------------------------------------------------------------------------
# Corners and rows
# ----------------------------------------------------------------------------
def load_corners(path=LIMITS):
    """{name: Condition} of the locked corners in the limits file."""
    with open(path, "rb") as handle:
        tables = tomllib.load(handle).get("corner", [])
    corners = {}
    for table in tables:
        try:
            corners[table["name"]] = point.Condition(
                table["name"], table["process"], float(table["temp"]), table.get("res", "typ"),
                table.get("cap", "typ"), float(table["vdd"]))
            corners[table["name"]].check()
        except (KeyError, TypeError, ValueError, point.PointError) as error:
            raise StudyError(f"{path}: corner {table.get('name', '?')}: {error!r}")
    missing = [name for name in LOCKED if name not in corners]
    if missing:
        raise StudyError(f"{path}: no corner {', '.join(missing)}")
    return {name: corners[name] for name in LOCKED}


def load_rows(path=LIMITS):
    """Rows that the benches can show; a row of the file that is neither run
    nor left out by name fails, so that a new row is never passed over."""
    with open(path, "rb") as handle:
        names = [spec.get("name") for spec in tomllib.load(handle).get("spec", [])]
    unknown = [name for name in names if name not in ROWS + UNSHOWN]
    if unknown:
        raise StudyError(f"{path}: rows {', '.join(map(str, unknown))} are neither run "
                         "nor left out")
    try:
        rows = por_crossings.load_rows(path, ROWS)
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: {error!r}")
    except por_crossings.StudyError as error:
        raise StudyError(str(error))
    for row in rows:
        if row.samples and (row.samples < 1 or not row.corners):
            raise StudyError(f"{path}: row {row.name} has samples without corners")
        stray = [name for name in row.corners if name not in LOCKED]
        if stray:
            raise StudyError(f"{path}: row {row.name} samples corner {', '.join(stray)}, "
                             "which is not locked")
    return rows


def conditions_of(row, corners):
    """Locked corners of a plain row, or every seeded sample of a mismatch row."""
    if not row.samples:
        return [corners[name] for name in LOCKED]
    return [dataclasses.replace(corners[name], name=f"{name}_sample{sample}", sample=sample)
            for name in row.corners for sample in range(1, row.samples + 1)]


def place(name):
    """(corner, sample) of a condition name; sample 0 is a run without mismatch."""
    match = SAMPLED.match(name)
    return (match.group(1), int(match.group(2))) if match else (name, 0)


def jobs(rows, corners):
    """(condition, run) pairs that the rows need, each once."""
    runs = por_crossings.plan(rows)
    found = {}
    for row in rows:
        for condition in conditions_of(row, corners):
            for run in runs:
                if run.bench == row.bench and run.setting in row.settings:
                    found[(condition.name, run)] = (condition, run)
    return list(found.values())


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def margins(rows, results, corners):
    """Least of each row over its own corners and samples."""
    runs = por_crossings.plan(rows)
    return [por_crossings.least_margin(row, results, runs, conditions_of(row, corners))
            for row in rows]


def value_at(least, results):
    found = results.get((least.crossing, least.run))
    return found.get(least.row.figure) if isinstance(found, dict) else None


def verdict(least):
    if least.margin is None:
        return "failed"
    if least.margin < 0:
        return "stretch missed" if least.row.stretch else "missed"
    return "stretch met" if least.row.stretch else "met"


def misses(found):
    """Binding rows that miss or whose runs gave no value; stretch rows never count."""
    return [least for least in found if not least.row.stretch
            and (least.margin is None or least.margin < 0)]


def shown(least, results):
    row = least.row
    corner, sample = place(least.crossing)
    value = value_at(least, results)
    return [row.name, f"{row.bench}.{row.figure}", row.limit(),
            "failed" if value is None else f"{value:.4g} {row.unit}".strip(),
            "failed" if least.margin is None else f"{least.margin:+.4g} {row.unit}".strip(),
            corner, str(sample) if sample else "",
            least.run.shown() if least.run and least.run.setting else "", verdict(least)]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
HEADER = ["Row", "Figure", "Limit", "Value", "Least margin", "Corner", "Sample", "Setting",
          "Verdict"]


def rst(found, results, failed, changed, netlist, command, revision, file_name):
    lines = [".. " + "=" * 75,
             f".. {file_name}    power-on reset rows with pre-layout device capacitance",
             ".. " + "=" * 75,
             f".. generated by {COMMAND} --rst; rerun it, never edit",
             "", "",
             TITLE, "-" * len(TITLE), "",
             f"Made at commit {revision} by ``{command}`` on {netlist}, with pre_layout=1 "
             f"on its {changed} transistors in place of pre_layout=0. Rows without mismatch "
             f"run at {', '.join(LOCKED[:-1])} and {LOCKED[-1]}, and each mismatch row runs "
             "on its own corners with sample N seeded N, as the sign-off seeds it. A run "
             f"that prints no value fails its row. {len(results)} runs were made and "
             f"{failed} failed.", "",
             "The least margin of each row is listed below, with the corner, sample and "
             "setting where it lies. Stretch rows are shown but never fail the study.", ""]
    lines += por_crossings.list_table(HEADER, [shown(least, results) for least in found])
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", default=NETLIST,
                        help="netlist of cell por that signoff run signoff/por.toml extracted")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/study/por_prelayout")
    parser.add_argument("--rst", default="build/study/por_prelayout.rst")
    args = parser.parse_args(argv)

    try:
        if args.workers < 1:
            raise StudyError(f"--workers {args.workers}: at least one is needed")
        netlist, changed = prepared(args.netlist)
        corners = load_corners()
        rows = load_rows()
    except (StudyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"por_prelayout: {error}", file=sys.stderr)
        return 1
    planned = jobs(rows, corners)
    print(f"por_prelayout: {len(planned)} runs on {args.netlist} with pre_layout=1 on "
          f"{changed} transistors, {args.workers} at a time", flush=True)

    results = por_crossings.run_jobs(planned, args.folder, netlist, args.workers)
    failed = [error for error in results.values() if not isinstance(error, dict)]
    found = margins(rows, results, corners)

    # written also after a failed run, whose rows read failed
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    path = pathlib.Path(args.rst)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = rst(found, results, len(failed), changed, args.netlist, command,
               por_crossings.commit(), path.name)
    path.write_text(text)
    print(text)

    for error in failed:
        print(f"por_prelayout: failed: {error}", file=sys.stderr)
    for least in misses(found):
        row = least.row
        corner, sample = place(least.crossing)
        where = corner + (f", sample {sample}" if sample else "")
        if least.run and least.run.setting:
            where += f", {least.run.shown()}"
        what = ("gave no value" if least.margin is None
                else f"missed {row.limit()} with {value_at(least, results):.4g} {row.unit}")
        print(f"por_prelayout: {row.name} {what.strip()} at {where}", file=sys.stderr)
    return 1 if failed or misses(found) else 0


if __name__ == "__main__":
    sys.exit(main())
