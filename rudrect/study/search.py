# ============================================================================
# search.py    coordinate search of the active diode sizes
# ============================================================================
import argparse
import json
import pathlib
import random
import sys

from rudrect import sizing, tech
from rudrect.study import closure, point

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


def score(results, conditions):
    return closure.worst(closure.margins(results, conditions))[0]


def search(devices, folder, workers, rounds, step, limit, log):
    """Coordinate search on the worst margin over the locked corners.

    Each round tries every variable up and down by step, keeps the best
    neighbour if it improves, and halves the step otherwise. The count of
    bench runs is capped by limit.
    """
    conditions = list(point.LOCKED.values())
    runs = 0
    best = devices
    found = closure.evaluate({"start": best}, conditions, folder, workers)["start"]
    runs += len(found)
    best_score = score(found, conditions)
    log(f"start {best_score:+.3f}")
    for number in range(rounds):
        trials = {}
        for name in VARIABLES:
            for factor in (1 + step, 1 / (1 + step)):
                candidate = moved(best, name, factor)
                if candidate != best:
                    trials[f"{name}*{factor:.3f}"] = candidate
        if runs + len(trials) * len(conditions) * len(closure.FREQS) > limit:
            log(f"stopped: the next round would pass {limit} bench runs")
            break
        results = closure.evaluate(trials, conditions, folder, workers)
        runs += sum(len(result) for result in results.values())
        scores = {label: score(result, conditions) for label, result in results.items()}
        for label in sorted(scores, key=scores.get, reverse=True):
            log(f"round {number} {label:12s} {scores[label]:+.3f}")
        label = max(scores, key=scores.get)
        if scores[label] > best_score:
            best, best_score = trials[label], scores[label]
            log(f"round {number} keeps {label} at {best_score:+.3f}")
        else:
            step /= 2
            log(f"round {number} keeps the point, step now {step:.3f}")
    return best, best_score, runs


def sample(devices, folder, workers, count, seed, spread, log):
    """Scores count points drawn around devices, every variable scaled by a
    log-normal factor of the given spread; returns the best point."""
    conditions = list(point.LOCKED.values())
    draw = random.Random(seed)
    points = {}
    for number in range(count):
        candidate = devices
        for name in VARIABLES:
            candidate = moved(candidate, name, draw.lognormvariate(0, spread))
        points[f"draw{number}"] = candidate
    results = closure.evaluate(points, conditions, folder, workers)
    scores = {label: score(result, conditions) for label, result in results.items()}
    for label in sorted(scores, key=scores.get, reverse=True):
        log(f"{label:8s} {scores[label]:+.3f} " + " ".join(
            f"{name}={points[label][VARIABLES[name][0]][VARIABLES[name][1]]:g}"
            for name in VARIABLES))
    label = max(scores, key=scores.get)
    runs = sum(len(result) for result in results.values())
    return points[label], scores[label], runs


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
    parser.add_argument("--set", dest="settings", action="append", default=[],
                        metavar="ROLE.KEY=VALUE", help="start from the record with these changes")
    args = parser.parse_args(argv)

    lines = []

    def log(text):
        print(text, flush=True)
        lines.append(text)

    start = sizing.change(sizing.load(), args.settings)
    if args.sample:
        best, best_score, runs = sample(start, pathlib.Path(args.folder), args.workers,
                                        args.sample, args.seed, args.spread, log)
    else:
        best, best_score, runs = search(start, pathlib.Path(args.folder), args.workers,
                                        args.rounds, args.step, args.limit, log)
    pathlib.Path(args.out).write_text(json.dumps({"score": best_score, "runs": runs,
                                                  "devices": best, "log": lines}, indent=2))
    log(f"best {best_score:+.3f} after {runs} bench runs, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
