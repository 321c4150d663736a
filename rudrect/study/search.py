# ============================================================================
# search.py    coordinate search of the active diode sizes
# ============================================================================
import argparse
import dataclasses
import json
import math
import pathlib
import random
import re
import sys

from rudrect import sizing, tech
from rudrect.study import closure, point, prelayout
from rudrect.study import crossings as crossings_module

# variable: (role, key, least, most)
VARIABLES = {
    "w1":  ("M1", "w", 10.0, 60.0),
    "w2":  ("M2", "w", 0.5, 8.0),
    "w3":  ("M3", "w", 0.5, 8.0),
    "w4":  ("M4", "w", 0.5, 8.0),
    "w5":  ("M5", "w", 0.5, 8.0),
    "rb2": ("Rb2", "ohms", 20e3, 1e6),
    "rb5": ("Rb5", "ohms", 50e3, 2e6),
}
FINGER = 5.0            # um, M1 finger width aimed at


def key(devices):
    return json.dumps(devices, sort_keys=True)


def snap(value, step):
    return round(value / step) * step


def moved(devices, name, factor):
    """Copy of devices with one variable scaled and put back on the grid."""
    role, key, least, most = VARIABLES[name]
    result = json.loads(json.dumps(devices))
    value = min(max(result[role][key] * factor, least), most)
    if key == "w":
        fingers = max(1, round(value / FINGER)) if role == "M1" else result[role]["ng"]
        value = fingers * snap(value / fingers, tech.GRID)
        result[role]["ng"] = fingers
    else:
        value = snap(value, 1e3)
    result[role][key] = round(value, 6)
    return sizing.check_devices(result)


# discrete moves: name -> list of (role, key, value) settings per choice
CHOICES = {
    "l1":   [[("M1", "l", value)] for value in (0.5, 0.55)],
    "l2":   [[("M2", "l", value)] for value in (0.45, 0.5)],
    "l3":   [[("M3", "l", value)] for value in (0.5, 0.6)],
    "l45":  [[("M4", "l", value), ("M5", "l", value)] for value in (0.6, 0.7)],
    "rb2k": [[("Rb2", "model", kind)] for kind in ("rppd", "rhigh")],
    "rb5k": [[("Rb5", "model", kind)] for kind in ("rhigh", "rppd")],
}
# The kit rates the hv gate at 3.3 V only from these lengths, and the gates of
# M1, M3, M4 and M5 see the full swing; M2 sees its own VGS alone.
RATED_L = {"sg13_hv_pmos": 0.5, "sg13_hv_nmos": 0.6}
RATED   = ("M1", "M3", "M4", "M5")
LOCKED_MARGIN   = 1.0   # points kept at the locked corners, above the rows
CROSSING_MARGIN = 0.3   # points kept at the crossings and their samples
WORST           = 3     # crossings of least margin that run every mismatch sample


def unrated(devices):
    """Roles of RATED drawn shorter than their kit rating."""
    return [role for role in RATED
            if devices[role]["l"] < RATED_L[devices[role]["model"]] - 1e-9]


def with_rated_lengths(devices):
    """Copy of devices with every RATED role at least at its rated length."""
    result = json.loads(json.dumps(devices))
    for role in unrated(devices):
        result[role]["l"] = RATED_L[result[role]["model"]]
    return sizing.check_devices(result)


def chosen(devices, name, settings):
    result = json.loads(json.dumps(devices))
    for role, key, value in settings:
        result[role][key] = value
    return sizing.check_devices(result)


def neighbours(devices, step, discrete):
    """Points one step from devices; those below a rated length are left out."""
    found = {}
    for name in VARIABLES:
        for factor in (1 + step, 1 / (1 + step)):
            candidate = moved(devices, name, factor)
            if candidate != devices:
                found[f"{name}*{factor:.3f}"] = candidate
    if discrete:
        for name, options in CHOICES.items():
            for index, settings in enumerate(options):
                candidate = chosen(devices, name, settings)
                if candidate != devices:
                    found[f"{name}={index}"] = candidate
    return {label: candidate for label, candidate in found.items() if not unrated(candidate)}


