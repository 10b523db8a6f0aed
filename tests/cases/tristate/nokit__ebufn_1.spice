* ----------------------------------------------------------------------
* nokit__ebufn_1.spice  Ideal three-state buffer of known energies
* ----------------------------------------------------------------------
* The driver connects Z to VPWR or VGND through 2 ohm while TE_B is low,
* and its switches turn at 0.9 V, the 50% input threshold of the kit at
* 1.8 V. Three inner nodes draw known charges from VPWR on the control
* edges: OFF (20 fF) charges as TE_B rises, KEPT (5 fF) charges as TE_B
* rises with A high, and ON (10 fF) charges as TE_B falls. Each
* discharges to VGND on the other edge.
* The inner nodes charge through conductances that grow with the
* control's distance from 0.9 V (1/20k at the rail), so that their
* currents are continuous as in a real cell. A current that steps
* between two time points would be integrated short by up to half a step.

.subckt nokit__ebufn_1 A TE_B VGND VNB VPB VPWR Z

* driver, on while TE_B is low
S1 VPWR  up    A     VGND  above
S2 up    Z     VGND  TE_B  below
S3 Z     down  VGND  A     below
S4 down  VGND  VGND  TE_B  below

* OFF, charged while TE_B is high
B5 VPWR  off   I = v(VPWR, off) * max(v(TE_B, VGND) - 0.9, 0) / 18e3
B6 off   VGND  I = v(off, VGND) * max(0.9 - v(TE_B, VGND), 0) / 18e3
C5 off   VGND  20f

* KEPT, charged while TE_B and A are high
S8 VPWR  feed  A     VGND  above
B7 feed  kept  I = v(feed, kept) * max(v(TE_B, VGND) - 0.9, 0) / 18e3
B9 kept  VGND  I = v(kept, VGND) * max(0.9 - v(TE_B, VGND), 0) / 18e3
C7 kept  VGND  5f

* ON, charged while TE_B is low
B10 VPWR on    I = v(VPWR, on) * max(0.9 - v(TE_B, VGND), 0) / 18e3
B11 on   VGND  I = v(on, VGND) * max(v(TE_B, VGND) - 0.9, 0) / 18e3
C10 on   VGND  10f

.model above sw vt=0.9  vh=0 ron=1 roff=1e15
.model below sw vt=-0.9 vh=0 ron=1 roff=1e15
.ends
