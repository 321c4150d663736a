# ============================================================================
# curves.py    rectifier curves against frequency, amplitude and load
# ============================================================================
import argparse
import csv
import dataclasses
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
from matplotlib import pyplot

from rudrect import sizing
from rudrect.study import closure, point, prelayout

FREQUENCIES = (13.56e6, 20e6, 27.12e6, 40e6, 54.24e6)             # Hz
AMPLITUDES  = (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2)                 # V
LOADS       = (5e-6, 10e-6, 15e-6, 20e-6, 30e-6, 40e-6)           # A
FREQ        = 13.56e6
VDD         = 2.0
LOAD        = 20e-6
CORNERS     = ("tt", "ss_hot", "ff_cold")
POUT_AGREE  = 1e-3          # Pout against the load current times mean OUT
REQUIRED    = ("pce", "vce", "reverse_pct", "pin_uw", "pout_uw", "loss_m1_pct",
               "loss_rb2_pct", "g1_turn_on_ns", "g1_turn_off_ns")
COLOURS     = {"tt": "#1f4e9c", "ss_hot": "#c0392b", "ff_cold": "#2e8b57"}
SVG_RC      = {"svg.hashsalt": "rudrect", "svg.fonttype": "none"}
COMMAND     = "python3 -m rudrect.study.curves"


class CurveError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Curve:
    name: str
    axis: str               # freq, vdd or load
    values: tuple
    label: str
    unit: str
    scale: float            # axis value over shown value

    def shown(self, value):
        return value / self.scale

    def where(self, value):
        return f"{self.shown(value):g} {self.unit}"


CURVES = {
    "frequency": Curve("frequency", "freq", FREQUENCIES, "Frequency", "MHz", 1e6),
    "amplitude": Curve("amplitude", "vdd", AMPLITUDES, "Input amplitude", "V", 1.0),
    "load":      Curve("load", "load", LOADS, "Load current", "uA", 1e-6),
}


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    freq: float = FREQ
    vdd: float = VDD
    load: float = LOAD
    rsource: float = 0.0

    def describe(self):
        text = (f"{self.corner}, {self.freq / 1e6:g} MHz, {self.vdd:g} V, "
                f"{self.load * 1e6:g} uA")
        return text + (f", {self.rsource:g} Ohm source" if self.rsource else "")

    def folder_name(self):
        return (f"{self.corner}_{self.freq / 1e6:g}MHz_{self.vdd:g}V_{self.load * 1e6:g}uA"
                f"_{self.rsource:g}ohm")


def point_of(curve, corner, value, rsource=0.0):
    return dataclasses.replace(Point(corner, rsource=rsource), **{curve.axis: value})


def plan(curves=tuple(CURVES), corners=CORNERS, rsource=0.0):
    """[(curve, point)] of every curve and corner, in the order of the grids."""
    for corner in corners:
        if corner not in point.LOCKED:
            raise CurveError(f"corner {corner!r} is not one of {sorted(point.LOCKED)}")
    for name in curves:
        if name not in CURVES:
            raise CurveError(f"curve {name!r} is not one of {sorted(CURVES)}")
    if not (math.isfinite(rsource) and rsource >= 0):
        raise CurveError(f"source resistance {rsource} is not a finite resistance of at "
                         f"least 0 Ohm")
    return [(name, point_of(CURVES[name], corner, value, rsource))
            for name in curves for corner in corners for value in CURVES[name].values]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_points(points, devices, folder, workers, netlist=None):
    """{point: figures or PointError} with one bench run for each distinct
    point, one ngspice thread per worker."""
    folder = pathlib.Path(folder)
    unique = list(dict.fromkeys(points))

    def one(chosen):
        condition = dataclasses.replace(point.LOCKED[chosen.corner], vdd=chosen.vdd)
        extra = {"SIGNOFF_LOAD": chosen.load, "SIGNOFF_RSOURCE": chosen.rsource}
        try:
            return chosen, point.run(devices, condition, chosen.freq,
                                     folder / chosen.folder_name(), netlist=netlist,
                                     extra=extra)
        except point.PointError as error:
            return chosen, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, unique))


def check_pout(figures, chosen):
    """Pout must be the load current times mean OUT, within POUT_AGREE."""
    expected = chosen.load * figures["vce"] / 100 * chosen.vdd * 1e6
    if not abs(figures["pout_uw"] - expected) <= POUT_AGREE * abs(expected):
        raise CurveError(f"{chosen.describe()}: Pout {figures['pout_uw']:.6g} uW is not the "
                         f"load current times mean OUT ({expected:.6g} uW)")


