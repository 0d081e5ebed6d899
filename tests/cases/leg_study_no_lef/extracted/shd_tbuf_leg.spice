* shd_tbuf_leg, extracted by Magic
.subckt shd_tbuf_leg A EN Z VDD VSS
X0 norx A VDD VDD sg13_lv_pmos ad=72.2f pd=0.76u as=0.1292p ps=1.44u w=0.38u l=0.13u pre_layout=0
X1 ng A VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 VDD EN enb VDD sg13_lv_pmos ad=95.14999f pd=0.93u as=0.297p ps=2.18u w=0.55u l=0.13u pre_layout=0
X3 ng enb norx VDD sg13_lv_pmos ad=0.2394p pd=2.02u as=72.2f ps=0.76u w=0.38u l=0.13u pre_layout=0
X4 VSS enb ng VSS sg13_lv_nmos ad=0.189p pd=1.86u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 Z pg VDD VDD sg13_lv_pmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X6 VDD pg Z VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X7 VDD A pg VDD sg13_lv_pmos ad=0.3002p pd=2.34u as=0.114p ps=0.98u w=0.38u l=0.13u pre_layout=0
X8 pg A nandx VSS sg13_lv_nmos ad=0.2923p pd=2.32u as=0.111p ps=0.97u w=0.37u l=0.13u pre_layout=0
X9 Z ng VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X10 VSS EN enb VSS sg13_lv_nmos ad=77.05f pd=0.8u as=0.2268p ps=1.92u w=0.42u l=0.13u pre_layout=0
X11 pg EN VDD VDD sg13_lv_pmos ad=0.114p pd=0.98u as=95.14999f ps=0.93u w=0.38u l=0.13u pre_layout=0
X12 nandx EN VSS VSS sg13_lv_nmos ad=0.111p pd=0.97u as=77.05f ps=0.8u w=0.37u l=0.13u pre_layout=0
Cw0 A EN 2.373e-16
Cw1 A VDD 2.9621e-16
Cw2 A VSS 3.0435e-16
Cw3 A Z 1.5959e-16
Cw4 A enb 5.0535e-16
Cw5 A ng 1.18429e-15
Cw6 A pg 5.9764e-16
Cw7 EN VDD 2.0416e-16
Cw8 EN VSS 1.6857e-16
Cw9 EN Z 1.9436e-16
Cw10 EN enb 7.906e-17
Cw11 EN ng 2.646e-17
Cw12 EN pg 5.4e-17
Cw13 VDD VSS 2.7743e-16
Cw14 VDD Z 5.6598e-16
Cw15 VDD enb 2.3119e-16
Cw16 VDD ng 9.98e-17
Cw17 VDD norx 6.57e-18
Cw18 VDD pg 2.9168e-16
Cw19 VSS Z 1.8181e-16
Cw20 VSS enb 2.3317e-16
Cw21 VSS nandx 9.5e-18
Cw22 VSS ng 4.8802e-16
Cw23 VSS pg 1.776e-16
Cw24 Z enb 4.9498e-16
Cw25 Z ng 1.1397e-16
Cw26 Z norx 4.26e-18
Cw27 Z pg 7.7741e-16
Cw28 enb nandx 1.9e-18
Cw29 enb ng 1.9971e-16
Cw30 enb pg 7.43e-17
Cw31 nandx ng 4.29e-18
Cw32 nandx pg 5.3e-18
Cw33 ng norx 3.75e-18
Cw34 ng pg 5.099e-17
.ends shd_tbuf_leg
