* ----------------------------------------------------------------------
* nokit__switch_2.spice  Ideal switch with 5 fF on its own node
* ----------------------------------------------------------------------
* As nokit__switch_1, with 5 fF from the switch node to VGND, which
* VPWR charges on every rising output and which discharges into VGND.

.subckt nokit__switch_2 A VGND VNB VPB VPWR Y
.model switch_up   sw vt=0.9  vh=0 ron=1 roff=1e12
.model switch_down sw vt=-0.9 vh=0 ron=1 roff=1e12
s1 VPWR  drive A    VGND switch_up
s2 drive VGND  VGND A    switch_down
r1 drive Y     10k
c1 drive VGND  5f
.ends
