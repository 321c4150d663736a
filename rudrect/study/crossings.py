# ============================================================================
# crossings.py    rect bench at the crossings of the operating range
# ============================================================================
import argparse
import csv
import dataclasses
import pathlib
import sys

from rudrect import sizing
from rudrect.bench import rect
from rudrect.study import closure, point, prelayout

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


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
NETLISTS = {
    "schematic": ("crossings.rst", "",
                  "the schematic of the active diode written from the sizing record"),
    "extracted": ("crossings_extracted.rst", ", extracted",
                  "the extracted netlist of the rectifier that the sign-off run wrote"),
    "prelayout": ("crossings_prelayout.rst", ", extracted with pre-layout caps",
                  "the extracted netlist of the rectifier that the sign-off run wrote, "
                  "with pre_layout=1 on every transistor"),
}
# columns: (header, frequency, figure, bound, sense); a column without bound is stretch
COLUMNS = [
    ("pce 13.56",     13.56e6, "pce",         75.0, "min"),
    ("vce 13.56",     13.56e6, "vce",         82.0, "min"),
    ("reverse 13.56", 13.56e6, "reverse_pct", 5.0,  "max"),
    ("pce 27.12",     27.12e6, "pce",         65.0, "min"),
    ("reverse 27.12", 27.12e6, "reverse_pct", None, None),
    ("vgate_max",     13.56e6, "vgate_max",   None, None),
]
SETTLE = rect.SETTLED / 1.8 * 100      # points of VCE at 1.8 V left by the settling of OUT


def jobs(devices, samples, netlist=None):
    """Every crossing at both frequencies, without mismatch and with each
    sample from 1 to samples; on netlist (an extracted one) where it is given."""
    tail = () if netlist is None else (netlist,)
    found = []
    for condition in CROSSINGS:
        for freq in closure.FREQS:
            for sample in range(samples + 1):
                run = dataclasses.replace(condition, sample=sample)
                found.append(((condition.name, sample, freq), devices, run, freq) + tail)
    return found


def value_of(results, name, sample, freq, figure):
    """A figure of one run; a failed run or a missing figure is None."""
    found = results.get((name, sample, freq))
    if not isinstance(found, dict) or figure not in found:
        return None
    return found[figure]


def worst_over_samples(results, name, samples, column):
    """(value, sample) of the least margin over samples 1 to samples, or of the
    greatest value for a stretch column; a failed run is the worst."""
    header, freq, figure, bound, sense = column
    worst = None
    for sample in range(1, samples + 1):
        value = value_of(results, name, sample, freq, figure)
        if value is None:
            return None, sample
        rank = value if bound is None else -closure.margin(value, bound, sense)
        if worst is None or rank > worst[0]:
            worst = (rank, value, sample)
    return worst[1], worst[2]


def cell(value, column, sample=None):
    if value is None:
        return "failed" + (f" (sample {sample})" if sample else "")
    header, freq, figure, bound, sense = column
    text = f"{value:.2f}" + (f" (s{sample})" if sample else "")
    if bound is not None and closure.margin(value, bound, sense) < 0:
        text += " missed"
    return text


def describe(condition):
    return (f"{condition.process}, {condition.temp:g} C, {condition.res}"
            + ("" if not condition.params else " (" + ", ".join(
                f"{name} {value}" for name, value in condition.params) + ")")
            + f", {condition.vdd:g} V")


def report_rows(results, samples):
    """Two rows per crossing: without mismatch, and the worst sample of each
    column."""
    rows = []
    for condition in CROSSINGS:
        rows.append([condition.name, describe(condition)] + [
            cell(value_of(results, condition.name, 0, column[1], column[2]), column)
            for column in COLUMNS])
        worst = [worst_over_samples(results, condition.name, samples, column)
                 for column in COLUMNS]
        rows.append([f"{condition.name}, worst of {samples} samples", ""] + [
            cell(value, column, sample) for (value, sample), column in zip(worst, COLUMNS)])
    return rows


