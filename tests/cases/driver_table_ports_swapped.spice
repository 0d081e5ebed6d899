* shd_tbuf3 with EN[0] and EN[2] exchanged in its port list, for the driver
* table tests.
.subckt shd_tbuf3 A EN[2] EN[1] EN[0] Z VDD VSS
XPZ Z A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2
XNZ Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends shd_tbuf3
