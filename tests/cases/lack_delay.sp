* ------------------------------------------------------------------------
* lack_delay.sp   ogbal_drbit_1 SEL to LACK fall, Q_x loaded
* ------------------------------------------------------------------------
* {kit} and {netlist} are filled in by the test.
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}

* SEL ramps rail to rail in 0.161 ns, 0.0966 ns from 20 to 80 %, 50 ps
* after the start, with D_T and RACK high and D_F low; both latches start
* empty, so Q_T rises and LACK falls
VDD  vdd  0 1.2
VDT  d_t  0 1.2
VDF  d_f  0 0
VSEL sel  0 PWL(0 0 50p 0 211p 1.2)
VRCK rack 0 1.2
XDUT d_t d_f sel rack q_t q_f lack vdd 0 ogbal_drbit_1
CL   lack 0 0.0234p
CQT  q_t  0 0.0234p
CQF  q_f  0 0.0234p
.nodeset v(q_t)=0 v(q_f)=0 v(xdut.state_t)=1.2 v(xdut.state_f)=1.2

.control
tran 1p 2.5n 0 1p
meas tran delay trig v(sel) val=0.6 rise=1 targ v(lack) val=0.6 fall=1
echo hand delay $&delay
quit
.endc
.end
