# ============================================================================
# test_por_layout.py    power-on reset layout from the sizing record
# ============================================================================
import copy

import pytest

from rudrect import sizing
from rudrect.blocks import por
from rudrect.layout.common import new_layout

DEVICES = sizing.load_por()


def texts(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_every_device_of_the_record_is_drawn_once():
    layout = new_layout()
    cell = por.draw(layout, "por", DEVICES)
    children = {layout.cell(index).name for index in cell.each_child_cell()}
    units = [f"por_{unit.lower()}" for names in por.unit_names(DEVICES).values()
             for unit in names]
    roles = [f"por_{role.lower()}" for role in por.NETS if role not in por.RESISTORS]
    assert children == set(units + roles)
    assert sum(1 for _ in cell.each_inst()) == len(units) + len(roles)


def test_ports_are_labelled():
    layout = new_layout()
    cell = por.draw(layout, "por", DEVICES)
    assert texts(layout, cell) == set(por.PORTS)


def test_mfp_sits_in_its_own_well_at_the_end_of_the_row():
    assert por.PMOS_ROW[-1] == "MFP" and por.NETS["MFP"]["B"] == "m"
    others = {por.NETS[role]["B"] for role in por.PMOS_ROW[:-1]}
    assert others == {"VDD"}


@pytest.mark.parametrize("role, units", [("R2", 4), ("R1", 3)])
def test_a_record_with_other_rhigh_units_is_refused(role, units):
    devices = copy.deepcopy(DEVICES)
    devices[role]["units"] = units
    with pytest.raises(ValueError, match="floor plan"):
        por.draw(new_layout(), "por", devices)


def test_a_record_without_a_role_is_refused():
    devices = copy.deepcopy(DEVICES)
    del devices["MDIS"]
    with pytest.raises(sizing.RecordError, match="MDIS"):
        por.draw(new_layout(), "por", devices)


# pSD of neighbouring substrate ties: merged at 0.36 um or 0.31 um apart
@pytest.mark.parametrize("gap, drawn", [
    (0.30, 0.30), (0.36, 0.36), (0.37, 0.36), (0.66, 0.36), (0.67, 0.67), (1.20, 1.20),
])
def test_tie_rings_keep_their_psd_merged_or_apart(gap, drawn):
    assert por.tie_gap(gap) == pytest.approx(drawn, abs=1e-9)
