* A netlist without shd_tbuf3, for the driver table tests.
.subckt shd_tbuf_leg A EN Z VDD VSS
XPZ Z A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2
XNZ Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends shd_tbuf_leg
