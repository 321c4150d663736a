# ============================================================================
# por_crossings.py    power-on reset benches at the operating crossings
# ============================================================================
import argparse
import csv
import dataclasses
import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from rudrect.study import point

ROOT      = pathlib.Path(__file__).resolve().parents[2]
BENCHES   = ROOT / "benches"
LIMITS    = ROOT / "signoff" / "por.limits.toml"
COMMAND   = "python3 -m rudrect.study.por_crossings"
VDD       = 1.7                             # V, every run but the iq at 2.0 V
FREQ      = 1e6                             # Hz, unused by the decks
DECKS     = {"ramp": "por_ramp.sp", "brownout": "por_brownout.sp", "iq": "por_iq.sp",
             "stall": "por_stall.sp", "glitch": "por_glitch.sp", "cycle": "por_cycle.sp"}
ROWS      = ("trip_rise", "trip_fall", "hysteresis", "width", "low_ramp", "brownout",
             "brownout_width", "iq")
PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS     = {"cold": -40, "hot": 125}
CORNERS   = ("bcs", "wcs")
PRINTED   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def crossings(rails=(VDD,), sample=0):
    """Every skewed process at both temperature ends, with the resistor and
    capacitor corners moved together, at each rail and with one mismatch
    sample or none."""
    suffix = f"_s{sample}" if sample else ""
    return [point.Condition(f"{process}_{label}_{corner}"
                            + ("" if len(rails) == 1 else f"_{rail:g}v") + suffix,
                            process, temp, corner, corner, rail, sample)
            for rail in rails
            for process in PROCESSES
            for label, temp in TEMPS.items()
            for corner in CORNERS]


# ----------------------------------------------------------------------------
# Rows and runs
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    setting: tuple = ()             # (name, value) pairs from the rows' at
    figures: tuple = ()

    def text(self):
        return " ".join(f"{name}={value:g}" for name, value in self.setting)

    def shown(self):
        return ", ".join(shown(name, value) for name, value in self.setting)

    def folder_name(self):
        return "_".join([self.bench] + [f"{name}_{value:g}" for name, value in self.setting])


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    settings: tuple                 # one setting tuple per point of the row
    low: float | None
    high: float | None
    unit: str
    samples: int = 0                # mismatch samples, seeded 1 to samples
    corners: tuple = ()             # corners of the samples
    stretch: bool = False

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


def shown(name, value):
    if name == "ramp":
        return f"{value * 1e6:g} us ramp" if value < 1e-3 else f"{value * 1e3:g} ms ramp"
    if name == "vdd":
        return f"{value:g} V"
    return f"{name} {value:g}"


def settings_of(at):
    """Every point of a row's at table, each value or list of values crossed."""
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return tuple(tuple(zip(names, (float(value) for value in values)))
                 for values in itertools.product(*choices))


def load_rows(path=LIMITS, names=ROWS):
    with open(path, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    rows = []
    for name in names:
        if name not in specs:
            raise StudyError(f"{path}: no row {name}")
        spec = specs[name]
        bench, _, figure = spec["figure"].partition(".")
        if bench not in DECKS:
            raise StudyError(f"{path}: row {name} runs bench {bench!r}, which the study "
                             f"does not run")
        if "min" not in spec and "max" not in spec:
            raise StudyError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, bench, figure, settings_of(spec.get("at", {})),
                        spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        spec.get("samples", 0), tuple(spec.get("corners", ())),
                        spec.get("stretch", False)))
    return rows


def plan(rows):
    """One run for each bench and setting that a row needs, with the
    figures that the rows read from it."""
    needed = {}
    for row in rows:
        for setting in row.settings:
            figures = needed.setdefault((row.bench, setting), [])
            if row.figure not in figures:
                figures.append(row.figure)
    return [Run(bench, setting, tuple(figures)) for (bench, setting), figures in needed.items()]


