# ============================================================================
# test_store.py    extracted storage capacitance against a hand figure
# ============================================================================
import pathlib
import shutil
import subprocess

import pytest

from rudrect.bench import netlist

ROOT      = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "rectifier.spice"
AREA      = 1.5e-15      # F per um2, cmim_core CJ at typical (cornerCAP.lib)
FRINGE    = 40e-18       # F per um, cmim_core CJSW
UNITS     = 12
SIDE      = 74.48        # um, unit plate of the 100 pF store


def mim(length, width):
    return AREA * length * width + FRINGE * 2 * (length + width)


@pytest.fixture(scope="module")
def extracted():
    assert shutil.which("signoff"), "signoff not on PATH"
    run = subprocess.run(["signoff", "extract", "signoff/rectifier.toml", "rectifier"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    parsed = netlist.parse(EXTRACTED.read_text())
    return netlist.flatten(parsed, "rectifier")


def um(value):
    return netlist.spice_number(value) * 1e6


def store_farads(flat):
    """MIM units and wiring capacitance between the pieces of OUT and GND."""
    total, units = 0.0, 0
    for device in flat.devices:
        if device.model != "cap_cmim":
            continue
        params = dict(word.split("=", 1) for word in device.params)
        total += mim(um(params["l"]), um(params["w"]))
        units += 1
    for element in flat.wiring:
        if element.name[0].upper() != "C":
            continue
        ends = {netlist.base(net) for net in element.nets}
        if ends == {"OUT", "GND"}:
            total += netlist.spice_number(element.value)
    return total, units


def test_hand_figure_of_one_unit():
    # 1.5 fF/um2 x 74.48^2 um2 + 40 aF/um x 4 x 74.48 um = 8.3209 pF + 11.9 fF
    assert mim(SIDE, SIDE) == pytest.approx(8.3328e-12, rel=1e-4)


def test_extracted_store_against_hand_figure(extracted):
    farads, units = store_farads(extracted)
    assert units == UNITS
    assert farads == pytest.approx(UNITS * mim(SIDE, SIDE), rel=0.03)


def test_a_missing_unit_is_outside_the_band(extracted):
    farads, _ = store_farads(extracted)
    assert farads - mim(SIDE, SIDE) < UNITS * mim(SIDE, SIDE) * 0.97
