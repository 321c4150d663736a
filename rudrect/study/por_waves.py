# ============================================================================
# por_waves.py    ramp and brown-out waveforms for the datasheet
# ============================================================================
import argparse
import pathlib
import sys

import matplotlib
import numpy as np
from matplotlib import pyplot

from rudrect.study import por_crossings, por_prelayout

COMMAND = "python3 -m rudrect.study.por_waves"
SVG_RC  = {"svg.hashsalt": "rudrect", "svg.fonttype": "none"}
CORNERS = por_prelayout.load_corners()
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}

# bench, its parameters, the window shown in us
WAVES = {
    "ramp":     ("por_ramp.sp", [("ramp", 1e-4)], (0.0, 160.0)),
    "brownout": ("por_brownout.sp", [], (290.0, 340.0)),
}


class WaveError(Exception):
    pass


def with_wave(deck):
    """The deck with its VDD and RST_N written to wave.txt after the run."""
    lines = deck.splitlines()
    try:
        index = lines.index("run")
    except ValueError:
        raise WaveError("the deck has no run line")
    lines.insert(index + 1, "wrdata wave.txt v(VDD) v(RST_N)")
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Time, VDD and RST_N of a wrdata file of two vectors."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}")
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 2:
        raise WaveError(f"{path}: expected rows of time, VDD, time, RST_N")
    return data[:, 0], data[:, 1], data[:, 3]


def simulate(folder, corner, name, netlist):
    deck, params, _ = WAVES[name]
    code, output = por_crossings.simulate(folder, CORNERS[corner], deck, params, netlist,
                                          edit=with_wave)
    if code != 0:
        raise WaveError(f"{name} at {corner}: ngspice exit code {code}: {output[-400:]}")
    return read_wave(pathlib.Path(folder) / "wave.txt")


def plot(name, waves, path, caption):
    low, high = WAVES[name][2]
    matplotlib.use("Agg")
    with matplotlib.rc_context(SVG_RC):
        figure, axis = pyplot.subplots(figsize=(7.0, 3.2))
        try:
            for corner, (time, vdd, rst) in waves.items():
                shown = (time * 1e6 >= low) & (time * 1e6 <= high)
                colour = COLOURS[corner]
                axis.plot(time[shown] * 1e6, vdd[shown], color=colour, linewidth=0.8,
                          linestyle=":", label=f"VDD, {corner}")
                axis.plot(time[shown] * 1e6, rst[shown], color=colour, linewidth=1.3,
                          label=f"RST_N, {corner}")
            axis.set_xlabel("time (us)")
            axis.set_ylabel("V")
            axis.set_xlim(low, high)
            axis.grid(True, linewidth=0.4, alpha=0.5)
            axis.legend(fontsize=7, loc="lower right", ncol=3)
            axis.set_title(caption, fontsize=8)
            figure.tight_layout()
            figure.savefig(path, metadata={"Date": None})
        finally:
            pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", required=True, help="netlist of cell por")
    parser.add_argument("--folder", default="build/study/por_waves")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="netlist and run named in the captions")
    args = parser.parse_args(argv)

    netlist_path = pathlib.Path(args.netlist)
    if not netlist_path.is_file():
        print(f"por_waves: {netlist_path}: no netlist", file=sys.stderr)
        return 1
    netlist = netlist_path.read_text()
    try:
        for name in WAVES:
            waves = {corner: simulate(pathlib.Path(args.folder) / f"{name}_{corner}", corner,
                                      name, netlist)
                     for corner in CORNERS}
            path = pathlib.Path(args.out) / f"por_{name}.svg"
            plot(name, waves, path, f"{name} bench, {args.label}")
            print(f"wrote {path}")
    except WaveError as error:
        print(f"por_waves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