ACTIVE = 2.5            # points above the least margin within which a condition is rerun


def same(text):
    return text


class Objective:
    """Least margin of a point: over the locked corners less LOCKED_MARGIN,
    over the crossings less CROSSING_MARGIN, and over every mismatch sample
    at the WORST crossings of least margin, less CROSSING_MARGIN. Each
    condition runs on every variant of the point's netlist (variants maps a
    name suffix to a change of the netlist text). Without crossings it is the
    least margin at the locked corners.

    The kept point runs every condition and is followed before its
    neighbours run. A neighbour runs only the conditions where the kept
    point's margin lies within ACTIVE of its least margin, at the frequencies
    of those rows, and keeps the kept point's margins elsewhere; the kept
    point of the next round runs everything again, so a condition wrongly
    left out shows there."""

    FAILED = ("sizes", "refused")

    def __init__(self, folder, workers, crossings=False, samples=0, variants=None):
        self.folder = folder
        self.workers = workers
        self.locked = list(point.LOCKED.values())
        self.crossings = list(crossings_module.CROSSINGS) if crossings else []
        self.samples = samples
        self.variants = variants or {"": same}
        self.worst_crossings = []
        self.active = None
        self.kept_margins = {}
        self.full_results = {}      # sizes as json: result of their last full run
        self.runs = 0
        self.base = {}              # run condition name: (condition name, variant)

    def base_conditions(self):
        found = self.locked + self.crossings
        for name in self.worst_crossings:
            crossing = next(c for c in self.crossings if c.name == name)
            found += [dataclasses.replace(crossing, sample=sample, name=f"{name}_mc{sample}")
                      for sample in range(1, self.samples + 1)]
        return found

    def conditions(self):
        found = []
        for condition in self.base_conditions():
            for suffix in self.variants:
                found.append(dataclasses.replace(condition, name=condition.name + suffix))
                self.base[condition.name + suffix] = (condition.name, suffix)
        return found

    def netlist(self, label, devices):
        """Netlist text of a point before its variants; PointError where none."""
        try:
            return point.netlist_text(devices)
        except ValueError as error:
            raise point.PointError(f"sizes the generators refuse: {error}")

    def margins(self, result, conditions):
        """Margin per (row, condition), less the margin kept at each kind."""
        table = closure.margins(result, conditions)
        if self.crossings:
            for (row, name), value in table.items():
                if value is not None:
                    locked = self.base.get(name, (name, ""))[0] in point.LOCKED
                    table[(row, name)] = value - (LOCKED_MARGIN if locked else CROSSING_MARGIN)
        return table

    def evaluate(self, points, full=()):
        """Scores and results of points; those labelled in full run every
        condition."""
        every = self.conditions()
        jobs, refused = [], {}
        for label, devices in points.items():
            try:
                text = self.netlist(label, devices)
            except point.PointError as error:
                refused[label] = error
                continue
            everything = label in full or self.active is None
            for condition in every:
                changed = self.variants[self.base[condition.name][1]](text)
                for freq in closure.FREQS:
                    if everything or (condition.name, freq) in self.active:
                        jobs.append(((label, condition.name, freq), devices, condition, freq,
                                     changed))
        found = point.run_many(jobs, self.folder, self.workers) if jobs else {}
        self.runs += len(jobs)
        results = {label: {} for label in points if label not in refused}
        for (label, name, freq), result in found.items():
            results[label][(name, freq)] = result
        scores = {label: (float("-inf"), self.FAILED) for label in refused}
        names = {condition.name for condition in every}
        for label, result in results.items():
            ran = set(result)
            fresh = self.margins(result, [condition for condition in every if any(
                (condition.name, freq) in ran for freq in closure.FREQS)])
            table = {(row, name): value for (row, name), value in fresh.items()
                     if (name, closure.ROWS[row][1]) in ran}
            for place, value in self.kept_margins.items():
                if place[1] in names:
                    table.setdefault(place, value)
            scores[label] = closure.worst(table)
        results.update({label: {} for label in refused})
        return scores, results

    def per_point(self):
        """Most runs of one point in full, its mismatch samples counted."""
        count = len(self.locked) + len(self.crossings)
        if self.crossings:
            count += WORST * self.samples
        return count * len(self.variants) * len(closure.FREQS)

    def follow(self, result):
        """Takes the kept point's full result: its worst crossings, where the
        mismatch samples run next, and the conditions its neighbours rerun."""
        every = self.conditions()
        self.kept_margins = self.margins(result, every)
        least = closure.worst(self.kept_margins)[0]
        self.active = {(name, closure.ROWS[row][1])
                       for (row, name), value in self.kept_margins.items()
                       if value is None or value < least + ACTIVE}
        if self.crossings and self.samples:
            names = {crossing.name for crossing in self.crossings}
            by_crossing = {}
            for (row, name), value in self.kept_margins.items():
                base = self.base[name][0]
                if base in names:
                    value = float("-inf") if value is None else value
                    by_crossing[base] = min(by_crossing.get(base, float("inf")), value)
            self.worst_crossings = sorted(by_crossing, key=lambda name: (by_crossing[name],
                                                                         name))[:WORST]
            # samples of a crossing that just became one of the worst have no
            # margin yet; the kept point runs them next, and follows again
            self.active |= {(condition.name, closure.ROWS[row][1])
                            for condition in self.conditions() for row in closure.ROWS
                            if (row, condition.name) not in self.kept_margins}


