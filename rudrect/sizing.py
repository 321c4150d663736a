# ============================================================================
# sizing.py    device sizes of the active diode for 13.56 MHz
# ============================================================================
import argparse
import json
import math
import pathlib
import sys
from dataclasses import asdict, dataclass, field

from rudrect import tech


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Inputs:
    freq:          float = 13.56e6     # Hz
    amplitude:     float = 2.0         # V
    load:          float = 20e-6       # A
    vce:           float = 0.86        # design point, above the 82 % row
    w1:            float = 60.0        # um, swept by the W1 study
    fingers1:      int   = 12
    length:        float = 0.45        # um, every transistor
    w2:            float = 4.0         # um, cancellation diode
    w3:            float = 3.0
    w4:            float = 3.0
    w5:            float = 1.0
    gate_charge:   float = 59e-15      # C per cycle for W1 = 60 um (kit model)
    vtn:           float = 0.75        # V, HV NMOS with body effect, typical
    res_high:      float = 1.46        # rhigh extremes over the operating range
    res_low:       float = 0.60
    rb5_tau_1meg:  float = 28e-9       # s, 0.5 um rhigh of 1 MOhm into its own body
    turn_off:      float = 1e-9        # s, X edge budget at 13.56 MHz
    rb2_loss:      float = 1.5e-6      # W, drawn from OUT through M2, M4 and Rb2
    res_width:     float = 0.5         # um
    store:         float = 100e-12     # F
    store_units:   int   = 12


@dataclass(frozen=True)
class Record:
    inputs:        dict
    window_ns:     float
    turn_on_ua:    float
    rb2_turn_on:   float               # ohm, largest Rb2 for the turn-on edge
    rb2_loss:      float               # ohm, least Rb2 for the bias loss
    rb2:           float
    rb5:           float
    rb5_tau_ns:    float               # at the high resistor extreme
    rb5_loss_uw:   float               # drawn from OUT through M5, low extreme
    turn_on_closes: bool
    devices:       dict = field(default_factory=dict)


def check(inputs):
    if not 0.82 <= inputs.vce < 1:
        raise ValueError(f"vce {inputs.vce} must lie between the 0.82 row and 1")
    for name in ("freq", "amplitude", "load", "w1", "w2", "w3", "w4", "w5", "gate_charge",
                 "rb5_tau_1meg", "turn_off", "rb2_loss", "store"):
        if not getattr(inputs, name) > 0:
            raise ValueError(f"{name} must be positive, got {getattr(inputs, name)}")
    if inputs.vtn >= inputs.amplitude * inputs.vce:
        raise ValueError(f"vtn {inputs.vtn} V leaves M4 off at the turn-on point")
    if not inputs.res_low < 1 < inputs.res_high:
        raise ValueError("resistor extremes must bracket 1")
    if inputs.fingers1 < 1 or not tech.on_grid(inputs.w1 / inputs.fingers1):
        raise ValueError(f"W1 {inputs.w1} um does not split into {inputs.fingers1} fingers "
                         f"on the {tech.GRID} um grid")
    if inputs.length < tech.DEVICES["sg13_hv_nmos"]["l_min"]:
        raise ValueError(f"L {inputs.length} um is below the HV NMOS minimum")


# ----------------------------------------------------------------------------
# Budget equations
# ----------------------------------------------------------------------------
def window(inputs):
    """Time per cycle in which IN lies above OUT = vce x amplitude."""
    return (math.pi - 2 * math.asin(inputs.vce)) / (2 * math.pi * inputs.freq)


def mean_above(amplitude, threshold, steps=2000):
    """Cycle mean of v - threshold where a sine of amplitude exceeds it."""
    total = 0.0
    for step in range(steps):
        v = amplitude * math.sin(2 * math.pi * (step + 0.5) / steps)
        if v > threshold:
            total += v - threshold
    return total / steps


def size(inputs=Inputs()):
    check(inputs)
    t_window = window(inputs)

    # turn-on: G1 slews its gate charge within a quarter of the window
    charge = inputs.gate_charge * inputs.w1 / 60.0
    turn_on = charge / (t_window / 4)
    drive = inputs.amplitude * inputs.vce - inputs.vtn
    rb2_turn_on = drive / (turn_on * inputs.res_high)

    # bias loss: M4 follows IN - vtn onto Rb2, current drawn from OUT,
    # at the low resistor extreme
    vout = inputs.amplitude * inputs.vce
    follower = mean_above(inputs.amplitude, inputs.vtn)
    rb2_loss = vout * follower / (inputs.rb2_loss * inputs.res_low)
    closes = rb2_turn_on >= rb2_loss
    rb2 = round_to(rb2_turn_on if closes else rb2_loss, 10e3, up=not closes)

    # turn-off: Rb5 and its own body capacitance, tau grows with Rb5 squared
    rb5_limit = 1e6 * math.sqrt(inputs.turn_off / (inputs.rb5_tau_1meg * inputs.res_high ** 2))
    rb5 = round_to(rb5_limit, 10e3, up=False)
    tau = inputs.rb5_tau_1meg * (rb5 * inputs.res_high / 1e6) ** 2
    rb5_loss = vout * follower / (rb5 * inputs.res_low)

    devices = {
        "M1": {"model": "sg13_hv_pmos", "w": inputs.w1, "l": inputs.length, "ng": inputs.fingers1},
        "M2": {"model": "sg13_hv_pmos", "w": inputs.w2, "l": inputs.length, "ng": 1},
        "M3": {"model": "sg13_hv_pmos", "w": inputs.w3, "l": inputs.length, "ng": 1},
        "M4": {"model": "sg13_hv_nmos", "w": inputs.w4, "l": inputs.length, "ng": 1},
        "M5": {"model": "sg13_hv_nmos", "w": inputs.w5, "l": inputs.length, "ng": 1},
        "Rb2": {"model": "rhigh", "ohms": rb2, "w": inputs.res_width},
        "Rb5": {"model": "rhigh", "ohms": rb5, "w": inputs.res_width},
        "Cstore": {"model": "cap_cmim", "farads": inputs.store, "units": inputs.store_units},
    }
    return Record(asdict(inputs), t_window * 1e9, turn_on * 1e6, rb2_turn_on, rb2_loss, rb2,
                  rb5, tau * 1e9, rb5_loss * 1e6, closes, devices)


def round_to(value, step, up):
    count = value / step
    return step * (math.ceil(count) if up else max(math.floor(count), 1))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.sizing")
    parser.add_argument("--out", default="build/sizing.json")
    args = parser.parse_args(argv)
    record = size()
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(record), indent=2) + "\n")
    print(f"wrote {path}")
    print(f"window {record.window_ns:.2f} ns, turn-on sink {record.turn_on_ua:.2f} uA, "
          f"Rb2 {record.rb2_turn_on / 1e3:.1f} k (edge) against {record.rb2_loss / 1e3:.1f} k "
          f"(loss), chosen {record.rb2 / 1e3:.0f} k, Rb5 {record.rb5 / 1e3:.0f} k "
          f"(tau {record.rb5_tau_ns:.2f} ns at the high extreme, "
          f"{record.rb5_loss_uw:.1f} uW at the low one)")
    if not record.turn_on_closes:
        print("note: the turn-on edge and the Rb2 bias loss do not close together; "
              "Rb2 follows the loss budget and the turn-on is late")
    return 0


if __name__ == "__main__":
    sys.exit(main())
