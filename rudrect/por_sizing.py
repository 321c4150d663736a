# ============================================================================
# por_sizing.py    power-on reset sizes from its design equations
# ============================================================================
import math
from dataclasses import dataclass

from rudrect import tech
from rudrect.blocks import por
from rudrect.layout import capacitor, switch

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
UNIT_MAX  = 5e6          # ohm of one rhigh serpentine, below its 100-bend limit
MIRROR    = 8            # XMNB over XMNA

# bias currents in units of the reference current I
BIAS_GATE  = 4.0         # MG1 into R2 after release
BIAS_EXTRA = 1.5         # MG2 through MGS while RST_N is asserted
BIAS_SINK  = 4.0         # ML, the detector sink
BIAS_HOLD  = 4.0         # MHC into CH


@dataclass(frozen=True)
class Inputs:
    temp_c:       float = 27.0
    iq_na:        float = 76.86    # 10 I after release, at tt
    trip_rise:    float = 1.19     # V, where the corners' and crossings' trips centre on the window
    vsg_det:      float = 0.748    # V, MDET at 4 I (2/12 um, tt), see below
    slope:        float = 1.073    # n of MNB, whose source sits at n Ut ln 8 (57.7 mV in a trial run)
    gate_gain:    float = 0.963    # MG1 over four MPD, from gd in the same run
    hold_us:      float = 10.6     # CH from 0 V to the output trigger
    trigger:      float = 1.13     # V, upper threshold of the output trigger at 1.7 V
    fall_us:      float = 20.0     # RM CM, lag of m behind VDD
    fall_cap:     float = 2.0e-12


# MOS sizes (w, l in um, one finger each). The reference pair and the
# detector sink run in weak inversion, where a threshold offset moves the
# current by ID/(n Ut) per volt, so they are drawn four times wider and
# longer than their W/L needs, for a quarter of the offset. The PMOS mirrors
# stay small, because a larger gate on p stalls the simulator's step at the
# trips. The detector sinks 4 I, so that d falls within a few us of a rail
# drop at -40 C, and MDET is drawn at 2/12 um at the layout's longest gate of
# 10 um. Its vsg_det is the 0.695 V of a trial run at I on 1/12 um plus the
# 53 mV that a diode-connected MDET gains from there to 4 I on 2/12 um at tt.
# MBAD holds d low while the start-up node s is up, against MDET whose gate
# is still near ground before the reference has started.
# MHX cuts the hold source while s is up, because the start-up kick pulls p
# low and MHC would charge CH before the detector has settled. MFN is drawn at
# the longest gate, so that in a dip to 0.7 V at -40 C, where its gate sits on
# the low rail, MFP can still lift f well above the rail.
# A device wider than the widest finger is drawn in equal fingers.
MOS = {
    "MPD": (2, 4), "MPA": (2, 4), "MNA": (4, 8), "MNB": (4 * MIRROR, 8),
    "MNS": (2, 2), "MK": (1, 1),
    "MG1": (8, 4), "MG2": (3, 4), "MGS": (1, 1), "MDET": (1.68, 10), "ML": (16, 8),
    "MBAD": (8, 1),
    "P11": (1, 1), "P12": (1, 1), "P13": (1, 1), "N11": (1, 1), "N12": (1, 1), "N13": (1, 1),
    "P14": (1, 1), "N14": (1, 1),
    "MHX": (1, 1), "MHC": (8, 4), "MHG": (1, 1), "MDIS": (2, 1), "MCL": (2, 1),
    "MFP": (4, 1), "MFN": (0.5, 10), "MFD": (1, 1), "MFH": (2, 1), "MFR": (2, 1), "MFB": (1, 1),
    "P21": (1, 1), "P22": (1, 1), "P23": (1, 1), "N21": (1, 1), "N22": (1, 1), "N23": (1, 1),
    "P24": (2, 1), "N24": (2, 1),
}

# cap_cmim squares (um) that no equation sets: mirror gate hold, start-up kick,
# and hb carried up with a fast rail return, where P24 would otherwise pull
# RST_N high before the output trigger is driven
FIXED_CAPS = {"CP": 10.0, "CS": 8.0, "CB": 6.0}


@dataclass(frozen=True)
class Design:
    reference_a: float
    r1: float
    r2: float
    rm: float
    hold_f: float
    hysteresis: float
    devices: dict


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def square(farads):
    """Plate area only. The capacitor primitive's plan also counts the edge,
    which shrinks CH and CM by 0.4 to 0.7 %, and with those sizes one
    mismatch ramp stalls the simulator at node p, so the record keeps these."""
    return round(tech.snap(math.sqrt(farads / capacitor.AREA_F)), 4)


def resistor(ohms):
    return {"model": "rhigh", "ohms": round(ohms, -3), "w": 0.5,
            "units": max(1, math.ceil(ohms / UNIT_MAX))}


def size(inputs=Inputs()):
    """Reference current from the current budget, R1 from the beta multiplier,
    R2 from the rising trip, CH from the hold time and RM from the fall lag."""
    reference = inputs.iq_na * 1e-9 / (2 + BIAS_GATE + BIAS_SINK)
    r1 = inputs.slope * thermal_voltage(inputs.temp_c) * math.log(MIRROR) / reference
    r2 = (inputs.trip_rise - inputs.vsg_det) / ((BIAS_GATE + BIAS_EXTRA) * reference
                                                 * inputs.gate_gain)
    hold = BIAS_HOLD * reference * inputs.hold_us * 1e-6 / inputs.trigger
    rm = inputs.fall_us * 1e-6 / inputs.fall_cap

    devices = {}
    for role in por.NETS:
        if role in MOS:
            w, l = MOS[role]
            model = "sg13_hv_pmos" if por.NETS[role]["B"] in ("VDD", "m") else "sg13_hv_nmos"
            devices[role] = {"model": model, "w": float(w), "l": float(l),
                             "ng": math.ceil(w / switch.FINGER_W_MAX - 1e-9)}
    devices["R1"] = resistor(r1)
    devices["R2"] = resistor(r2)
    devices["RM"] = resistor(rm)
    for role, side in FIXED_CAPS.items():
        devices[role] = {"model": "cap_cmim", "w": side, "l": side}
    devices["CH"] = {"model": "cap_cmim", "w": square(hold), "l": square(hold)}
    devices["CM"] = {"model": "cap_cmim", "w": square(inputs.fall_cap), "l": square(inputs.fall_cap)}
    devices = {role: devices[role] for role in por.NETS}
    return Design(reference, r1, r2, rm, hold,
                  BIAS_EXTRA * reference * r2 * inputs.gate_gain, devices)


def trips(design, vsg_det, gate_gain=Inputs().gate_gain):
    """Rising and falling trip from the detector equation."""
    drop = design.reference_a * design.r2 * gate_gain
    return vsg_det + (BIAS_GATE + BIAS_EXTRA) * drop, vsg_det + BIAS_GATE * drop
