* itc_blkn_1 schematic, written by python -m itty_carry.netlist from cells/catalog.toml
.SUBCKT itc_blkn_1 GI_N PI_N GJ_N PJ_N VGND VNB VPB VPWR G P
*.PININFO GI_N:I PI_N:I GJ_N:I PJ_N:I VGND:I VNB:I VPB:I VPWR:I G:O P:O
MN0 G GI_N n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 PI_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN2 n1 GJ_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 G GI_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
MP1 G PI_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
MP2 p1 GJ_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.57 l=0.15
MN3 P PI_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 P PJ_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP3 P PI_N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
MP4 p2 PJ_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ENDS
