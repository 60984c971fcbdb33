* itc_blkn_1 schematic, written by python -m itty_carry.netlist from cells/catalog.toml
.SUBCKT itc_blkn_1 GIN PIN GJN PJN VGND VNB VPB VPWR G P
*.PININFO GIN:I PIN:I GJN:I PJN:I VGND:I VNB:I VPB:I VPWR:I G:O P:O
MN0 G GIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 PIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 GJN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 G GIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
MP1 G PIN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
MP2 p1 GJN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.57 l=0.15
MN3 P PIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 P PJN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP3 P PIN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
MP4 p2 PJN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ENDS
