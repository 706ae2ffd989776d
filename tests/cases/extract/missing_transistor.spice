* inv_1 without its pfet

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y VPWR 0.12759f
C1 Y A 0.0476f
C2 VGND Y 0.09986f
.ends
