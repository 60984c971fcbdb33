* itc_pgn_1 schematic, written by python -m itty_carry.netlist from cells/catalog.toml
.SUBCKT itc_pgn_1 A B VGND VNB VPB VPWR GN PN
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I GN:O PN:O
MN0 GN A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP0 GN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
MP1 GN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
MN2 X A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP3 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN4 PN X n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN5 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN6 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 PN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.54 l=0.15
MP5 PN A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
MP6 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ENDS
