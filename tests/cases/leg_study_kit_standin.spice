* A stand-in for a kit cell in the kit's port order, for runs whose ngspice
* is a stand-in too.
.subckt CELL Z A TE_B VDD VSS
R1 Z A 1k
.ends
