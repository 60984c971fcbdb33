# ------------------------------------------------------------------
# sky130_lclayout.py : lclayout technology for the sky130 hd row
# ------------------------------------------------------------------

import os

from klayout import db

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter
from lclayout.writer.writer import remap_layers

db_unit = 1e-9

# ------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------

diff          = (65, 20)
poly          = (66, 20)
licon1        = (66, 44)
li1           = (67, 20)
li1_label     = (67, 5)
li1_pin       = (67, 16)
mcon          = (67, 44)
met1          = (68, 20)
met1_label    = (68, 5)
met1_pin      = (68, 16)
nwell         = (64, 20)
pr_boundary   = (235, 4)

# lclayout's metal1 is li1 and its metal2 is met1. Wells, implants and
# the lclayout tap markers are not written: the finishing step draws
# them by rule.
output_map = {
    l_ndiffusion:     diff,
    l_pdiffusion:     diff,
    l_poly:           poly,
    l_ndiff_contact:  licon1,
    l_pdiff_contact:  licon1,
    l_poly_contact:   licon1,
    l_metal1:         li1,
    l_metal1_label:   li1_label,
    l_metal1_pin:     li1_pin,
    l_via1:           mcon,
    l_metal2:         met1,
    l_metal2_label:   met1_label,
    l_metal2_pin:     met1_pin,
    l_abutment_box:   pr_boundary,
}

# ------------------------------------------------------------------
# Row template
# ------------------------------------------------------------------

# The gate pitch is one unithd site, so every cell is a whole number of
# sites wide.
unit_cell_width  = 460
unit_cell_height = 2720
site_name        = "unithd"

# Rails on y = 0 (VGND) and y = 2.72 um (VPWR). lclayout draws one rail
# width on every power layer, so it draws the li1 rail at the kit's
# 0.17 um and the finishing step adds the 0.48 um met1 rail with its
# row of mcons. The met1 router keeps its spacing to that rail through
# the border rule below.
met1_rail_width  = 480
power_rail_width = 170
power_layer      = [l_metal1]
pin_layer        = l_metal1

# Distance from the row edge to the diffusion, which puts the pfet at
# y = 1.485 to 2.485 um and the nfet from y = 0.235 um, as in the kit.
transistor_offset_y = 235

# ------------------------------------------------------------------
# Routing tracks
# ------------------------------------------------------------------

# Met1 tracks of the block router.
track_pitch_x  = 340
track_offset_x = 170
track_pitch_y  = 340
track_offset_y = 170

# lclayout asserts that every gate centre lies on its x grid, and gates
# stand at multiples of unit_cell_width. A 0.34 um grid at 0.17 um
# offset can never hold them, so the x grid is half the gate pitch
# (gate columns and contact columns) while y follows the met1 tracks.
routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = track_pitch_y
grid_offset_x        = 0
grid_offset_y        = track_offset_y


# Between the rows only y = 1.16 um leaves a poly contact 0.19 um from
# the nfet diffusion and 0.235 um from the pfet diffusion, as in the kit.
poly_contact_y = 1160


def __getattr__(name):
    # lclayout appends the diffusion contact lines to grid_ys on every
    # routing pass, so each access hands out a fresh list. The rail centre
    # lines carry the supply terminals.
    if name == "grid_ys":
        tracks = range(track_offset_y, unit_cell_height, track_pitch_y)
        return sorted({0, *tracks, poly_contact_y, unit_cell_height})
    raise AttributeError(name)


class RoutingLayers(dict):
    # lclayout finds the conflicts of a node only on layers that answer
    # "in routing_layers", so a contact saw a nearby gate end but the gate
    # end never saw the contact, and the router never learned to move the
    # contact. The cut layers answer "in" here but build no grid nodes.

    cut_layers = {l_ndiff_contact, l_pdiff_contact, l_poly_contact, l_via1}

    def __contains__(self, layer):
        return dict.__contains__(self, layer) or layer in self.cut_layers


routing_layers = RoutingLayers({
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly:       "hv",
    l_metal1:     "hv",
    l_metal2:     "hv",
})

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

transistor_channel_width_sizing = 1
gate_length                     = 150
gate_extension                  = 130
minimum_gate_width_nfet         = 420
minimum_gate_width_pfet         = 420
minimum_pin_width               = 170

# ------------------------------------------------------------------
# Design rules (SKY130 periphery rules)
# ------------------------------------------------------------------

# Wires are drawn at the minimum width of their layer.
wire_width = {
    l_poly:   150,
    l_metal1: 170,
    l_metal2: 140,
}
wire_width_horizontal = dict(wire_width)

# licon.1 and ct.1
via_size = {
    l_ndiff_contact: 170,
    l_pdiff_contact: 170,
    l_poly_contact:  170,
    l_via1:          170,
}

# difftap.1, poly.1a, li.1, m1.1, nwell.1
minimum_width = {
    l_ndiffusion: 150,
    l_pdiffusion: 150,
    l_poly:       150,
    l_metal1:     170,
    l_metal2:     140,
    l_nwell:      840,
}

