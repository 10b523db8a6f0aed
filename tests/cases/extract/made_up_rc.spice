* Made-up RC extraction with Magic's double count, for the tests of the
* capacitance correction
.subckt made_up A Y VGND VNB
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_5_5.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y a_5_5.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.t0 100
R1 Y Y.t0 50
R2 a_5_5.t0 a_5_5.t1 10
C0 A Y 0.2f
C1 A VNB 0.5f
C2 A.t0 VNB 0.1f
C3 Y VNB 0.4f
C4 Y.t0 VNB -0.02f
C5 a_5_5.t0 VNB 0.3f
C6 a_5_5.t1 VNB 0.1f
.ends
