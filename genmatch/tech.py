import math

DBU = 0.001           # um per database unit
GRID = 5              # kit grid in database units (SG13G2 Layout Rules, section 3)
DEVICE_PROPERTY = 1   # GDS property attribute that carries a unit's device letter
GROUP_PROPERTY = 2    # and the one that carries its group in a row cell

# LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
NWELL = (31, 0)
MIM = (36, 0)
TOPMETAL1 = (126, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
METAL5 = (67, 0)
POLYRES = (128, 0)

PIN_LAYERS = {METAL1: (METAL1_PIN, METAL1_TEXT),
              METAL2: (METAL2_PIN, METAL2_TEXT),
              METAL3: (METAL3_PIN, METAL3_TEXT),
              METAL4: (METAL4_PIN, METAL4_TEXT),
              METAL5: (METAL5_PIN, METAL5_TEXT),
              TOPMETAL1: (TOPMETAL1_PIN, TOPMETAL1_TEXT)}
TM1_WIDTH = 1640                   # TM1.a
TM1_SPACE = 1640                   # TM1.b
TOPVIA1_SIZE = 420                 # TV1.a
TOPVIA1_SPACE = 420                # TV1.b
TOPVIA1_M5_ENC = 100               # TV1.c
TOPVIA1_TM1_ENC = 420              # TV1.d
MIM_TO_TM1 = 600                   # MIM.e
MIN_AREA = 144000                  # M2.d to M5.d, in square database units

# RULES (database units), SG13G2 Layout Rules, section 5
ACT_SPACE = 210                    # Act.b
GAT_SPACE = 180                    # Gat.b
GAT_TO_ACTIV = 70                  # Gat.d
CONT_SIZE = 160                    # Cnt.a
CONT_SPACE = 180                   # Cnt.b
CONT_ACTIV_ENC = 70                # Cnt.c
CONT_POLY_ENC = 70                 # Cnt.d
CONT_POLY_TO_ACTIV = 140           # Cnt.e
M1_WIDTH = 160                     # M1.a
M1_SPACE = 180                     # M1.b
M1_ENDCAP = 50                     # M1.c1
MN_WIDTH = 200                     # Mn.a
MN_SPACE = 210                     # Mn.b
VIA_SIZE = 190                     # V1.a, Vn.a
VIA_SPACE = 220                    # V1.b, Vn.b
VIA_M1_ENC = 10                    # V1.c
VIA_MN_ENC = 5                     # Mn.c
VIA_ENDCAP = 50                    # V1.c1, Mn.c1
PSD_TAP_ENC = 30                   # pSD.c1
PSD_TO_NGATE = 300                 # pSD.j
PSD_TO_NACTIV = 180                # pSD.d
NWELL_TIE_ENC = 240                # NW.e
NWELL_SPACE = 620                  # NW.b, NWells on one net
NWELL_SPACE_APART = 1800           # NW.b1, PWell between NWells on two nets
NWELL_TO_NACTIV = 310              # NW.d
NWELL_TO_PTAP = 240                # NW.f
PSD_SPACE = 310                    # pSD.b
M1_WIDE_SPACE = 220                # M1.e, beside a line wider than 0.3 um
MN_WIDE_SPACE = 240                # M2.e to M5.e, beside a line wider than 0.39 um
MIM_SPACE = 600                    # MIM.b

# CURRENT DENSITY, SG13G2 Process Specification, section 2.15 (105 C)
# (maximum current for a line up to the narrow width, narrow width, current per um above it)
LINE_CURRENT = {
    "Metal1": (0.36e-3, 0.36, 1.0e-3),
    "Metal2": (0.6e-3, 0.30, 2.0e-3),
    "Metal3": (0.6e-3, 0.30, 2.0e-3),
    "Metal4": (0.6e-3, 0.30, 2.0e-3),
    "Metal5": (0.6e-3, 0.30, 2.0e-3),
    "TopMetal1": (0.0, 0.0, 15.0e-3),      # JMAXM6, no narrow-line figure
}
MIN_WIDTH_UM = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
                "TopMetal1": 1.64}       # TM1.a
CUT_CURRENT = {"Cont": 0.3e-3, "Via1": 0.4e-3, "Via2": 0.4e-3, "Via3": 0.4e-3, "Via4": 0.4e-3,
               "TopVia1": 1.4e-3}         # JMAXTVIA1


def snap_up(value_dbu):
    return int(math.ceil(round(value_dbu, 6) / GRID)) * GRID


def wire_width(layer, current):
    """Smallest width in database units that carries `current` (A) on `layer`."""
    if current < 0:
        raise ValueError(f"negative current {current}")
    narrow_limit, narrow_width, density = LINE_CURRENT[layer]
    minimum = round(MIN_WIDTH_UM[layer] / DBU)
    if current <= narrow_limit:
        return minimum
    needed = max(narrow_width, current / density)
    return max(minimum, snap_up(needed / DBU))


def cut_count(layer, current):
    """Cuts one junction needs for `current` (A); at least one."""
    if current < 0:
        raise ValueError(f"negative current {current}")
    per_cut = CUT_CURRENT[layer]
    return max(1, int(math.ceil(round(current / per_cut, 9))))


def line_current(layer, width):
    """Largest current (A) a line `width` database units wide carries on `layer`."""
    narrow_limit, narrow_width, density = LINE_CURRENT[layer]
    if width < round(MIN_WIDTH_UM[layer] / DBU):
        return 0.0
    return max(narrow_limit, width * DBU * density)


def strip_capacity(width, contacts):
    """Largest current (A) a Metal1 strip `width` wide over `contacts` contacts carries."""
    return min(line_current("Metal1", width), contacts * CUT_CURRENT["Cont"])
