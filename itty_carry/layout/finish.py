# ------------------------------------------------------------------
# finish.py : implants, wells, markers and pins for a raw cell
# ------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from itty_carry.layout import template

DBU = 0.001     # um

# ------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------

# the generator's layers, under the names used here
LAYERS = {name: layer for name, layer in template.LAYERS.items() if name != "licon"}
LAYERS |= {f"{name}_label": layer for name, layer in template.LABELS.items()}
LAYERS["licon1"] = template.LAYERS["licon"]

# The raw cell keeps these; every other layer is drawn again here.
DRAWN = ("diff", "poly", "licon1", "li1", "mcon", "met1")

GROUND  = template.RAIL["n"]
SUPPLY  = template.RAIL["p"]
BODY_N  = template.BULK["n"]
BODY_P  = template.BULK["p"]


class FinishError(RuntimeError):
    pass


def to_dbu(nm):
    return int(round(nm / 1000 / DBU))


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------


def read_raw(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise FinishError(f"{path} holds no cell {cell_name}")
    cell.flatten(True)
    scale = layout.dbu / DBU

    regions = {}
    for name in DRAWN:
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.transformed(db.ICplxTrans(scale)).merged()

    labels = []
    for name in ("li1_label", "met1_label"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.ICplxTrans(scale) * shape.text.trans.disp
                labels.append((shape.text.string, db.Point(point.x, point.y)))

    index = layout.find_layer(*LAYERS["boundary"])
    if index is None or cell.shapes(index).is_empty():
        raise FinishError(f"{path}: cell {cell_name} has no outline on 235/4")
    outline = db.Region(cell.shapes(index)).transformed(db.ICplxTrans(scale)).bbox()
    return regions, labels, outline


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------


def widen(regions, labels, outline):
    # lclayout puts the first gate one site from the side edge, which
    # leaves the end diffusion nearer the edge than half of difftap.3.
    # The cell is widened by half a site on each side to keep abutment
    # clean and the width a whole number of sites.
    if outline.bottom != 0 or outline.top != to_dbu(template.ROW_HEIGHT):
        raise FinishError(f"outline {outline} is not one row high")
    if outline.width() % to_dbu(template.SITE):
        raise FinishError(f"outline width {outline.width() * DBU:.3f} um is not whole sites")
    shift = db.Trans(to_dbu(template.SITE // 2) - outline.left, 0)
    moved = {name: region.transformed(shift) for name, region in regions.items()}
    moved_labels = [(text, shift * point) for text, point in labels]
    width = outline.width() + to_dbu(template.SITE)
    return moved, moved_labels, width


def rails(regions, width):
    height = to_dbu(template.ROW_HEIGHT)
    for name, half in (("li1", to_dbu(template.RAIL_LI)), ("met1", to_dbu(template.RAIL_MET1))):
        regions[name] += db.Region(db.Box(0, -half, width, half))
        regions[name] += db.Region(db.Box(0, height - half, width, height + half))
        regions[name].merge()

    # mcon row under each met1 rail, at the kit's x positions, leaving
    # out any place that the router's own mcons already crowd
    half = to_dbu(template.MCON_HALF)
    keep_out = regions["mcon"].sized(to_dbu(template.MCON_SPACE))
    for y in (0, height):
        x = to_dbu(template.SITE // 2)
        while x + half <= width:
            cut = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (cut & keep_out).is_empty():
                regions["mcon"] += cut
            x += to_dbu(template.SITE)
    regions["mcon"].merge()


def li1_end_caps(regions):
    # li.5 asks 0.08 um of li1 past two opposite sides of every licon;
    # lclayout ends a wire flush with the contact. Where a cap is missing
    # it is added along whichever axis leaves li1 with fewer spacing
    # faults.
    cap = to_dbu(template.LI_PAST)
    space = to_dbu(template.SPACE)
    for contact in regions["licon1"].each():
        box = contact.bbox()
        along_x = db.Region(box.enlarged(cap, 0))
        along_y = db.Region(box.enlarged(0, cap))
        if (along_x - regions["li1"]).is_empty() or (along_y - regions["li1"]).is_empty():
            continue
        choices = []
        for extension in (along_x, along_y):
            trial = (regions["li1"] + extension).merged()
            near = extension.sized(space)
            faults = trial.space_check(space).polygons().interacting(near).count()
            choices.append((faults, extension))
        regions["li1"] = (regions["li1"] + min(choices, key=lambda c: c[0])[1]).merged()


def implants(regions, width):
    height = to_dbu(template.ROW_HEIGHT)
    nwell_bottom = to_dbu(template.NWELL[0])
    diff = regions["diff"]
    pdiff = diff & db.Region(db.Box(0, nwell_bottom, width, height))
    ndiff = diff - pdiff
    if pdiff.is_empty() or ndiff.is_empty():
        raise FinishError("cell lacks an nfet or a pfet diffusion")

    overhang = to_dbu(template.IMPLANT_PAST)
    enclose = to_dbu(template.IMPLANT_ENCLOSE)
    nsdm_top = ndiff.bbox().top + enclose
    psdm_bottom = pdiff.bbox().bottom - enclose
    regions["nsdm"] = db.Region(db.Box(0, -overhang, width, nsdm_top))
    regions["psdm"] = db.Region(db.Box(0, psdm_bottom, width, height + overhang))

    # every pfet is pfet_01v8_hvt
    hvtp_bottom = pdiff.bbox().bottom - to_dbu(template.HVTP_ENCLOSE)
    regions["hvtp"] = db.Region(db.Box(0, hvtp_bottom, width, height))

    well = to_dbu(template.WELL_PAST)
    regions["nwell"] = db.Region(db.Box(-well, nwell_bottom, width + well, height + well))

    # npc over poly contacts, gaps under npc.2 closed
    poly_contacts = (regions["licon1"] & regions["poly"]) - regions["diff"]
    half_space = to_dbu(template.NPC_SPACE // 2)
    npc = poly_contacts.sized(to_dbu(template.NPC_ENCLOSE))
    regions["npc"] = npc.sized(half_space).sized(-half_space).merged()


def markers(regions, width):
    outline = db.Region(db.Box(0, 0, width, to_dbu(template.ROW_HEIGHT)))
    regions["standardc"] = outline
    regions["boundary"] = outline.dup()


def pins(regions, labels):
    # Labels alone, in the gdstk engine's form. Magic makes the ports from
    # them, and a pin-purpose shape under a label reads as a second label.
    texts = {name: [] for name in ("li1_label", "met1_label", "nwell_label", "pwell_label")}
    seen = set()
    for text, point in labels:
        if text in (GROUND, SUPPLY) or text in seen:
            continue
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if regions["li1"].interacting(probe).is_empty():
            raise FinishError(f"pin {text} at {point} is not on li1")
        seen.add(text)
        texts["li1_label"].append(db.Text(text, db.Trans(point)))

    height = to_dbu(template.ROW_HEIGHT)
    x = to_dbu(template.SITE // 2)
    for net, y in ((GROUND, 0), (SUPPLY, height)):
        texts["met1_label"].append(db.Text(net, db.Trans(x, y)))

    # VPB stands one site over from the rail labels, because Magic's
    # findlabel refuses two labels under one point. VNB goes on the first
    # nfet diffusion, where Magic finds the substrate under it.
    texts["nwell_label"].append(db.Text(BODY_P, db.Trans(x + to_dbu(template.SITE), height)))
    pulldown = [polygon.bbox() for polygon in (regions["diff"] - regions["nwell"]).each()]
    if not pulldown:
        raise FinishError("no nfet diffusion for the VNB label")
    first = min(pulldown, key=lambda box: (box.left, box.bottom))
    texts["pwell_label"].append(db.Text(BODY_N, db.Trans(first.left + to_dbu(20), first.bottom + to_dbu(20))))
    return texts


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------


def finish(in_path, cell_name, out_path):
    regions, labels, outline = read_raw(in_path, cell_name)
    regions, labels, width = widen(regions, labels, outline)
    rails(regions, width)
    li1_end_caps(regions)
    implants(regions, width)
    markers(regions, width)
    texts = pins(regions, labels)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell_name)
    for name, (layer, datatype) in LAYERS.items():
        index = layout.layer(layer, datatype)
        if name in regions:
            top.shapes(index).insert(regions[name])
        for text in texts.get(name, []):
            top.shapes(index).insert(text)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(out_path, options)
    return width * DBU


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itty_carry.layout.finish")
    parser.add_argument("raw_gds")
    parser.add_argument("cell")
    parser.add_argument("out_gds")
    args = parser.parse_args(argv)
    try:
        width = finish(args.raw_gds, args.cell, args.out_gds)
    except FinishError as error:
        print(f"finish: {error}", file=sys.stderr)
        return 1
    print(f"finish: {args.cell} {width:.2f} um wide -> {args.out_gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