def table(planned, results):
    """[(curve, point, figures)] of every planned point. A failed run, a
    missing figure, a figure that is not a finite number or a Pout that does
    not match the load fails, naming every such point."""
    rows, problems = [], []
    for name, chosen in planned:
        found = results.get(chosen)
        if found is None:
            problems.append(f"{chosen.describe()}: no run")
            continue
        if not isinstance(found, dict):
            problems.append(f"{chosen.describe()}: the run failed: {found}")
            continue
        missing = [figure for figure in REQUIRED if figure not in found]
        if missing:
            problems.append(f"{chosen.describe()}: no figure {', '.join(missing)}")
            continue
        bad = [figure for figure, value in found.items()
               if not isinstance(value, (int, float)) or not math.isfinite(value)]
        if bad:
            problems.append(f"{chosen.describe()}: " + ", ".join(
                f"{figure} is {found[figure]!r}" for figure in bad)
                            + ", not a finite number")
            continue
        try:
            check_pout(found, chosen)
        except CurveError as error:
            problems.append(str(error))
            continue
        rows.append((name, chosen, found))
    if problems:
        raise CurveError("\n".join(dict.fromkeys(problems)))
    return rows


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Finding:
    curve: str
    point: Point
    row: str
    figure: str
    value: float
    bound: float
    sense: str
    binding: bool

    def text(self):
        side = "below" if self.sense == "min" else "above"
        kind = "missed" if self.binding else "information"
        return (f"{self.curve}, {self.point.describe()}: {self.figure} {self.value:.2f} % "
                f"{side} the {self.bound:g} % of the {self.row} row ({kind})")


def binds(row, chosen):
    """A row binds only at its own frequency, 2.0 V, 20 uA and the ideal source."""
    figure, freq, bound, sense = closure.ROWS[row]
    return (chosen.freq, chosen.vdd, chosen.load, chosen.rsource) == (freq, VDD, LOAD, 0.0)


def on_curve(row, name):
    """A row belongs to a curve where it binds at one of the curve's grid
    values with the other two conditions held, such as pce_27m12 on the
    frequency curve and on no other."""
    curve = CURVES[name]
    return any(binds(row, point_of(curve, "tt", value)) for value in curve.values)


def findings(rows):
    """Every point of every curve at which a figure lies past the limit of a
    binding row of that curve, marked binding where the row applies."""
    found = []
    for name, chosen, figures in rows:
        for row, (figure, freq, bound, sense) in closure.ROWS.items():
            if not on_curve(row, name):
                continue
            if figure in figures and closure.margin(figures[figure], bound, sense) < 0:
                found.append(Finding(name, chosen, row, figure, figures[figure], bound, sense,
                                     binds(row, chosen)))
    return found


def binding_margins(rows):
    """{row: [(corner, value, margin)]} at the points where each row binds, and
    the least margin of each row as {row: (margin, corner)}."""
    seen, least = {}, {}
    for name, chosen, figures in rows:
        for row, (figure, freq, bound, sense) in closure.ROWS.items():
            if not binds(row, chosen) or (row, chosen.corner) in seen:
                continue
            margin = closure.margin(figures[figure], bound, sense)
            seen[(row, chosen.corner)] = (figures[figure], margin)
            if row not in least or margin < least[row][0]:
                least[row] = (margin, chosen.corner)
    by_row = {}
    for (row, corner), (value, margin) in seen.items():
        by_row.setdefault(row, []).append((corner, value, margin))
    return by_row, least


# ----------------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------------
def write_csv(path, planned, results):
    """Every planned point with every figure its run printed; a failed run
    keeps its message in the column failed."""
    names = sorted({figure for found in results.values() if isinstance(found, dict)
                    for figure in found})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["curve", "corner", "freq_hz", "vdd_v", "load_a", "rsource_ohm",
                         "failed"] + names)
        for name, chosen in planned:
            found = results.get(chosen)
            lead = [name, chosen.corner, f"{chosen.freq:g}", f"{chosen.vdd:g}",
                    f"{chosen.load:g}", f"{chosen.rsource:g}"]
            if isinstance(found, dict):
                writer.writerow(lead + [""] + [found.get(figure, "") for figure in names])
            else:
                writer.writerow(lead + [str(found or "no run").replace("\n", " ")]
                                + [""] * len(names))