spacing_rules = {
    (l_ndiffusion, l_ndiffusion):       270,   # difftap.3
    (l_pdiffusion, l_pdiffusion):       270,
    (l_ndiffusion, l_pdiffusion):       270,
    (l_poly, l_poly):                   210,   # poly.2
    (l_poly, l_ndiffusion):             75,    # poly.4
    (l_poly, l_pdiffusion):             75,
    (l_ndiff_contact, l_ndiff_contact): 170,   # licon.2
    (l_pdiff_contact, l_pdiff_contact): 170,
    (l_poly_contact, l_poly_contact):   170,
    (l_ndiff_contact, l_poly_contact):  170,
    (l_pdiff_contact, l_poly_contact):  170,
    (l_poly, l_ndiff_contact):          55,    # licon.11
    (l_poly, l_pdiff_contact):          55,
    (l_poly_contact, l_ndiffusion):     190,   # licon.14
    (l_poly_contact, l_pdiffusion):     235,   # licon.9 with psd.5a
    (l_metal1, l_metal1):               170,   # li.3
    (l_via1, l_via1):                   190,   # ct.2
    (l_metal2, l_metal2):               140,   # m1.2
    (l_nwell, l_nwell):                 1270,  # nwell.2a
    (l_nwell, l_pwell):                 0,

    # met1 wires and mcon pads against the met1 rails, which lie on the
    # top and bottom cell edges (m1.2 plus the m1.4 pad)
    (l_metal2, l_border_vertical):      met1_rail_width // 2 + 140,
    (l_via1, l_border_vertical):        met1_rail_width // 2 + 140 + 60,
}



class RouterSpacing(dict):
    # The router grows every contact by its diffusion enclosure and then
    # keeps difftap.3 between the grown shapes, so two contacts in one
    # continuous diffusion 0.46 um apart would conflict. Diffusion spacing
    # is still read by key (the transistor drawer uses it) but is left out
    # when the router walks the rules.

    hidden = {
        (l_ndiffusion, l_ndiffusion),
        (l_pdiffusion, l_pdiffusion),
        (l_ndiffusion, l_pdiffusion),
    }

    def items(self):
        return [(pair, rule) for pair, rule in dict.items(self) if pair not in self.hidden]


# lclayout's conflict search counts a node exactly one spacing away as a
# conflict, which on the 0.34 um pitch would forbid neighbouring tracks.
# Each rule is handed over 1 nm short; no grid coordinate lies between.
min_spacing = RouterSpacing({pair: max(rule - 1, 0) for pair, rule in spacing_rules.items()})

# Enclosures. li.5 asks 0.08 um of li1 on two opposite sides of a licon
# and m1.5 0.06 um of met1 on two adjacent sides of an mcon; lclayout
# knows one value for all four sides, so li1 is given none here and the
# finishing step adds the end caps.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 60,       # licon.5a, licon.5c
    (l_pdiffusion, l_pdiff_contact): 60,
    (l_poly, l_poly_contact):        80,       # licon.8, licon.8a
    (l_metal1, l_ndiff_contact):     0,
    (l_metal1, l_pdiff_contact):     0,
    (l_metal1, l_poly_contact):      0,
    (l_metal1, l_via1):              0,        # ct.4
    (l_metal2, l_via1):              60,       # m1.4, m1.5
    (l_nwell, l_pdiffusion):         180,      # diff.8 in nwell
    (l_pwell, l_ndiffusion):         0,
    (l_nplus, l_ndiff_contact):      125,      # nsd.5a
    (l_pplus, l_pdiff_contact):      125,      # psd.5a

    # Well taps come from the kit's tap cell. An enclosure wider than the
    # row leaves lclayout no place for a tap of its own.
    (l_nwell, l_nplus):              10000,
    (l_pwell, l_pplus):              10000,
}

# lclayout fills notches of a layer that is not connectable one polygon
# at a time, and KLayout 0.30 refuses that step (an ambiguous conversion
# of PolygonWithProperties in Region.__iadd__). Only the well, which
# lclayout may merge freely, is listed; a notch on any other layer is
# left for DRC to report.
minimum_notch = {
    l_nwell: 1270,
}

# li.6 and m1.6, in dbu squared
min_area = {
    l_metal1: 56100,
    l_metal2: 83000,
}

connectable_layers = {l_nwell, l_pwell}

# ------------------------------------------------------------------
# Router costs
# ------------------------------------------------------------------

orientation_change_penalty = 100

weights_horizontal = {
    l_poly:   4,
    l_metal1: 1,
    l_metal2: 2,
}
weights_vertical = {
    l_poly:   4,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly):       500,
    (l_metal1, l_metal2):     400,
}

multi_via = {
    (l_metal1, l_poly):   1,
    (l_metal1, l_metal2): 1,
}

# ------------------------------------------------------------------
# Output writers
# ------------------------------------------------------------------


class PlainGdsWriter(GdsWriter):
    # KLayout stamps the write time into a GDS by default; a stamp would
    # make two equal layouts differ byte for byte.

    def write_layout(self, layout, pin_geometries, top_cell, output_dir):
        layout = remap_layers(layout, self.output_map)
        layout.dbu = self.db_unit * 1e6
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        options.format = "GDS2"
        layout.write(os.path.join(output_dir, f"{top_cell.name}.gds"), options)


lef_layer_names = {
    l_ndiffusion: "diff",
    l_pdiffusion: "diff",
    l_poly:       "poly",
    l_metal1:     "li1",
    l_metal2:     "met1",
}

output_writers = [
    PlainGdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(
        db_unit=1e-6,
        output_map=lef_layer_names,
        obstruction_layers=[],
        site=site_name,
    ),
]
