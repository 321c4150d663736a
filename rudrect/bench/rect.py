# ============================================================================
# rect.py    PCE, VCE, reverse charge and loss split of the rectifier
# ============================================================================
import os
import pathlib
import subprocess
import sys

import numpy as np

from rudrect.bench import netlist, stress

LOAD        = 20e-6      # A, DC sink on OUT
START       = 0.8        # OUT starts at this share of vdd
CHUNK       = 50         # cycles per settling run
WINDOW      = 10         # cycles per settling window
SETTLED     = 1e-3       # V between the last two windows
MEASURE     = 20         # cycles measured once settled
MOST        = 2000       # cycles before the bench gives up
STEPS       = 400        # time steps per period (T/300 to T/500)
TOP         = "rectifier"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck(header, probed, vdd, freq, cycles, out_start, signals, data):
    period = 1 / freq
    step = period / STEPS
    lines = [
        f"* rect bench, {cycles} cycles at {freq:.6g} Hz",
        f".include {header}",
        probed,
        f"Vin IN 0 sin(0 {vdd} {freq})",
        f"Iload OUT 0 {LOAD}",
        f".ic v(OUT)={out_start}",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        f"tran {step} {cycles * period} 0 {step}",
        "linearize",
        f"wrdata {data} " + " ".join(signals),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    for line in log.read_text().splitlines():
        if "error" in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' in {log}")


def key(signal):
    """Voltages by bare net name, which the stress check expects, currents as i(...)."""
    signal = signal.lower()
    return signal[2:-1] if signal.startswith("v(") else signal


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def window_mean(time, values, period, first, last):
    mask = (time >= first * period) & (time < last * period)
    if not mask.any():
        raise BenchError("no samples in a settling window")
    return float(values[mask].mean())


def figures(time, signals, roles, listing, vdd, freq, cycles):
    period = 1 / freq
    start = (cycles - MEASURE) * period
    mask = time >= start - 1e-15
    if mask.sum() < MEASURE * STEPS // 2:
        raise BenchError("too few samples in the measured cycles")

    def mean(values):
        return float(np.mean(values[mask]))

    v_in, v_out = signals["in"], signals["out"]
    p_in = mean(-v_in * signals["i(vin)"])
    p_out = mean(v_out * LOAD)
    if not p_in > p_out > 0:
        raise BenchError(f"Pin {p_in:.4g} W and Pout {p_out:.4g} W make no efficiency")

    losses = {}
    for role, members in listing.items():
        total = 0.0
        for _, sources in members:
            for terminal, source in sources.items():
                node = "p" + source[2:]
                total += mean(signals[node.lower()] * signals[f"i({source.lower()})"])
        losses[role] = total
    lost = p_in - p_out
    balance = abs(sum(losses.values()) - lost) / lost * 100

    # channel current of M1 into OUT, summed over the fingers
    out_net = roles.nets["OUT"].lower()
    channel = np.zeros_like(time)
    for device, (_, sources) in zip(roles.devices["M1"], listing["M1"]):
        for terminal in ("D", "S"):
            if device.terminals[terminal].lower() == out_net:
                channel -= signals[f"i({sources[terminal].lower()})"]
    dt = np.diff(time[mask], prepend=time[mask][0])
    forward = float(np.sum(np.clip(channel[mask], 0, None) * dt))
    reverse = float(-np.sum(np.clip(channel[mask], None, 0) * dt))
    if not forward > 0:
        raise BenchError("M1 carries no forward charge")

    result = {
        "pce": p_out / p_in * 100,
        "vce": mean(v_out) / vdd * 100,
        "reverse_pct": reverse / forward * 100,
        "loss_balance_pct": balance,
        "pin_uw": p_in * 1e6,
        "pout_uw": p_out * 1e6,
    }
    for role, value in losses.items():
        result[f"loss_{role.lower()}_pct"] = value / lost * 100
    g1 = signals[roles.nets["G1"].lower()]
    result.update(delays(time[mask], v_in[mask], v_out[mask], g1[mask]))
    return result


def delays(time, v_in, v_out, v_g1):
    """Mean delay from IN crossing OUT to G1 passing the middle of its swing."""
    middle = (v_g1.max() + v_g1.min()) / 2
    above = v_in > v_out
    low = v_g1 < middle
    on, off = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        rising = above[index]
        later = np.flatnonzero((low if rising else ~low)[index:])
        if later.size:
            delay = time[index + later[0]] - time[index]
            (on if rising else off).append(delay)
    if not on or not off:
        raise BenchError("G1 does not switch in the measured cycles")
    return {"g1_turn_on_ns": float(np.mean(on)) * 1e9, "g1_turn_off_ns": float(np.mean(off)) * 1e9}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd, freq = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_FREQ"])
    source = pathlib.Path(env["SIGNOFF_NETLIST"])
    if not source.is_file() or not source.read_text().strip():
        raise BenchError(f"netlist {source} is missing or empty")

    parsed = netlist.parse(source.read_text())
    flat = netlist.flatten(parsed, TOP)
    roles = netlist.find_roles(flat.devices, storage=True)
    listing = netlist.probes(roles)
    probed = netlist.probe_copy(flat, roles)

    signals = ["v(IN)", "v(OUT)", "i(Vin)", f"v({roles.nets['G1']})"]
    mos = []
    for role, members in listing.items():
        for index, (device, (name, sources)) in enumerate(zip(roles.devices[role], members)):
            for terminal, probe in sources.items():
                signals += [f"v(p{probe[2:]})", f"i({probe})"]
            if device.model.startswith("sg13_hv"):
                terminals = {terminal: "p" + probe[2:] for terminal, probe in sources.items()}
                mos.append((f"{role}_{index}", device.model, terminals))
    names = [key(signal) for signal in signals]

    cycles, out_start = 0, START * vdd
    while True:
        if cycles >= MOST:
            raise BenchError(f"OUT did not settle within {MOST} cycles")
        data = folder / f"chunk_{cycles}.txt"
        run(folder, f"chunk_{cycles}", deck(env["SIGNOFF_HEADER"], probed, vdd, freq, CHUNK,
                                            out_start, signals, data.name))
        time, values = stress.read_wrdata(data, names)
        cycles += CHUNK
        period = 1 / freq
        last = window_mean(time, values["out"], period, CHUNK - WINDOW, CHUNK)
        before = window_mean(time, values["out"], period, CHUNK - 2 * WINDOW, CHUNK - WINDOW)
        out_start = float(values["out"][-1])
        if abs(last - before) < SETTLED:
            break

    data = folder / "measure.txt"
    length = MEASURE + 5
    run(folder, "measure", deck(env["SIGNOFF_HEADER"], probed, vdd, freq, length, out_start,
                                signals, data.name))
    time, values = stress.read_wrdata(data, names)
    result = figures(time, values, roles, listing, vdd, freq, length)
    result["cycles_settled"] = cycles

    period = 1 / freq
    found = stress.device_stress(time, values, mos, (length - MEASURE) * period, length * period)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(stress.report(found))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, netlist.NetlistError, stress.StressError) as error:
        print(f"rect: {error}", file=sys.stderr)
        sys.exit(1)
