# ============================================================================
# por.py    power-on reset devices and their nets
# ============================================================================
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
    "MHC":   {"D": "hc",    "G": "p",   "S": "VDD", "B": "VDD"},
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

    # output Schmitt trigger and driver
    "P21":   {"D": "y1",    "G": "h",   "S": "VDD", "B": "VDD"},
    "P22":   {"D": "hb",    "G": "h",   "S": "y1",  "B": "VDD"},
    "P23":   {"D": "y1",    "G": "hb",  "S": "GND", "B": "VDD"},
    "N21":   {"D": "y2",    "G": "h",   "S": "GND", "B": "GND"},
    "N22":   {"D": "hb",    "G": "h",   "S": "y2",  "B": "GND"},
    "N23":   {"D": "y2",    "G": "hb",  "S": "VDD", "B": "GND"},
    "P24":   {"D": "RST_N", "G": "hb",  "S": "VDD", "B": "VDD"},
    "N24":   {"D": "RST_N", "G": "hb",  "S": "GND", "B": "GND"},
}


def kind(role):
    pins = set(NETS[role])
    return "mos" if pins == {"D", "G", "S", "B"} else "res" if "B" in pins else "cap"