# ----------------------------------------------------------------------------
# Table of the report
# ----------------------------------------------------------------------------
COLUMNS = [
    ("PCE",         "pce",            "{:.2f} %"),
    ("VCE",         "vce",            "{:.2f} %"),
    ("Reverse",     "reverse_pct",    "{:.2f} %"),
    ("Pin",         "pin_uw",         "{:.2f} uW"),
    ("M1 loss",     "loss_m1_pct",    "{:.1f} %"),
    ("Rb2 loss",    "loss_rb2_pct",   "{:.1f} %"),
    ("G1 turn-on",  "g1_turn_on_ns",  "{:.2f} ns"),
    ("G1 turn-off", "g1_turn_off_ns", "{:.2f} ns"),
]


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        for index, value in enumerate(row):
            prefix = "   * -" if index == 0 else "     -"
            lines.append(prefix + (f" {value}" if value != "" else ""))
    return lines + [""]


def fixed(curve, chosen):
    """The two conditions that a curve holds, as text."""
    held = {"freq": f"{chosen.freq / 1e6:g} MHz", "vdd": f"{chosen.vdd:g} V",
            "load": f"{chosen.load * 1e6:g} uA"}
    held.pop(curve.axis)
    return " and ".join(held.values())


def rst(rows, command, revision, netlist, file_name="active_diode_curves_table.rst"):
    """The generated tables of the curves section."""
    first = rows[0][1]
    lines = [".. " + "=" * 75,
             f".. {file_name}    rectifier curves at the locked corners",
             ".. " + "=" * 75,
             f".. generated by {COMMAND} --rst; rerun it, never edit",
             "",
             f"The figures were made at commit {revision} by ``{command}`` on {netlist}. "
             + (f"The input source has {first.rsource:g} Ohm in series, and no row binds."
                if first.rsource else "The input is an ideal sine source."),
             ""]

    by_row, _ = binding_margins(rows)
    if by_row:
        lines += ["The binding rows at the points where they apply are listed below.", ""]
        body = []
        for row, entries in by_row.items():
            figure, freq, bound, sense = closure.ROWS[row]
            for corner, value, margin in entries:
                body.append([row, f"at {'least' if sense == 'min' else 'most'} {bound:g} %",
                             corner, f"{value:.2f} %", f"{margin:+.2f}"])
        lines += list_table(["Row", "Limit", "Corner", "Figure", "Margin"], body)

    for name in dict.fromkeys(name for name, _, _ in rows):
        curve = CURVES[name]
        chosen = [(point_, figures) for curve_name, point_, figures in rows
                  if curve_name == name]
        lines += [f"The {name} sweep at {fixed(curve, chosen[0][0])} is listed below.", ""]
        body = [[curve.where(getattr(point_, curve.axis)), point_.corner]
                + [form.format(figures[figure]) for _, figure, form in COLUMNS]
                for point_, figures in chosen]
        lines += list_table([curve.label, "Corner"] + [title for title, _, _ in COLUMNS], body)

    past = findings(rows)
    if not past:
        lines += ["No figure lies past the limit of a binding row.", ""]
    else:
        lines += ["Every point at which a figure lies past the limit of a binding row is",
                  "listed below. A row binds only at its own frequency, 2.0 V, 20 uA and",
                  "the ideal source, so everywhere else the entry is information.", ""]
        body = [[finding.curve, finding.point.corner,
                 CURVES[finding.curve].where(getattr(finding.point, CURVES[finding.curve].axis)),
                 f"{finding.figure} {finding.value:.2f} %",
                 f"{'below' if finding.sense == 'min' else 'above'} the {finding.bound:g} % "
                 f"of {finding.row}",
                 "missed" if finding.binding else "information"] for finding in past]
        lines += list_table(["Curve", "Corner", "Point", "Figure", "Limit", "Kind"], body)
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
PANELS = (("pce", "PCE (%)"), ("vce", "VCE (%)"))


def svg_name(name, rsource):
    return f"curves_{name}.svg" if not rsource else f"curves_{name}_{rsource:g}ohm.svg"


