# ============================================================================
# ideal.py    rectifier with an ideal comparator drive on M1's gate
# ============================================================================
import numpy as np

from rudrect.bench import rect

GATE    = "GDRV"
SHARP   = 1e-3       # V of IN - OUT across the comparator's tanh
EDGE_R  = 1e3        # ohm and farad of the edge filter, 10 to 90 % in 0.1 ns
EDGE_C  = 45e-15


def levels(v_g1):
    """Settled high and low levels of G1, each the median of its half of the swing."""
    middle = (v_g1.max() + v_g1.min()) / 2
    high, low = v_g1[v_g1 > middle], v_g1[v_g1 <= middle]
    if high.size == 0 or low.size == 0 or v_g1.max() - v_g1.min() < rect.SWING:
        raise rect.BenchError("G1 of the self-driven run does not switch")
    return float(np.median(high)), float(np.median(low))


def drive_lines(high, low):
    """Comparator of IN over OUT in the same run, low while IN is above OUT.

    The filter sits behind a unity buffer, so M1's gate charge comes from the
    buffer and never slows the edge.
    """
    middle, half = (high + low) / 2, (high - low) / 2
    return [
        f"Bcompare compare 0 V = {middle} - {half} * tanh((v(IN) - v(OUT)) / {SHARP})",
        f"Redge compare edge {EDGE_R}",
        f"Cedge edge 0 {EDGE_C}",
        f"Edrive {GATE} 0 edge 0 1",
    ]


def main():
    env = rect.environment()
    text = rect.read_netlist(env["netlist"])
    folder, header, vdd, freq = env["folder"], env["header"], env["vdd"], env["freq"]
    period = 1 / freq

    # self-driven run for the G1 levels and the figures to beat
    own = rect.Circuit(text)
    _, out_start = rect.settle(folder, header, own.body, [], vdd, freq,
                               settled=env["settled"])
    time, values = rect.measure(folder, header, own.body, [], vdd, freq, out_start,
                                own.measured_signals())
    mask = time >= rect.LEAD * period - 1e-15
    high, low = levels(values[own.roles.nets["G1"].lower()][mask])
    reference = rect.figures(time, values, own, vdd, freq)

    # ideal drive from the self-driven OUT
    ideal = rect.Circuit(text, gate_net=GATE)
    drive = drive_lines(high, low)
    cycles, out_start = rect.settle(folder, header, ideal.body, drive, vdd, freq, out_start,
                                    settled=env["settled"])
    time, values = rect.measure(folder, header, ideal.body, drive, vdd, freq, out_start,
                                ideal.measured_signals())
    result = rect.figures(time, values, ideal, vdd, freq)
    result.update({
        "self_pce": reference["pce"],
        "self_reverse_pct": reference["reverse_pct"],
        "gate_high": high,
        "gate_low": low,
        "cycles_settled": cycles,
    })
    print("\n".join(f"{name} = {value:.6g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    rect.entry(main, "ideal")
