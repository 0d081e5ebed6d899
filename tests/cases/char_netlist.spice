* trial leg, its port list continued on a second line
.subckt shd_trial A EN
+ Z VDD VSS
XP z a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN z a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends shd_trial
