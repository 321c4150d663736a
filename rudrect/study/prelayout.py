# ============================================================================
# prelayout.py    extracted netlist with the kit's pre-layout device capacitance
# ============================================================================
# signoff extract writes pre_layout=0 on every transistor, which takes the
# hv gate overlap out of the models (PMOS lov 34.71 to 10.71 nm) while the
# kit's Magic rules extract no gate-to-diffusion capacitance, so that part is
# counted nowhere in the signed-off netlist.
import argparse
import csv
import math
import pathlib
import re
import sys

from rudrect import sizing
from rudrect.study import closure, point

MOS_LINE = re.compile(r"^X\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
POST     = re.compile(r"\bpre_layout=0\b")
WHERE    = re.compile(r"^(\w+) freq=(\S+)(?: sample (\d+))?$")
TITLE    = "A. Binding rows with the kit's pre-layout device capacitance"
NETLIST  = "build/signoff/rectifier/netlists/rectifier.spice"
VALUES   = "build/signoff/rectifier/spec/values.csv"
AGREE    = 0.01         # points between this study's sample N and the sign-off's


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
# Wiring of an extracted netlist on the schematic
# ----------------------------------------------------------------------------
NETS      = ("G1", "X", "S4", "IN", "OUT", "GND")
INNER     = {"G1", "X", "S4"}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PrelayoutError(f"{path}: no extracted netlist; run the sign-off first")
    return path.read_text()


def net_of(node):
    """Schematic net of an extracted node (x1_g1__a_..., OUT__label2xt0), or
    None for a node that the schematic models inside a device."""
    lowered = node.lower()
    for net in NETS:
        name = net.lower()
        inner = "x1_" + name
        if net in INNER and (lowered == inner or lowered.startswith(inner + "__")):
            return net
        if net not in INNER and (lowered == name or lowered.startswith(name + "__")):
            return net
    return None


def wiring_caps(text):
    """{(net, net): farads} of the extracted capacitors between schematic nets
    that touch G1, X or S4; a netlist without one fails."""
    caps = {}
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        first, second = net_of(match.group(1)), net_of(match.group(2))
        if None in (first, second) or first == second or not {first, second} & INNER:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise PrelayoutError(f"capacitor line does not parse: {line.strip()!r}")
        if not math.isfinite(value) or value < 0:
            raise PrelayoutError(f"capacitor value {value} is not a capacitance")
        pair = tuple(sorted((first, second), key=NETS.index))
        caps[pair] = caps.get(pair, 0.0) + value
    if not caps:
        raise PrelayoutError("the netlist holds no wiring capacitor on G1, X or S4")
    return caps


def with_wiring(text, caps):
    """A schematic netlist with the wiring capacitors added to active_diode."""
    lines, added = [], False
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "active_diode"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines += [f"Cwire_{first}_{second} {first} {second} {value:.6g}"
                      for (first, second), value in caps.items()]
            inside, added = False, True
        lines.append(line)
    if not added:
        raise PrelayoutError("no active_diode subcircuit to add the wiring to")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Conditions and rows
# ----------------------------------------------------------------------------
def places(plan=None):
    """(row, corner name, sample, freq) of every binding row that signoff
    judges on the rect bench, the mismatch rows after the plan of the limits
    file."""
    plan = plan or closure.mismatch_plan()
    found = []
    for row, (figure, freq, bound, sense) in closure.ROWS.items():
        for name in point.LOCKED:
            found.append((row, name, 0, freq))
    for row, (samples, corners, locked) in plan.items():
        for name in corners:
            for sample in range(1, samples + 1):
                found.append((row, name, sample, closure.ROWS[locked][1]))
    return found


def bound_of(row, plan=None):
    plan = plan or closure.mismatch_plan()
    locked = plan[row][2] if row in plan else row
    figure, _, bound, sense = closure.ROWS[locked]
    return figure, bound, sense


def least(values):
    """Least margin and its place over {(row, corner, sample): value}; a
    missing value is the worst."""
    margins = {}
    for place, value in values.items():
        figure, bound, sense = bound_of(place[0])
        margins[place] = None if value is None else closure.margin(value, bound, sense)
    return closure.worst(margins)


def jobs(netlists, plan=None):
    """Bench jobs for every variant's netlist at every place."""
    found = []
    conditions = {}
    for row, name, sample, freq in places(plan):
        condition = point.LOCKED[name]
        if sample:
            condition = point.Condition(**{**condition.__dict__, "sample": sample})
        conditions[(name, sample, freq)] = condition
    for variant, text in netlists.items():
        for (name, sample, freq), condition in conditions.items():
            found.append(((variant, name, sample, freq), None, condition, freq, text))
    return found


def values_of(found, variant, plan=None):
    """{(row, corner, sample): figure or None} of one variant's runs."""
    values = {}
    for row, name, sample, freq in places(plan):
        figure, _, _ = bound_of(row)
        result = found.get((variant, name, sample, freq))
        values[(row, name, sample)] = (result.get(figure) if isinstance(result, dict)
                                       else None)
    return values


# ----------------------------------------------------------------------------
# Agreement with the sign-off run
# ----------------------------------------------------------------------------
def signoff_values(path):
    """{(row, corner, sample): value} of a signoff values.csv; a missing table,
    an unparsed place or a value that is not a finite number fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PrelayoutError(f"{path}: no values table of a sign-off run")
    found = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PrelayoutError(f"{path}: no row, where and value columns")
        for line in reader:
            match = WHERE.match(line["where"] or "")
            if not match:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PrelayoutError(f"{path}: {line['row']} value {line['value']!r} "
                                     "does not parse")
            if not math.isfinite(value):
                raise PrelayoutError(f"{path}: {line['row']} value {value} is not finite")
            found[(line["row"], match.group(1), int(match.group(3) or 0))] = value
    if not found:
        raise PrelayoutError(f"{path}: no figure at a corner")
    return found


def disagreements(signed, signoff):
    """Places where this study's run of the signed-off netlist and the
    sign-off's own figure differ by more than AGREE, or where either is
    missing."""
    found = []
    for place, value in signed.items():
        other = signoff.get(place)
        if value is None or other is None or abs(value - other) > AGREE:
            found.append((place, value, other))
    return found


def misses(values, plan=None):
    """Places where a binding row is missed or its run failed."""
    found = []
    for place, value in values.items():
        figure, bound, sense = bound_of(place[0], plan)
        if value is None or closure.margin(value, bound, sense) < 0:
            found.append((place, value))
    return found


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
def rst(signed, pre, signoff, changed, check, command, revision):
    estimate = superposition(check["schematic"], check["schematic_post"],
                             check["extracted_post"])
    lines = [
        ".. " + "=" * 75,
        ".. prelayout.rst    extracted netlist with pre-layout device capacitance",
        ".. " + "=" * 75,
        ".. generated by python3 -m rudrect.study.prelayout --rst; rerun it, never edit",
        "", "",
        TITLE, "-" * len(TITLE), "",
        f"Made at commit {revision} by ``{command}``, after ``signoff run "
        f"signoff/rectifier.toml`` at the same commit. The extracted netlist of the "
        f"rectifier that the sign-off run wrote was run as signed off (pre_layout=0) and "
        f"with pre_layout=1 on its {changed} transistors. The sign-off column is the "
        f"sign-off run's own figure at the same corner and sample, which this study's run "
        f"of the same netlist must repeat within {AGREE} point.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Row", "     - Corner", "     - Sample", "     - Sign-off",
        "     - Signed off", "     - Pre-layout caps", "     - Difference",
    ]

    def text(value):
        return "failed" if value is None else f"{value:.2f}"

    for (row, name, sample), value in signed.items():
        other = pre[(row, name, sample)]
        cells = [name, str(sample) if sample else "",
                 "missing" if signoff.get((row, name, sample)) is None
                 else f"{signoff[(row, name, sample)]:.2f}", text(value), text(other),
                 "" if value is None or other is None else f"{other - value:+.2f}"]
        lines += [f"   * - {row}", *[f"     - {cell}" if cell else "     -" for cell in cells]]
    spread = [abs(value - signoff[place]) for place, value in signed.items()
              if value is not None and signoff.get(place) is not None]
    lines += ["", f"The study's runs of the signed-off netlist differ from the sign-off's "
              f"figures by at most {max(spread, default=float('nan')):.4f} point."]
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
    parser.add_argument("--netlist", default=NETLIST,
                        help="extracted netlist of the sign-off run")
    parser.add_argument("--values", default=VALUES, help="values.csv of the same run")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/prelayout")
    parser.add_argument("--rst", default="build/study/prelayout.rst")
    args = parser.parse_args(argv)
    try:
        plan = closure.mismatch_plan()
        extracted = read_netlist(args.netlist)
        signoff = signoff_values(args.values)
        pre, changed = with_prelayout(extracted)
        found = point.run_many(jobs({"signed": extracted, "pre": pre}, plan),
                               pathlib.Path(args.folder) / "rows", args.workers)
        check = cross_check(sizing.load(), extracted, pathlib.Path(args.folder) / "check",
                            args.workers)
    except (PrelayoutError, closure.PlanError, point.PointError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1
    command = "python3 -m rudrect.study.prelayout " + " ".join(
        sys.argv[1:] if argv is None else argv)
    signed, prelaid = values_of(found, "signed", plan), values_of(found, "pre", plan)
    text = rst(signed, prelaid, signoff, changed, check, command.strip(), point.commit())
    pathlib.Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.rst).write_text(text)
    print(text)
    status = 0
    for label, result in found.items():
        if not isinstance(result, dict):
            print(f"prelayout: run {label} failed: {result}", file=sys.stderr)
            status = 1
    for place, value, other in disagreements(signed, signoff):
        print(f"prelayout: {place} gives {value} here against {other} in the sign-off run",
              file=sys.stderr)
        status = 1
    for title, values in (("as signed off", signed), ("with pre-layout caps", prelaid)):
        for place, value in misses(values, plan):
            print(f"prelayout: {place[0]} missed {title} at {place[1]}"
                  + (f", sample {place[2]}" if place[2] else "") + f": {value}",
                  file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
