"""IHP SG13G2 layers and rule constants, in nm on the 5 nm grid."""

DBU = 0.001  # um per database unit
GRID = 5  # nm, the kit's manufacturing grid (rule "grid": 0.005)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),  # resistor marker (rsil/metal resistors); rppd uses PolyRes
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),  # ptap1 marker; not drawn by our taps (see mos.py)
    "ThickGateOx": (44, 0),
    "PWellBlock": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),  # rppd/rhigh/rsil body marker
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}

# Metals from the bottom up, and the cut between each metal and the next one.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}

PIN_DATATYPE = 2  # Metal1.pin = 8/2: KLayout LVS pins, Magic MET1PIN (port)
TEXT_DATATYPE = 25  # Metal1.text = 8/25: the label that signoff, KLayout LVS and Magic (MET1TXT) read


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_DATATYPE)


def text_layer(metal):
    return (LAYERS[metal][0], TEXT_DATATYPE)


# Metal rules: minimum width, minimum space, minimum area (nm2), space between wide metals
METAL_RULES = {
    #              width space  area       wide space (width > 0.3/0.39 um, run > 1 um)
    "Metal1": dict(width=160, space=180, area=90_000, wide_space=220),
    "Metal2": dict(width=200, space=210, area=144_000, wide_space=240),
    "Metal3": dict(width=200, space=210, area=144_000, wide_space=240),
    "Metal4": dict(width=200, space=210, area=144_000, wide_space=240),
    "Metal5": dict(width=200, space=210, area=144_000, wide_space=240),
    "TopMetal1": dict(width=1640, space=1640, area=0, wide_space=1640),
}

# Cut rules: square size, space (and space in arrays over 3x3 / 4x4), enclosure by the metal
# below and above on the sides (side) and on two opposite sides (end).
CUT_RULES = {
    "Via1": dict(size=190, space=220, array_space=290, below_side=10, below_end=50, above_side=5, above_end=50),
    "Via2": dict(size=190, space=220, array_space=290, below_side=5, below_end=50, above_side=5, above_end=50),
    "Via3": dict(size=190, space=220, array_space=290, below_side=5, below_end=50, above_side=5, above_end=50),
    "Via4": dict(size=190, space=220, array_space=290, below_side=5, below_end=50, above_side=5, above_end=50),
    "TopVia1": dict(size=420, space=420, array_space=420, below_side=100, below_end=100, above_side=420, above_end=420),
}

# Front end (nm)
CONT = 160  # Cnt.a: contact size
CONT_SPACE = 180  # Cnt.b (200 in arrays over 4x4, Cnt.b1)
CONT_ACTIV_ENC = 70  # Cnt.c
CONT_POLY_ENC = 70  # Cnt.d
CONT_POLY_TO_ACTIV = 140  # Cnt.e: contact on poly to Activ
CONT_TO_GATE = 110  # Cnt.f: contact on Activ to GatPoly
M1_CONT_END = 50  # M1.c1
CONTBAR_M1_ENC = 50  # CntB.h1
ACTIV_SPACE = 210  # Act.b
POLY_SPACE = 180  # Gat.b (250 between 3.3 V gates, Gat.b1)
POLY_ENDCAP = 180  # Gat.c
POLY_TO_ACTIV = 70  # Gat.d
TGO_OVER_ACTIV = 270  # TGO.a
TGO_OVER_GATE = 340  # TGO.c
NWELL_OVER_PACTIV_TGO = 620  # NW.c1
NWELL_OVER_NTAP_TGO = 620  # NW.e1
PSD_OVER_ACTIV = 180  # pSD.c
PSD_OVER_PGATE_TGO = 400  # pSD.i1
PSD_TO_NGATE_TGO = 400  # pSD.j1
PSD_TO_NACTIV = 180  # pSD.d

HV_NMOS_LMIN = 450  # Gat.a3
HV_PMOS_LMIN = 400  # Gat.a4
MOS_WMIN = 300  # a finger that holds a contact: CONT + 2 CONT_ACTIV_ENC

# rppd
RPPD_IMPLANT = 200  # pSD and EXTBlock beyond the poly in x (>= Rppd.b, Rppd.d, and over SalBlock's 0.2)
RPPD_IMPLANT_END = 180  # pSD and EXTBlock beyond the heads' poly in y (Rppd.b, Rppd.d)
RPPD_WMIN = 500  # Rppd.a
RPPD_LMIN = 500  # Rppd.e
RPPD_PSD_ENC = 180  # Rppd.b
RPPD_SAL_TO_CONT = 200  # Rppd.c (min and max)
RPPD_EXTB_ENC = 180  # Rppd.d
SAL_OVER_POLY = 200  # Sal.c
SAL_SPACE = 420  # Sal.b
RPPD_HEAD = RPPD_SAL_TO_CONT + CONT + CONT_POLY_ENC  # poly beyond the body at each end

# MIM
MIM_MIN = 1140  # MIM.a
MIM_M5_ENC = 600  # MIM.c
MIM_VMIM_ENC = 360  # Mim_d (PCell)
VMIM = 420
VMIM_SPACE = 840  # the PCell's Vmim pitch is 1.26 um
MIM_TO_TM1 = 600  # MIM.e


def cut_count(cut, width, height):
    """(columns, rows) of cut squares that fit in width x height nm at the kit's spacing."""
    rule = CUT_RULES[cut]
    size = rule["size"]

    def count(length, space):
        return max(0, (length + space) // (size + space))

    nx, ny = count(width, rule["space"]), count(height, rule["space"])
    if nx > 3 and ny > 3:
        nx, ny = count(width, rule["array_space"]), count(height, rule["array_space"])
    return nx, ny


def cut_pitch(cut, nx, ny):
    """Centre-to-centre spacing of the cuts in an array of nx x ny."""
    rule = CUT_RULES[cut]
    return rule["size"] + (rule["array_space"] if nx > 3 and ny > 3 else rule["space"])


def nm(value_um):
    """um -> integer nm, which must lie on the 5 nm grid."""
    n = round(value_um * 1000)
    if abs(n - value_um * 1000) > 1e-6 or n % GRID:
        raise ValueError(f"{value_um} um is not on the {GRID} nm grid")
    return n


def snap(n, down=True):
    """An nm value rounded onto the grid (down by default)."""
    return (n // GRID) * GRID if down else -((-n) // GRID) * GRID
