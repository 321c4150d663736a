# ============================================================================
# w1.py    frequency limit of the active diode against W1
# ============================================================================
import argparse
import dataclasses
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
from matplotlib import pyplot

from rudrect import sizing, tech
from rudrect.study import point

WIDTHS   = (45.0, 60.0, 75.0, 90.0)    # um, beside half the record's W1 and its own
GRID     = (13.56e6, 27.12e6, 54.24e6, 108.48e6)
LIMIT    = 70.0        # % PCE that sets the frequency limit
STEPS    = 5           # bisections of an octave, 2^(1/32) or 2.2 % in frequency
FINGER   = 5.0         # um per M1 finger
SVG_RC   = {"svg.hashsalt": "rudrect", "svg.fonttype": "none", "font.size": 9}


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    width:     float           # um, as drawn
    fingers:   int
    record:    bool            # the sizing record's own M1
    grid_pce:  dict            # {freq: PCE, or None where the run failed}
    bisection: dict            # {freq: PCE} of every bisection run
    limit:     float | None    # Hz, None below the grid

    @property
    def label(self):
        return f"{self.width:g} um" + (" (record)" if self.record else "")


@dataclasses.dataclass(frozen=True)
class Curve:
    label:     str
    freqs:     tuple           # Hz, ascending
    pces:      tuple
    limit:     float | None
    limit_pce: float | None
    missing:   tuple           # grid frequencies without a figure


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------
def checked_width(width, source):
    if isinstance(width, bool) or not isinstance(width, (int, float)) or \
            not math.isfinite(width) or not width > 0:
        raise StudyError(f"{source}: W1 {width!r} is not a positive number of um")
    return float(width)


def default_widths(record_w1):
    """Half the record's W1, the record's W1 and WIDTHS, ascending and once each."""
    record_w1 = checked_width(record_w1, "sizing record")
    widths = {round(width, 6) for width in (record_w1 / 2, record_w1, *WIDTHS)}
    return sorted(widths)


def parse_widths(text):
    """Widths of --widths, comma separated, ascending."""
    widths = []
    for part in text.split(","):
        try:
            width = float(part)
        except ValueError:
            raise StudyError(f"--widths: {part.strip()!r} is not a number")
        widths.append(checked_width(width, "--widths"))
    if len(set(widths)) != len(widths):
        raise StudyError(f"--widths: {text!r} names a width twice")
    return sorted(widths)


def is_record(devices, width):
    return abs(width - devices["M1"]["w"]) < tech.GRID / 2


def with_w1(devices, width):
    """Record with M1 of the given width in fingers of about 5 um. The
    record's own width returns the record unchanged, so that its row of the
    study measures the record itself, whatever its finger count."""
    width = checked_width(width, "with_w1")
    if is_record(devices, width):
        return sizing.change(devices, [])
    fingers = max(1, round(width / FINGER))
    finger = round(width / fingers / tech.GRID) * tech.GRID
    return sizing.change(devices, [f"M1.w={fingers * finger:.4f}", f"M1.ng={fingers}"])


# ----------------------------------------------------------------------------
# Frequency limit
# ----------------------------------------------------------------------------
def limit_between(low, high, passes):
    """Highest frequency with PCE at or above LIMIT, bisected in log frequency
    between a passing low and a failing high; passes(freq) runs the bench."""
    if not low < high:
        raise StudyError(f"bisection needs low {low:g} below high {high:g}")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def frequency_limit(grid_pce, passes):
    """Limit from the grid figures, then bisection; None where even the lowest
    grid frequency fails, and the top of the grid where every point passes."""
    freqs = sorted(grid_pce)
    for freq, pce in grid_pce.items():
        if pce is not None and not math.isfinite(pce):
            raise StudyError(f"pce at {freq / 1e6:.2f} MHz is {pce}, not a finite number")

    def below(freq):
        if grid_pce[freq] is None:
            raise StudyError(f"the run at {freq / 1e6:.2f} MHz failed and decides the limit")
        return grid_pce[freq] < LIMIT

    if below(freqs[0]):
        return None
    for low, high in zip(freqs, freqs[1:]):
        if below(high):
            return limit_between(low, high, passes)
    return freqs[-1]


