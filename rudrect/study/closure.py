# ============================================================================
# closure.py    binding rows of sizing variants at the locked corners
# ============================================================================
import argparse
import math
import pathlib
import sys
import tomllib

from rudrect import sizing
from rudrect.study import point

FREQS  = (13.56e6, 27.12e6)
LIMITS = "signoff/rectifier.limits.toml"

# binding rows: (figure, frequency, bound, sense)
ROWS = {
    "pce_13m56":     ("pce", 13.56e6, 75.0, "min"),
    "vce_13m56":     ("vce", 13.56e6, 82.0, "min"),
    "pce_27m12":     ("pce", 27.12e6, 65.0, "min"),
    "reverse_13m56": ("reverse_pct", 13.56e6, 5.0, "max"),
}


class PlanError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Mismatch plan of the specification
# ----------------------------------------------------------------------------
def mismatch_plan(path=LIMITS):
    """{row: (samples, corners, locked row)} of every mismatch row of the
    limits file. Each mismatch row must hold the figure, frequency and bound
    of one binding row, so that the studies can judge it by that row."""
    path = pathlib.Path(path)
    try:
        spec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PlanError(f"{path}: no limits file")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: does not parse ({error})")
    plan = {}
    for entry in spec.get("spec", []):
        if "samples" not in entry:
            continue
        name = entry.get("name", "?")
        samples, corners = entry["samples"], entry.get("corners")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
            raise PlanError(f"{path}: {name} samples {samples!r} is no positive count")
        if not corners or any(corner not in point.LOCKED for corner in corners):
            raise PlanError(f"{path}: {name} corners {corners!r} are not locked corners")
        figure = entry.get("figure", "").removeprefix("rect.")
        freq = entry.get("at", {}).get("freq")
        sense = "min" if "min" in entry else "max" if "max" in entry else None
        matches = [row for row, (row_figure, row_freq, bound, row_sense) in ROWS.items()
                   if (row_figure, row_freq, row_sense) == (figure, freq, sense)
                   and bound == entry.get(sense)]
        if len(matches) != 1:
            raise PlanError(f"{path}: {name} holds no binding row's figure and bound")
        plan[name] = (samples, tuple(corners), matches[0])
    if not plan:
        raise PlanError(f"{path}: no mismatch row")
    return plan


def samples_of(plan):
    """The one sample count of a plan; rows that differ fail."""
    counts = {samples for samples, _, _ in plan.values()}
    if len(counts) != 1:
        raise PlanError(f"mismatch rows ask for different sample counts {sorted(counts)}")
    return counts.pop()


def margin(value, bound, sense):
    return value - bound if sense == "min" else bound - value


def margins(results, conditions):
    """Margin of every row at every condition; a failed run has none."""
    table = {}
    for row, (figure, freq, bound, sense) in ROWS.items():
        for condition in conditions:
            found = results.get((condition.name, freq))
            if isinstance(found, dict) and figure in found:
                if not math.isfinite(found[figure]):
                    raise PlanError(f"{figure} = {found[figure]} at {condition.name}, "
                                    f"{freq / 1e6:g} MHz is not a finite number")
                table[(row, condition.name)] = margin(found[figure], bound, sense)
            else:
                table[(row, condition.name)] = None
    return table


def worst(table):
    """Least margin and where; a missing figure counts as the worst, and a
    margin that is not a finite number fails."""
    if not table:
        raise PlanError("no margin to take the least of")
    missing = [place for place, value in table.items() if value is None]
    if missing:
        return float("-inf"), missing[0]
    for place, value in table.items():
        if not math.isfinite(value):
            raise PlanError(f"margin {value} at {place} is not a finite number")
    place = min(table, key=table.get)
    return table[place], place


def evaluate(variants, conditions, folder, workers):
    jobs = []
    for label, devices in variants.items():
        for condition in conditions:
            for freq in FREQS:
                jobs.append(((label, condition.name, freq), devices, condition, freq))
    found = point.run_many(jobs, folder, workers)
    grouped = {label: {} for label in variants}
    for (label, name, freq), result in found.items():
        grouped[label][(name, freq)] = result
    return grouped


def table_lines(label, results, conditions):
    lines = []
    for condition in conditions:
        cells = []
        for freq in FREQS:
            result = results[(condition.name, freq)]
            if isinstance(result, dict):
                cells.append(f"{freq / 1e6:6.2f} MHz pce {result['pce']:6.2f} "
                             f"vce {result['vce']:6.2f} rev {result['reverse_pct']:5.2f}")
            else:
                cells.append(f"{freq / 1e6:6.2f} MHz failed: {result}")
        lines.append(f"{label:10s} {condition.name:8s} " + " | ".join(cells))
    least, place = worst(margins(results, conditions))
    lines.append(f"{label:10s} worst margin {least:+.2f} at {place[0]} {place[1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.closure")
    parser.add_argument("--variant", action="append", default=[], metavar="LABEL:SETTINGS",
                        help="LABEL:ROLE.KEY=VALUE,ROLE.KEY=VALUE applied to the record")
    parser.add_argument("--sweep", help="ROLE.KEY=V1,V2,... one variant per value")
    parser.add_argument("--base", action="store_true", help="also run the record as it is")
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--folder", default="build/study/closure")
    args = parser.parse_args(argv)

    record = sizing.load()
    variants = {}
    if args.base or not (args.variant or args.sweep):
        variants["record"] = record
    for text in args.variant:
        label, _, settings = text.partition(":")
        variants[label] = sizing.change(record, [s for s in settings.split(",") if s])
    if args.sweep:
        target, _, values = args.sweep.partition("=")
        for value in values.split(","):
            variants[f"{target}={value}"] = sizing.change(record, [f"{target}={value}"])

    conditions = list(point.LOCKED.values())
    results = evaluate(variants, conditions, pathlib.Path(args.folder), args.workers)
    for label in variants:
        print("\n".join(table_lines(label, results[label], conditions)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
