* The sensor stand-in without shd_nsens_s, for the sensor table tests.

.subckt shd_skinv_hi A ZN VDD VSS
XMN ZN A VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMP ZN A VDD VDD sg13_lv_pmos w=9u l=1u ng=6
.ends shd_skinv_hi

.subckt shd_skinv_lo A ZN VDD VSS
XMN ZN A VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
XMP ZN A VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends shd_skinv_lo

.subckt shd_psens_f RST PF VDD VSS
XMRSTN RSTB RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMRSTP RSTB RST VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
XMSWITCH TOP RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMDIODE NODE NODE TOP VDD sg13_lv_pmos w=10u l=1u ng=8
XMSINK NODE RST VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1
XMPARK NODE RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTAGE1 NODE STAGE1 VDD VSS shd_skinv_hi
XSTAGE2 STAGE1 STAGE2 VDD VSS shd_skinv_lo
XSTAGE3 STAGE2 PF VDD VSS shd_skinv_lo
.ends shd_psens_f

.subckt shd_psens_s RST PS VDD VSS
XMRSTN RSTB RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMRSTP RSTB RST VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
XMSWITCH TOP RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMDIODE NODE NODE TOP VDD sg13_lv_pmos w=10u l=1u ng=8
XMSINK NODE RST VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1
XMPARK NODE RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTAGE1 NODE STAGE1 VDD VSS shd_skinv_hi
XSTAGE2 STAGE1 STAGE2 VDD VSS shd_skinv_hi
XSTAGE3 STAGE2 PS VDD VSS shd_skinv_lo
.ends shd_psens_s

.subckt shd_nsens_f RST NF VDD VSS
XMRSTN RSTB RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMRSTP RSTB RST VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
XMSWITCH TOP RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMDIODE TOP TOP NODE VSS sg13_lv_nmos w=10u l=1u ng=8
XMSINK NODE RST VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1
XMPARK NODE RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTAGE1 NODE STAGE1 VDD VSS shd_skinv_hi
XSTAGE2 STAGE1 STAGE2 VDD VSS shd_skinv_lo
XSTAGE3 STAGE2 NF VDD VSS shd_skinv_lo
.ends shd_nsens_f
