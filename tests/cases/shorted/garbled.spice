* Made-up RC netlist whose resistor R2 has no value
.subckt made_up A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 158.667
r1 A A.t1 1.2k
R2 Y Y.t0
R3 Y Y.t1 0.35meg
C0 A VGND 0.04768f
C1 A.t0 VNB 0.0115f
C2 Y VPWR 0.12759f
C3 Y.t1 VNB -0.016f
.ends
