# ============================================================================
# datasheet.py    figure tables of the active diode datasheet
# ============================================================================
import argparse
import json
import math
import pathlib
import re
import sys

from rudrect.study import closure

CORNERS  = ("tt", "ss_hot", "ff_cold")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
REPORT   = "build/signoff/rectifier/report.json"
F13, F27, F54 = "13560000.0", "27120000.0", "54240000.0"

# ngspice prints a measure over a window as "name = value from= t1 to= t2"
ASSIGNED = re.compile(r"^\s*(\w+)\s*=(.*)$")
VALUE    = re.compile(r"^\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def case(corner, freq, sample=0):
    return f"{corner}_freq_{freq}" + (f"_sample_{sample}" if sample else "")


def number(text):
    match = VALUE.match(text)
    if not match:
        return None
    try:
        value = float(match.group(1))
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(path):
    """name = value lines of a bench output. Other lines are skipped; a value
    that is no finite number, or a file without a figure, fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench output")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ASSIGNED.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2).strip()
        value = number(text)
        if value is None:
            raise DatasheetError(f"{path}: figure {name} reads {text!r}, "
                                 "which is no finite number")
        found[name] = value
    if not found:
        raise DatasheetError(f"{path}: no figure in the bench output")
    return found


def read_verdict(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no sign-off report")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: sign-off report does not parse ({error})")
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if verdict is None:
        raise DatasheetError(f"{path}: no verdict in the sign-off report")
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: unknown verdict {verdict!r}")
    return verdict


class Spec:
    """The spec folders of one netlist's signoff runs; each bench is read
    from the first folder that holds it."""

    LOGS = {"rect": "command.log", "ideal": "command.log", "startup": "run.log"}

    def __init__(self, folders):
        self.folders = [pathlib.Path(folder) for folder in folders]
        for folder in self.folders:
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no spec folder")

    def get(self, bench, corner, freq, name, sample=0):
        holding = [folder for folder in self.folders if (folder / bench).is_dir()]
        if not holding:
            raise DatasheetError(f"no spec folder holds bench {bench}")
        figures = read_figures(holding[0] / bench / case(corner, freq, sample)
                               / self.LOGS[bench])
        if name not in figures:
            raise DatasheetError(f"{bench} {case(corner, freq, sample)}: no figure {name}")
        return figures[name]

    def span(self, bench, corner, freq, name, samples):
        """Least and greatest over the mismatch samples."""
        values = [self.get(bench, corner, freq, name, sample)
                  for sample in range(1, samples + 1)]
        return min(values), max(values)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + rows:
        for index, value in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + value if value else
                         ("   * -" if index == 0 else "     -"))
    return lines


def pair(schematic, extracted, digits=2, unit=" %"):
    return (f"{schematic:.{digits}f} / {extracted:.{digits}f} "
            f"({extracted - schematic:+.{digits}f}){unit}")


CORNER_ROWS = [
    # label, bench, freq, figure, row text, pair or extracted only
    ("PCE, 13.56 MHz", "rect", F13, "pce", "pce_13m56, at least 75 %"),
    ("VCE, 13.56 MHz", "rect", F13, "vce", "vce_13m56, at least 82 %"),
    ("PCE, 27.12 MHz", "rect", F27, "pce", "pce_27m12, at least 65 %"),
    ("reverse charge, 13.56 MHz", "rect", F13, "reverse_pct", "reverse_13m56, at most 5 %"),
    ("reverse charge, 27.12 MHz", "rect", F27, "reverse_pct",
     "reverse_27m12 (stretch), at most 5 %"),
    ("PCE, 54.24 MHz", "rect", F54, "pce", "pce_54m24 (stretch), at least 70 %"),
]


def corners_table(schematic, extracted):
    rows = []
    for label, bench, freq, name, row in CORNER_ROWS:
        rows.append([label] + [pair(schematic.get(bench, c, freq, name),
                                    extracted.get(bench, c, freq, name)) for c in CORNERS]
                    + [row])
    for label, name in (("G1 turn-on delay, 13.56 MHz", "g1_turn_on_ns"),
                        ("G1 turn-off delay, 13.56 MHz", "g1_turn_off_ns")):
        rows.append([label] + [f"{schematic.get('rect', c, F13, name):.2f} / "
                               f"{extracted.get('rect', c, F13, name):.2f} ns"
                               for c in CORNERS] + [""])
    rows.append(["loss balance, 13.56 MHz (extracted)"]
                + [f"{extracted.get('rect', c, F13, 'loss_balance_pct'):.4f} %"
                   for c in CORNERS] + ["loss_balance_13m56, at most 2 %"])
    rows.append(["gate stress, 13.56 MHz"]
                + [f"{schematic.get('rect', c, F13, 'vgate_max'):.2f} / "
                   f"{extracted.get('rect', c, F13, 'vgate_max'):.2f} V" for c in CORNERS]
                + ["gate_stress (stretch), at most 3.3 V"])
    rows.append(["start-up, 82 kOhm load"]
                + [f"{schematic.get('startup', c, F13, 'cycles'):.0f} / "
                   f"{extracted.get('startup', c, F13, 'cycles'):.0f} cycles"
                   for c in CORNERS] + ["startup_cycles, at most 500"])
    return table(["Figure", "tt", "ss_hot", "ff_cold", "Row"], rows, "22 20 20 20 18")


MISMATCH_LABELS = {"pce": "PCE", "reverse_pct": "reverse charge"}


def mismatch_table(schematic, extracted, plan):
    """Spans of every mismatch row of the plan at the plan's corners; a row
    leaves blank a corner that it does not run at."""
    samples = closure.samples_of(plan)
    corners = list(dict.fromkeys(corner for _, row_corners, _ in plan.values()
                                 for corner in row_corners))
    rows = []
    for name, (_, row_corners, locked) in plan.items():
        figure, freq, bound, sense = closure.ROWS[locked]
        cells = []
        for spec in (schematic, extracted):
            for corner in corners:
                if corner not in row_corners:
                    cells.append("")
                    continue
                least, most = spec.span("rect", corner, str(freq), figure, samples)
                cells.append(f"{least:.2f} to {most:.2f} %")
        words = "at least" if sense == "min" else "at most"
        rows.append([f"{MISMATCH_LABELS.get(figure, figure)}, {freq / 1e6:.2f} MHz"]
                    + cells + [f"{name}, {words} {bound:g} %"])
    columns = [f"{corner}, {netlist}" for netlist in ("schematic", "extracted")
               for corner in corners]
    widths = ["14"] + [str(68 // len(columns))] * len(columns) + ["18"]
    return table(["Figure"] + columns + ["Row"], rows, " ".join(widths))


LOSSES = [("M1", "loss_m1_pct"), ("M2", "loss_m2_pct"), ("M3", "loss_m3_pct"),
          ("M4", "loss_m4_pct"), ("M5", "loss_m5_pct"), ("Rb2", "loss_rb2_pct"),
          ("Rb5", "loss_rb5_pct"), ("Cstore", "loss_cstore_pct"),
          ("wiring", "loss_wiring_pct")]


# references of the ideal bench: (label, prefix of its figures)
REFERENCES = [("self-driven", "self_"), ("ideal timing", "timing_"),
              ("full swing", "swing_"), ("M1 alone, G1 levels", "alone_"),
              ("upper bound", "")]
FREQUENCIES = [(F13, "13.56 MHz"), (F27, "27.12 MHz"), (F54, "54.24 MHz")]


def reference_table(extracted):
    """PCE of every reference, and with its drive paid from OUT, at every
    locked corner and frequency of the ideal bench."""
    rows = []
    for freq, label in FREQUENCIES:
        for name, prefix in REFERENCES:
            cells = []
            for corner in CORNERS:
                pce = extracted.get("ideal", corner, freq, f"{prefix}pce")
                if prefix == "self_":
                    cells.append(f"{pce:.2f} %")
                else:
                    cost = extracted.get("ideal", corner, freq, f"{prefix}cost_pce")
                    cells.append(f"{pce:.2f} / {cost:.2f} %")
            rows.append([label, name] + cells)
    return table(["Frequency", "Case", "tt", "ss_hot", "ff_cold"], rows, "14 26 20 20 20")


GAPS = [("total", "gap_total_pts"), ("timing", "gap_timing_pts"),
        ("swing, then bias", "gap_swing_pts"), ("bias, after swing", "gap_bias_pts"),
        ("bias, then swing", "gap_bias_first_pts"), ("swing, after bias", "gap_swing_last_pts")]


def gap_table(extracted):
    """Points from the self-driven run to the upper bound, by step, in both
    orders of removing the gate swing and the bias network."""
    rows = []
    for freq, label in FREQUENCIES:
        for corner in CORNERS:
            rows.append([label, corner] + [
                f"{extracted.get('ideal', corner, freq, name):+.2f}" for _, name in GAPS])
    return table(["Frequency", "Corner"] + [title for title, _ in GAPS], rows,
                 "12 10 13 13 13 13 13 13")


def loss_table(extracted, freq):
    """Power and loss split of the self-driven run and every reference at tt."""

    def cells(name, unit, digits=2, self_too=True):
        found = []
        for _, prefix in REFERENCES:
            if prefix == "self_" and not self_too:
                found.append("")
                continue
            found.append(f"{extracted.get('ideal', 'tt', freq, prefix + name):.{digits}f} {unit}")
        return found

    def losses(name):
        found = []
        for _, prefix in REFERENCES:
            try:
                found.append(f"{extracted.get('ideal', 'tt', freq, prefix + name):.2f} %")
            except DatasheetError:
                found.append("")
        return found

    rows = [["Pin"] + cells("pin_uw", "uW"), ["Pout"] + cells("pout_uw", "uW"),
            ["PCE"] + cells("pce", "%"),
            ["gate charge"] + cells("gate_charge_fc", "fC", 1, self_too=False),
            ["drive cost"] + cells("drive_cost_uw", "uW", self_too=False),
            ["PCE, drive paid"] + cells("cost_pce", "%", self_too=False)]
    rows += [[label] + losses(name) for label, name in LOSSES]
    if all(not cell for cell in rows[-1][1:]):
        rows.pop()
    return table(["Figure"] + [name for name, _ in REFERENCES], rows, "16 16 16 16 16 16")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def listed(commands):
    quoted = [f"``{command}``" for command in commands]
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


def runs(commit, schematic_commands, extracted_command, verdict):
    return (f"The schematic figures were made at commit {commit} by "
            f"{listed(schematic_commands)}, and the extracted figures by "
            f"``{extracted_command}`` at the same commit, which ended in SIGNOFF {verdict}.")


def header(name, what, sentence):
    return [".. " + "=" * 75, f".. {name}    {what}", ".. " + "=" * 75,
            ".. generated by python3 -m rudrect.study.datasheet; rerun it, never edit", "",
            sentence, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.datasheet")
    parser.add_argument("--schematic", required=True, action="append",
                        help="spec folder of signoff sim --schematic runs of rect and startup "
                        "(repeat for one folder per bench)")
    parser.add_argument("--extracted", action="append",
                        help="spec folder of the sign-off run "
                        "(default build/signoff/rectifier/spec)")
    parser.add_argument("--report", default=REPORT,
                        help=f"report.json of the sign-off run (default {REPORT})")
    parser.add_argument("--limits", default=closure.LIMITS,
                        help=f"limits file with the mismatch rows (default {closure.LIMITS})")
    parser.add_argument("--commit", required=True, help="commit of both runs")
    parser.add_argument("--schematic-command", required=True, action="append",
                        help="command of a schematic run (repeat for each run)")
    parser.add_argument("--extracted-command", default="signoff run signoff/rectifier.toml",
                        help="command of the sign-off run (default %(default)s)")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        sentence = runs(args.commit, args.schematic_command, args.extracted_command,
                        read_verdict(args.report))
        plan = closure.mismatch_plan(args.limits)
        schematic = Spec(args.schematic)
        extracted = Spec(args.extracted or ["build/signoff/rectifier/spec"])
        files = {
            "active_diode_corners.rst": ("schematic against extracted figures",
                                         corners_table(schematic, extracted)),
            "active_diode_mismatch.rst": ("mismatch spans",
                                          mismatch_table(schematic, extracted, plan)),
            "active_diode_references.rst": ("PCE of the ideal-drive references",
                                            reference_table(extracted)),
            "active_diode_gaps.rst": ("gap to the upper bound by step", gap_table(extracted)),
        }
        for freq, label in FREQUENCIES:
            name = f"active_diode_loss_{label.split()[0].replace('.', 'm')}.rst"
            files[name] = (f"loss split at {label}, tt", loss_table(extracted, freq))
    except (DatasheetError, closure.PlanError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, (what, lines) in files.items():
        path = pathlib.Path(args.out) / name
        path.write_text("\n".join(header(name, what, sentence) + lines) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
