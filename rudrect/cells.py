# ============================================================================
# cells.py    the signed-off cell instances and their generators
# ============================================================================
from rudrect.blocks import active_diode, por, rectifier, tag_supply
from rudrect.layout import capacitor, guard, inverter, pair, resistor, switch

SWITCHES = {
    "switch_p": switch.SwitchParams(device="sg13_hv_pmos", w=60.0, fingers=12, l=0.45),
    "switch_n": switch.SwitchParams(device="sg13_hv_nmos", w=20.0, fingers=4, l=0.45),
}

INVERTERS = {
    "inverter": inverter.InverterParams(wp=3.0, wn=3.0, l=0.45),
}

PAIRS = {
    "pair_p": pair.PairParams(w=8.0, l=1.0, units=4),
}

RESISTORS = {
    "res_rhigh": resistor.ResistorParams(kind="rhigh", target=700e3),
    "res_rppd":  resistor.ResistorParams(kind="rppd", target=20e3),
}

CAPACITORS = {
    "cap_array": capacitor.CapacitorParams(target=32e-12, units=4),
}

GUARDS = {
    "guard_sub":  guard.GuardParams(kind="p", field_w=20.0, field_h=10.0),
    "guard_well": guard.GuardParams(kind="n", field_w=20.0, field_h=10.0),
}

PORTS = {name: ["D", "G", "S", "B"] for name in SWITCHES}
PORTS.update({name: ["B"] for name in GUARDS})
PORTS.update({name: ["PLUS", "MINUS"] for name in CAPACITORS})
PORTS.update({name: ["P", "M", "B"] for name in RESISTORS})
PORTS.update({name: params.ports for name, params in INVERTERS.items()})
PORTS.update({name: pair.PORTS for name in PAIRS})

CELLS = sorted(PORTS)

# blocks, drawn from the sizing record
BLOCK_GENERATORS = {
    "active_diode": active_diode,
    "rectifier":    rectifier,
    "por":          por,
    "tag_supply":   tag_supply,
}
BLOCKS = list(BLOCK_GENERATORS)

# blocks drawn as schematics only, so far
SCHEMATICS = []


def write_gds(name, path):
    if name in SWITCHES:
        return switch.write(path, name, SWITCHES[name])
    if name in INVERTERS:
        return inverter.write(path, name, INVERTERS[name])
    if name in RESISTORS:
        resistor.write(path, name, RESISTORS[name])
        return path
    if name in GUARDS:
        return guard.write(path, name, GUARDS[name])
    if name in CAPACITORS:
        capacitor.write(path, name, CAPACITORS[name])
        return path
    if name in PAIRS:
        return pair.write(path, name, PAIRS[name])
    if name in BLOCK_GENERATORS:
        return BLOCK_GENERATORS[name].write(path, name)
    raise KeyError(f"no generator for cell '{name}'")


if __name__ == "__main__":
    print(" ".join(CELLS + BLOCKS + SCHEMATICS))