def pce_of(figures, where):
    if "pce" not in figures:
        raise StudyError(f"{where}: the bench printed no pce")
    return figures["pce"]


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def curves(rows):
    """PCE against frequency of each row, grid and bisection points sorted by
    frequency, with the limit located on its curve. A limit that does not
    sit on a passing point with a failing point just above it fails."""
    found = []
    for row in rows:
        points = {}
        for freq, pce in [*row.grid_pce.items(), *row.bisection.items()]:
            if pce is None:
                continue
            if isinstance(pce, bool) or not isinstance(pce, (int, float)) or \
                    not math.isfinite(pce):
                raise StudyError(f"W1 {row.label}: pce at {freq / 1e6:.2f} MHz is {pce!r}, "
                                 "not a finite number")
            if freq in points and points[freq] != pce:
                raise StudyError(f"W1 {row.label}: two figures at {freq / 1e6:.2f} MHz")
            points[freq] = pce
        if not points:
            raise StudyError(f"W1 {row.label}: no figure to draw")
        freqs = sorted(points)

        # limit on its own curve
        limit_pce = None
        if row.limit is None:
            if points[freqs[0]] >= LIMIT:
                raise StudyError(f"W1 {row.label}: no limit, but "
                                 f"{points[freqs[0]]:.2f} % at {freqs[0] / 1e6:.2f} MHz passes")
        else:
            if row.limit not in points:
                raise StudyError(f"W1 {row.label}: limit {row.limit / 1e6:.3f} MHz is no "
                                 "point of its curve")
            limit_pce = points[row.limit]
            above = [freq for freq in freqs if freq > row.limit]
            if limit_pce < LIMIT or (above and points[above[0]] >= LIMIT):
                raise StudyError(f"W1 {row.label}: limit {row.limit / 1e6:.3f} MHz does not "
                                 f"lie where PCE crosses {LIMIT:g} %")

        missing = tuple(sorted(freq for freq, pce in row.grid_pce.items() if pce is None))
        found.append(Curve(row.label, tuple(freqs), tuple(points[freq] for freq in freqs),
                           row.limit, limit_pce, missing))
    return found


def legend_text(curve):
    text = curve.label + (", limit below the grid" if curve.limit is None
                          else f", limit {curve.limit / 1e6:.1f} MHz")
    if curve.missing:
        text += ", no figure at " + ", ".join(f"{freq / 1e6:.2f}" for freq in curve.missing)
        text += " MHz"
    return text


def write_svg(drawn, path, command, revision):
    """PCE against frequency for each W1, as a reproducible SVG."""
    note = f"generated by {command} at commit {revision}; rerun it, never edit"
    matplotlib.use("Agg")
    with matplotlib.rc_context(SVG_RC):
        figure, axes = pyplot.subplots(figsize=(7.5, 4.2))
        for index, curve in enumerate(drawn):
            color = f"C{index % 10}"
            axes.plot([freq / 1e6 for freq in curve.freqs], curve.pces, color=color,
                      marker="o", markersize=3.5, linewidth=1.2, label=legend_text(curve))
            if curve.limit is not None:
                axes.plot([curve.limit / 1e6], [curve.limit_pce], color=color, marker="*",
                          markersize=11, markeredgecolor="black", markeredgewidth=0.6,
                          linestyle="none")

        # legend keys for the level and the limit marker
        axes.axhline(LIMIT, color="black", linestyle="--", linewidth=0.8,
                     label=f"{LIMIT:g} % PCE")
        axes.plot([], [], color="grey", marker="*", markersize=11, markeredgecolor="black",
                  markeredgewidth=0.6, linestyle="none", label="frequency limit")

        axes.set_xscale("log")
        axes.set_xticks([freq / 1e6 for freq in GRID], [f"{freq / 1e6:.2f}" for freq in GRID])
        axes.set_xticks([], minor=True)
        axes.set_xlim(GRID[0] / 1e6 / 1.1, GRID[-1] / 1e6 * 1.1)
        axes.set_xlabel("Frequency (MHz)")
        axes.set_ylabel("PCE (%)")
        axes.set_title("Active diode, rect bench at tt on the schematic")
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
        figure.savefig(path, format="svg", bbox_inches="tight",
                       metadata={"Title": "rudrect-primitives: W1 study, PCE against frequency",
                                 "Description": note, "Date": None})
        pyplot.close(figure)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def figure_text(pce, failed):
    return failed if pce is None else f"{pce:.3f}"


def rst(rows, command, revision):
    """Table of the sweep, for the W1 study."""
    lines = [".. " + "=" * 75, ".. study_w1_table.rst    W1 sweep at tt", ".. " + "=" * 75,
             ".. generated by python3 -m rudrect.study.w1 --rst; rerun it, never edit", "",
             f"The table was made at commit {revision} by ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - W1", "     - Fingers"]
    lines += [f"     - PCE, {freq / 1e6:.2f} MHz" for freq in GRID]
    lines += ["     - Frequency limit"]
    for row in rows:
        lines += [f"   * - {row.label}", f"     - {row.fingers}"]
        for freq in GRID:
            pce = row.grid_pce[freq]
            lines.append(f"     - {'no figure' if pce is None else f'{pce:.2f} %'}")
        limit = "below the grid" if row.limit is None else f"{row.limit / 1e6:.1f} MHz"
        lines.append(f"     - {limit}")
    return "\n".join(lines) + "\n"


