* itc_sumx_1 schematic, written by python -m itty_carry.netlist from cells/catalog.toml
.SUBCKT itc_sumx_1 P C VGND VNB VPB VPWR S
*.PININFO P:I C:I VGND:I VNB:I VPB:I VPWR:I S:O
MN0 N P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 N C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 N P p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP1 p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN2 S N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 S P n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 n1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 S N p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
MP3 p2 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.53 l=0.15
MP4 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
.ENDS
