# ============================================================================
# stress.py    worst terminal voltages of every MOS device
# ============================================================================
import dataclasses
import math
import pathlib
import re

import numpy as np

GATE_RATING = 3.3
GROUND      = {"0", "gnd"}
MOS_KINDS   = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
OTHER_KINDS = {"rhigh", "rppd", "rsil", "cap_cmim"}
FIGURES     = ("vgs", "vgd", "vds")


class StressError(Exception):
    pass


@dataclasses.dataclass
class DeviceStress:
    vgs: float
    vgd: float
    vds: float

    @property
    def gate(self):
        return max(self.vgs, self.vgd)


@dataclasses.dataclass
class Stress:
    devices: dict
    vgate_max: float
    vgate_device: str
    vgate_figure: str
    vgate_time: float


# ----------------------------------------------------------------------------
# ngspice wrdata tables
# ----------------------------------------------------------------------------
def read_wrdata(path, names):
    """Time and named voltages from `wrdata FILE v(a) v(b) ...`, in that order.

    The table is read without wr_singlescale and without wr_vecnames, so every
    vector brings its own time column and there is no header line. The layout
    was checked against tables written by ngspice-45.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names:
        raise StressError("no vector names given")
    if len(set(names)) != len(names):
        raise StressError(f"repeated vector names: {names}")
    if not path.is_file():
        raise StressError(f"{path}: no such file")

    columns = 2 * len(names)
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if len(fields) != columns:
                raise StressError(
                    f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise StressError(f"{path}:{number}: value does not parse: {line.strip()}")
    if not rows:
        raise StressError(f"{path}: empty file")

    data = np.array(rows)
    time = data[:, 0]
    for index, name in enumerate(names[1:], 1):
        other = data[:, 2 * index]
        if not np.array_equal(other, time):
            row = int(np.argmax(other != time)) + 1
            raise StressError(
                f"{path}:{row}: time column of {name} disagrees with that of {names[0]}")

    voltages = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, voltages


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------
def net_voltage(voltages, net, length):
    """Voltage of a net, with the ground names at 0 V; net names are case-blind."""
    if net.lower() in GROUND:
        return np.zeros(length)
    found = [key for key in voltages if key.lower() == net.lower()]
    if not found:
        raise StressError(f"net {net} is not among the voltages {sorted(voltages)}")
    if len(found) > 1:
        raise StressError(f"net {net} matches several voltages: {found}")
    return np.asarray(voltages[found[0]], dtype=float)


def device_stress(time, voltages, devices, start, stop):
    """Largest |VGS|, |VGD| and |VDS| of every MOS in devices over start <= t <= stop.

    Devices are (name, kind, terminals) with terminals mapping D, G and S to
    net names. Resistors and capacitors are passed over, and B is not read.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or not np.all(np.isfinite(time)):
        raise StressError("time must be a finite one-dimensional array")
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise StressError(f"no samples between {start:g} and {stop:g} s")

    figures = {}
    seen = set()
    worst = None
    for name, kind, terminals in devices:
        if name in seen:
            raise StressError(f"device {name} is listed twice")
        seen.add(name)
        if kind in OTHER_KINDS:
            continue
        if kind not in MOS_KINDS:
            raise StressError(f"device {name} has an unknown kind {kind}")
        missing = [terminal for terminal in "DGS" if terminal not in terminals]
        if missing:
            raise StressError(f"device {name} has no terminal {', '.join(missing)}")

        level = {}
        for terminal in "DGS":
            net = terminals[terminal]
            value = net_voltage(voltages, net, len(time))
            if value.shape != time.shape:
                raise StressError(f"net {net} has {value.size} samples, time has {time.size}")
            if not np.all(np.isfinite(value)):
                raise StressError(f"net {net} of device {name} holds NaN or infinite values")
            level[terminal] = value[window]

        spans = {
            "vgs": np.abs(level["G"] - level["S"]),
            "vgd": np.abs(level["G"] - level["D"]),
            "vds": np.abs(level["D"] - level["S"]),
        }
        figures[name] = DeviceStress(**{key: float(span.max()) for key, span in spans.items()})

        for key in ("vgs", "vgd"):
            peak = int(np.argmax(spans[key]))
            if worst is None or spans[key][peak] > worst[0]:
                worst = (float(spans[key][peak]), name, key, float(time[window][peak]))

    if worst is None:
        raise StressError("no MOS device in the list")
    return Stress(figures, *worst)


# ----------------------------------------------------------------------------
# Report and rating check
# ----------------------------------------------------------------------------
def report(stress):
    """Lines of `name = number` for the bench output, in volts."""
    lines = []
    for name, figure in stress.devices.items():
        if not re.fullmatch(r"\w+", name):
            raise StressError(f"device name {name!r} can't form a report name")
        for key in FIGURES:
            lines.append(f"stress_{name}_{key} = {getattr(figure, key):.3f}")
    lines.append(f"vgate_max = {stress.vgate_max:.3f}")
    return "\n".join(lines)


def over(stress, bar=GATE_RATING):
    """Devices whose |VGS| or |VGD| exceeds bar, in list order."""
    if not math.isfinite(bar):
        raise StressError(f"bar {bar} is not a number")
    return [name for name, figure in stress.devices.items() if figure.gate > bar]
