* ------------------------------------------------------------------------
* drbit_garbled.spice   Storage bit netlist cut off inside a device line
* ------------------------------------------------------------------------

.subckt ogbal_drbit_1 D_T D_F SEL RACK Q_T Q_F LACK VDD VSS
X0 state_t RACK p2_t VDD sg13_lv_pmos ad=0.1651p pd=1.62u as=0.2449p ps=1.635u w=1.24u l=0.13u pre_layout=0
X1 p2_f RACK state_f VDD sg13_lv_pmos ad=0.2449p pd=1.635u as=0.1651p ps=1.62u w=1.24u l=0.13u pre_layout=0
X2 VDD Q_T state_t VDD sg13_lv_pmos ad=0.1247p pd=1.14u as=0.1651p ps=1.62u w=0.3u l=0.8u pre_layout=0
X3 n2_f RACK state_f VSS sg13_lv_nmos ad=98.74999f pd=0.895u as=80f ps=0.88u w=0.5u l=0.13u pre_layout=0
X4 VSS state_t Q_T VSS sg13_lv_nmos ad=0.2015p pd=1.39u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X5 VSS Q_T state_t VSS sg13_lv_nmos ad=0.102p pd=1.28u as=80f ps=0.88u w=0.3u l=0.8u pre_layout=0
X6 n1_f SEL n2_f VSS sg13_lv_nmos ad=96.24999f pd=0.885u as=98.74999f ps=0.895u w=0.5u l=0.13u pre_layout=0
X7 p1_t D_T VDD VDD sg13_lv_pm