# ----------------------------------------------------------------------------
# Decks and ngspice
# ----------------------------------------------------------------------------
def deck_text(deck, params):
    """The deck of benches/ after its title line, with the header and the
    cell included and the deck's own .param lines set to params."""
    text = (BENCHES / deck).read_text()
    for name, value in params:
        text, found = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value:g}", text,
                              flags=re.MULTILINE)
        if found != 1:
            raise StudyError(f"{deck} has no single .param {name}")
    title, rest = text.split("\n", 1)
    return "\n".join([title, ".include header.spice", ".include por.spice", rest])


def simulate(folder, condition, deck, params, netlist, edit=None):
    """(exit code, output) of one ngspice run of a deck of benches/ in its
    own folder; edit, where given, rewrites the deck's text first."""
    if not shutil.which("ngspice"):
        raise StudyError("ngspice not on PATH")
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(point.header_text(condition, FREQ))
    (folder / ".spiceinit").write_text(point.SPICEINIT)
    (folder / "por.spice").write_text(netlist)
    text = deck_text(deck, params)
    (folder / "run.sp").write_text(edit(text) if edit else text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1",
                                                SPICE_USERINIT_DIR=str(folder.resolve())))
    output = result.stdout + result.stderr
    (folder / "output.txt").write_text(output)
    return result.returncode, output


