# ============================================================================
# rect.py    PCE, VCE, reverse charge and loss split of the rectifier
# ============================================================================
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from rudrect.bench import netlist, stress

LOAD        = 20e-6      # A, DC sink on OUT, SIGNOFF_LOAD overrides
RSOURCE     = 0.0        # ohm in series with the input source, SIGNOFF_RSOURCE overrides
START       = 0.8        # OUT starts at this share of vdd
CHUNK       = 50         # cycles per settling run
WINDOW      = 10         # cycles per settling window
SETTLED     = 1e-4       # V between the last two windows, RECT_SETTLED overrides
MEASURE     = 20         # cycles measured once settled
LEAD        = 5          # cycles run ahead of the measured ones
MOST        = 2000       # cycles before the bench gives up
HELD        = 1e-3       # V, largest miss of OUT's start at the first sample
STEPS       = 400        # time steps per period (T/300 to T/500)
SWING       = 0.1        # V, least G1 swing that counts as switching
AGREE       = 0.1        # forward charge, channel against terminal probe
TOP         = "rectifier"  # RECT_TOP overrides, one of TOPS

# cell, its load role and the bench's own elements on its other ports
TOPS = {
    "rectifier":  (None,  ()),
    "tag_supply": ("POR", ("Cload RST_N 0 50f",)),
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def number(name, text, zero=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is '{text}', not a number")
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        kind = "a finite number of at least 0" if zero else "a finite positive number"
        raise BenchError(f"{name} is {text}, it must be {kind}")
    return value


def environment():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is not a file")
    top = os.environ.get("RECT_TOP", TOP)
    if top not in TOPS:
        raise BenchError(f"RECT_TOP is '{top}', it must be one of {', '.join(TOPS)}")
    return {
        "top": top,
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "header": header.resolve(),
        "folder": folder,
        "vdd": number("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"]),
        "freq": number("SIGNOFF_FREQ", os.environ["SIGNOFF_FREQ"]),
        "settled": number("RECT_SETTLED", os.environ.get("RECT_SETTLED", str(SETTLED))),
        "load": number("SIGNOFF_LOAD", os.environ.get("SIGNOFF_LOAD", str(LOAD))),
        "rsource": number("SIGNOFF_RSOURCE", os.environ.get("SIGNOFF_RSOURCE", str(RSOURCE)),
                          zero=True),
    }


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise BenchError(f"netlist {path} is not text")
    if not text.strip():
        raise BenchError(f"netlist {path} is empty")
    return text


class Circuit:
    """Flat rectifier with its roles and the probed copy."""

    def __init__(self, text, gate_net=None, alone=False, top=TOP):
        if top not in TOPS:
            raise BenchError(f"cell '{top}' is not one of {', '.join(TOPS)}")
        self.gate_net = gate_net
        self.alone = alone
        self.load, self.extra = TOPS[top]
        parsed = netlist.parse(text)
        self.flat = netlist.flatten(parsed, top)
        self.roles = netlist.find_roles(self.flat.devices, storage=True, load=self.load)
        if self.load and not self.roles.devices[self.load]:
            raise BenchError(f"'{top}' holds no {self.load} device beyond the rectifier")
        if alone:
            if gate_net is None:
                raise BenchError("M1 alone needs its gate driven from outside")
            if self.load:
                raise BenchError(f"M1 alone is not run on '{top}'")
            self.flat, self.roles = netlist.m1_alone(self.flat, self.roles)
        self.listing = netlist.probes(self.roles)
        self.body = netlist.probe_copy(self.flat, self.roles, gate_net=gate_net)
        self.wiring = []
        for element in self.flat.wiring:
            if element.name[0].upper() == "R":
                ohms = netlist.spice_number(element.value)
                if not ohms > 0:
                    raise BenchError(f"wiring resistor {element.name} of {element.value} ohm")
                self.wiring.append((element.nets, ohms))

    def m1_channel(self):
        """Per M1 finger, its ids and sdint vectors and the sign that turns
        ids times sdint into current from IN to OUT."""
        out = self.roles.nets["OUT"].lower()
        found = []
        for device in self.roles.devices["M1"]:
            inner = f"@n.{device.name.lower()}.n{device.model}"
            terminals = {key: netlist.base(net).lower() for key, net in device.terminals.items()}
            # PSP's ids times sdint is the current into the source terminal of
            # the kit PMOS, measured against a 0 V probe (tests/test_bench_netlist.py)
            sign = 1.0 if terminals["D"] == out else -1.0
            found.append((f"{inner}[ids]", f"{inner}[sdint]", sign))
        return found

    def measured_signals(self):
        signals = ["v(IN)", "v(OUT)", "i(Vin)"]
        if not self.alone:
            signals.append(f"v({self.roles.nets['G1']})")
        if self.gate_net:
            signals.append(f"v({self.gate_net})")
        for role, members in self.listing.items():
            for _, sources in members:
                for probe in sources.values():
                    signals += [f"v(p{probe[2:]})", f"i({probe})"]
        for ids, sdint, _ in self.m1_channel():
            signals += [ids, sdint]
        known = {signal.lower() for signal in signals}
        for nets, _ in self.wiring:
            for net in nets:
                signal = f"v({net})"
                if net.lower() not in stress.GROUND and signal.lower() not in known:
                    signals.append(signal)
                    known.add(signal.lower())
        return signals

    def mos(self):
        found = []
        for role, members in self.listing.items():
            for index, (device, (_, sources)) in enumerate(zip(self.roles.devices[role], members)):
                if device.model.startswith("sg13_hv"):
                    terminals = {key: "p" + probe[2:] for key, probe in sources.items()}
                    found.append((f"{role}_{index}", device.model, terminals))
        return found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def source_lines(vdd, freq, rsource):
    """Input source; i(Vin) flows out of IN into the source either way, so
    Pin is the power into IN and the series resistor is the source's own."""
    if rsource == 0:
        return [f"Vin IN 0 sin(0 {vdd} {freq})"]
    return [f"Vsource VSOURCE 0 sin(0 {vdd} {freq})",
            f"Rsource VSOURCE VSERIES {rsource}",
            "Vin IN VSERIES 0"]


def deck(header, body, drive, vdd, freq, cycles, out_start, signals, data, load=LOAD,
         rsource=RSOURCE, linear=True):
    period = 1 / freq
    step = period / STEPS
    lines = [
        f"* rect bench, {cycles} cycles at {freq:.6g} Hz",
        f".include {header}",
        body,
        *source_lines(vdd, freq, rsource),
        f"Iload OUT 0 {load}",
        *drive,
        f".ic v(OUT)={out_start}",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save " + " ".join(signals),
        f"tran {step} {cycles * period} 0 {step}",
        *(["linearize"] if linear else []),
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
    """Voltages by bare net name, which the stress check expects, the rest as written."""
    signal = signal.lower()
    return signal[2:-1] if signal.startswith("v(") else signal


def simulate(folder, name, text, signals):
    """Runs a deck and reads its table, which is removed once read."""
    run(folder, name, text)
    data = folder / f"{name}.txt"
    try:
        return stress.read_wrdata(data, [key(signal) for signal in signals])
    finally:
        data.unlink(missing_ok=True)


# ----------------------------------------------------------------------------
# Settling and measuring
# ----------------------------------------------------------------------------
def window_mean(time, values, period, first, last):
    mask = (time >= first * period) & (time < last * period)
    if not mask.any():
        raise BenchError("no samples in a settling window")
    return float(values[mask].mean())


def remaining(means):
    """OUT still to come after three window means, for a geometric decay.

    Returns None where the windows do not decay geometrically (a ratio of 0.99
    or more, or a first step of nothing before a second), so the caller runs
    on. Windows that alternate or stop moving leave nothing to come.
    """
    first, second = means[1] - means[0], means[2] - means[1]
    if second == 0:
        return 0.0
    if first == 0:
        return None
    ratio = second / first
    if ratio <= 0:
        return 0.0
    if ratio >= 0.99:
        return None
    return second * ratio / (1 - ratio)


def check_start(values, out_start, name):
    """OUT at the first sample must be the start that .ic asked for. Where
    the operating point fails, ngspice falls back to one of its own and
    drops the .ic, so the run would start from another OUT."""
    out = values.get("out")
    if out is None or len(out) == 0:
        raise BenchError(f"{name} holds no OUT")
    if not abs(float(out[0]) - out_start) <= HELD:
        raise BenchError(f"{name} started OUT at {float(out[0]):.4f} V instead of "
                         f"{out_start:.4f} V, so its operating point failed")


def settle(folder, header, body, drive, vdd, freq, out_start=None, chunk=CHUNK, most=MOST,
           settled=SETTLED, load=LOAD, rsource=RSOURCE):
    """Runs chunks, which keep only OUT, until OUT moves less than settled
    between the last two windows and less than settled is still to come;
    returns the cycle count and the OUT to start from.

    A chunk restarts from OUT alone, and OUT relaxes over about 75 cycles at
    108 MHz, so each chunk starts from the level that its windows extrapolate
    to rather than where it ended. The restart itself disturbs OUT by about
    0.14 mV at 108 MHz, which no tolerance below that outlasts, so a chunk
    that starts where the one before started, within a tenth of settled,
    also ends the settling.
    """
    period = 1 / freq
    cycles = 0
    out_start = START * vdd if out_start is None else out_start
    before = None
    while True:
        if cycles >= most:
            raise BenchError(f"OUT did not settle within {most} cycles")
        name = f"chunk_{cycles}"
        time, values = simulate(folder, name, deck(header, body, drive, vdd, freq, chunk,
                                                   out_start, ["v(OUT)"], f"{name}.txt",
                                                   load, rsource),
                                ["v(OUT)"])
        check_start(values, out_start, name)
        cycles += chunk
        means = [window_mean(time, values["out"], period, chunk - (3 - index) * WINDOW,
                             chunk - (2 - index) * WINDOW) for index in range(3)]
        still = remaining(means)
        out_start = float(values["out"][-1]) + (still or 0.0)
        repeated = before is not None and abs(out_start - before) < settled / 10
        if abs(means[2] - means[1]) < settled and (
                (still is not None and abs(still) < settled) or repeated):
            return cycles, out_start
        before = out_start


def measure(folder, header, body, drive, vdd, freq, out_start, signals, load=LOAD,
            rsource=RSOURCE, linear=True):
    """Measured cycles; linear=False keeps the simulator's own time points,
    which an ideal drive's 0.1 ns edges need, because a fixed grid cuts their
    current spikes and leaves a few percent of the loss on the storage cap."""
    length = LEAD + MEASURE
    time, values = simulate(folder, "measure", deck(header, body, drive, vdd, freq, length,
                                                    out_start, signals, "measure.txt", load,
                                                    rsource, linear),
                            signals)
    check_start(values, out_start, "measure")
    return time, values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def charges(time, current):
    """Forward and reverse charge of a current over the sampled span."""
    dt = np.diff(time, prepend=time[0])
    forward = float(np.sum(np.clip(current, 0, None) * dt))
    reverse = float(-np.sum(np.clip(current, None, 0) * dt))
    return forward, reverse


def figures(time, signals, circuit, vdd, freq, load=LOAD, linear=True):
    period = 1 / freq
    start = LEAD * period
    mask = time >= start - 1e-15
    if mask.sum() < MEASURE * STEPS // 2:
        raise BenchError("too few samples in the measured cycles")
    for name, values in signals.items():
        if not np.all(np.isfinite(values[mask])):
            raise BenchError(f"{name} holds NaN or infinite values")

    span = time[mask]

    # the simulator's own time points are uneven, so they are weighted
    def mean(values):
        if linear:
            return float(np.mean(values[mask]))
        return float(np.trapezoid(values[mask], span) / (span[-1] - span[0]))

    v_in, v_out = signals["in"], signals["out"]
    p_in = mean(-v_in * signals["i(vin)"])
    p_out = mean(v_out * load)
    if not p_in > p_out > 0:
        raise BenchError(f"Pin {p_in:.4g} W and Pout {p_out:.4g} W make no efficiency")

    losses = {}
    for role, members in circuit.listing.items():
        if not members:
            continue
        total = 0.0
        for _, sources in members:
            for source in sources.values():
                node = "p" + source[2:]
                total += mean(signals[node.lower()] * signals[f"i({source.lower()})"])
        losses[role] = total
    # an ideal gate drive feeds M1's gate from outside Pin
    drive = 0.0
    if circuit.gate_net:
        for _, sources in circuit.listing["M1"]:
            gate = sources["G"].lower()
            drive += mean(signals["p" + gate[2:]] * signals[f"i({gate})"])
    lost = p_in - p_out + drive

    # wiring resistors of an extracted netlist, from their end voltages
    if circuit.wiring:
        total = 0.0
        for (first, second), ohms in circuit.wiring:
            drop = net_voltage(signals, first, time) - net_voltage(signals, second, time)
            total += mean(drop * drop) / ohms
        losses["wiring"] = total
    balance = abs(sum(losses.values()) - lost) / lost * 100

    # M1 from IN to OUT: channel current and the OUT-side terminal probes
    out_net = circuit.roles.nets["OUT"].lower()
    channel = np.zeros_like(time)
    for ids, sdint, sign in circuit.m1_channel():
        channel += sign * signals[ids] * signals[sdint]
    terminal = np.zeros_like(time)
    for device, (_, sources) in zip(circuit.roles.devices["M1"], circuit.listing["M1"]):
        for name in ("D", "S"):
            if netlist.base(device.terminals[name]).lower() == out_net:
                terminal -= signals[f"i({sources[name].lower()})"]
    forward, reverse = charges(time[mask], channel[mask])
    probe_forward, probe_reverse = charges(time[mask], terminal[mask])
    if not forward > 0 or not probe_forward > 0:
        raise BenchError("M1 carries no forward charge")
    if abs(forward - probe_forward) > AGREE * probe_forward:
        raise BenchError(f"forward charge of M1 is {forward:.4g} C in the channel and "
                         f"{probe_forward:.4g} C at the terminal, more than {AGREE:.0%} apart")

    cycles = MEASURE
    result = {
        "pce": p_out / p_in * 100,
        "vce": mean(v_out) / vdd * 100,
        "reverse_pct": reverse / forward * 100,
        "reverse_probe_pct": probe_reverse / probe_forward * 100,
        "forward_fc": forward / cycles * 1e15,
        "displacement_fc": (probe_reverse - reverse) / cycles * 1e15,
        "loss_balance_pct": balance,
        "pin_uw": p_in * 1e6,
        "pout_uw": p_out * 1e6,
    }
    for role, value in losses.items():
        result[f"loss_{role.lower()}_pct"] = value / lost * 100
    result["loss_m1_uw"] = losses["M1"] * 1e6
    if circuit.load:
        result[f"loss_{circuit.load.lower()}_uw"] = losses[circuit.load] * 1e6
    conducting = np.where(channel > 0, (v_in - v_out) * channel, 0.0)
    result["loss_m1_conduction_uw"] = mean(conducting) * 1e6
    return result


def net_voltage(signals, net, time):
    if net.lower() in stress.GROUND:
        return np.zeros_like(time)
    return signals[net.lower()]


def crossings(time, values, level, rising):
    """Times at which values pass level in the given sense, linearly interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    low, high = values[index], values[index + 1]
    share = (level - low) / (high - low)
    return time[index] + share * (time[index + 1] - time[index])


def nearest(events, times, period):
    """Signed time from each event to the nearest of times within half a period."""
    result = []
    for event in events:
        if times.size == 0:
            return None
        offsets = times - event
        best = offsets[np.argmin(np.abs(offsets))]
        if abs(best) > period / 2:
            return None
        result.append(float(best))
    return result


def delays(time, v_in, v_out, v_g1, period):
    """Signed delays from IN passing OUT to G1 passing the middle of its swing.

    Turn-on is IN rising above OUT to G1 falling, turn-off is IN falling below
    OUT to G1 rising, and an edge ahead of its crossing is negative.
    """
    swing = float(v_g1.max() - v_g1.min())
    if swing < SWING:
        raise BenchError(f"G1 swings only {swing * 1e3:.1f} mV and does not switch")
    middle = (v_g1.max() + v_g1.min()) / 2
    difference = v_in - v_out
    up = crossings(time, difference, 0.0, True)
    down = crossings(time, difference, 0.0, False)
    falls = crossings(time, v_g1, middle, False)
    rises = crossings(time, v_g1, middle, True)

    # crossings whose half-period neighbourhood lies inside the record
    inside = lambda events: events[(events - time[0] >= period / 2)
                                   & (time[-1] - events >= period / 2)]
    up, down = inside(up), inside(down)
    if up.size == 0 or down.size == 0:
        raise BenchError("IN does not cross OUT in the measured cycles")
    count = (time[-1] - time[0]) / period
    for name, edges in (("falls", falls), ("rises", rises)):
        if abs(edges.size - count) > 1.5:
            raise BenchError(f"G1 {name} {edges.size} times in {count:.0f} cycles")
    turn_on = nearest(up, falls, period)
    turn_off = nearest(down, rises, period)
    if turn_on is None or turn_off is None:
        raise BenchError("G1 misses an edge within half a period of a crossing")

    # the G1 fall that answers a rising crossing must come before the rise
    # that answers the next falling crossing
    for start, on in zip(up, turn_on):
        later = np.flatnonzero(down > start)
        if later.size and not start + on < down[later[0]] + turn_off[later[0]]:
            raise BenchError("G1 moves the wrong way: it rises while IN is above OUT")
    return {"g1_turn_on_ns": float(np.mean(turn_on)) * 1e9,
            "g1_turn_off_ns": float(np.mean(turn_off)) * 1e9}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def report(result, found):
    lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    lines.append(stress.report(found))
    return "\n".join(lines)


def main():
    env = environment()
    circuit = Circuit(read_netlist(env["netlist"]), top=env["top"])
    folder, header, vdd, freq = env["folder"], env["header"], env["vdd"], env["freq"]
    period = 1 / freq

    load, rsource = env["load"], env["rsource"]
    extra = list(circuit.extra)
    cycles, out_start = settle(folder, header, circuit.body, extra, vdd, freq,
                               settled=env["settled"], load=load, rsource=rsource)
    signals = circuit.measured_signals()
    time, values = measure(folder, header, circuit.body, extra, vdd, freq, out_start, signals,
                           load, rsource)
    result = figures(time, values, circuit, vdd, freq, load)
    mask = time >= LEAD * period - 1e-15
    result.update(delays(time[mask], values["in"][mask], values["out"][mask],
                         values[circuit.roles.nets["G1"].lower()][mask], period))
    result["cycles_settled"] = cycles
    found = stress.device_stress(time, values, circuit.mos(), LEAD * period,
                                 (LEAD + MEASURE) * period)
    print(report(result, found))
    return 0


def entry(function, name):
    try:
        sys.exit(function())
    except (BenchError, netlist.NetlistError, stress.StressError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry(main, "rect")
