# ============================================================================
# crossings.py    rect bench at the crossings of the operating range
# ============================================================================
import argparse
import csv
import pathlib
import re
import subprocess
import sys

from rudrect import sizing
from rudrect.study import closure, point

RHIGH = {"wcs": 1700, "bcs": 1020}      # ohm per square, cornerRES.lib
RPPD  = {"wcs": 286, "bcs": 234}


def split(rhigh, rppd):
    return (("rsh_rhigh", RHIGH[rhigh]), ("rsh_rppd", RPPD[rppd]))


C = point.Condition
CROSSINGS = [
    C("slow_cold",          "ss", -40, "wcs", "wcs", 2.0),
    C("slow_cold_1v8",      "ss", -40, "wcs", "wcs", 1.8),
    C("fast_hot_1v8",       "ff", 125, "bcs", "bcs", 1.8),
    C("sf_cold",            "sf", -40, "wcs", "wcs", 2.0),
    C("fs_cold",            "fs", -40, "wcs", "wcs", 2.0),
    C("sf_hot",             "sf", 125, "bcs", "bcs", 2.0),
    C("fs_hot",             "fs", 125, "bcs", "bcs", 2.0),
    C("ss_hot_bcs",         "ss", 125, "bcs", "bcs", 2.0),
    C("ff_cold_wcs",        "ff", -40, "wcs", "wcs", 2.0),
    C("ss_hot_1v8",         "ss", 125, "wcs", "wcs", 1.8),
    C("sf_hot_1v8",         "sf", 125, "wcs", "wcs", 1.8),
    C("fs_cold_split",      "fs", -40, "wcs", "bcs", 2.0, params=split("wcs", "bcs")),
    C("ss_hot_split",       "ss", 125, "wcs", "wcs", 2.0, params=split("bcs", "wcs")),
    C("ff_cold_2v2",        "ff", -40, "bcs", "bcs", 2.2),
    C("ss_hot_2v2",         "ss", 125, "wcs", "wcs", 2.2),
]
# mismatch rows: (bound, sense) of the locked row whose figure they hold
MC_ROWS = {f"{row}_mc": closure.ROWS[row][2:] for row in ("pce_13m56", "reverse_13m56")}
SAMPLE  = re.compile(r"^(\w+) freq=\S+ sample (\d+)$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Worst mismatch sample of a sign-off run
# ----------------------------------------------------------------------------
def worst_sample(path):
    """(corner, sample, row, margin) of the least margin over the mismatch rows
    of a signoff values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no values table")
    worst = None
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in MC_ROWS:
                continue
            match = SAMPLE.match(line["where"] or "")
            if not match:
                raise CrossingError(f"{path}: '{line['where']}' names no sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: value '{line['value']}' does not parse")
            bound, sense = MC_ROWS[line["row"]]
            margin = closure.margin(value, bound, sense)
            if worst is None or margin < worst[3]:
                worst = (match.group(1), int(match.group(2)), line["row"], margin)
    if worst is None:
        raise CrossingError(f"{path}: no mismatch sample")
    return worst


# ----------------------------------------------------------------------------
# Runs and report
# ----------------------------------------------------------------------------
def jobs(devices, sample, netlist=None):
    """Every crossing at both frequencies, without mismatch and with the
    sample; on netlist (an extracted one) where it is given."""
    tail = () if netlist is None else (netlist,)
    found = []
    for condition in CROSSINGS:
        for freq in closure.FREQS:
            found.append(((condition.name, 0, freq), devices, condition, freq) + tail)
            mismatched = point.Condition(**{**condition.__dict__, "sample": sample})
            found.append(((condition.name, sample, freq), devices, mismatched, freq) + tail)
    return found


def cell(result, figure, bound=None, sense=None):
    if not isinstance(result, dict):
        return "failed"
    value = result[figure]
    text = f"{value:.2f}"
    if bound is not None and closure.margin(value, bound, sense) < 0:
        text += " (missed)"
    return text


def report_rows(results, sample):
    """One row per crossing and sample: figures at both frequencies."""
    rows = []
    for condition in CROSSINGS:
        for number in (0, sample):
            slow = results[(condition.name, number, 13.56e6)]
            fast = results[(condition.name, number, 27.12e6)]
            rows.append([
                condition.name + (f", sample {number}" if number else ""),
                f"{condition.process}, {condition.temp:g} C, {condition.res}"
                + ("" if not condition.params else " (" + ", ".join(
                    f"{name} {value}" for name, value in condition.params) + ")")
                + f", {condition.vdd:g} V",
                cell(slow, "pce", 75, "min"), cell(slow, "vce", 82, "min"),
                cell(slow, "reverse_pct", 5, "max"), cell(fast, "pce", 65, "min"),
                cell(fast, "reverse_pct"), cell(slow, "vgate_max"),
            ])
    return rows


LIMITS = [("pce 13.56", "at least 75 %"), ("vce 13.56", "at least 82 %"),
          ("reverse 13.56", "at most 5 %"), ("pce 27.12", "at least 65 %"),
          ("reverse 27.12", "at most 5 %, stretch"), ("vgate_max", "at most 3.3 V, stretch")]


def rst(rows, header, sample, command, revision, extracted=False):
    """The crossings report, generated from one run."""
    title = "rudrect-primitives: crossings study" + (", extracted" if extracted else "")
    name = "crossings_extracted.rst" if extracted else "crossings.rst"
    netlist = ("the extracted netlist of the rectifier that ``signoff extract`` wrote"
               if extracted else "the schematic of the active diode")
    lines = [
        ".. " + "=" * 75,
        f".. {name}    rect bench at the crossings of the operating range",
        ".. " + "=" * 75,
        ".. generated by python3 -m rudrect.study.crossings --rst; rerun it, never edit",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        f"The rect bench runs {netlist} at the crossings of",
        "the operating range that the locked corners leave out, at 13.56 and",
        "27.12 MHz, each once without mismatch and once with the mismatch sample",
        f"that held the least margin in the sign-off run (sample {sample}). The",
        "split-resistor crossings set the rhigh and rppd sheet resistances apart.",
        f"The table was made at commit {revision} by ``{command}``.",
        "",
        "",
        "1. Limits",
        "=========",
        "",
        "The columns are held to the limits listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Column",
        "     - Limit",
    ]
    for name, limit in LIMITS:
        lines += [f"   * - {name}", f"     - {limit}"]
    lines += ["", "", "2. Figures", "==========", "",
              "A figure past its limit is marked missed. Stretch rows are not marked.",
              "", ".. list-table::", "   :header-rows: 1", ""]
    for index, name in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + name)
    for row in rows:
        for index, value in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + value)
    return "\n".join(lines) + "\n"


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.crossings")
    parser.add_argument("--values", default="build/signoff/rectifier/spec/values.csv",
                        help="values.csv of the sign-off run that names the worst sample")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/crossings")
    parser.add_argument("--out", default="build/study/crossings.csv")
    parser.add_argument("--rst", help="also write the report here")
    parser.add_argument("--netlist", help="run this extracted netlist in place of the "
                        "schematic written from the record")
    args = parser.parse_args(argv)

    try:
        corner, sample, row, margin = worst_sample(args.values)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"worst mismatch sample: {corner} sample {sample} ({row}, margin {margin:+.2f})")
    netlist = None
    if args.netlist:
        path = pathlib.Path(args.netlist)
        if not path.is_file():
            print(f"crossings: {path}: no netlist", file=sys.stderr)
            return 1
        netlist = path.read_text()
    results = point.run_many(jobs(sizing.load(), sample, netlist), pathlib.Path(args.folder),
                             args.workers)
    rows = report_rows(results, sample)
    header = ["crossing", "condition", "pce 13.56", "vce 13.56", "reverse 13.56",
              "pce 27.12", "reverse 27.12", "vgate_max"]
    with open(args.out, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)
    for row in rows:
        print(" | ".join(row))
    if args.rst:
        command = "python3 -m rudrect.study.crossings " + " ".join(
            sys.argv[1:] if argv is None else argv)
        pathlib.Path(args.rst).write_text(rst(rows, header, sample, command.strip(), commit(),
                                              extracted=netlist is not None))
    failed = [label for label, result in results.items() if not isinstance(result, dict)]
    for label in failed:
        print(f"failed: {label}: {results[label]}")
    print(f"commit {commit()}, {len(results)} runs, table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