def figures_of(output, names, place):
    """The named figures of a run's printout, each the last value printed
    under its name; a missing or unreadable figure fails the run."""
    printed = {}
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise StudyError(f"{place}: no value printed for {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise StudyError(f"{place}: {name} = {printed[name]!r} does not parse")
        if not math.isfinite(figures[name]):
            raise StudyError(f"{place}: {name} is {printed[name]}, not a finite number")
    return figures


def where(condition, run):
    return f"{condition.name}, {run.bench}" + (f" at {run.text()}" if run.setting else "")


def run_one(folder, condition, run, netlist):
    """Figures of one run, or the StudyError that failed it."""
    place = where(condition, run)
    vdd = dict(run.setting).get("vdd", condition.vdd)
    params = [(name, value) for name, value in run.setting if name != "vdd"]
    try:
        code, output = simulate(pathlib.Path(folder) / condition.name / run.folder_name(),
                                dataclasses.replace(condition, vdd=vdd), DECKS[run.bench],
                                params, netlist)
        if code != 0:
            lines = [line.strip() for line in output.splitlines() if line.strip()]
            raise StudyError(f"{place}: ngspice exit {code}"
                             + (f": {lines[-1]}" if lines else ""))
        return figures_of(output, run.figures, place)
    except (StudyError, point.PointError) as error:
        return error if isinstance(error, StudyError) else StudyError(f"{place}: {error}")


def run_all(conditions, runs, folder, netlist, workers):
    """{(crossing, run): figures or StudyError}, one ngspice per worker."""
    return run_jobs([(condition, run) for condition in conditions for run in runs], folder,
                    netlist, workers)


def run_jobs(jobs, folder, netlist, workers):
    """{(crossing, run): figures or StudyError} of (condition, run) pairs."""

    def one(job):
        condition, run = job
        return (condition.name, run), run_one(folder, condition, run, netlist)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Least:
    row: Row
    margin: float | None = None     # None where a run of the row failed
    crossing: str = ""
    run: Run | None = None


def least_margin(row, results, runs, conditions):
    """The smallest margin of a row over every crossing and setting; the
    first failed run that the row needs takes its place."""
    least = Least(row)
    for condition in conditions:
        for run in runs:
            if run.bench != row.bench or run.setting not in row.settings:
                continue
            found = results.get((condition.name, run))
            if not isinstance(found, dict) or row.figure not in found:
                return Least(row, None, condition.name, run)
            margin = row.margin(found[row.figure])
            if least.margin is None or margin < least.margin:
                least = Least(row, margin, condition.name, run)
    return least


def summary(least):
    row = least.row
    place = f"{least.crossing}" + (f" ({least.run.text()})" if least.run.setting else "")
    if least.margin is None:
        return f"{row.name:15s} {row.limit():18s} failed at {place}"
    return (f"{row.name:15s} {row.limit():18s} least margin {least.margin:+.4g} {row.unit} "
            f"at {place}")


# ----------------------------------------------------------------------------
# CSV and report
# ----------------------------------------------------------------------------
def write_csv(path, results, runs, conditions):
    """Every figure of every run; a failed run writes failed in place of its
    figures."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "setting", "figure", "value"])
        for condition in conditions:
            for run in runs:
                found = results.get((condition.name, run))
                for figure in run.figures:
                    value = found[figure] if isinstance(found, dict) else "failed"
                    writer.writerow([condition.name, run.bench, run.text(), figure, value])


def read_csv(path, runs, conditions):
    """Results as run_all gives them, read back from a CSV that write_csv
    wrote; a failed run reads as an error."""
    by_text = {(run.bench, run.text()): run for run in runs}
    results = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"{path}: {error}")
    for record in records:
        try:
            run = by_text[(record["bench"], record["setting"])]
            key = (record["crossing"], run)
            value = record["value"]
        except (KeyError, TypeError):
            raise StudyError(f"{path}: unreadable line {record}")
        if value == "failed":
            results[key] = StudyError(f"{record['crossing']}, {run.bench}"
                                      + (f" at {run.text()}" if run.setting else "")
                                      + f": failed in the runs that wrote {path}")
            continue
        found = results.setdefault(key, {})
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{path}: {value!r} is not a number")
        if isinstance(found, dict):
            found[record["figure"]] = number
    missing = [(condition.name, run.bench) for condition in conditions for run in runs
               if (condition.name, run) not in results]
    if missing:
        raise StudyError(f"{path}: no figures for {missing[0][0]}, {missing[0][1]}"
                         f" and {len(missing) - 1} more")
    return results


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        for index, value in enumerate(row):
            lines.append(("   * -" if index == 0 else "     -") + (f" {value}" if value else ""))
    return lines + [""]


def columns(rows, runs):
    """(header, run, figure) of each figure of each run, with its unit."""
    units = {(row.bench, row.figure): row.unit for row in rows}
    found = []
    for run in runs:
        for figure in run.figures:
            unit = units[(run.bench, figure)]
            header = f"{run.bench}.{figure}" + (f", {run.shown()}" if run.setting else "")
            found.append((header + (f" ({unit})" if unit else ""), run, figure))
    return found


def cell(results, name, run, figure):
    found = results.get((name, run))
    return f"{found[figure]:.4g}" if isinstance(found, dict) else "failed"


def rst(rows, runs, conditions, results, least, command, revision, netlist, file_name,
        rails=(VDD,), sample=0, failed=(), from_csv=None):
    lines = [".. " + "=" * 75,
             f".. {file_name}    power-on reset benches at the operating crossings",
             ".. " + "=" * 75,
             f".. generated by {COMMAND} --rst; rerun it, never edit",
             "",
             f"The report was made at commit {revision} by ``{command}`` on the "
             f"netlist of the power-on reset read from {netlist}. Each skewed "
             f"process ({', '.join(PROCESSES)}) runs at {min(TEMPS.values())} and "
             f"{max(TEMPS.values())} C with the resistor and capacitor corners "
             f"together at {' and at '.join(CORNERS)}, at "
             f"{' and '.join(f'{rail:g}' for rail in rails)} V"
             + (f", with mismatch sample {sample}" if sample else ", without mismatch")
             + ". The iq bench runs at each supply that its row names."
             + (f" The figures were read back from {from_csv}, which the same command "
                "without --from-csv wrote, and the report was written at the commit named."
                if from_csv else ""),
             ""]

    # least margins
    lines += ["The least margin of each row over the crossings is listed below, with the "
              "crossing and setting where it lies.", ""]
    body = []
    for entry in least:
        row = entry.row
        margin = "failed" if entry.margin is None else f"{entry.margin:+.4g} {row.unit}".strip()
        body.append([row.name, f"{row.bench}.{row.figure}", row.limit(), margin,
                     entry.crossing, entry.run.shown() if entry.run.setting else ""])
    lines += list_table(["Row", "Figure", "Limit", "Least margin", "Crossing", "Setting"], body)

    # void runs
    if failed:
        lines += [f"{len(failed)} runs gave no value, and each counts as a miss of every row "
                  "that reads it. They are listed below.", ""]
        lines += [f"* {error}" for error in failed] + [""]

    # figures
    lines += ["The figures of every crossing are listed below.", ""]
    chosen = columns(rows, runs)
    body = [[condition.name, condition.process, f"{condition.temp:g} C", condition.res]
            + [cell(results, condition.name, run, figure) for _, run, figure in chosen]
            for condition in conditions]
    lines += list_table(["Crossing", "Process", "Temperature", "Passives"]
                        + [header for header, _, _ in chosen], body)
    return "\n".join(lines).rstrip("\n") + "\n"


def commit():
    """Short hash of HEAD, marked where the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted changes" if dirty else "")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", default="build/netlist/por.spice",
                        help="schematic netlist of cell por, as make netlists writes it")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default="build/study/por_crossings")
    parser.add_argument("--out", default="build/study/por_crossings.csv")
    parser.add_argument("--rst", help="also write the report here")
    parser.add_argument("--rails", default=f"{VDD:g}",
                        help="comma-separated rails in V for every bench but iq")
    parser.add_argument("--sample", type=int, default=0,
                        help="mismatch sample seeded as the sign-off seeds it, 0 for none")
    parser.add_argument("--from-csv", help="report the figures of an earlier run's --out "
                                           "instead of running ngspice")
    args = parser.parse_args(argv)

    try:
        if args.workers < 1:
            raise StudyError(f"--workers {args.workers}: at least one is needed")
        netlist_path = pathlib.Path(args.netlist)
        if not netlist_path.is_file():
            raise StudyError(f"{netlist_path}: no netlist; run make netlists first")
        netlist = netlist_path.read_text()
        if not re.search(r"^\.subckt\s+por\s", netlist, re.MULTILINE | re.IGNORECASE):
            raise StudyError(f"{netlist_path}: no subcircuit por")
        rows = load_rows()
        runs = plan(rows)
        try:
            rails = tuple(float(text) for text in args.rails.split(","))
        except ValueError:
            raise StudyError(f"--rails {args.rails!r}: not a list of volts")
        if not all(0 < rail < 5 for rail in rails) or args.sample < 0:
            raise StudyError(f"--rails {args.rails} or --sample {args.sample} out of range")
    except StudyError as error:
        print(f"por_crossings: {error}", file=sys.stderr)
        return 1
    conditions = crossings(rails, args.sample)
    revision = commit()
    print(f"por_crossings: {len(conditions) * len(runs)} runs on {netlist_path}, "
          f"{args.workers} at a time", flush=True)

    if args.from_csv:
        try:
            results = read_csv(args.from_csv, runs, conditions)
        except StudyError as error:
            print(f"por_crossings: {error}", file=sys.stderr)
            return 1
    else:
        results = run_all(conditions, runs, args.folder, netlist, args.workers)
        write_csv(args.out, results, runs, conditions)
    least = [least_margin(row, results, runs, conditions) for row in rows]
    failed = [error for error in results.values() if not isinstance(error, dict)]

    # the report lists void runs as misses
    if args.rst:
        command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
        path = pathlib.Path(args.rst)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(rst(rows, runs, conditions, results, least, command, revision,
                            netlist_path, path.name, rails, args.sample, failed,
                            args.from_csv))

    for error in failed:
        print(f"por_crossings: failed: {error}", file=sys.stderr)
    for entry in least:
        print(summary(entry))
    print(f"commit {revision}, {len(results)} runs, {len(failed)} failed, "
          f"figures in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
