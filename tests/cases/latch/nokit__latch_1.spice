* ----------------------------------------------------------------------
* nokit__latch_1.spice  Ideal master-slave flip-flop of known setup
* ----------------------------------------------------------------------
* The master charges through 10 kOhm into 10 fF while CLK is low, and
* the slave copies it through a steep comparator while CLK is high.

.subckt nokit__latch_1 CLK D VGND VNB VPB VPWR Q

* master, open while CLK is low
E1 data   0      D      0   1
S1 data   track  0      CLK open_low
R1 track  master 10k
C1 master 0      10f

* comparator at half the supply
B1 decide 0 V = v(VPWR) / 2 * (1 + tanh(200 * (v(master) - v(VPWR) / 2)))

* slave, open while CLK is high
S2 decide carry  CLK    0   open_high
R2 carry  slave  10k
C2 slave  0      2f
E2 Q      0      slave  0   1

.model open_low  sw vt=-0.9 vh=0 ron=1m roff=1e15
.model open_high sw vt=0.9  vh=0 ron=1m roff=1e15
.ends
