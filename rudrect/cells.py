# ============================================================================
# cells.py    the signed-off cell instances and their generators
# ============================================================================
from rudrect.layout import inverter, pair, switch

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

PORTS = {name: ["D", "G", "S", "B"] for name in SWITCHES}
PORTS.update({name: params.ports for name, params in INVERTERS.items()})
PORTS.update({name: pair.PORTS for name in PAIRS})

CELLS = sorted(PORTS)


def write_gds(name, path):
    if name in SWITCHES:
        return switch.write(path, name, SWITCHES[name])
    if name in INVERTERS:
        return inverter.write(path, name, INVERTERS[name])
    if name in PAIRS:
        return pair.write(path, name, PAIRS[name])
    raise KeyError(f"no generator for cell '{name}'")


if __name__ == "__main__":
    print(" ".join(CELLS))
