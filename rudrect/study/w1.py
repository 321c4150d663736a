# ============================================================================
# w1.py    frequency limit of the active diode against W1
# ============================================================================
import argparse
import math
import pathlib
import sys

from rudrect import sizing, tech
from rudrect.study import point

WIDTHS   = (30.0, 45.0, 60.0, 75.0, 90.0)
GRID     = (13.56e6, 27.12e6, 54.24e6, 108.48e6)
LIMIT    = 70.0        # % PCE that sets the frequency limit
STEPS    = 5           # bisections of an octave, 2^(1/32) or 2.2 % in frequency
FINGER   = 5.0         # um per M1 finger


class StudyError(Exception):
    pass


def with_w1(devices, width):
    """Record with M1 of the given width in fingers of about 5 um."""
    fingers = max(1, round(width / FINGER))
    finger = round(width / fingers / tech.GRID) * tech.GRID
    return sizing.change(devices, [f"M1.w={fingers * finger:.4f}", f"M1.ng={fingers}"])


def limit_between(low, high, passes):
    """Highest frequency with PCE at or above LIMIT, bisected in log frequency
    between a passing low and a failing high; passes(freq) runs the bench."""
    if not low < high:
        raise StudyError(f"bisection needs low {low:g} below high {high:g}")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def frequency_limit(grid_pce, passes):
    """Limit from the grid figures, then bisection; None where even the lowest
    grid frequency fails, and the top of the grid where every point passes."""
    freqs = sorted(grid_pce)
    for freq, pce in grid_pce.items():
        if pce is not None and not math.isfinite(pce):
            raise StudyError(f"pce at {freq / 1e6:.2f} MHz is {pce}, not a finite number")

    def below(freq):
        if grid_pce[freq] is None:
            raise StudyError(f"the run at {freq / 1e6:.2f} MHz failed and decides the limit")
        return grid_pce[freq] < LIMIT

    if below(freqs[0]):
        return None
    for low, high in zip(freqs, freqs[1:]):
        if below(high):
            return limit_between(low, high, passes)
    return freqs[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.study.w1")
    parser.add_argument("--widths", default=",".join(f"{width:g}" for width in WIDTHS))
    parser.add_argument("--workers", type=int, default=5)
    parser.add_argument("--folder", default="build/study/w1")
    parser.add_argument("--out", default="build/study/w1.csv")
    args = parser.parse_args(argv)

    widths = [float(text) for text in args.widths.split(",")]
    base = sizing.load()
    tt = point.LOCKED["tt"]
    folder = pathlib.Path(args.folder)
    jobs = [((width, freq), with_w1(base, width), tt, freq) for width in widths for freq in GRID]
    grid = point.run_many(jobs, folder / "grid", args.workers)
    for label, result in grid.items():
        if not isinstance(result, dict):
            print(f"w1: run at W1 {label[0]:g} um, {label[1] / 1e6:.2f} MHz failed, "
                  f"used only if it decides the limit: {result}", flush=True)

    rows = []
    for width in widths:
        devices = with_w1(base, width)
        found = {}

        def passes(freq):
            result = point.run(devices, tt, freq, folder / f"bisect_{width:g}")
            found[freq] = result["pce"]
            return result["pce"] >= LIMIT

        grid_pce = {freq: grid[(width, freq)]["pce"] if isinstance(grid[(width, freq)], dict)
                    else None for freq in GRID}
        try:
            limit = frequency_limit(grid_pce, passes)
        except (StudyError, point.PointError) as error:
            print(f"w1: W1 {width:g} um: {error}", file=sys.stderr)
            return 1
        rows.append((width, devices["M1"]["ng"], grid_pce, limit))
        print(f"W1 {width:g} um: " + ", ".join(
            f"{freq / 1e6:.2f} MHz " + ("failed" if pce is None else f"{pce:.2f} %")
            for freq, pce in grid_pce.items())
              + f", limit {'none' if limit is None else f'{limit / 1e6:.2f} MHz'}", flush=True)

    with open(args.out, "w") as table:
        table.write("w1_um,fingers," + ",".join(f"pce_{freq / 1e6:.2f}" for freq in GRID)
                    + ",limit_mhz\n")
        for width, fingers, grid_pce, limit in rows:
            table.write(f"{width:g},{fingers}," + ",".join(
                "failed" if grid_pce[freq] is None else f"{grid_pce[freq]:.3f}" for freq in GRID)
                        + f",{'' if limit is None else f'{limit / 1e6:.3f}'}\n")
    print(f"commit {point.commit()}, table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
