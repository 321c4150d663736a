# ============================================================================
# ideal.py    references with an ideal drive on M1's gate
# ============================================================================
import numpy as np

from rudrect.bench import rect

GATE        = "GDRV"
SHARP       = 1e-3       # V of IN - OUT across the comparator's tanh
EDGE_R      = 1e3        # ohm and farad of the edge filter, 10 to 90 % in 0.1 ns
EDGE_C      = 45e-15
EDGE_LEAD   = 0.05e-9    # s before a crossing where the gate charge window opens
EDGE_SPAN   = 0.5e-9     # s after it, eleven time constants of the edge filter
COUNTER     = "QGATE"
COUNTER_C   = 1e-12      # F of the gate charge counter, 0.1 V per 100 fC

# reference: (bias network kept, gate swung from GND to OUT); the upper bound
# prints its figures without a prefix
REFERENCES = {
    "timing": (True, False),
    "swing":  (True, True),
    "alone":  (False, False),
    "upper":  (False, True),
}
ORDER = ("timing", "swing", "alone", "upper")


def levels(v_g1):
    """Settled high and low levels of G1, each the median of its half of the swing."""
    middle = (v_g1.max() + v_g1.min()) / 2
    high, low = v_g1[v_g1 > middle], v_g1[v_g1 <= middle]
    if high.size == 0 or low.size == 0 or v_g1.max() - v_g1.min() < rect.SWING:
        raise rect.BenchError("G1 of the self-driven run does not switch")
    return float(np.median(high)), float(np.median(low))


def comparator(expression):
    """Edge filter and buffer behind the comparator, so that M1's gate charge
    comes from the buffer and never slows the edge."""
    return [
        f"Bcompare compare 0 V = {expression}",
        f"Redge compare edge {EDGE_R}",
        f"Cedge edge 0 {EDGE_C}",
        f"Edrive {GATE} 0 edge 0 1",
    ]


def drive_lines(high, low):
    """Comparator of IN over OUT in the same run, at low while IN is above OUT."""
    middle, half = (high + low) / 2, (high - low) / 2
    return comparator(f"{middle} - {half} * tanh((v(IN) - v(OUT)) / {SHARP})")


def swing_lines():
    """Comparator of IN over OUT with the gate swung from GND to OUT."""
    return comparator(f"v(OUT) * (0.5 - 0.5 * tanh((v(IN) - v(OUT)) / {SHARP}))")


def counter_lines(circuit):
    """Node whose voltage times COUNTER_C is the charge into M1's gate.

    The gate current is too short for the simulator's own time points, so a
    sum over them misses about a tenth of the charge. A capacitor fed with
    that current is integrated by the simulator with the same method as the
    gate charge itself, so its voltage keeps the charge exactly.
    """
    probes = [sources["G"] for _, sources in circuit.listing["M1"]]
    total = " + ".join(f"i({probe})" for probe in probes)
    # the 1e15 ohm path multiplies the gate leakage at 125 C into volts, which
    # breaks the operating point and with it the start of OUT, so the counter
    # is held at zero there too
    return [f"Bcount 0 {COUNTER} I = {total}",
            f"Ccount {COUNTER} 0 {COUNTER_C}",
            f"Rcount {COUNTER} 0 1e15",
            f".ic v({COUNTER})=0"]


def gate_charge(time, counted, v_in, v_out, period):
    """Charge per cycle that the drive takes from M1's gate on its falling
    edges, which follow IN rising above OUT; counted is the charge that has
    flowed into the gate since the start."""
    starts = rect.crossings(time, v_in - v_out, 0.0, True)
    starts = starts[(starts - EDGE_LEAD >= time[0]) & (starts + EDGE_SPAN <= time[-1])]
    if starts.size == 0:
        raise rect.BenchError("no falling gate edge lies inside the measured cycles")
    before = np.interp(starts - EDGE_LEAD, time, counted)
    after = np.interp(starts + EDGE_SPAN, time, counted)
    charge = float(np.mean(before - after))
    if not charge > 0:
        raise rect.BenchError(f"the drive takes {charge * 1e15:.3g} fC from M1's gate on "
                              "its falling edge, so the edge is not seen")
    return charge


