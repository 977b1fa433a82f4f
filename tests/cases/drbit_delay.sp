* ------------------------------------------------------------------------
* drbit_delay.sp   ogbal_drbit_1 D_T to Q_T rise, fixed 1 ps step
* ------------------------------------------------------------------------
* {kit} and {netlist} are filled in by the test.
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {kit}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {kit}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {kit}/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 25
.include {netlist}

* D_T ramps rail to rail in 0.0966 ns over 0.6, 50 ps after the start,
* with SEL and RACK high and D_F low; both latches start empty
VDD  vdd  0 1.2
VDT  d_t  0 PWL(0 0 50p 0 211p 1.2)
VDF  d_f  0 0
VSEL sel  0 1.2
VRCK rack 0 1.2
XDUT d_t d_f sel rack q_t q_f lack vdd 0 ogbal_drbit_1
CQ   q_t  0 0.0234p
.nodeset v(q_t)=0 v(q_f)=0 v(xdut.state_t)=1.2 v(xdut.state_f)=1.2

.control
tran 1p 1.5n 0 1p
meas tran delay trig v(d_t) val=0.6 rise=1 targ v(q_t) val=0.6 rise=1
meas tran transition trig v(q_t) val=0.24 rise=1 targ v(q_t) val=0.96 rise=1
echo hand delay $&delay
echo hand transition $&transition
quit
.endc
.end