def least_margins(results, samples):
    """{column header: (margin, crossing, sample)} of every bound column, least
    over the crossings, without mismatch (sample 0) and with each sample."""
    least = {}
    for column in COLUMNS:
        header, freq, figure, bound, sense = column
        if bound is None:
            continue
        for condition in CROSSINGS:
            for sample in range(samples + 1):
                value = value_of(results, condition.name, sample, freq, figure)
                margin = float("-inf") if value is None else closure.margin(value, bound,
                                                                           sense)
                if header not in least or margin < least[header][0]:
                    least[header] = (margin, condition.name, sample)
    return least


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def rst(rows, least, samples, command, revision, netlist="schematic"):
    """The crossings report, generated from one run."""
    name, suffix, what = NETLISTS[netlist]
    title = "rudrect-primitives: crossings study" + suffix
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
        f"The rect bench runs {what} at the crossings of the operating range that",
        "the locked corners leave out, at 13.56 and 27.12 MHz, once without",
        f"mismatch and once with each of the {samples} mismatch samples that the",
        "specification configures. The split-resistor crossings set the rhigh and",
        f"rppd sheet resistances apart. The table was made at commit {revision} by",
        f"``{command}``.",
        "",
        "",
        "1. Least margins",
        "================",
        "",
        "The least margin of each bound column over every crossing is listed",
        f"below. The rect bench settles OUT to {rect.SETTLED * 1e3:g} mV, about {SETTLE:.3f} "
        "point of VCE at",
        "1.8 V, so a margin smaller than that is not resolved by the bench.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Column",
        "     - Limit",
        "     - Least margin",
        "     - Crossing",
        "     - Sample",
    ]
    for header, freq, figure, bound, sense in COLUMNS:
        if bound is None:
            continue
        margin, crossing, sample = least[header]
        limit = f"at {'least' if sense == 'min' else 'most'} {bound:g} %"
        lines += [f"   * - {header}", f"     - {limit}", f"     - {margin:+.2f}",
                  f"     - {crossing}", f"     - {sample if sample else 'none'}"]
    lines += ["", "", "2. Figures", "==========", "",
              "Each crossing has a row without mismatch and a row that gives, for each",
              "column, the worst of the samples with its number. A figure past its limit",
              "is marked missed. The reverse charge at 27.12 MHz and the gate stress",
              "are stretch rows and are not marked.",
              "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["crossing", "condition"] + [column[0] for column in COLUMNS]
    for row in [header] + rows:
        for index, value in enumerate(row):
            prefix = "   * -" if index == 0 else "     -"
            lines.append(prefix + (f" {value}" if value else ""))
    return "\n".join(lines) + "\n"


commit = point.commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.crossings")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/crossings")
    parser.add_argument("--out", default="build/study/crossings.csv")
    parser.add_argument("--rst", help="also write the report here")
    parser.add_argument("--netlist", help="run this extracted netlist in place of the "
                        "schematic written from the record")
    parser.add_argument("--prelayout", action="store_true",
                        help="with pre_layout=1 on every transistor of the netlist")
    args = parser.parse_args(argv)

    try:
        samples = closure.samples_of(closure.mismatch_plan())
        netlist, kind = None, "schematic"
        if args.netlist:
            path = pathlib.Path(args.netlist)
            if not path.is_file():
                raise CrossingError(f"{path}: no netlist")
            netlist, kind = path.read_text(), "extracted"
            if args.prelayout:
                netlist, kind = prelayout.with_prelayout(netlist)[0], "prelayout"
        elif args.prelayout:
            raise CrossingError("--prelayout needs an extracted --netlist")
    except (CrossingError, closure.PlanError, prelayout.PrelayoutError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    results = point.run_many(jobs(sizing.load(), samples, netlist), pathlib.Path(args.folder),
                             args.workers)
    rows = report_rows(results, samples)
    least = least_margins(results, samples)
    with open(args.out, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["crossing", "sample", "freq"] + sorted(
            {figure for _, _, figure, _, _ in COLUMNS}))
        for (name, sample, freq), found in sorted(results.items()):
            writer.writerow([name, sample, freq] + [
                found.get(figure, "") if isinstance(found, dict) else "failed"
                for figure in sorted({figure for _, _, figure, _, _ in COLUMNS})])
    for row in rows:
        print(" | ".join(row))
    for header, (margin, crossing, sample) in least.items():
        print(f"least margin {header}: {margin:+.2f} at {crossing}, sample {sample}")
    if args.rst:
        command = "python3 -m rudrect.study.crossings " + " ".join(
            sys.argv[1:] if argv is None else argv)
        pathlib.Path(args.rst).write_text(rst(rows, least, samples, command.strip(), commit(),
                                              kind))
    failed = [label for label, result in results.items() if not isinstance(result, dict)]
    for label in failed:
        print(f"failed: {label}: {results[label]}")
    print(f"commit {commit()}, {len(results)} runs, table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
