* ----------------------------------------------------------------------
* nokit__switch_1.spice  Ideal switch driving Y through 10 kOhm
* ----------------------------------------------------------------------
* The switch node follows A between VPWR and VGND, and nothing inside
* the cell stores charge, so every coulomb from VPWR goes to the load.

.subckt nokit__switch_1 A VGND VNB VPB VPWR Y
.model switch_up   sw vt=0.9  vh=0 ron=1 roff=1e12
.model switch_down sw vt=-0.9 vh=0 ron=1 roff=1e12
s1 VPWR  drive A    VGND switch_up
s2 drive VGND  VGND A    switch_down
r1 drive Y     10k
.ends
