* Hand-written stand-in for a Magic extraction, unequal junctions on every terminal

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.0 as=0.5 ps=3.0 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.7 ps=4.0 w=0.65 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.11 pd=0.9 as=0.05 ps=0.6 w=0.65 l=0.15
.ends
