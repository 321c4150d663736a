# ============================================================================
# datasheet.py    figure tables of the active diode datasheet
# ============================================================================
# Reads the bench outputs that a sign-off run (extracted netlist) and a
# `signoff sim --schematic` run leave in their spec folders, and writes the
# tables of doc/active_diode.rst sections 4 to 6 as files that the datasheet
# includes. Every figure printed comes from one bench output file; a missing
# file or figure stops the generator.
import argparse
import pathlib
import re
import sys

CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 8
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
F13, F27, F54 = "13560000.0", "27120000.0", "54240000.0"


class DatasheetError(Exception):
    pass


def case(corner, freq, sample=0):
    return f"{corner}_freq_{freq}" + (f"_sample_{sample}" if sample else "")


def read_figures(path):
    """name = value lines of a bench output; other lines are skipped, and a
    file with none fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench output")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    if not found:
        raise DatasheetError(f"{path}: no figure in the bench output")
    return found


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

    def span(self, bench, corner, freq, name):
        """Least and greatest over the mismatch samples."""
        values = [self.get(bench, corner, freq, name, sample)
                  for sample in range(1, SAMPLES + 1)]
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


def mismatch_table(schematic, extracted):
    rows = []
    for label, name, row in (("PCE", "pce", "pce_13m56_mc, at least 75 %"),
                             ("reverse charge", "reverse_pct",
                              "reverse_13m56_mc, at most 5 %")):
        cells = []
        for spec, corner in ((schematic, "tt"), (schematic, "ff_cold"),
                             (extracted, "tt"), (extracted, "ff_cold")):
            least, most = spec.span("rect", corner, F13, name)
            cells.append(f"{least:.2f} to {most:.2f} %")
        rows.append([label] + cells + [row])
    return table(["Figure", "tt, schematic", "ff_cold, schematic", "tt, extracted",
                  "ff_cold, extracted", "Row"], rows, "14 17 17 17 17 18")


LOSSES = [("M1", "loss_m1_pct"), ("M2", "loss_m2_pct"), ("M3", "loss_m3_pct"),
          ("M4", "loss_m4_pct"), ("M5", "loss_m5_pct"), ("Rb2", "loss_rb2_pct"),
          ("Rb5", "loss_rb5_pct"), ("Cstore", "loss_cstore_pct"),
          ("wiring", "loss_wiring_pct")]


def loss_table(extracted):
    columns = [("rect", F13), ("ideal", F13), ("rect", F27), ("ideal", F27)]

    def cells(name, unit, digits=2, skip_self=False):
        found = []
        for bench, freq in columns:
            if skip_self and bench == "rect":
                found.append("")
            else:
                found.append(f"{extracted.get(bench, 'tt', freq, name):.{digits}f} {unit}")
        return found

    rows = [["Pin"] + cells("pin_uw", "uW"), ["Pout"] + cells("pout_uw", "uW"),
            ["drive power"] + cells("drive_power_uw", "uW", skip_self=True),
            ["PCE"] + cells("pce", "%")]
    rows += [[label] + cells(name, "%") for label, name in LOSSES]
    return table(["Figure", "self, 13.56 MHz", "ideal, 13.56 MHz", "self, 27.12 MHz",
                  "ideal, 27.12 MHz"], rows, "20 16 16 16 16")


def header(name, what, runs):
    return [".. " + "=" * 75, f".. {name}    {what}", ".. " + "=" * 75,
            ".. generated by python3 -m rudrect.study.datasheet; rerun it, never edit", "",
            runs, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.datasheet")
    parser.add_argument("--schematic", required=True, action="append",
                        help="spec folder of signoff sim --schematic runs of rect and startup "
                        "(repeat for one folder per bench)")
    parser.add_argument("--extracted", action="append",
                        help="spec folder of the sign-off run "
                        "(default build/signoff/rectifier/spec)")
    parser.add_argument("--runs", required=True,
                        help="sentence naming the commit and commands of both runs")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        schematic = Spec(args.schematic)
        extracted = Spec(args.extracted or ["build/signoff/rectifier/spec"])
        files = {
            "active_diode_corners.rst": ("schematic against extracted figures",
                                         corners_table(schematic, extracted)),
            "active_diode_mismatch.rst": ("mismatch spans",
                                          mismatch_table(schematic, extracted)),
            "active_diode_loss.rst": ("loss split with and without the ideal drive",
                                      loss_table(extracted)),
        }
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, (what, lines) in files.items():
        path = pathlib.Path(args.out) / name
        path.write_text("\n".join(header(name, what, args.runs) + lines) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
