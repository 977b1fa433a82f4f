* ------------------------------------------------------------------------
* twins_bit.spice   Extracted-netlist fixture for the twins bench
* ------------------------------------------------------------------------

* Totals in fF, T against F:
*   A_T     10.000   A_F      9.805   1.95 % apart, within
*   B_T      9.795   B_F     10.000   2.05 % apart, over
*   x1_Q_T   1.000   x1_Q_F   1.048   0.048 fF apart, within
*   x1_R_T   1.052   x1_R_F   1.000   0.052 fF apart, over
.subckt twins_bit A_T A_F B_T B_F x1_Q_T x1_Q_F x1_R_T x1_R_F SEL VDD VSS
X0 A_T SEL B_T VSS sg13_lv_nmos ad=0.17p pd=1.68u as=96.24999f ps=0.885u w=0.5u l=0.13u pre_layout=0
X1 A_F SEL B_F VSS sg13_lv_nmos ad=0.17p pd=1.68u as=96.24999f ps=0.885u w=0.5u l=0.13u pre_layout=0
X2 x1_Q_T A_T VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 x1_Q_F A_F VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 x1_R_T B_T VDD VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=0.4216p ps=3.16u w=1.24u l=0.13u pre_layout=0
X5 x1_R_F B_F VDD VDD sg13_lv_pmos ad=0.4216p pd=3.16u as=0.4216p ps=3.16u w=1.24u l=0.13u pre_layout=0
Cw0 A_T VSS 6f
Cw1 A_T A_F 1.5e-15
Cw2 A_T VDD 2500a
Cw3 A_T A_T 4f
Cw4 A_F VSS 0.008305p
Cw5 B_T VSS 9.795e-15
Cw6 B_F VDD 10fF
Cw7 x1_Q_T VSS 0.6f $ **FLOATING
Cw8 x1_Q_T x1_R_F 4e-16
Cw9 x1_Q_F VSS
+ 1.048e-15
Cw10 x1_R_T VDD 1052a
Cw11 x1_R_F VSS 6e-16
Cw12 SEL VSS 3.2e-16
.ends twins_bit
.subckt twins_other A_T A_F
Cw0 A_T A_F 1p
C1 A_T 0 1p
.ends twins_other