def plot(name, rows, path, revision, netlist):
    """PCE and VCE of one curve, a line per corner, with each binding row's
    limit marked where it applies and drawn dotted elsewhere."""
    curve = CURVES[name]
    chosen = [(point_, figures) for curve_name, point_, figures in rows if curve_name == name]
    if not chosen:
        raise CurveError(f"no point of the {name} curve to plot")
    corners = list(dict.fromkeys(point_.corner for point_, _ in chosen))
    held = f"{curve.label} sweep at {fixed(curve, chosen[0][0])}" + (
        f", {chosen[0][0].rsource:g} Ohm source" if chosen[0][0].rsource else "")
    marked, dotted = False, False
    matplotlib.use("Agg")
    with matplotlib.rc_context(SVG_RC):
        figure, axes = pyplot.subplots(1, 2, figsize=(8.0, 3.4))
        try:
            for axis, (key, label) in zip(axes, PANELS):
                for corner in corners:
                    points = [(curve.shown(getattr(point_, curve.axis)), figures[key])
                              for point_, figures in chosen if point_.corner == corner]
                    axis.plot([x for x, _ in points], [y for _, y in points], marker="o",
                              markersize=3.5, linewidth=1.2,
                              color=COLOURS.get(corner, "black"), label=corner)

                # limits of the rows on this figure
                for row, (figure_name, freq, bound, sense) in closure.ROWS.items():
                    if figure_name != key or not on_curve(row, name):
                        continue
                    axis.axhline(bound, color="grey", linewidth=0.8, linestyle=":",
                                 label=None if dotted else "the same limit, information")
                    dotted = True
                    place = [curve.shown(getattr(point_, curve.axis))
                             for point_, _ in chosen if binds(row, point_)]
                    if place:
                        axis.plot(place[:1], [bound], marker="_", markersize=16,
                                  markeredgewidth=2.5, color="black", linestyle="none",
                                  label=None if marked else "limit where the row binds")
                        axis.annotate(f"{row} {bound:g} %", (place[0], bound),
                                      textcoords="offset points", xytext=(10, 3),
                                      fontsize=7)
                        marked = True
                axis.set_xlabel(f"{curve.label} ({curve.unit})")
                axis.set_ylabel(label)
                axis.set_xticks([curve.shown(value) for value in curve.values],
                                [f"{curve.shown(value):g}" for value in curve.values])
                axis.grid(True, linewidth=0.4, alpha=0.5)
            handles, labels = [], []
            for axis in axes:
                for handle, text in zip(*axis.get_legend_handles_labels()):
                    if text not in labels:
                        handles.append(handle)
                        labels.append(text)
            figure.suptitle(held, fontsize=9, y=0.98)
            figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=7,
                          frameon=False, bbox_to_anchor=(0.5, 0.945))
            figure.tight_layout(rect=(0, 0, 1, 0.9))
            figure.savefig(path, format="svg", metadata={
                "Date": None,
                "Title": f"rectifier PCE and VCE against {curve.label.lower()}",
                "Description": f"generated by {COMMAND} --svg-folder at commit {revision} "
                               f"on {netlist}; rerun it, never edit"})
        finally:
            pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def netlist_choice(path):
    """(netlist text or None, description for the report)."""
    if path is None:
        return None, "the schematic written from the sizing record"
    return (prelayout.read_netlist(path),
            f"the extracted netlist of the rectifier read from {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", help="run this extracted rectifier netlist in place of "
                        "the schematic written from the record")
    parser.add_argument("--rsource", type=float, default=0.0, metavar="OHM",
                        help="resistance in series with the input source at every point")
    parser.add_argument("--curves", default=",".join(CURVES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default="build/study/curves")
    parser.add_argument("--out", default="build/study/curves.csv")
    parser.add_argument("--rst", help="also write the tables of the report here")
    parser.add_argument("--svg-folder", help="also write curves_NAME.svg here, "
                        "curves_NAME_OHMohm.svg with a source resistance")
    args = parser.parse_args(argv)

    try:
        planned = plan(args.curves.split(","), args.corners.split(","), args.rsource)
        netlist, described = netlist_choice(args.netlist)
    except (CurveError, prelayout.PrelayoutError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print(f"curves: {len(dict.fromkeys(chosen for _, chosen in planned))} runs on {described}",
          flush=True)

    results = run_points([chosen for _, chosen in planned], sizing.load(), args.folder,
                         args.workers, netlist)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    write_csv(args.out, planned, results)
    try:
        rows = table(planned, results)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        print(f"curves: every point is in {args.out}", file=sys.stderr)
        return 1

    revision = point.commit()
    command = " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv)))
    if args.rst:
        path = pathlib.Path(args.rst)
        path.write_text(rst(rows, command, revision, described, path.name))
    if args.svg_folder:
        folder = pathlib.Path(args.svg_folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in dict.fromkeys(name for name, _, _ in rows):
            plot(name, rows, folder / svg_name(name, args.rsource), revision, described)

    for name, chosen, figures in rows:
        print(f"{name:9s} {chosen.describe():40s} " + " ".join(
            f"{figure} {figures[figure]:.2f}" for _, figure, _ in COLUMNS), flush=True)
    past = findings(rows)
    for finding in past:
        print(finding.text())
    for row, (margin, corner) in binding_margins(rows)[1].items():
        print(f"least margin {row}: {margin:+.2f} at {corner}")
    missed = [finding for finding in past if finding.binding]
    print(f"commit {revision}, {len(results)} runs on {described}, table in {args.out}, "
          f"{len(missed)} binding row{'' if len(missed) == 1 else 's'} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
