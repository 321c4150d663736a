# ============================================================================
# por.py    power-on reset devices and their nets
# ============================================================================
from dataclasses import dataclass

from rudrect import sizing, tech
from rudrect.blocks import channel
from rudrect.blocks.active_diode import resistor_rects, side, switch_params, switch_rects
from rudrect.blocks.wiring import PAD, TOP_W, center, put, shift, top_via, union, via, wire
from rudrect.layout import capacitor, guard, resistor, switch
from rudrect.layout.common import box, label, write_cell

PORTS = ["VDD", "RST_N", "GND"]

# role: nets of its pins, MOS (D, G, S, B), resistor (P, M, B), cap (P, M)
NETS = {
    # reference and start-up
    "MPD":   {"D": "p",     "G": "p",   "S": "VDD", "B": "VDD"},
    "MPA":   {"D": "n",     "G": "p",   "S": "VDD", "B": "VDD"},
    "MNA":   {"D": "n",     "G": "n",   "S": "GND", "B": "GND"},
    "MNB":   {"D": "p",     "G": "n",   "S": "q",   "B": "GND"},
    "R1":    {"P": "q",     "M": "GND", "B": "GND"},
    "CP":    {"P": "VDD",   "M": "p"},
    "CS":    {"P": "VDD",   "M": "s"},
    "MNS":   {"D": "s",     "G": "n",   "S": "GND", "B": "GND"},
    "MK":    {"D": "p",     "G": "s",   "S": "GND", "B": "GND"},

    # detector
    "MG1":   {"D": "gd",    "G": "p",   "S": "VDD", "B": "VDD"},
    "MG2":   {"D": "gs",    "G": "p",   "S": "VDD", "B": "VDD"},
    "MGS":   {"D": "gd",    "G": "dg",  "S": "gs",  "B": "VDD"},
    "R2":    {"P": "gd",    "M": "GND", "B": "GND"},
    "MDET":  {"D": "d",     "G": "gd",  "S": "VDD", "B": "VDD"},
    "ML":    {"D": "d",     "G": "n",   "S": "GND", "B": "GND"},
    "MBAD":  {"D": "d",     "G": "s",   "S": "GND", "B": "GND"},

    # detector Schmitt trigger and its feedback
    "P11":   {"D": "x1",    "G": "d",   "S": "VDD", "B": "VDD"},
    "P12":   {"D": "db",    "G": "d",   "S": "x1",  "B": "VDD"},
    "P13":   {"D": "x1",    "G": "db",  "S": "GND", "B": "VDD"},
    "N11":   {"D": "x2",    "G": "d",   "S": "GND", "B": "GND"},
    "N12":   {"D": "db",    "G": "d",   "S": "x2",  "B": "GND"},
    "N13":   {"D": "x2",    "G": "db",  "S": "VDD", "B": "GND"},
    "P14":   {"D": "dg",    "G": "db",  "S": "VDD", "B": "VDD"},
    "N14":   {"D": "dg",    "G": "db",  "S": "GND", "B": "GND"},

    # hold
    "MHX":   {"D": "hx",    "G": "s",   "S": "VDD", "B": "VDD"},
    "MHC":   {"D": "hc",    "G": "p",   "S": "hx",  "B": "VDD"},
    "MHG":   {"D": "h",     "G": "db",  "S": "hc",  "B": "VDD"},
    "CH":    {"P": "h",     "M": "GND"},
    "MDIS":  {"D": "h",     "G": "db",  "S": "GND", "B": "GND"},
    "MCL":   {"D": "h",     "G": "VDD", "S": "VDD", "B": "VDD"},

    # fast fall
    "RM":    {"P": "VDD",   "M": "m",   "B": "GND"},
    "CM":    {"P": "m",     "M": "GND"},
    "MFP":   {"D": "f",     "G": "VDD", "S": "m",   "B": "m"},
    "MFN":   {"D": "f",     "G": "VDD", "S": "GND", "B": "GND"},
    "MFD":   {"D": "d",     "G": "f",   "S": "GND", "B": "GND"},
    "MFH":   {"D": "h",     "G": "f",   "S": "GND", "B": "GND"},
    "MFR":   {"D": "RST_N", "G": "f",   "S": "GND", "B": "GND"},
    "MFB":   {"D": "VDD",   "G": "f",   "S": "hb",  "B": "GND"},

    # output Schmitt trigger and driver
    "P21":   {"D": "y1",    "G": "h",   "S": "VDD", "B": "VDD"},
    "P22":   {"D": "hb",    "G": "h",   "S": "y1",  "B": "VDD"},
    "P23":   {"D": "y1",    "G": "hb",  "S": "GND", "B": "VDD"},
    "N21":   {"D": "y2",    "G": "h",   "S": "GND", "B": "GND"},
    "N22":   {"D": "hb",    "G": "h",   "S": "y2",  "B": "GND"},
    "N23":   {"D": "y2",    "G": "hb",  "S": "VDD", "B": "GND"},
    "P24":   {"D": "RST_N", "G": "hb",  "S": "VDD", "B": "VDD"},
    "N24":   {"D": "RST_N", "G": "hb",  "S": "GND", "B": "GND"},
    "CB":    {"P": "VDD",   "M": "hb"},
}


