# ------------------------------------------------------------------
# template.py : hd row template and rules, in nanometres
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# row
# ------------------------------------------------------------------

ROW_HEIGHT  = 2720
SITE        = 460
RAIL_LI     = 85       # half height of the li1 rails
RAIL_MET1   = 240      # half height of the met1 rails

# li1 routing grid: cell (i, j) is the 170 nm square centred on
# (170 i, 170 j), so odd cells sit on the met1 track crossings
GRID        = 170
ROWS        = 16       # row 0 is VGND, row 16 is VPWR

# ------------------------------------------------------------------
# devices
# ------------------------------------------------------------------

GATE_CELLS  = 3        # gate to gate on shared diffusion, in cells
BREAK_CELLS = 7        # gate to gate across a diffusion break
GATE_HALF   = 75
LENGTH      = 150
END_CAP     = 130      # poly past diffusion (poly.8)
DIFF_PAST   = 250      # diffusion past a gate edge (poly.7)
LICON_HALF  = 85
DIFF_ENCLOSE = 40      # licon.5a

N_BOTTOM    = 235
P_TOP       = 2485
WIDTH_MIN   = 420
WIDTH_MAX   = {"n": 650, "p": 1000}

# the licon row nearest each rail
CONTACT_ROW = {"n": 3, "p": 13}

# poly contacts in the band between the rows. The licon sits 30 nm
# below the grid row, 0.19 um above a 0.65 um nfet (licon.14) and
# 0.24 um below a 1.00 um pfet (licon.9 with psdm.5a), so its li1
# always takes the rows above and below as well.
BAND_ROW    = 7
BAND_LICON  = (1075, 1245)
POLY_PAD_X  = 135      # licon plus licon.8
POLY_PAD_Y  = 80       # licon.8a, above and below
POLY_BAR    = BAND_LICON

# ------------------------------------------------------------------
# wells, implants and markers
# ------------------------------------------------------------------

NWELL       = (1305, ROW_HEIGHT + 190)
WELL_PAST   = 190
NSDM        = (-190, 1015)
PSDM        = (1355, ROW_HEIGHT + 190)
HVTP        = (1250, ROW_HEIGHT)
NPC         = (BAND_LICON[0] - 100, BAND_LICON[1] + 100)

# least distance from the cell's side edge, half each layer's spacing
EDGE = {"diff": 135, "poly": 105, "li1": 85, "met1": 70}

LAYERS = {
    "nwell":     (64, 20),
    "diff":      (65, 20),
    "poly":      (66, 20),
    "licon":     (66, 44),
    "li1":       (67, 20),
    "mcon":      (67, 44),
    "met1":      (68, 20),
    "hvtp":      (78, 44),
    "standardc": (81, 4),
    "nsdm":      (93, 44),
    "psdm":      (94, 20),
    "npc":       (95, 20),
    "boundary":  (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}

# ------------------------------------------------------------------
# nets
# ------------------------------------------------------------------

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
BULK   = {"n": "VNB", "p": "VPB"}
RAIL   = {"n": "VGND", "p": "VPWR"}
SUPPLY = ["VGND", "VNB", "VPB", "VPWR"]


class LayoutError(Exception):
    pass


def contact_rows(kind, height):
    """Grid rows whose licon fits a diffusion of this height, nearest
    the rail first."""
    if kind == "n":
        low, high = N_BOTTOM + DIFF_ENCLOSE, N_BOTTOM + height - DIFF_ENCLOSE
        rows = range(CONTACT_ROW["n"], ROWS // 2)
    else:
        low, high = P_TOP - height + DIFF_ENCLOSE, P_TOP - DIFF_ENCLOSE
        rows = range(CONTACT_ROW["p"], ROWS // 2, -1)
    return [row for row in rows if low <= GRID * row - LICON_HALF and GRID * row + LICON_HALF <= high]


def square(i, j):
    return (GRID * i - GRID // 2, GRID * j - GRID // 2, GRID * i + GRID // 2, GRID * j + GRID // 2)
