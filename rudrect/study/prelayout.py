# ============================================================================
# prelayout.py    extracted netlist with the kit's pre-layout device capacitance
# ============================================================================
# The netlist that `signoff extract` writes gives every transistor
# pre_layout=0. In the parameters of the kit's hv models as installed, that
# takes the gate overlap length lov down (PMOS 34.71 to 10.71 nm, NMOS 63.87
# to 53.87 nm), moves the PMOS charge-length offset dlq from 35.37 to
# -64.63 nm, and sets the NMOS fringe term cfrw from 1.2e-16/ng to zero.
# On the record's extracted rectifier (commit 72f73bc), Magic put 0.89 fF in
# all between G1 and IN, where pre_layout=0 takes about 2.87 fF of overlap off
# each side of M1 (hand figure: 4.97 fF/um2 at 6.945 nm oxide, times
# 24.025 um, times 24 nm).
# This study runs the binding rows on the same extracted netlist with
# pre_layout=1, the kit's pre-layout device capacitance on top of the
# extracted wiring, beside the netlist as signed off.
import argparse
import pathlib
import re
import sys

from rudrect import sizing
from rudrect.study import closure, point
from rudrect.study.crossings import commit

MOS_LINE   = re.compile(r"^X\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
POST       = re.compile(r"\bpre_layout=0\b")
MC_CORNERS = ("tt", "ff_cold")
TITLE      = "A. Binding rows with the kit's pre-layout device capacitance"
SAMPLES    = 8
# each mismatch row holds its locked row's figure to the same bound
MC_ROWS    = {"pce_13m56_mc": "pce_13m56", "reverse_13m56_mc": "reverse_13m56"}


class PrelayoutError(Exception):
    pass


def with_prelayout(text):
    """The netlist with pre_layout=1 on every transistor that had 0; a netlist
    in which no transistor line has pre_layout=0 fails."""
    lines, changed = [], 0
    for line in text.splitlines():
        if MOS_LINE.match(line) and POST.search(line):
            line = POST.sub("pre_layout=1", line)
            changed += 1
        lines.append(line)
    if not changed:
        raise PrelayoutError("no transistor line carries pre_layout=0")
    return "\n".join(lines) + "\n", changed


def without_prelayout(text):
    """A schematic netlist with pre_layout=0 added to every transistor line."""
    lines, changed = [], 0
    for line in text.splitlines():
        if MOS_LINE.match(line) and "pre_layout" not in line:
            line += " pre_layout=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise PrelayoutError("no transistor line to mark pre_layout=0")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Conditions and rows
# ----------------------------------------------------------------------------
def places():
    """(row, corner name, sample, freq) of every binding row that signoff
    judges on the rect bench."""
    found = []
    for row, (figure, freq, bound, sense) in closure.ROWS.items():
        for name in point.LOCKED:
            found.append((row, name, 0, freq))
    for row in MC_ROWS:
        for name in MC_CORNERS:
            for sample in range(1, SAMPLES + 1):
                found.append((row, name, sample, 13.56e6))
    return found


def bound_of(row):
    figure, _, bound, sense = closure.ROWS[MC_ROWS.get(row, row)]
    return figure, bound, sense


def least(values):
    """Least margin and its place over {(row, corner, sample): value}; a
    missing value is the worst."""
    margins = {}
    for place, value in values.items():
        figure, bound, sense = bound_of(place[0])
        margins[place] = None if value is None else closure.margin(value, bound, sense)
    return closure.worst(margins)


def jobs(netlists):
    """Bench jobs for every variant's netlist at every place."""
    found = []
    conditions = {}
    for row, name, sample, freq in places():
        condition = point.LOCKED[name]
        if sample:
            condition = point.Condition(**{**condition.__dict__, "sample": sample})
        conditions[(name, sample, freq)] = condition
    for variant, text in netlists.items():
        for (name, sample, freq), condition in conditions.items():
            found.append(((variant, name, sample, freq), None, condition, freq, text))
    return found


def values_of(found, variant):
    """{(row, corner, sample): figure or None} of one variant's runs."""
    values = {}
    for row, name, sample, freq in places():
        figure, _, _ = bound_of(row)
        result = found.get((variant, name, sample, freq))
        values[(row, name, sample)] = (result.get(figure) if isinstance(result, dict)
                                       else None)
    return values


# ----------------------------------------------------------------------------
# Cross-check at one point
# ----------------------------------------------------------------------------
def superposition(schematic, schematic_post, extracted_post):
    """Estimate of the extracted netlist with pre-layout device capacitance:
    the schematic plus what the wiring changes at pre_layout=0."""
    return schematic + (extracted_post - schematic_post)


def cross_check(devices, extracted, folder, workers):
    """PCE at tt, 13.56 MHz of the four netlists of the superposition."""
    schematic = point.netlist_text(devices)
    netlists = {"schematic": schematic, "schematic_post": without_prelayout(schematic),
                "extracted_post": extracted, "extracted_pre": with_prelayout(extracted)[0]}
    found = point.run_many([(name, devices, point.LOCKED["tt"], 13.56e6, text)
                            for name, text in netlists.items()], folder, workers)
    pce = {}
    for name, result in found.items():
        if not isinstance(result, dict):
            raise PrelayoutError(f"cross-check run {name} failed: {result}")
        pce[name] = result["pce"]
    return pce


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def rst(signed, pre, changed, check, command, revision):
    estimate = superposition(check["schematic"], check["schematic_post"],
                             check["extracted_post"])
    lines = [
        ".. " + "=" * 75,
        ".. prelayout.rst    extracted netlist with pre-layout device capacitance",
        ".. " + "=" * 75,
        ".. generated by python3 -m rudrect.study.prelayout --rst; rerun it, never edit",
        "", "",
        TITLE, "-" * len(TITLE), "",
        f"Made at commit {revision} by ``{command}``. The extracted netlist of the "
        f"rectifier was run as signed off (pre_layout=0) and with pre_layout=1 on its "
        f"{changed} transistors. Each cell gives the two figures and their difference.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Row", "     - Corner", "     - Sample", "     - Signed off",
        "     - Pre-layout caps", "     - Difference",
    ]
    for (row, name, sample), value in signed.items():
        other = pre[(row, name, sample)]
        text = ["failed" if value is None else f"{value:.2f}",
                "failed" if other is None else f"{other:.2f}",
                "" if value is None or other is None else f"{other - value:+.2f}"]
        cells = [name, str(sample) if sample else ""] + text
        lines += [f"   * - {row}", *[f"     - {cell}" if cell else "     -" for cell in cells]]
    for title, values in (("signed off", signed), ("with pre-layout caps", pre)):
        margin, place = least(values)
        lines += ["", f"Least margin {title}: {margin:+.2f} points at {place[0]}, "
                  f"{place[1]}" + (f", sample {place[2]}" if place[2] else "") + "."]
    lines += ["", f"Cross-check at tt, 13.56 MHz: PCE {check['schematic']:.2f} % on the "
              f"schematic, {check['schematic_post']:.2f} % on the schematic with "
              f"pre_layout=0, {check['extracted_post']:.2f} % extracted as signed off. The "
              f"schematic plus the wiring's change at pre_layout=0 gives {estimate:.2f} %, "
              f"against {check['extracted_pre']:.2f} % simulated with pre-layout caps "
              f"({check['extracted_pre'] - estimate:+.2f} points)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.prelayout")
    parser.add_argument("--netlist", default="build/extracted/rectifier.spice",
                        help="netlist written by signoff extract")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/prelayout")
    parser.add_argument("--rst", default="doc/prelayout.rst")
    args = parser.parse_args(argv)
    try:
        path = pathlib.Path(args.netlist)
        if not path.is_file():
            raise PrelayoutError(f"{path}: no extracted netlist; run signoff extract first")
        extracted = path.read_text()
        pre, changed = with_prelayout(extracted)
        found = point.run_many(jobs({"signed": extracted, "pre": pre}),
                               pathlib.Path(args.folder) / "rows", args.workers)
        check = cross_check(sizing.load(), extracted, pathlib.Path(args.folder) / "check",
                            args.workers)
    except (PrelayoutError, point.PointError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1
    command = "python3 -m rudrect.study.prelayout " + " ".join(
        sys.argv[1:] if argv is None else argv)
    text = rst(values_of(found, "signed"), values_of(found, "pre"), changed, check,
               command.strip(), commit())
    pathlib.Path(args.rst).write_text(text)
    print(text)
    failed = [label for label, result in found.items() if not isinstance(result, dict)]
    for label in failed:
        print(f"prelayout: run {label} failed: {found[label]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
