* inv_1 as Magic extracts it, the reference for the other cases

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPWR 0.12759f
C1 Y A 0.0476f
C2 VGND Y 0.09986f
C3 VPWR A 0.04571f
C4 VGND VPWR 0.03401f
C5 VGND A 0.04768f
C6 Y VPB 0.01774f
C7 VPWR VPB 0.06649f
C8 A VPB 0.04506f
C9 VGND VPB 0.01319f
C10 VGND VNB 0.24421f
C11 Y VNB 0.0961f
C12 VPWR VNB 0.20582f
C13 A VNB 0.13301f
C14 VPB VNB 0.33898f
.ends