def kind(role):
    pins = set(NETS[role])
    return "mos" if pins == {"D", "G", "S", "B"} else "res" if "B" in pins else "cap"


# ============================================================================
# Layout
# ============================================================================
# PMOS row above the channel, NMOS row turned over below it, so that every
# gate strap faces the channel. The rhigh units sit in rows under the NMOS
# row, turned over so that their P heads face up, and the caps share the
# last row with the second RM unit.
PMOS_ROW = ["MHX", "MHC", "MG1", "MPD", "MPA", "MG2", "MGS", "MDET", "P11", "P12", "P13", "P14",
            "MHG", "MCL", "P21", "P22", "P23", "P24", "MFP"]
NMOS_ROW = ["MNS", "MK", "MNA", "ML", "MNB", "MBAD", "N11", "N12", "N13", "N14", "MDIS",
            "MFN", "MFD", "MFH", "MFR", "MFB", "N21", "N22", "N23", "N24"]
RESISTOR_ROWS = [["R2_1", "R2_2", "R2_3"], ["R1_1", "R1_2", "RM_1"]]
RESISTORS = ("R1", "R2", "RM")
CAPS = ("CB", "CP", "CS", "CH", "CM")

RING_SPACE  = 0.30   # between tie rings of one net, over M1.e
WELL_SPACE  = 3.10   # MFP's ring to the next ring, its well 1.86 um from the VDD well
BRIDGE      = 0.50   # Metal1 between tie rings, and source strap to ring
CHANNEL_GAP = 1.00   # ring to the first track
ROW_GAP     = 1.50   # between the oxide of the NMOS row and the resistor rings
UNIT_GAP    = 0.30   # between resistor rings in a row
CAP_GAP     = 2.00   # between caps, and a cap to a resistor ring
TAB         = 1.00   # Metal5 tab above a bottom plate
ISLAND      = 0.80   # Metal5 under a TopVia1
ISLAND_GAP  = 0.60   # island to its own bottom plate
HEAD_WIRE   = 0.46
BODY_STUBS  = 4      # body stubs along each row of tie rings


def unit_names(devices):
    names = {}
    for role in RESISTORS:
        units = devices[role]["units"]
        names[role] = [f"{role}_{index + 1}" for index in range(units)]
    return names


def check_layout(devices):
    """The record's por part, with the unit counts that the floor plan holds."""
    sizing.check_por(devices)
    expected = {"R1": 2, "R2": 3, "RM": 2}
    drawn = {role: devices[role]["units"] for role in RESISTORS}
    if drawn != expected:
        raise ValueError(f"the por floor plan holds rhigh units {expected}, the record has {drawn}")


def tie_gap(gap):
    """Space between the substrate tie rings of the NMOS row. The pSD of two
    rings closer than a pSD space must merge, so a spread that lands between
    the two is pulled in until they touch."""
    merged = 2 * guard.PSD_GROW
    if merged < gap < merged + tech.RULES["pSD.b"]:
        return merged
    return gap


def inside(ring, pad):
    """x range over a tie ring that keeps a landing pad on it."""
    return (ring[0] + pad / 2, ring[2] - pad / 2)


@dataclass(frozen=True)
class PorGeometry:
    """Boxes that a top cell uses to wire a por instance."""
    cell: object
    ports: dict              # port: (metal, box)
    vdd_track: tuple         # Metal4 VDD track
    gnd_rings: tuple         # Metal1 left sides of the first rhigh ring of each row


