* Made-up C-only extraction of the same layout as made_up_rc.spice
.subckt made_up A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_5_5# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y a_5_5# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 0.2f
C1 A a_5_5# 0.2f
C2 A VNB 0.1f
C3 Y VNB 0.15f
C4 a_5_5# VNB 0.05f
.ends
