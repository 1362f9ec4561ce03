# ==============================================================
# tech.py  SG13G2 facts used by the generator and views
# ==============================================================
"""Technology facts for IHP SG13G2.

All lengths are integer nanometres, so geometry stays on the 5 nm grid
without rounding.  Rule names follow the kit's layout rules.
"""

KIT = "ihp-sg13g2"
GRID = 5
DBU_UM = 0.001

# --------------------------------------------------------------
# placement grid
# --------------------------------------------------------------

TRACK = 480            # Metal2 track pitch and CoreSite width
ROW_GRID = 420         # slice heights are a multiple of this
RAIL = 480             # VSS and VDDL Metal1 rails
STRAP_MIN = 800        # VDDH Metal3 strap width
STRAP_INSET = 1000     # VDDH strap distance from top and bottom edges

# --------------------------------------------------------------
# device classes
# --------------------------------------------------------------

# Least channel length by class, type and whether the gate can see
# more than 1.2 V (the thick-oxide figures are the process
# specification's for 3.3 V on the gate).
DEVICES = {
    "sg13_lv_nmos": {"cls": "lv", "type": "n", "l_low": 130, "l_high": None},
    "sg13_lv_pmos": {"cls": "lv", "type": "p", "l_low": 130, "l_high": None},
    "sg13_hv_nmos": {"cls": "hv", "type": "n", "l_low": 450, "l_high": 600},
    "sg13_hv_pmos": {"cls": "hv", "type": "p", "l_low": 400, "l_high": 500},
}

RATING_V = {"lv": 1.2, "hv": 3.3}

# --------------------------------------------------------------
# supplies and corners
# --------------------------------------------------------------

SUPPLIES = {
    "tt": {"VDDL": 1.20, "VDDH": 3.30, "temp": 25},
    "ss": {"VDDL": 1.08, "VDDH": 3.00, "temp": 125},
}

# --------------------------------------------------------------
# layout rules
# --------------------------------------------------------------

RULES = {
    # Activ
    "Act.a": 150, "Act.b": 210, "Act.c": 230,
    # ThickGateOx
    "TGO.a": 270, "TGO.b": 270, "TGO.c": 340, "TGO.d": 340,
    "TGO.e": 860, "TGO.f": 860,
    # GatPoly
    "Gat.a": 130, "Gat.b": 180, "Gat.c": 180, "Gat.d": 70,
    # pSD
    "pSD.a": 310, "pSD.b": 310, "pSD.c": 180, "pSD.c1": 30, "pSD.d": 180, "pSD.d1": 30,
    "pSD.i": 300, "pSD.i1": 400, "pSD.j": 300,
    # NWell
    "NW.a": 620, "NW.b": 620, "NW.b1": 1800,
    "NW.c": 310, "NW.c1": 620, "NW.d": 310, "NW.d1": 620,
    "NW.e": 240, "NW.e1": 620, "NW.f": 240,
    # nBuLay and the isolated PWell over it
    "NBL.a": 1000, "NBL.b": 1500, "NBL.c": 3200, "NBL.d": 2200, "NBL.e": 1000, "NBL.f": 500,
    "nmosi.b": 1240, "nmosi.c": 390, "nmosi.d": 620,
    # Cont
    "Cnt.a": 160, "Cnt.b": 180, "Cnt.c": 70, "Cnt.d": 70,
    "Cnt.e": 140, "Cnt.f": 110, "Cnt.g1": 90, "Cnt.g2": 90,
    # Metal1 and Via1
    "M1.a": 160, "M1.b": 180, "M1.c1": 50, "M1.d": 90000,
    "V1.a": 190, "V1.b": 220, "V1.c": 10, "V1.c1": 50,
    # Metal2 to Metal5 and Via2 to Via4
    "Mn.a": 200, "Mn.b": 210, "Mn.c1": 50, "Mn.d": 144000,
    "Vn.a": 190, "Vn.b": 220, "Vn.c": 5, "Vn.c1": 50,
}

# Metal1 to Metal5 wider than 0.3 um (0.39 um above Metal1) need
# 0.22 um (0.24 um) of space when they run parallel for 1 um.
WIDE_SPACE = {"M1": (300, 220), "Mn": (390, 240)}
