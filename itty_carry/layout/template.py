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

# li1 routing grid. Columns are 170 nm apart and centred on 170 i, so
# odd columns lie on the met1 x tracks. Rows are not evenly spaced: the
# even 170 nm rows (odd ones on the met1 y tracks) are joined by the
# rows of every licon, so that li1 can run over a diffusion beside a
# contact as the kit's cells do. A cell (i, r) is the 170 nm square
# centred on (170 i, ROW_Y[r]).
GRID        = 170
TRACK       = 2 * GRID   # met1 pitch
SPACE       = 170      # li.3
REACH       = GRID + SPACE   # two nets' cell centres keep this far apart in y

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
DIFF_END    = 60       # licon.5c: a licon near the rail has 40 nm above or below, so 60 across

N_BOTTOM    = 235
P_TOP       = 2485
WIDTH_MIN   = 420
WIDTH_MAX   = {"n": 650, "p": 1000}

# licon centres over each diffusion, nearest the rail first, 170 nm
# apart; which of them fit a finger depends on its width
LICON_Y = {"n": (360, 530, 700), "p": (2360, 2190, 2020, 1850, 1680)}

# poly contacts in the band between the rows. The licon sits at 1075 to
# 1245 nm, 0.19 um above a 0.65 um nfet (licon.14) and 0.24 um below a
# 1.00 um pfet (licon.9 with psdm.5a).
BAND_LICON  = (1075, 1245)
BAND_Y      = 1160
POLY_PAD_X  = 135      # licon plus licon.8
POLY_PAD_Y  = 80       # licon.8a, above and below
POLY_BAR    = BAND_LICON
LI_PAST     = 80       # li.5: li1 past a licon on two opposite sides

# ------------------------------------------------------------------
# wells, implants and markers
# ------------------------------------------------------------------

WELL_PAST       = 190
IMPLANT_PAST    = 190
IMPLANT_ENCLOSE = 125      # nsd.5a, psd.5a
HVTP_ENCLOSE    = 180      # hvtp.3
NPC_ENCLOSE     = 100      # npc.5
NPC_SPACE       = 270      # npc.2

NWELL       = (1305, ROW_HEIGHT + WELL_PAST)
NSDM        = (-IMPLANT_PAST, 1015)
PSDM        = (1355, ROW_HEIGHT + IMPLANT_PAST)
HVTP        = (1250, ROW_HEIGHT)
NPC         = (BAND_LICON[0] - NPC_ENCLOSE, BAND_LICON[1] + NPC_ENCLOSE)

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


def _rows():
    ys = {GRID * j for j in range(ROW_HEIGHT // GRID + 1)}
    for y in (*LICON_Y["n"], *LICON_Y["p"], BAND_Y):
        ys.update((y - GRID, y, y + GRID))
    ys.update((BAND_Y + REACH, BAND_Y + REACH - 80))   # above the poly pads
    return tuple(sorted(y for y in ys if 0 <= y <= ROW_HEIGHT))


ROW_Y     = _rows()
TOP       = len(ROW_Y) - 1           # the VPWR rail row; row 0 is VGND
ROW       = {y: r for r, y in enumerate(ROW_Y)}
BAND_ROW  = ROW[BAND_Y]
CROSSING_ROWS = frozenset(ROW[GRID * j] for j in range(1, ROW_HEIGHT // GRID, 2))


# met1 jumpers: a via's met1 pad (0.06 um past the mcon across, 0.03 um
# along) keeps met1.2's 0.14 um from the met1 rails
MET1_ROWS  = (495, 2225)
MCON_PAD   = (145, 115)
MCON_HALF  = 85         # ct.1
MCON_SPACE = 190        # ct.2

# mcons stand only on every third column and at these heights, so that
# two of them keep ct.2's 0.19 um and their pads met1.2's 0.14 um
VIA_PITCH = 3
VIA_Y     = (510, 1020, 1530, 2040)


def near_rows(r):
    """Rows whose cells come within li.3 of a cell in row r."""
    return tuple(k for k, y in enumerate(ROW_Y) if abs(y - ROW_Y[r]) < REACH)


def contact_rows(kind, height):
    """Rows whose licon fits a diffusion of this height, nearest the
    rail first."""
    if kind == "n":
        low, high = N_BOTTOM + DIFF_ENCLOSE, N_BOTTOM + height - DIFF_ENCLOSE
    else:
        low, high = P_TOP - height + DIFF_ENCLOSE, P_TOP - DIFF_ENCLOSE
    return [ROW[y] for y in LICON_Y[kind] if low <= y - LICON_HALF and y + LICON_HALF <= high]


def square(i, r):
    y = ROW_Y[r]
    return (GRID * i - GRID // 2, y - GRID // 2, GRID * i + GRID // 2, y + GRID // 2)
