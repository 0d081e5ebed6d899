* trial leg with its devices and no subcircuit line
XP z a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN z a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends shd_trial
