# ============================================================================
# cells.py    the signed-off cell instances and their generators
# ============================================================================
from rudrect.layout import switch

SWITCHES = {
    "switch_p": switch.SwitchParams(device="sg13_hv_pmos", w=60.0, fingers=12, l=0.45),
}

PORTS = {name: ["D", "G", "S", "B"] for name in SWITCHES}

CELLS = sorted(SWITCHES)


def write_gds(name, path):
    if name in SWITCHES:
        return switch.write(path, name, SWITCHES[name])
    raise KeyError(f"no generator for cell '{name}'")