def build(layout, name, devices=None, ports=True):
    devices = sizing.load_por() if devices is None else devices
    check_layout(devices)
    cell = layout.create_cell(name)
    ring_w = guard.RING_W
    pins = []

    drawn = {role: switch.build(layout, f"{name}_{role.lower()}", switch_params(devices[role]),
                                ports=False)
             for role in PMOS_ROW + NMOS_ROW}

    # rhigh units, whose rows set the width
    names = unit_names(devices)
    units = {}
    for role in RESISTORS:
        size = devices[role]
        params = resistor.ResistorParams(size["model"], size["ohms"] / size["units"], size["w"])
        for unit in names[role]:
            units[unit] = resistor.build(layout, f"{name}_{unit.lower()}", params, ports=False)

    width = max(sum(units[unit].ring[2] - units[unit].ring[0] for unit in row)
                + UNIT_GAP * (len(row) - 1) for row in RESISTOR_ROWS)

    def spread(row, rest):
        rings = sum(drawn[role].ring[2] - drawn[role].ring[0] for role in row)
        return max(RING_SPACE, (width - rest - rings) / (len(row) - 1))

    # PMOS row, ring bottoms on one line, spread to the width
    placed = {}
    cursor = 0.0
    gap = tech.snap(spread(PMOS_ROW, WELL_SPACE))
    for role in PMOS_ROW:
        mos = drawn[role]
        if role == "MFP":
            cursor += max(WELL_SPACE, gap) - gap
        placed[role] = put(cell, mos.cell, shift(cursor - mos.ring[0], -mos.ring[1]),
                           switch_rects(mos))
        cursor = placed[role]["ring"][2] + gap
    pmos_base = 0.0

    # channel tracks, nets ordered by where their pins sit
    def row_share(net):
        up = sum(1 for role in PMOS_ROW for pin in ("D", "G", "S") if NETS[role][pin] == net)
        down = sum(1 for role in NMOS_ROW for pin in ("D", "G", "S") if NETS[role][pin] == net)
        return -up / (up + down) if up + down else 0.0
    signals = sorted({net for role in NETS for pin, net in NETS[role].items()
                      if net not in ("VDD", "GND") and kind(role) == "mos"} | {"q", "m"},
                     key=lambda net: (row_share(net), net))
    tracks, channel_bottom = channel.tracks_of(["VDD"] + signals + ["GND"],
                                               pmos_base - CHANNEL_GAP)
    nmos_top = tech.snap(channel_bottom - CHANNEL_GAP)

    # NMOS row turned over, ring tops on one line
    cursor = 0.0
    gap = tie_gap(tech.snap(spread(NMOS_ROW, 0.0)))
    for role in NMOS_ROW:
        mos = drawn[role]
        placed[role] = put(cell, mos.cell, shift(cursor - mos.ring[0], nmos_top + mos.ring[1], "y"),
                           switch_rects(mos))
        cursor = placed[role]["ring"][2] + gap

    # one oxide over both rows and the channel
    block = union(placed[role]["extent"] for role in PMOS_ROW + NMOS_ROW)
    box(cell, "ThickGateOx", *block)
    box(cell, "NWell", *union(placed[role]["extent"] for role in PMOS_ROW[:-1]))

    # tie rings of one net joined on their channel side
    def bridge(row, y1, y2):
        for west, east in zip(row, row[1:]):
            box(cell, "Metal1", placed[west]["ring"][2] - ring_w, y1,
                placed[east]["ring"][0] + ring_w, y2)
    bridge(PMOS_ROW[:-1], pmos_base, pmos_base + ring_w)
    bridge(NMOS_ROW, nmos_top - ring_w, nmos_top)

    # device pins, sources on their body net strapped to the ring
    for role in PMOS_ROW + NMOS_ROW:
        rects = placed[role]
        nets = NETS[role]
        span = inside(rects["ring"], PAD)
        for pin, rect, metal in (("G", rects["gate"], "Metal2"), ("D", rects["drain"], "Metal2"),
                                 ("S", rects["source"], "Metal1")):
            if pin == "S" and nets["S"] == nets["B"]:
                x1, _, _, _ = rect
                y = center(rect)[1]
                far = rects["ring"][3] if y > center(rects["ring"])[1] else rects["ring"][1]
                box(cell, "Metal1", x1, min(y, far), x1 + BRIDGE, max(y, far))
                continue
            x, y = center(rect)
            if pin == "S":
                x = rect[0] + switch.COLUMN_W / 2
            pins.append(channel.Pin(f"{role}.{pin}", nets[pin], metal, y, x, span))

    # body stubs along the joined ring sides, one in each quarter of a row
    for row, which, net in ((PMOS_ROW[:-1], "bottom", "VDD"), (NMOS_ROW, "top", "GND")):
        x1, x2 = placed[row[0]]["ring"][0] + PAD, placed[row[-1]]["ring"][2] - PAD
        y = center(side(placed[row[0]]["ring"], which))[1]
        quarter = (x2 - x1) / BODY_STUBS
        for index in range(BODY_STUBS):
            low = x1 + index * quarter
            pins.append(channel.Pin(f"{row[0]}.B{index}", net, "Metal1", y,
                                    tech.snap(low + quarter / 2), (low, low + quarter),
                                    along=True))
    mfp_ring = placed["MFP"]["ring"]
    pins.append(channel.Pin("MFP.B", NETS["MFP"]["B"], "Metal1",
                            center(side(mfp_ring, "bottom"))[1], center(mfp_ring)[0],
                            (mfp_ring[0] + ring_w + PAD / 2, mfp_ring[2] - ring_w - PAD / 2),
                            along=True))

    top = tech.snap(block[1] - ROW_GAP)
    for row in RESISTOR_ROWS:
        cursor = 0.0
        for unit in row:
            ring = units[unit].ring
            placed[unit] = put(cell, units[unit].cell, shift(cursor - ring[0], top + ring[1], "y"),
                               resistor_rects(units[unit]))
            cursor = placed[unit]["ring"][2] + UNIT_GAP
        bridge(row, top - ring_w, top)
        bottom = min(placed[unit]["ring"][1] for unit in row)
        top = tech.snap(bottom - UNIT_GAP)

    # last row: RM_2 under RM_1, the caps left of it
    last = names["RM"][-1]
    ring = units[last].ring
    right = placed[names["RM"][0]]["ring"][2]
    placed[last] = put(cell, units[last].cell,
                       shift(right - ring[2], top + ring[1], "y"), resistor_rects(units[last]))
    caps = {}
    cursor = placed[last]["ring"][0] - CAP_GAP
    for role in reversed(CAPS):
        size = devices[role]
        params = capacitor.CapacitorParams(capacitor.unit_farads(size["w"]) * (1 + 1e-9), 1)
        cap = capacitor.build(layout, f"{name}_{role.lower()}", params, ports=False)
        if abs(cap.array.side - size["w"]) > 1e-6:
            raise AssertionError(f"{role} drawn {cap.array.side} um, recorded {size['w']} um")
        room = ISLAND_GAP + ISLAND + TAB
        dx = cursor - cap.bottom[2]
        dy = top - room - cap.bottom[3]
        caps[role] = put(cell, cap.cell, shift(dx, dy), {"top": cap.top, "bottom": cap.bottom})
        cursor = caps[role]["bottom"][0] - CAP_GAP

    # series jumpers on Metal2 through the gaps between rings
    def jumper(first, second, gap_x=None, gap_y=None):
        mx, my = center(placed[first]["M"])
        px, py = center(placed[second]["P"])
        via(cell, mx, my)
        via(cell, px, py)
        if gap_y is None:
            xg = gap_x
            wire(cell, "Metal2", mx, my, xg, my, channel.STUB_W)
            wire(cell, "Metal2", xg, my, xg, py, channel.STUB_W)
            wire(cell, "Metal2", xg, py, px, py, channel.STUB_W)
        else:
            wire(cell, "Metal2", mx, my, mx, gap_y, channel.STUB_W)
            wire(cell, "Metal2", mx, gap_y, px, gap_y, channel.STUB_W)
            wire(cell, "Metal2", px, gap_y, px, py, channel.STUB_W)

    for role in RESISTORS:
        chain = names[role]
        for first, second in zip(chain, chain[1:]):
            west, east = placed[first]["ring"], placed[second]["ring"]
            if abs(west[1] - east[1]) < 1e-6:
                jumper(first, second, gap_x=(west[2] + east[0]) / 2)
            else:
                jumper(first, second, gap_y=(west[1] + east[3]) / 2)

    # chain ends: P heads to the channel, GND heads to their own ring
    ends = {"R1": ("q", "GND"), "R2": ("gd", "GND"), "RM": ("VDD", "m")}
    for role, (plus, minus) in ends.items():
        first, last_unit = names[role][0], names[role][-1]
        for unit, head, net in ((first, "P", plus), (last_unit, "M", minus)):
            hx, hy = center(placed[unit][head])
            ring = placed[unit]["ring"]
            if net == "GND":
                toward = ring[3] if hy > center(ring)[1] else ring[1]
                box(cell, "Metal1", hx - HEAD_WIRE / 2, min(hy, toward), hx + HEAD_WIRE / 2,
                    max(hy, toward))
                continue
            pins.append(channel.Pin(f"{unit}.{head}", net, "Metal1", hy, hx,
                                    (hx, hx + 3.0) if head == "P" else (hx - 3.0, hx)))

    # resistor rings joined row to row, the top row tied to the GND track
    rows = RESISTOR_ROWS + [[last]]
    for upper, lower in zip(rows, rows[1:]):
        ring = placed[lower[0]]["ring"]
        x = center(ring)[0]
        above = next(placed[unit]["ring"][1] for unit in upper
                     if placed[unit]["ring"][0] + BRIDGE < x < placed[unit]["ring"][2] - BRIDGE)
        box(cell, "Metal1", x - BRIDGE / 2, ring[3] - ring_w, x + BRIDGE / 2, above + ring_w)
    ring = placed[rows[0][0]]["ring"]
    y = center(side(ring, "top"))[1]
    pins.append(channel.Pin(f"{rows[0][0]}.B", "GND", "Metal1", y, center(ring)[0],
                            (ring[0] + ring_w + PAD, ring[2] - ring_w - PAD), along=True))

    # cap tabs: Metal5 for the bottom plate, TopMetal1 down to an island for the top
    tabs = {}
    for role in CAPS:
        bottom_plate = caps[role]["bottom"]
        edge = bottom_plate[3]
        middle_x = (bottom_plate[0] + bottom_plate[2]) / 2
        tabs[role] = (tech.snap(edge + TAB / 2), tech.snap(edge + ISLAND_GAP + ISLAND / 2))
        y_minus, y_plus = tabs[role]
        pins.append(channel.Pin(f"{role}.MINUS", NETS[role]["M"], "Metal3", y_minus,
                                bottom_plate[0] + 1.0, (bottom_plate[0] + 1.0, middle_x - 1.2)))
        pins.append(channel.Pin(f"{role}.PLUS", NETS[role]["P"], "Metal3", y_plus,
                                bottom_plate[2] - 1.5, (middle_x + 1.2, bottom_plate[2] - 1.5)))

    # stubs and tracks
    chosen = channel.place(pins, tracks)
    channel.draw(cell, pins, tracks, chosen)
    for role in CAPS:
        top_plate, edge = caps[role]["top"], caps[role]["bottom"][3]
        y_minus, y_plus = tabs[role]
        x_minus = chosen[f"{role}.MINUS"]
        box(cell, "Metal5", x_minus - TAB / 2, edge - 0.1, x_minus + TAB / 2, edge + TAB)
        via(cell, x_minus, y_minus, "Metal3", "Metal5")
        x_plus = chosen[f"{role}.PLUS"]
        box(cell, "TopMetal1", x_plus - TOP_W / 2, top_plate[3] - 0.1, x_plus + TOP_W / 2,
            y_plus + TOP_W / 2)
        top_via(cell, x_plus, y_plus, ISLAND)
        via(cell, x_plus, y_plus, "Metal3", "Metal5")

    # ports
    xs = [chosen[pin.name] for pin in pins if pin.net == "RST_N"]
    track = tracks["RST_N"]
    found = {
        "VDD":   ("Metal1", side(placed["MPD"]["ring"], "top")),
        "RST_N": ("Metal4", (min(xs) - 0.15, track.y - track.width / 2, min(xs) + 0.15,
                             track.y + track.width / 2)),
        "GND":   ("Metal1", side(placed["MNA"]["ring"], "bottom")),
    }
    if ports:
        for port, (metal, rect) in found.items():
            label(cell, metal, port, *rect)
    vdd = tracks["VDD"]
    vdd_xs = [chosen[pin.name] for pin in pins if pin.net == "VDD"]
    vdd_track = (min(vdd_xs) - vdd.width / 2, vdd.y - vdd.width / 2,
                 max(vdd_xs) + vdd.width / 2, vdd.y + vdd.width / 2)
    gnd_rings = tuple(side(placed[row[0]]["ring"], "left") for row in rows)
    return PorGeometry(cell, found, vdd_track, gnd_rings)


def draw(layout, name, devices=None):
    return build(layout, name, devices).cell


def write(path, name, devices=None):
    devices = sizing.load_por() if devices is None else devices
    check_layout(devices)
    write_cell(path, draw, name, devices)
    return path
