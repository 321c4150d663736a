# ============================================================================
# __init__.py    GDS loading and reports of the own layout checks
# ============================================================================
import argparse
import dataclasses
import math
import pathlib
import sys

import klayout.db as db

from rudrect import tech

# Layers that tech.LAYERS does not hold yet, from the layer table of
# chapter 2 of "SG13G2 Layout Rules", Rev. 0.4.
EXTRA_LAYERS = {
    "IND":       (27, 0),
    "TopMetal2": (134, 0),
}

PASS      = 0
VIOLATION = 1
ERROR     = 2


class CheckError(Exception):
    """A GDS that cannot be checked, with a one-word reason for the report."""

    def __init__(self, reason, detail):
        super().__init__(detail)
        self.reason = reason


@dataclasses.dataclass
class Violation:
    rule: str
    box: db.DBox             # um
    value: float | None      # um, the measured distance or space
    note: str = ""           # in place of a value, for a shape not recognised


@dataclasses.dataclass
class Result:
    check: str
    path: str
    worst_name: str                  # name of the worst figure in the report line
    worst: float | None              # um, None when nothing was measured
    violations: list
    fields: dict = dataclasses.field(default_factory=dict)

    @property
    def count(self):
        return len(self.violations)

    @property
    def boxes(self):
        return [violation.box for violation in self.violations]

    @property
    def passed(self):
        return not self.violations

    def line(self):
        parts = [self.check, self.path, f"{self.worst_name}={figure(self.worst)}",
                 f"violations={self.count}"]
        parts += [f"{key}={value}" for key, value in self.fields.items()]
        return " ".join(parts)

    def details(self):
        for violation in self.violations:
            area = violation.box
            found = violation.note or f"{figure(violation.value)} um"
            yield (f"  {violation.rule} {found} at "
                   f"({area.left:.3f},{area.bottom:.3f};{area.right:.3f},{area.top:.3f})")


def figure(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------
def load(path):
    """Read a GDS and return the layout and its single top cell."""
    path = pathlib.Path(path)
    if path.is_dir():
        raise CheckError("not_a_file", f"{path} is a folder, give a GDS file")
    if not path.is_file():
        raise CheckError("missing", f"no file {path}")
    if path.stat().st_size == 0:
        raise CheckError("empty", "file of zero bytes")

    # KLayout reads several formats, and only a GDS stream is accepted here.
    if not _is_gds(path):
        raise CheckError("not_gds", "no GDS header record at the start")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError("unreadable", str(error).splitlines()[0]) from None

    tops = layout.top_cells()
    if not tops:
        raise CheckError("no_top_cell", "the library holds no cell")
    if len(tops) > 1:
        names = ",".join(sorted(cell.name for cell in tops))
        raise CheckError("several_top_cells", f"top cells {names}")
    top = tops[0]
    drawn = [index for index in layout.layer_indexes()
             if not top.begin_shapes_rec(index).at_end()]
    if not drawn:
        raise CheckError("no_shapes", f"cell {top.name} holds no shapes")

    # A cell on none of the known layers gives every check nothing to measure.
    known = set(tech.LAYERS.values()) | set(EXTRA_LAYERS.values())
    found = sorted((layout.get_info(index).layer, layout.get_info(index).datatype)
                   for index in drawn)
    if not known.intersection(found):
        names = ",".join(f"{number}/{datatype}" for number, datatype in found)
        raise CheckError("no_known_layers",
                         f"cell {top.name} holds shapes only on {names}, "
                         f"none of them a {tech.KIT} layer that the checks know")
    return layout, top


def _is_gds(path):
    # A GDS stream opens with a HEADER record: length 6, type 0x00, data type 0x02.
    with open(path, "rb") as stream:
        return stream.read(4) == b"\x00\x06\x00\x02"


# ----------------------------------------------------------------------------
# Regions
# ----------------------------------------------------------------------------
def layer_number(name):
    if name in tech.LAYERS:
        return tech.LAYERS[name]
    return EXTRA_LAYERS[name]


def region(layout, cell, name):
    """Merged, flat region of one drawing layer of a cell and its children."""
    number, datatype = layer_number(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


@dataclasses.dataclass
class FrontEnd:
    """Activ of a cell split by implant and well, each part with or without a gate."""
    activ:    db.Region
    gatpoly:  db.Region
    nwell:    db.Region
    cont:     db.Region
    gates:    db.Region          # GatPoly over Activ
    n_sub:    db.Region          # N+ Activ outside NWell
    p_sub:    db.Region          # P+ Activ outside NWell
    n_well:   db.Region          # N+ Activ inside NWell
    p_well:   db.Region          # P+ Activ inside NWell

    def gated(self, part):
        return part.overlapping(self.gates)

    def plain(self, part):
        return part.not_overlapping(self.gates)


def front_end(layout, cell):
    activ = region(layout, cell, "Activ")
    psd   = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    nplus = activ - psd
    pplus = activ & psd
    gatpoly = region(layout, cell, "GatPoly")
    return FrontEnd(activ=activ, gatpoly=gatpoly, nwell=nwell,
                    cont=region(layout, cell, "Cont"),
                    gates=(gatpoly & activ).merged(),
                    n_sub=(nplus - nwell).merged(), p_sub=(pplus - nwell).merged(),
                    n_well=(nplus & nwell).merged(), p_well=(pplus & nwell).merged())


def unrecognised(layout, front, plain_nplus=False, plain_pwell=False):
    """Violations for front-end shapes that no check of this package recognises.

    A gate whose implant does not match its well is no kit device, and GatPoly
    in a cell without any Activ most often means Activ on a layer the checks
    do not know. The two flags add N+ in the substrate and P+ in NWell with no
    gate, which the guard ring check does not recognise either."""
    found = []
    if front.activ.is_empty() and not front.gatpoly.is_empty():
        found.append(("GatPoly but no Activ in the cell", front.gatpoly))
    else:
        found.append(("P+ Activ under GatPoly outside NWell", front.gated(front.p_sub)))
        found.append(("N+ Activ under GatPoly inside NWell", front.gated(front.n_well)))
    if plain_nplus:
        found.append(("N+ Activ outside NWell with no gate", front.plain(front.n_sub)))
    if plain_pwell:
        found.append(("P+ Activ inside NWell with no gate", front.plain(front.p_well)))

    violations = []
    for note, shapes in found:
        for polygon in shapes.each():
            violations.append(Violation("unrecognised", um_box(layout, polygon.bbox()), None,
                                        note))
    return violations


def dbu(layout, value):
    return int(round(value / layout.dbu))


def um_box(layout, box):
    return box.to_dtype(layout.dbu)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def run_one(name, check, path):
    """Run one check on one file, print its report and return an exit status."""
    try:
        result = check(path)
    except CheckError as error:
        print(f"{name} {path} error={error.reason}")
        print(f"  {error}")
        return ERROR
    except Exception as error:
        # A crash gives no figure, so it is reported with the unreadable files.
        print(f"{name} {path} error=crash")
        print(f"  {type(error).__name__}: {error}")
        return ERROR
    print(result.line())
    for line in result.details():
        print(line)
    return PASS if result.passed else VIOLATION


def main(name, check, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m rudrect.checks.{name}")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)
    status = PASS
    for path in args.files:
        status = max(status, run_one(name, check, path))
    return status


def exit_with(status):
    sys.stdout.flush()
    sys.exit(status)
