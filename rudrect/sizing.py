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
# Committed record
# ----------------------------------------------------------------------------
RECORD = pathlib.Path(__file__).with_name("sizing_record.json")

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
RES_MODELS = ("rhigh", "rppd")
LAYOUT = {
    "M1": "sg13_hv_pmos", "M2": "sg13_hv_pmos", "M3": "sg13_hv_pmos",
    "M4": "sg13_hv_nmos", "M5": "sg13_hv_nmos",
    "Rb2": RES_MODELS, "Rb5": RES_MODELS, "Cstore": "cap_cmim",
}
KEYS = {
    "mos":   {"model": str, "w": float, "l": float, "ng": int},
    "res":   {"model": str, "ohms": float, "w": float},
    "cap":   {"model": str, "farads": float, "units": int},
}


class RecordError(ValueError):
    pass


def _kind(role):
    return "mos" if role.startswith("M") else "res" if role.startswith("Rb") else "cap"


def _finite(role, key, value, kind):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise RecordError(f"{role}.{key} must be a whole number, got {value!r}")
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{role}.{key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise RecordError(f"{role}.{key} must be finite, got {value!r}")


def _check_numbers(role, size, keys):
    for key, type_ in keys.items():
        if key != "model":
            _finite(role, key, size[key], type_)
            if not size[key] > 0:
                raise RecordError(f"{role}.{key} must be positive, got {size[key]!r}")


def _check_mos(role, size):
    least = tech.DEVICES[size["model"]]["l_min"]
    if size["l"] < least - 1e-9:
        raise RecordError(f"{role} L {size['l']} um is below the minimum of {least} um")
    if not tech.on_grid(size["w"] / size["ng"]) or not tech.on_grid(size["l"]):
        raise RecordError(f"{role} W {size['w']} um in {size['ng']} fingers or "
                          f"L {size['l']} um is off the {tech.GRID} um grid")


def check_devices(devices):
    """Every role once, with its keys, types and ranges; raises RecordError."""
    if not isinstance(devices, dict):
        raise RecordError("devices must be a table of roles")
    missing = sorted(set(LAYOUT) - set(devices))
    extra = sorted(set(devices) - set(LAYOUT))
    if missing or extra:
        raise RecordError(f"roles missing {missing}, unknown {extra}")
    for role, size in devices.items():
        kind = _kind(role)
        if not isinstance(size, dict) or set(size) != set(KEYS[kind]):
            raise RecordError(f"{role} needs exactly the keys {sorted(KEYS[kind])}")
        models = LAYOUT[role]
        if size["model"] not in (models if isinstance(models, tuple) else (models,)):
            raise RecordError(f"{role} model {size['model']!r} is not one of {models}")
        _check_numbers(role, size, KEYS[kind])
        if kind == "mos":
            _check_mos(role, size)
        if kind == "res" and (size["w"] < 0.5 - 1e-9 or not tech.on_grid(size["w"])):
            raise RecordError(f"{role} width {size['w']} um is under 0.5 um or off the grid")
    return devices


def read_record(path=RECORD):
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no sizing record")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: does not parse ({error})")
    if not isinstance(record, dict):
        raise RecordError(f"{path}: not a record")
    return record


def load(path=RECORD):
    """Devices of the committed sizing record."""
    record = read_record(path)
    if "devices" not in record:
        raise RecordError(f"{path}: no devices table")
    return check_devices(record["devices"])


POR_KEYS = {
    "mos": {"model": str, "w": float, "l": float, "ng": int},
    "res": {"model": str, "ohms": float, "w": float, "units": int},
    "cap": {"model": str, "w": float, "l": float},
}
POR_MODELS = {"mos": MOS_MODELS, "res": RES_MODELS, "cap": ("cap_cmim",)}


def check_por(devices):
    """Every power-on reset role once, with its keys, types and ranges."""
    from rudrect.blocks import por
    from rudrect.layout import resistor, switch

    if not isinstance(devices, dict):
        raise RecordError("por devices must be a table of roles")
    missing = sorted(set(por.NETS) - set(devices))
    extra = sorted(set(devices) - set(por.NETS))
    if missing or extra:
        raise RecordError(f"por roles missing {missing}, unknown {extra}")
    for role, size in devices.items():
        kind = por.kind(role)
        if not isinstance(size, dict) or set(size) != set(POR_KEYS[kind]):
            raise RecordError(f"por {role} needs exactly the keys {sorted(POR_KEYS[kind])}")
        if size["model"] not in POR_MODELS[kind]:
            raise RecordError(f"por {role} model {size['model']!r} is not one of "
                              f"{POR_MODELS[kind]}")
        _check_numbers(f"por {role}", size, POR_KEYS[kind])
        if kind == "mos":
            _check_mos(f"por {role}", size)
            try:
                switch.check(switch.SwitchParams(size["model"], size["w"], size["ng"], size["l"]))
            except ValueError as error:
                raise RecordError(f"por {role}: {error}")
        if kind == "res":
            try:
                resistor.plan(resistor.ResistorParams(size["model"],
                                                      size["ohms"] / size["units"], size["w"]))
            except ValueError as error:
                raise RecordError(f"por {role}: {error}")
        if kind == "cap" and not (tech.on_grid(size["w"]) and tech.on_grid(size["l"])):
            raise RecordError(f"por {role} plate {size['w']} x {size['l']} um is off the grid")
    return devices


