# ============================================================================
# point.py    one rectifier bench run at a chosen condition
# ============================================================================
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from rudrect import schematic
from rudrect.layout import capacitor, resistor
from rudrect.schematic import um

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI     = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = {"typ", "wcs", "bcs"}
FIGURE    = re.compile(r"^(\w+) = (\S+)$")


class PointError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist from the sizing record
# ----------------------------------------------------------------------------
def device_lines(devices):
    """Device lines of active_diode, in the form xschem writes them."""
    lines = []
    for role, nets in schematic.ACTIVE_DIODE.items():
        size = devices[role]
        terminals = " ".join(nets[pin] for pin in ("D", "G", "S", "B"))
        lines.append(f"X{role} {terminals} {size['model']} w={um(size['w'])} "
                     f"l={um(size['l'])} ng={size['ng']} m=1")
    for role, (plus, minus) in schematic.RESISTOR_NETS.items():
        size = devices[role]
        shape = resistor.plan(resistor.ResistorParams(size["model"], size["ohms"], size["w"]))
        lines.append(f"X{role} {plus} {minus} GND {shape.kind} w={um(shape.w)} "
                     f"l={um(round(shape.model_l, 4))} m=1 b={shape.bends}")
    return lines


def store_lines(devices):
    store = devices["Cstore"]
    array = capacitor.plan(capacitor.CapacitorParams(store["farads"], store["units"]))
    return [f"XC{index + 1} OUT GND cap_cmim w={um(array.side)} l={um(array.side)} m=1"
            for index in range(array.units)]


def netlist_text(devices):
    return "\n".join([
        "* rectifier written by rudrect.study.point from a sizing record",
        ".subckt rectifier IN OUT GND",
        "x1 IN OUT GND active_diode",
        *store_lines(devices),
        ".ends",
        ".subckt active_diode IN OUT GND",
        *device_lines(devices),
        ".ends",
        "",
    ])


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    process: str = "tt"
    temp: float = 27
    res: str = "typ"
    cap: str = "typ"
    vdd: float = 2.0
    sample: int = 0                 # 0 without mismatch, else the seed
    params: tuple = ()              # (name, value) pairs set after the kit's

    def check(self):
        if self.process not in PROCESSES:
            raise PointError(f"{self.name}: process {self.process!r} is not one of {PROCESSES}")
        for kind in (self.res, self.cap):
            if kind not in PASSIVES:
                raise PointError(f"{self.name}: passive corner {kind!r} is not one of "
                                 f"{sorted(PASSIVES)}")
        if not self.vdd > 0 or self.sample < 0:
            raise PointError(f"{self.name}: vdd {self.vdd} or sample {self.sample} out of range")


LOCKED = {
    "tt":      Condition("tt"),
    "ss_hot":  Condition("ss_hot", "ss", 125, "wcs", "wcs"),
    "ff_cold": Condition("ff_cold", "ff", -40, "bcs", "bcs"),
}


def header_text(condition, freq):
    condition.check()
    tail = "_mismatch" if condition.sample else ""
    diode = condition.process if condition.process in ("ss", "ff") else "tt"
    lines = [
        f"* {condition.name} freq={freq:g}" + (f" sample {condition.sample}" if tail else ""),
        f".lib {MODELS}/cornerMOSlv.lib mos_{condition.process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{condition.process}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{condition.res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{condition.cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{tail}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".option seed={max(condition.sample, 1)}",
        f".temp {condition.temp}",
        f".param vdd={condition.vdd}",
        f".param freq={freq}",
    ]
    lines += [f".param {name}={value}" for name, value in condition.params]
    return "\n".join(lines) + "\n"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
""" + "".join(f"osdi {OSDI / name}\n" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def parse_output(text, source="bench output"):
    """Figures of a bench's printout; a line that does not parse or a value
    that is not a finite number fails, naming the figure and source."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise PointError(f"{source}: a line that does not parse: {line!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise PointError(f"{source}: figure {name} = {value!r} does not parse")
        if not math.isfinite(figures[name]):
            raise PointError(f"{source}: figure {name} is {value}, not a finite number")
    if not figures:
        raise PointError(f"{source}: no figure")
    return figures


def run(devices, condition, freq, folder, bench="rect", timeout=1800, netlist=None,
        settled=None, extra=None):
    """Figures of one bench run; a failed run raises PointError. The bench
    runs on netlist (text of a rectifier subcircuit, such as an extracted
    one) where it is given, else on the netlist written from devices. extra
    holds more bench parameters, as signoff passes them (SIGNOFF_LOAD)."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if netlist is not None:
        text = netlist
    else:
        try:
            text = netlist_text(devices)
        except ValueError as error:
            raise PointError(f"{condition.name} {freq:g} Hz: sizes the generators refuse: "
                             f"{error}")
    (folder / "netlist.spice").write_text(text)
    (folder / "header.spice").write_text(header_text(condition, freq))
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ,
               SIGNOFF_NETLIST=str(folder / "netlist.spice"),
               SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(condition.vdd),
               SIGNOFF_FREQ=str(freq), SIGNOFF_CORNER=condition.name,
               SIGNOFF_SEED=str(max(condition.sample, 1)),
               SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    if settled is not None:
        env["RECT_SETTLED"] = str(settled)
    env.update({name: str(value) for name, value in (extra or {}).items()})
    try:
        result = subprocess.run([sys.executable, "-m", f"rudrect.bench.{bench}"], env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PointError(f"{bench} at {condition.name} {freq:g} Hz timed out")
    if result.returncode != 0:
        raise PointError(f"{bench} at {condition.name} {freq:g} Hz: "
                         f"{result.stderr.strip() or 'exit ' + str(result.returncode)}")
    output = folder / "output.txt"
    output.write_text(result.stdout)
    return parse_output(result.stdout, output)


def run_many(jobs, folder, workers=4, bench="rect"):
    """Runs (label, devices, condition, freq) jobs, or (label, devices,
    condition, freq, netlist) jobs that run on a given netlist, one folder and
    one ngspice thread per worker; returns {label: figures or the PointError}."""
    folder = pathlib.Path(folder)
    labels = [job[0] for job in jobs]
    if len(set(labels)) != len(labels):
        raise PointError("two jobs share a label")

    def one(index_job):
        index, (label, devices, condition, freq, *netlist) = index_job
        try:
            return label, run(devices, condition, freq, folder / f"job_{index}", bench,
                              netlist=netlist[0] if netlist else None)
        except PointError as error:
            return label, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, enumerate(jobs)))


def commit():
    """Short hash of HEAD, marked where tracked files differ from it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")
