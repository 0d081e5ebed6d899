* Stand-in for shd_tbuf3 in the driver table tests. Z follows A through two
* inverters, and the pull-down of Z conducts only while EN[0] is high. The
* output PMOS is a quarter of the pull-down, so Z rises several times slower
* than it falls.
.subckt shd_tbuf3 A EN[0] EN[1]
+ EN[2] Z VDD VSS
XPA AB A VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
XNA AB A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPZ Z AB VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XNZ Z AB NX VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XNE NX EN[0] VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
.ends shd_tbuf3