class SearchError(Exception):
    pass


def search(devices, objective, rounds, step, limit, log, discrete=False):
    """Coordinate search on the objective.

    Each round runs the kept point in full, then tries every variable up and
    down by step (and every discrete choice) on the kept point's margins,
    keeps the best neighbour if it improves, and halves the step otherwise.
    A round starts only while the count of bench runs, with the check of a
    last move, stays within limit.

    The mismatch sample runs at the worst crossing of the kept point, so the
    kept point runs again where its worst crossing moved. A neighbour is
    scored partly on the kept point's margins, so a move stands only once the
    next full run of the new point beats the point it left; otherwise the
    search goes back and halves the step. A move in the last round is checked
    the same way before returning.
    """
    if unrated(devices):
        raise SearchError(f"{', '.join(unrated(devices))} start below the rated length")
    best = devices
    best_score = None
    left = None                     # (devices, score) of the point the last move left
    per_point = objective.per_point()
    if per_point * 3 > limit:
        raise SearchError(f"a limit of {limit} bench runs leaves no room for round 0 "
                          f"({3 * per_point} runs with its reruns and check)")

    def run_kept(point_devices):
        before = list(objective.worst_crossings)
        scores, results = objective.evaluate({"kept": point_devices}, full=("kept",))
        objective.follow(results["kept"])
        if objective.samples and objective.worst_crossings != before:
            scores, results = objective.evaluate({"kept": point_devices}, full=("kept",))
            objective.follow(results["kept"])
        objective.full_results[key(point_devices)] = results["kept"]
        return scores["kept"]

    def stands(number, score):
        """False, and the search goes back, where a moved-to point scores
        below the point it left."""
        if left is None or score >= left[1]:
            return True
        log(f"round {number} the moved-to point scores {score:+.3f} in full, below "
            f"{left[1]:+.3f}: back to the point before")
        return False

    for number in range(rounds + 1):
        trials = neighbours(best, step, discrete) if number else {}
        if objective.runs + (len(trials) + 3) * per_point > limit:
            log(f"stopped: the next round could pass {limit} bench runs")
            break
        kept = run_kept(best)
        scores = {"kept": kept}
        if trials:
            scores.update(objective.evaluate(trials)[0])
        best_score = kept[0]
        for label in sorted(scores, key=lambda key: scores[key][0], reverse=True):
            log(f"round {number} {label:12s} {scores[label][0]:+.3f} at {scores[label][1]}")
        if not stands(number, best_score):
            best, best_score = left
            left = None
            step /= 2
            log(f"round {number} step now {step:.3f}")
            continue
        left = None
        if not number:
            continue
        label = max(scores, key=lambda key: scores[key][0])
        if label != "kept" and scores[label][0] > best_score:
            left = (best, best_score)
            best = trials[label]
            log(f"round {number} moves to {label} at {scores[label][0]:+.3f}")
        else:
            step /= 2
            log(f"round {number} keeps the point, step now {step:.3f}")
    if left is not None:
        score = run_kept(best)[0]
        log(f"check {score:+.3f} for the point of the last move")
        if stands("check", score):
            best_score = score
        else:
            best, best_score = left
    if best_score is None or not math.isfinite(best_score):
        raise SearchError(f"the search kept no scored point (score {best_score})")
    return best, best_score, objective.runs


