# ============================================================================
# channel.py    Metal3 stubs onto Metal4 net tracks
# ============================================================================
import math
from dataclasses import dataclass

from rudrect import tech
from rudrect.blocks.wiring import PAD, via, wire

STUB_W   = 0.30      # Metal3 stubs and Metal2 jogs
TRACK_W  = 0.30      # Metal4 signal tracks
POWER_W  = 0.60      # Metal4 VDD and GND tracks
SPACE    = 0.30      # between stubs, between tracks, over M3.b and M4.b
STEP     = 0.05      # spacing of the candidate stub positions
JOG_MIN  = 0.20      # Metal2 jog length between centres, for M2.d


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """A device terminal to bring to its net's track.

    The landing is a via stack from metal up to Metal3 at (x, y). A pin on
    Metal3 gets none, because its owner draws the landing at the chosen x. A
    pin on Metal1 or Metal2 may move along x on a Metal2 jog from anchor,
    where it meets its terminal, to any x in span.
    """
    name: str
    net: str
    metal: str               # Metal1, Metal2 or Metal3
    y: float
    anchor: float            # x where the terminal is reached
    span: tuple              # least and greatest x of the landing
    along: bool = False      # the terminal itself runs along the span


@dataclass(frozen=True)
class Track:
    net: str
    y: float
    width: float


def candidates(pin):
    low, high = pin.span
    count = int(math.floor((high - low) / STEP + 1e-9))
    xs = [tech.snap(low + index * STEP) for index in range(count + 1)]
    return sorted(xs, key=lambda x: (abs(x - pin.anchor), x))


def tracks_of(nets, top, power=("VDD", "GND")):
    """One track per net from top down, power tracks wider."""
    tracks, y = {}, top
    for net in nets:
        width = POWER_W if net in power else TRACK_W
        y -= width / 2
        tracks[net] = Track(net, tech.snap(y), width)
        y -= width / 2 + SPACE
    return tracks, tech.snap(y + SPACE)


def extent(pin_y, track):
    low, high = sorted((pin_y, track.y))
    return low - PAD / 2, high + PAD / 2


def clash(first, second):
    """Two stubs (x, low, high, net) closer than the Metal3 space."""
    if first[3] == second[3] and abs(first[0] - second[0]) < 1e-9:
        return False
    apart = abs(first[0] - second[0]) >= STUB_W + SPACE - 1e-9
    return not apart and first[1] < second[2] + SPACE and second[1] < first[2] + SPACE


def place(pins, tracks):
    """x of each pin's stub; pins of one position go first, then the longest stubs."""
    stubs = []
    chosen = {}
    for pin in pins:
        if pin.net not in tracks:
            raise RouteError(f"pin {pin.name}: no track for net {pin.net}")

    def length(pin):
        low, high = extent(pin.y, tracks[pin.net])
        return high - low
    order = sorted(pins, key=lambda pin: (len(candidates(pin)) > 1, -length(pin), pin.name))
    for pin in order:
        low, high = extent(pin.y, tracks[pin.net])
        for x in candidates(pin):
            stub = (x, low, high, pin.net)
            if not any(clash(stub, other) for other in stubs):
                stubs.append(stub)
                chosen[pin.name] = x
                break
        else:
            raise RouteError(f"pin {pin.name} ({pin.net}) finds no free stub position in "
                             f"{pin.span[0]:.2f} to {pin.span[1]:.2f} um")
    return chosen


def draw(cell, pins, tracks, chosen):
    """Jogs, landings, stubs and tracks."""
    spans = {net: [] for net in tracks}
    for pin in pins:
        x = chosen[pin.name]
        track = tracks[pin.net]
        if pin.metal != "Metal3" and abs(x - pin.anchor) > 1e-9 and not pin.along:
            anchor = tech.snap(pin.anchor)
            if pin.metal == "Metal1":
                via(cell, anchor, pin.y, "Metal1", "Metal2")
            low, high = sorted((anchor, x))
            if high - low < JOG_MIN:
                low, high = (low + high) / 2 - JOG_MIN / 2, (low + high) / 2 + JOG_MIN / 2
            wire(cell, "Metal2", tech.snap(low), pin.y, tech.snap(high), pin.y, STUB_W)
            via(cell, x, pin.y, "Metal2", "Metal3")
        elif pin.metal != "Metal3":
            via(cell, x, pin.y, pin.metal, "Metal3")
        wire(cell, "Metal3", x, pin.y, x, track.y, STUB_W)
        via(cell, x, track.y, "Metal3", "Metal4")
        spans[pin.net].append(x)
    for net, xs in spans.items():
        if not xs:
            raise RouteError(f"track {net} holds no pin")
        track = tracks[net]
        wire(cell, "Metal4", min(xs), track.y, max(xs), track.y, track.width)
