ogbal_drbit stacks against the keeper
* ------------------------------------------------------------------------
* drbit_sizing.sp   Storage-bit stacks against the keeper, DC
* ------------------------------------------------------------------------

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param supply=1.20

* The kit's devices are subcircuits, so drbit_sizing.py turns the CDL's
* M lines into X lines in the run folder and adds the trip_N inverters.
.include ogbal_drbit_1.spice
.include ogbal_drbit_2.spice
.include ogbal_drbit_4.spice

VDD    vdd   0 {supply}
VSWEEP sweep 0 0

* ------------------------------------------------------------------------
* Stacks against the keeper
* ------------------------------------------------------------------------

* Q is forced to its old value, which opens the loop. The keeper then
* holds the old state with full strength while the stack pulls.

* pulled up, inputs low, Q high
XUP1   0   0   0   0   vdd vdd lack_up1   vdd 0 ogbal_drbit_1
XUP2   0   0   0   0   vdd vdd lack_up2   vdd 0 ogbal_drbit_2
XUP4   0   0   0   0   vdd vdd lack_up4   vdd 0 ogbal_drbit_4

* pulled down, inputs high, Q low
XDOWN1 vdd vdd vdd vdd 0   0   lack_down1 vdd 0 ogbal_drbit_1
XDOWN2 vdd vdd vdd vdd 0   0   lack_down2 vdd 0 ogbal_drbit_2
XDOWN4 vdd vdd vdd vdd 0   0   lack_down4 vdd 0 ogbal_drbit_4

* ------------------------------------------------------------------------
* Output inverter trip points
* ------------------------------------------------------------------------

XTRIP1 sweep out1 vdd 0 trip_1
XTRIP2 sweep out2 vdd 0 trip_2
XTRIP4 sweep out4 vdd 0 trip_4

.control
set num_threads=1

op
foreach drive 1 2 4
  let up_t = v(xup{$drive}.state_t)
  let up_f = v(xup{$drive}.state_f)
  let down_t = v(xdown{$drive}.state_t)
  let down_f = v(xdown{$drive}.state_f)
  echo state $drive $&up_t $&up_f $&down_t $&down_f
end

* sweep past the higher supply of the two corners
dc vsweep 0 1.32 0.5m
foreach drive 1 2 4
  meas dc trip_point find v(sweep) when v(out{$drive})=v(sweep)
  echo trip $drive $&trip_point
end
.endc

.end