def sample(devices, objective, count, seed, spread, log):
    """Scores count points drawn around devices, every variable scaled by a
    log-normal factor of the given spread; returns the best point."""
    draw = random.Random(seed)
    points = {}
    for number in range(count):
        candidate = devices
        for name in VARIABLES:
            candidate = moved(candidate, name, draw.lognormvariate(0, spread))
        points[f"draw{number}"] = candidate
    scores, _ = objective.evaluate(points)
    for label in sorted(scores, key=lambda key: scores[key][0], reverse=True):
        log(f"{label:8s} {scores[label][0]:+.3f} " + " ".join(
            f"{name}={points[label][VARIABLES[name][0]][VARIABLES[name][1]]:g}"
            for name in VARIABLES))
    label = max(scores, key=lambda key: scores[key][0])
    return points[label], scores[label][0], objective.runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.search")
    parser.add_argument("--rounds", type=int, default=8)
    parser.add_argument("--step", type=float, default=0.2)
    parser.add_argument("--limit", type=int, default=1200, help="most bench runs")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--folder", default="build/study/search")
    parser.add_argument("--out", default="build/study/search.json")
    parser.add_argument("--sample", type=int, default=0,
                        help="score this many random points around the start instead")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--spread", type=float, default=0.18)
    parser.add_argument("--crossings", action="store_true",
                        help="add the crossings and every mismatch sample at the worst ones")
    parser.add_argument("--wired", metavar="NETLIST",
                        help="add to the schematic the wiring capacitance of this extracted "
                             "netlist")
    parser.add_argument("--discrete", action="store_true",
                        help="also try the lengths and resistor kinds")
    parser.add_argument("--set", dest="settings", action="append", default=[],
                        metavar="ROLE.KEY=VALUE", help="start from the record with these changes")
    parser.add_argument("--report", metavar="OUT",
                        help="write the points of finished searches (TITLE=JSON ...) and stop")
    parser.add_argument("--letter", default="A", help="appendix letter of the report")
    parser.add_argument("searches", nargs="*", metavar="TITLE=JSON")
    args = parser.parse_args(argv)

    if args.report:
        pairs = [text.partition("=")[::2] for text in args.searches]
        if not pairs or any(not title or not path for title, path in pairs):
            parser.error("--report needs TITLE=JSON arguments")
        pathlib.Path(args.report).write_text(
            report([(title, pathlib.Path(path).read_text()) for title, path in pairs],
                   pathlib.Path(args.report).name, args.letter))
        print(f"wrote {args.report}")
        return 0

    revision = point.commit()
    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    try:
        samples = closure.samples_of(closure.mismatch_plan()) if args.crossings else 0
        variants = None
        if args.wired:
            caps = prelayout.wiring_caps(prelayout.read_netlist(args.wired))
            log("wiring added to the schematic: " + ", ".join(
                f"{first}-{second} {value * 1e15:.2f} fF"
                for (first, second), value in caps.items()))
            variants = {"": lambda text: prelayout.with_wiring(text, caps)}
        objective = Objective(pathlib.Path(args.folder), args.workers, args.crossings, samples,
                              variants)
        start = with_rated_lengths(sizing.change(sizing.load(), args.settings))
        if args.sample:
            best, best_score, runs = sample(start, objective, args.sample, args.seed,
                                            args.spread, log)
        else:
            best, best_score, runs = search(start, objective, args.rounds, args.step,
                                            args.limit, log, args.discrete)
        if not math.isfinite(best_score):
            raise SearchError(f"the best point scored {best_score}: no point was scored")
    except (SearchError, closure.PlanError, prelayout.PrelayoutError,
            sizing.RecordError, point.PointError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    command = "python3 -m rudrect.study.search " + " ".join(
        sys.argv[1:] if argv is None else argv)
    pathlib.Path(args.out).write_text(json.dumps({
        "command": command.strip(), "commit": revision, "score": best_score,
        "runs": runs, "devices": best, "log": lines}, indent=2, allow_nan=False))
    log(f"best {best_score:+.3f} after {runs} bench runs, written to {args.out}")
    return 0


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
MOVE  = re.compile(r"^round (\d+) moves to (\S+) at ([-+]\d+\.\d+)$")
ROUND = re.compile(r"^round (\d+) (\S+)\s+([-+]\d+\.\d+|-inf) at \('(\w+)', '(\w+)'\)$")


def report_rows(log):
    """(round, label, score, row, condition) of every evaluated point in a search log."""
    rows = []
    for line in log:
        match = ROUND.match(line)
        if match:
            rows.append((int(match.group(1)), match.group(2), float(match.group(3)),
                         match.group(4), match.group(5)))
    if not rows:
        raise ValueError("the search log holds no evaluated point")
    return rows


def report(searches, name="sizing_points.rst", letter="A"):
    """Points of finished searches, each (title, json text), for doc/sizing.rst,
    numbered as appendix letter."""
    lines = [
        ".. " + "=" * 75,
        f".. {name}    every point of the sizing searches",
        ".. " + "=" * 75,
        ".. generated by python3 -m rudrect.study.search --report; rerun it, never edit",
    ]
    for number, (title, text) in enumerate(searches, 1):
        found = json.loads(text)
        parts = []
        for role, size in found["devices"].items():
            if role.startswith("M"):
                parts.append(f"{role} {size['w']:g}/{size['l']:g} um in {size['ng']}")
            elif role.startswith("Rb"):
                parts.append(f"{role} {size['model']} {size['ohms'] / 1e3:g} kOhm")
        sizes = ", ".join(parts)
        heading = f"{letter}.{number} {title}"
        rounds = report_rows(found["log"])
        moves = [MOVE.match(line) for line in found["log"] if MOVE.match(line)]
        layouts = (f" on {found['layouts']} extracted layouts" if "layouts" in found else "")
        checked = any(line.startswith("check ") for line in found["log"])
        if "search_score" in found or checked:
            ending = (f"ended at a least margin of {found['score']:+.3f} points, from a full "
                      f"run of the kept point, with {sizes}.")
        elif moves and int(moves[-1].group(1)) == max(row[0] for row in rounds):
            ending = (f"its last round moved to {moves[-1].group(2)}, scored "
                      f"{float(moves[-1].group(3)):+.3f} points on a partial rerun, and "
                      f"ended with {sizes}. The point it moved from scored "
                      f"{found['score']:+.3f} points.")
        else:
            ending = f"ended at a least margin of {found['score']:+.3f} points with {sizes}."
        lines += ["", "", heading, "-" * len(heading), "",
                  f"The search was run at commit {found.get('commit', 'not recorded')} by "
                  f"``{found.get('command', 'not recorded')}``. It took {found['runs']} bench "
                  f"runs{layouts}, and {ending}", "",
                  "Every evaluated point is listed below with its least margin and where "
                  "that margin lies.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Round", "     - Point", "     - Least margin", "     - Row",
                  "     - Condition"]
        for round_number, label, score, row, condition in report_rows(found["log"]):
            lines += [f"   * - {round_number}", f"     - {label}", f"     - {score:+.3f}",
                      f"     - {row}", f"     - {condition}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
