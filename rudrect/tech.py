# ============================================================================
# tech.py    SG13G2 layers and layout rules for the generators
# ============================================================================
# Every value comes from "SG13G2 Layout Rules", Rev. 0.4, of the IHP open PDK:
# the layer table of chapter 2 and the rule tables of chapters 5 to 7, cited
# below by rule name. Lengths are in um.

KIT = "ihp-sg13g2"

DBU   = 0.001
GRID  = 0.005          # chapter 3.1, drawing grid


# ----------------------------------------------------------------------------
# Layers (GDS number, datatype), chapter 2
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "SalBlock":     (28, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "NWell":        (31, 0),
    "MIM":          (36, 0),
    "ThickGateOx":  (44, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Metal4.pin":   (50, 2),
    "TEXT":         (63, 0),
    "Via4":         (66, 0),
    "Metal5":       (67, 0),
    "Metal5.pin":   (67, 2),
    "Metal5.text":  (67, 25),
    "EXTBlock":     (111, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes":      (128, 0),
    "Vmim":         (129, 0),
}


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
RULES = {
    # NWell, 5.1
    "NW.a":   0.62,    # width
    "NW.c1":  0.62,    # enclosure of P+Activ inside ThickGateOx
    "NW.d1":  0.62,    # space to external N+Activ inside ThickGateOx
    "NW.e1":  0.62,    # enclosure of an NWell tie inside ThickGateOx
    "NW.f1":  0.62,    # space to a substrate tie inside ThickGateOx

    # Activ, 5.5
    "Act.a":  0.15,    # width
    "Act.b":  0.21,    # space
    "Act.c":  0.23,    # drain/source extension

    # ThickGateOx, 5.7
    "TGO.a":  0.27,    # extension over Activ
    "TGO.c":  0.34,    # extension over GatPoly over Activ
    "TGO.f":  0.86,    # width

    # GatPoly, 5.8
    "Gat.a":  0.13,    # width
    "Gat.a3": 0.45,    # channel length, 3.3 V NFET
    "Gat.a4": 0.40,    # channel length, 3.3 V PFET
    "Gat.b":  0.18,    # space
    "Gat.b1": 0.25,    # space between unrelated 3.3 V gates over Activ
    "Gat.c":  0.18,    # extension over Activ (end cap)
    "Gat.d":  0.07,    # space to Activ

    # pSD, 5.10
    "pSD.a":  0.31,    # width
    "pSD.b":  0.31,    # space or notch
    "pSD.c":  0.18,    # enclosure of P+Activ in NWell
    "pSD.c1": 0.03,    # enclosure of P+Activ in PWell
    "pSD.d":  0.18,    # space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,    # space to N+Activ in NWell
    "pSD.i1": 0.40,    # enclosure of a PFET gate inside ThickGateOx
    "pSD.j1": 0.40,    # space to an NFET gate inside ThickGateOx

    # Cont, 5.14
    "Cnt.a":  0.16,    # width, exact
    "Cnt.b":  0.18,    # space
    "Cnt.b1": 0.20,    # space inside an array over 4 x 4
    "Cnt.c":  0.07,    # Activ enclosure
    "Cnt.d":  0.07,    # GatPoly enclosure
    "Cnt.e":  0.14,    # Cont on GatPoly, space to Activ
    "Cnt.f":  0.11,    # Cont on Activ, space to GatPoly
    "Cnt.g1": 0.09,    # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,    # pSD overlap of Cont on pSD-Activ

    # Metal1, 5.16
    "M1.a":   0.16,    # width
    "M1.b":   0.18,    # space
    "M1.c1":  0.05,    # endcap enclosure of Cont
    "M1.d":   0.09,    # area
    "M1.e":   0.22,    # space beside a line over 0.3 wide, run over 1.0
    "M1.f":   0.60,    # space beside a line over 10 wide, run over 10
    "M2.d":   0.144,   # area

    # Metal2 to Metal5, 5.17
    "Mn.a":   0.20,    # width
    "Mn.b":   0.21,    # space
    "Mn.c1":  0.05,    # endcap enclosure of Via(n-1)
    "Mn.e":   0.24,    # space beside a line over 0.39 wide, run over 1.0
    "Mn.f":   0.60,    # space beside a line over 10 wide, run over 10

    # Via1, 5.19
    "V1.a":   0.19,    # width, exact
    "V1.b":   0.22,    # space
    "V1.c":   0.01,    # Metal1 enclosure
    "V1.c1":  0.05,    # Metal1 endcap enclosure

    # Latch-up, 7.2
    "LU.a":   20.0,    # P+Activ in NWell to an NWell tie
    "LU.b":   20.0,    # N+Activ in PWell to a substrate tie
    "LU.d":   6.0,     # NWell tie Activ beyond Cont
    "LU.d1":  6.0,     # substrate tie Activ beyond Cont
}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Least drawn channel length of each thick-oxide type (Gat.a4, Gat.a3).
DEVICES = {
    "sg13_hv_pmos": {"polarity": "p", "l_min": RULES["Gat.a4"]},
    "sg13_hv_nmos": {"polarity": "n", "l_min": RULES["Gat.a3"]},
}

# Least finger width: one contact row with its Activ enclosure (Cnt.a, Cnt.c).
FINGER_W_MIN = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit '{kit}': only {KIT} is supported")


def on_grid(value):
    steps = round(value / GRID)
    return abs(steps * GRID - value) < 1e-9


def snap(value):
    return round(value / GRID) * GRID
