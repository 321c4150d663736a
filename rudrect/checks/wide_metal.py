# ============================================================================
# wide_metal.py    metal space beside wide lines over a long run
# ============================================================================
import dataclasses
import math
import sys

import klayout.db as db

from rudrect import checks, tech

NAME = "wide_metal"

R = tech.RULES

# Width and run conditions of the rules, "SG13G2 Layout Rules", Rev. 0.4,
# chapters 5.16, 5.17 and 5.25. TM2.bR is a recommended rule and is not
# checked within IND.
TM2_BR = 5.00


@dataclasses.dataclass(frozen=True)
class Rule:
    name:    str
    layer:   str
    space:   float               # least space, um
    width:   float               # beside a line wider than this, um
    run:     float               # over a parallel run longer than this, um
    exclude: str | None = None   # layer within which the rule is not checked


RULES = [Rule("M1.e", "Metal1", R["M1.e"], 0.30, 1.0),
         Rule("M1.f", "Metal1", R["M1.f"], 10.0, 10.0)]
for level in range(2, 6):
    RULES.append(Rule(f"M{level}.e", f"Metal{level}", R["Mn.e"], 0.39, 1.0))
    RULES.append(Rule(f"M{level}.f", f"Metal{level}", R["Mn.f"], 10.0, 10.0))
RULES.append(Rule("TM2.bR", "TopMetal2", TM2_BR, 5.0, 50.0, exclude="IND"))

# Spaces up to three times the rule are measured, so that a clean layout still
# reports its least margin.
WINDOW = 3.0


def wide_part(metal, width):
    """Parts of metal wider than width (dbu), as the kit's deck derives them."""
    half = width // 2
    return metal.sized(-half).sized(half)


# ----------------------------------------------------------------------------
# Facing edges
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Facing:
    """One pair of facing edges, its space and its stretch along their direction."""
    space:  int                  # dbu
    axis:   tuple                # unit direction shared by parallel pairs
    low:    float                # dbu, along axis
    high:   float
    box:    db.Box


def facing(pair):
    """Space of two facing edges and the stretch over which their projections overlap."""
    edge = max(pair.first, pair.second, key=lambda edge: edge.length())
    dx, dy = edge.dx(), edge.dy()
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    length = math.hypot(dx, dy) or 1.0
    axis = (round(dx / length, 9), round(dy / length, 9))
    first, second = (sorted(point.x * axis[0] + point.y * axis[1] for point in (edge.p1, edge.p2))
                     for edge in (pair.first, pair.second))
    return Facing(pair.distance(), axis, max(first[0], second[0]), min(first[1], second[1]),
                  pair.bbox())


def pairs(layout, cell, rule):
    """Facing edges of rule's layer beside a wide line, and the count of wide shapes."""
    metal = checks.region(layout, cell, rule.layer)
    if metal.is_empty():
        return [], 0
    conditioned = metal
    if rule.exclude:
        conditioned = metal - checks.region(layout, cell, rule.exclude)
    wide = wide_part(conditioned, checks.dbu(layout, rule.width))
    if wide.is_empty():
        return [], 0

    # Projection metrics clip each pair to the stretch where its edges face.
    found = metal.separation_check(wide, checks.dbu(layout, WINDOW * rule.space), False,
                                   db.Metrics.Projection)
    seen = {}
    for pair in found.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        seen.setdefault(key, pair)
    return [facing(pair) for pair in seen.values()], wide.count()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Runs:
    """Facing pairs joined into runs as they are added, by space.

    Two pairs of one direction belong to one run when their boxes touch, so
    that a line broken into several edges by a jog still counts as one run."""

    def __init__(self):
        self.parent = []
        self.members = []

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def add(self, item):
        index = len(self.members)
        self.parent.append(index)
        self.members.append(item)
        for other in range(index):
            neighbour = self.members[other]
            if neighbour.axis == item.axis and neighbour.box.touches(item.box):
                self.parent[self.root(other)] = self.root(index)

    def groups(self):
        found = {}
        for index, item in enumerate(self.members):
            found.setdefault(self.root(index), []).append(item)
        return list(found.values())


def run_length(group):
    """Longest stretch (dbu) covered by the overlaps of a group of pairs."""
    stretches = sorted((item.low, item.high) for item in group if item.high > item.low)
    longest = 0
    start = end = None
    for low, high in stretches:
        if end is None or low > end:
            start, end = low, high
        else:
            end = max(end, high)
        longest = max(longest, end - start)
    return longest


def long_runs(runs, run):
    return [group for group in runs.groups() if run_length(group) > run]


def assess(layout, rule, found):
    """Violations of rule and its margin (um), None when no long run was found.

    The pairs are added in order of space. The runs that are long before the
    space reaches the rule are violations, and their least space gives the
    margin. Otherwise the margin is the least space at which a long run forms."""
    limit = checks.dbu(layout, rule.space)
    run = checks.dbu(layout, rule.run)
    runs = Runs()
    ordered = sorted(found, key=lambda item: item.space)
    index = 0
    while index < len(ordered) and ordered[index].space < limit:
        runs.add(ordered[index])
        index += 1

    violations = []
    least = None
    for group in long_runs(runs, run):
        space = min(item.space for item in group)
        least = space if least is None else min(least, space)
        box = db.Box()
        for item in group:
            box += item.box
        violations.append(checks.Violation(rule.name, checks.um_box(layout, box),
                                           space * layout.dbu))
    if violations:
        return violations, (least - limit) * layout.dbu

    while index < len(ordered):
        space = ordered[index].space
        while index < len(ordered) and ordered[index].space == space:
            runs.add(ordered[index])
            index += 1
        if long_runs(runs, run):
            return [], (space - limit) * layout.dbu
    return [], None


def measure(layout, cell):
    least = None
    least_rule = None
    violations = []
    shapes = {}
    wide_shapes = {}
    for rule in RULES:
        if rule.layer not in shapes:
            shapes[rule.layer] = checks.region(layout, cell, rule.layer).count()
        found, wide = pairs(layout, cell, rule)
        wide_shapes[rule.layer] = max(wide, wide_shapes.get(rule.layer, 0))
        broken, margin = assess(layout, rule, found)
        violations += broken
        if margin is not None and (least is None or margin < least):
            least, least_rule = margin, rule.name
    fields = {"rule": least_rule or "none", "shapes": sum(shapes.values()),
              "wide": sum(wide_shapes.values())}
    return least, violations, fields


def check(path):
    layout, cell = checks.load(path)
    least, violations, fields = measure(layout, cell)
    return checks.Result(NAME, str(path), "margin_um", least, violations, fields)


if __name__ == "__main__":
    checks.exit_with(checks.main(NAME, check, sys.argv[1:]))
