# ============================================================================
# wide_metal.py    metal space beside wide lines over a long run
# ============================================================================
import dataclasses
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


def pairs(layout, cell, rule):
    """Edge pairs of rule's layer beside a wide line, with their space (dbu)."""
    metal = checks.region(layout, cell, rule.layer)
    if metal.is_empty():
        return []
    conditioned = metal
    if rule.exclude:
        conditioned = metal - checks.region(layout, cell, rule.exclude)
    wide = wide_part(conditioned, checks.dbu(layout, rule.width))
    if wide.is_empty():
        return []

    # The run must be longer than the rule's, hence one database unit more.
    found = metal.separation_check(wide, checks.dbu(layout, WINDOW * rule.space), False,
                                   db.Metrics.Euclidian, None,
                                   checks.dbu(layout, rule.run) + 1, None)
    seen = {}
    for pair in found.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        seen.setdefault(key, pair)
    return list(seen.values())


def measure(layout, cell):
    least = None
    least_rule = None
    violations = []
    for rule in RULES:
        limit = checks.dbu(layout, rule.space)
        for pair in pairs(layout, cell, rule):
            space = pair.distance()
            margin = (space - limit) * layout.dbu
            if least is None or margin < least:
                least, least_rule = margin, rule.name
            if space < limit:
                violations.append(checks.Violation(rule.name,
                                                   checks.um_box(layout, pair.bbox()),
                                                   space * layout.dbu))
    return least, violations, {"rule": least_rule or "none"}


def check(path):
    layout, cell = checks.load(path)
    least, violations, fields = measure(layout, cell)
    return checks.Result(NAME, str(path), "margin_um", least, violations, fields)


if __name__ == "__main__":
    checks.exit_with(checks.main(NAME, check, sys.argv[1:]))
