* A stand-in leg whose Z is tied to VSS, so that A reaches no edge of Z.
.subckt shd_tbuf_leg A EN Z VDD VSS
R1 Z VSS 1k
R2 A VSS 1meg
R3 EN VSS 1meg
R4 VDD VSS 1meg
.ends
