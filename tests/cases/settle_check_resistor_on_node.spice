* Stand-in for an extracted shd_psens_f, with renamed devices, a flat first
* stage and wiring capacitance, as a layout extraction writes it.

.subckt shd_skinv_lo A ZN VDD VSS
X0 ZN A VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2
X1 ZN A VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
C0 A VSS 0.2f
.ends

.subckt shd_psens_f RST PF VDD VSS
X0 RSTB RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
X1 RSTB RST VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1
X2 TOP RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
X3 NODE__1 NODE__1 TOP VDD sg13_lv_pmos w=4.8u
+ l=0.3u ng=32
X4 NODE SINKX VSS rppd w=0.5u l=30.6u b=0 m=1
X5 SINKX RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
X6 NODE RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
X7 STAGE1 NODE VSS VSS sg13_lv_nmos w=2u l=2u ng=1
X8 STAGE1 NODE VDD VDD sg13_lv_pmos w=9u l=1u ng=6
X9 STAGE1 STAGE2 VDD VSS shd_skinv_lo
X10 STAGE2 PF VDD VSS shd_skinv_lo
C0 NODE VSS 1.5f
R0 NODE NODE__1 12.5
C1 NODE STAGE1 0.5fF
C2 TOP VSS 2f
C3 STAGE1 VSS 0.8f
.ends