def load_por(path=RECORD):
    """Power-on reset devices of the committed sizing record."""
    record = read_record(path)
    if "por" not in record or not isinstance(record["por"], dict) or \
            "devices" not in record["por"]:
        raise RecordError(f"{path}: no por devices table")
    return check_por(record["por"]["devices"])


def change(devices, settings):
    """Copy of devices with ROLE.KEY=VALUE settings applied."""
    result = json.loads(json.dumps(devices))
    for setting in settings:
        target, _, text = setting.partition("=")
        role, _, key = target.partition(".")
        if role not in result or key not in result[role]:
            raise RecordError(f"'{setting}' names no device key")
        if key == "model":
            result[role][key] = text
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"'{setting}' is no number")
        if KEYS[_kind(role)][key] is int:
            if value != int(value):
                raise RecordError(f"'{setting}' must be a whole number")
            value = int(value)
        result[role][key] = value
    return check_devices(result)


def read_search(path):
    """Result of a finished search; one without a finite score, its devices,
    command or commit fails."""
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text(),
                            parse_constant=lambda name: float(name))
    except FileNotFoundError:
        raise RecordError(f"{path}: no search result")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: does not parse ({error})")
    if not isinstance(result, dict):
        raise RecordError(f"{path}: not a search result")
    for name in ("devices", "command", "commit", "score", "runs"):
        if name not in result:
            raise RecordError(f"{path}: no {name}")
    score = result["score"]
    if isinstance(score, bool) or not isinstance(score, (int, float)) or \
            not math.isfinite(score):
        raise RecordError(f"{path}: score {score!r} is not a finite number, so no point "
                          "was scored")
    return result


def record_text(devices, command, por=None):
    """The record, with the power-on reset part kept as given."""
    record = {
        "generated": "by rudrect/sizing.py; edit with its command, never by hand",
        "command": command,
        "devices": devices,
    }
    if por is not None:
        record["por"] = por
    return json.dumps(record, indent=2) + "\n"


def kept_por(path):
    """Power-on reset part of an existing record, or None."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    return read_record(path).get("por")


def write_por(path):
    from rudrect import por_sizing

    record = read_record(path)
    design = por_sizing.size()
    record["por"] = {
        "command": "python3 -m rudrect.sizing --por",
        "devices": check_por(design.devices),
    }
    path.write_text(json.dumps(record, indent=2) + "\n")
    rise, fall = por_sizing.trips(design, por_sizing.Inputs().vsg_det)
    print(f"wrote the por part of {path}: I {design.reference_a * 1e9:.2f} nA, "
          f"R1 {design.r1 / 1e6:.3f} MOhm, R2 {design.r2 / 1e6:.3f} MOhm, "
          f"CH {design.hold_f * 1e15:.0f} fF, trips {rise:.3f} and {fall:.3f} V at tt")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rudrect.sizing")
    parser.add_argument("--out", help="copy the committed record here, checked")
    parser.add_argument("--record", help="write a new record here: the first guess with --set")
    parser.add_argument("--set", dest="settings", action="append", default=[],
                        metavar="ROLE.KEY=VALUE")
    parser.add_argument("--first-guess", action="store_true", help="print the budget equations")
    parser.add_argument("--por", action="store_true",
                        help="write the power-on reset part of the record from its design "
                             "equations (--record or the committed one)")
    parser.add_argument("--from-search", metavar="FILE",
                        help="write the result of a finished search as --record "
                             "(default the committed one)")
    args = parser.parse_args(argv)

    try:
        guess = size()
        if args.first_guess:
            print(f"window {guess.window_ns:.2f} ns, turn-on sink {guess.turn_on_ua:.2f} uA, "
                  f"Rb2 {guess.rb2_turn_on / 1e3:.1f} k (edge) against "
                  f"{guess.rb2_loss / 1e3:.1f} k (loss), Rb5 {guess.rb5 / 1e3:.0f} k "
                  f"(tau {guess.rb5_tau_ns:.2f} ns at the high extreme, "
                  f"{guess.rb5_loss_uw:.1f} uW at the low one)")
        if args.por:
            write_por(pathlib.Path(args.record or RECORD))
        elif args.from_search:
            found = pathlib.Path(args.from_search)
            result = read_search(found)
            devices = check_devices(result["devices"])
            command = (f"{result['command']} at commit {result['commit']}, then "
                       f"python3 -m rudrect.sizing --from-search {found}")
            target = pathlib.Path(args.record or RECORD)
            target.write_text(record_text(devices, command, kept_por(target)))
            print(f"wrote {target}, search score {result['score']:+.3f} "
                  f"after {result['runs']} bench runs")
        elif args.record:
            devices = change(guess.devices, args.settings)
            command = " ".join(["python3 -m rudrect.sizing --record", args.record,
                                *[f"--set {setting}" for setting in args.settings]])
            pathlib.Path(args.record).write_text(
                record_text(devices, command, kept_por(args.record)))
            print(f"wrote {args.record}")
        if args.out:
            devices = load()
            path = pathlib.Path(args.out)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(devices, indent=2) + "\n")
            print(f"wrote {path}")
    except (RecordError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
