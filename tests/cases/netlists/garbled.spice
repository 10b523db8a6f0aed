* Deliberately garbled netlist: the resistor value of the card on line 4 is text.
.subckt garbled A Y VNB
R0 A A.n0 100
R1 A.n0 Y
+ ohms
C0 A.n0 VNB 1f
.ends
