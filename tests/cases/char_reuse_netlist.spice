* shd_trial, extracted by Magic
.subckt shd_trial A EN Z VDD VSS
X0 z A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
X1 z A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 z VSS 1.2e-15
.ends shd_trial
