* ring only
.subckt ring VDD VSS VRING P0 N0 P1 N1 P2 N2
.ends