def csv_text(rows):
    lines = ["w1_um,fingers,record," + ",".join(f"pce_{freq / 1e6:.2f}" for freq in GRID)
             + ",limit_mhz"]
    for row in rows:
        lines.append(f"{row.width:g},{row.fingers},{int(row.record)},"
                     + ",".join(figure_text(row.grid_pce[freq], "failed") for freq in GRID)
                     + f",{'' if row.limit is None else f'{row.limit / 1e6:.3f}'}")
    return "\n".join(lines) + "\n"


def points_text(rows):
    """Every run of the sweep, grid and bisection, one a line."""
    lines = ["w1_um,fingers,freq_mhz,pce,run"]
    for row in rows:
        runs = [(freq, pce, "grid") for freq, pce in row.grid_pce.items()]
        runs += [(freq, pce, "bisection") for freq, pce in row.bisection.items()]
        for freq, pce, kind in sorted(runs):
            lines.append(f"{row.width:g},{row.fingers},{freq / 1e6:.4f},"
                         f"{figure_text(pce, 'failed')},{kind}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.w1")
    parser.add_argument("--widths", help="W1 in um, comma separated (default half the "
                        "record's W1, the record's W1 and " + ", ".join(
                            f"{width:g}" for width in WIDTHS) + ")")
    parser.add_argument("--workers", type=int, default=5)
    parser.add_argument("--folder", default="build/study/w1")
    parser.add_argument("--out", default="build/study/w1.csv")
    parser.add_argument("--points", default="build/study/w1_points.csv",
                        help="every grid and bisection run, one a line")
    parser.add_argument("--rst", help="also write the table of the report here")
    parser.add_argument("--svg", help="also write the plot of PCE against frequency here")
    args = parser.parse_args(argv)

    base = sizing.load()
    try:
        widths = (default_widths(base["M1"]["w"]) if args.widths is None
                  else parse_widths(args.widths))
    except StudyError as error:
        print(f"w1: {error}", file=sys.stderr)
        return 1
    tt = point.LOCKED["tt"]
    folder = pathlib.Path(args.folder)

    # grid
    jobs = [((width, freq), with_w1(base, width), tt, freq) for width in widths for freq in GRID]
    grid = point.run_many(jobs, folder / "grid", args.workers)
    for label, result in grid.items():
        if not isinstance(result, dict):
            print(f"w1: run at W1 {label[0]:g} um, {label[1] / 1e6:.2f} MHz failed, "
                  f"used only if it decides the limit: {result}", flush=True)

    # bisection, one width per worker
    def sweep(width):
        devices = with_w1(base, width)
        found = {}

        def passes(freq):
            result = point.run(devices, tt, freq, folder / f"bisect_{width:g}")
            found[freq] = pce_of(result, f"W1 {width:g} um, {freq / 1e6:.3f} MHz")
            return found[freq] >= LIMIT

        grid_pce = {freq: pce_of(grid[(width, freq)], f"W1 {width:g} um, {freq / 1e6:.2f} MHz")
                    if isinstance(grid[(width, freq)], dict) else None for freq in GRID}
        try:
            limit = frequency_limit(grid_pce, passes)
        except (StudyError, point.PointError) as error:
            raise StudyError(f"W1 {width:g} um: {error}")
        return Row(devices["M1"]["w"], devices["M1"]["ng"], is_record(base, width), grid_pce,
                   found, limit)

    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            rows = list(pool.map(sweep, widths))
        drawn = curves(rows)
    except (StudyError, point.PointError) as error:
        print(f"w1: {error}", file=sys.stderr)
        return 1
    for row in rows:
        runs = sorted([*row.grid_pce.items(), *row.bisection.items()])
        print(f"W1 {row.label}: " + ", ".join(
            f"{freq / 1e6:.2f} MHz " + ("failed" if pce is None else f"{pce:.2f} %")
            for freq, pce in runs)
              + f", limit {'none' if row.limit is None else f'{row.limit / 1e6:.2f} MHz'}",
              flush=True)

    # tables and plot
    revision = point.commit()
    command = " ".join(["python3 -m rudrect.study.w1",
                        *(sys.argv[1:] if argv is None else argv)])
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(csv_text(rows))
    pathlib.Path(args.points).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.points).write_text(points_text(rows))
    if args.rst:
        pathlib.Path(args.rst).write_text(rst(rows, command, revision))
    if args.svg:
        write_svg(drawn, args.svg, command, revision)
    print(f"commit {revision}, table in {args.out}, runs in {args.points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
