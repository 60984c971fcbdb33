* itc_blki_1 schematic, written by python -m itty_carry.netlist from cells/catalog.toml
.SUBCKT itc_blki_1 GI PI GJ PJ VGND VNB VPB VPWR GN PN
*.PININFO GI:I PI:I GJ:I PJ:I VGND:I VNB:I VPB:I VPWR:I GN:O PN:O
MN0 GN GI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 GN PI n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 GJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 GN GI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
MP1 p1 PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
MP2 p1 GJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.505 l=0.15
MN3 PN PI n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN4 n2 PJ VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP3 PN PI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
MP4 PN PJ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ENDS