def run_reference(env, text, name, high, low, out_start):
    network, full = REFERENCES[name]
    circuit = rect.Circuit(text, gate_net=GATE, alone=not network)
    drive = (swing_lines() if full else drive_lines(high, low)) + counter_lines(circuit)
    folder, header, vdd, freq = env["folder"], env["header"], env["vdd"], env["freq"]
    load, rsource = env["load"], env["rsource"]
    cycles, out_start = rect.settle(folder, header, circuit.body, drive, vdd, freq, out_start,
                                    settled=env["settled"], load=load, rsource=rsource)
    time, values = rect.measure(folder, header, circuit.body, drive, vdd, freq, out_start,
                                circuit.measured_signals() + [f"v({COUNTER})"], load, rsource,
                                linear=False)
    result = rect.figures(time, values, circuit, vdd, freq, load, linear=False)

    mask = time >= rect.LEAD / freq - 1e-15
    counted = values[COUNTER.lower()] * COUNTER_C
    charge = gate_charge(time[mask], counted[mask], values["in"][mask], values["out"][mask],
                         1 / freq)
    cost = charge * result["vce"] / 100 * vdd * freq
    result["gate_charge_fc"] = charge * 1e15
    result["drive_cost_uw"] = cost * 1e6
    result["cost_pce"] = (result["pout_uw"] * 1e-6 - cost) / (result["pin_uw"] * 1e-6) * 100
    result["cycles_settled"] = cycles
    return result, out_start


def gaps(self_pce, found):
    """Points between the self-driven run and each step towards the upper bound,
    in both orders of removing the gate swing and the bias network."""
    return {
        "gap_total_pts":       found["upper"]["pce"] - self_pce,
        "gap_timing_pts":      found["timing"]["pce"] - self_pce,
        "gap_swing_pts":       found["swing"]["pce"] - found["timing"]["pce"],
        "gap_bias_pts":        found["upper"]["pce"] - found["swing"]["pce"],
        "gap_bias_first_pts":  found["alone"]["pce"] - found["timing"]["pce"],
        "gap_swing_last_pts":  found["upper"]["pce"] - found["alone"]["pce"],
    }


def bounded(own, upper):
    """The upper bound must beat the self-driven run in PCE and reverse charge."""
    if upper["pce"] < own["pce"] or upper["reverse_pct"] > own["reverse_pct"]:
        raise rect.BenchError(
            f"the upper bound ({upper['pce']:.3f} % PCE, {upper['reverse_pct']:.3f} % reverse) "
            f"does not bound the self-driven run ({own['pce']:.3f} %, "
            f"{own['reverse_pct']:.3f} %), so the bench is wrong")


def main():
    env = rect.environment()
    text = rect.read_netlist(env["netlist"])
    folder, header, vdd, freq = env["folder"], env["header"], env["vdd"], env["freq"]
    load, rsource = env["load"], env["rsource"]

    # self-driven run for the G1 levels and the figures to beat
    own = rect.Circuit(text)
    _, out_start = rect.settle(folder, header, own.body, [], vdd, freq,
                               settled=env["settled"], load=load, rsource=rsource)
    time, values = rect.measure(folder, header, own.body, [], vdd, freq, out_start,
                                own.measured_signals(), load, rsource)
    mask = time >= rect.LEAD / freq - 1e-15
    high, low = levels(values[own.roles.nets["G1"].lower()][mask])
    reference = rect.figures(time, values, own, vdd, freq, load)

    # each reference starts from the OUT that the one before settled at
    found = {}
    for name in ORDER:
        found[name], out_start = run_reference(env, text, name, high, low, out_start)
    bounded(reference, found["upper"])

    result = dict(found["upper"])
    for name in ORDER[:-1]:
        result.update({f"{name}_{key}": value for key, value in found[name].items()})
    result.update({f"self_{key}": reference[key] for key in
                   ("pce", "vce", "reverse_pct", "pin_uw", "pout_uw")})
    result.update({f"self_{key}": value for key, value in reference.items()
                   if key.startswith("loss_") and key.endswith("_pct")})
    result.update(gaps(reference["pce"], found))
    result.update({"gate_high": high, "gate_low": low})
    print("\n".join(f"{name} = {value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    rect.entry(main, "ideal")
