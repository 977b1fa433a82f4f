Ogbal C-elements against their keepers
* ------------------------------------------------------------------------
* keeper.sp   C-element switching and holding against the keeper
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Stated times
* ------------------------------------------------------------------------

* Input edges take the slowest transition of the kit's 7 by 7 delay
* tables, 2.5074 ns from 20 to 80 %, so a linear ramp of 4.179 ns from
* rail to rail.
.param ramp = 4.179n

* An output must cross 50 % within 5 ns of its last input's 50 %, which
* is half the 10 ns period of a four-phase cycle, and reach 90 % of its
* final level within 20 ns of that input's start, before the next input
* moves.
.param switch_time = 5n
.param edge_time = 20n

* The hold run keeps the inputs in disagreement for 20 us. Without its
* keeper, ogbal_celem2_1 lets its output move by 10 % of the supply after
* 7.6 us at ss and 125 C (cell datasheet, section 4). The edge run holds
* for 10 ns only, to keep its 20 ps steps few.
.param hold_time = 10n
.param hold_long = 20u

* The hold run steps up to 20 ns at a time. Its input edges take 50 ps, so
* that each output switches within the short steps after the edge's
* breakpoint; with slow edges some mismatch samples stopped mid-edge with a
* time step too small at a stack's middle node.
.param hold_ramp = 50p

* ------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------

.param start = 10n
.param t1 = {start + hold_time}
.param t2 = {t1 + edge_time}
.param t3 = {t2 + hold_time}
.param t4 = {t3 + edge_time}
.param t5 = {t4 + hold_time}
.param t6 = {t5 + edge_time}
.param t7 = {t6 + hold_time}
.param stop = {t7 + edge_time}

VDD vdd 0 {vdd}

* A up (hold 0), B up (rise), A down (hold 1), B down (fall),
* B up (hold 0), A up (rise), B down (hold 1), A down (fall)
VA a 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0
+          {t5} 0 {t5 + ramp} {vdd} {t7} {vdd} {t7 + ramp} 0)
VB b 0 PWL(0 0 {t1} 0 {t1 + ramp} {vdd} {t3} {vdd} {t3 + ramp} 0
+          {t4} 0 {t4 + ramp} {vdd} {t6} {vdd} {t6 + ramp} 0)

* ------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------

* Each output carries four times the input capacitance of A, which the
* first run measures on a copy of the cell with B low, from a rise and a
* fall of A cin_time apart.
.param cin_time = 20n
XKEEP1 a b q1 vdd 0 ogbal_celem2_1
XKEEP2 a b q2 vdd 0 ogbal_celem2_2
XKEEP4 a b q4 vdd 0 ogbal_celem2_4
CLOAD1 q1 0 1f
CLOAD2 q2 0 1f
CLOAD4 q4 0 1f

* input capacitance of A
VCIN1 cin1 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {start + cin_time} {vdd} {start + cin_time + ramp} 0)
VCIN2 cin2 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {start + cin_time} {vdd} {start + cin_time + ramp} 0)
VCIN4 cin4 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {start + cin_time} {vdd} {start + cin_time + ramp} 0)
XCIN1 cin1 0 qcin1 vdd 0 ogbal_celem2_1
XCIN2 cin2 0 qcin2 vdd 0 ogbal_celem2_2
XCIN4 cin4 0 qcin4 vdd 0 ogbal_celem2_4

.csparam supply = {vdd}
.csparam ramp_s = {ramp}
.csparam switch_s = {switch_time}
.csparam edge_s = {edge_time}
.csparam hold_s = {hold_time}
.csparam hold_long_s = {hold_long}
.csparam hold_ramp_s = {hold_ramp}
.csparam start_s = {start}
.csparam cin_time_s = {cin_time}
.csparam t1_s = {t1}
.csparam t2_s = {t2}
.csparam t3_s = {t3}
.csparam t4_s = {t4}
.csparam t5_s = {t5}
.csparam t6_s = {t6}
.csparam t7_s = {t7}
.csparam stop_s = {stop}

.control
set num_threads=1

* ------------------------------------------------------------------------
* Input capacitance
* ------------------------------------------------------------------------

* charge of one rise and one fall of A, over twice the supply
let up_from = start_s
let up_to = start_s + cin_time_s
let down_to = start_s + 2 * cin_time_s
tran 10p 60n 0 100p
foreach drive 1 2 4
  meas tran charge_up integ i(vcin{$drive}) from=$&up_from to=$&up_to
  meas tran charge_down integ i(vcin{$drive}) from=$&up_to to=$&down_to
  let cin = (abs(charge_up) + abs(charge_down)) / (2 * supply)
  let load = 4 * cin
  set load{$drive} = $&load
  alter cload{$drive} = $&load
  let cin_ff = 1e15 * cin
  echo "celem2_{$drive}_cin_ff = $&cin_ff"
end

* ------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------

tran 10p $&stop_s 0 20p
let failures = 0
let half = supply / 2
compose edge_starts values $&t1_s $&t3_s $&t5_s $&t7_s
compose edge_rising values 1 0 1 0

foreach drive 1 2 4
  let index = 0
  foreach edge rise_b fall_b rise_a fall_a
    let at = edge_starts[index]
    let sense = 2 * edge_rising[index] - 1
    let old = (1 - edge_rising[index]) * supply
    let index = index + 1
    let crossed = at + ramp_s / 2 + switch_s
    let settled = at + edge_s
    meas tran level_before find v(q{$drive}) at=$&at
    meas tran level_crossed find v(q{$drive}) at=$&crossed
    meas tran level_settled find v(q{$drive}) at=$&settled

    * an output away from its old level has not switched here
    let missed = 0
    if sense * (level_before - old) > 0.1 * supply
      let missed = 1
    end
    if sense * (level_crossed - half) < 0
      let missed = 1
    end
    if sense * (level_settled - half) < 0.4 * supply
      let missed = 1
    end
    let failures = failures + missed

    * a linear ramp crosses half its swing at its midpoint
    if missed = 0
      meas tran crossing when v(q{$drive})=$&half cross=1 td=$&at
      let delay_ns = 1e9 * (crossing - at - ramp_s / 2)
      echo "celem2_{$drive}_{$edge}_ns = $&delay_ns"
    end
  end
end
set edge_failures = $&failures

* ------------------------------------------------------------------------
* Holds
* ------------------------------------------------------------------------

* Loads set by alter are lost in the reset, so they are set again.
alterparam hold_time = $&hold_long_s
alterparam ramp = $&hold_ramp_s
reset
alter cload1 = $load1
alter cload2 = $load2
alter cload4 = $load4
tran 10p $&stop_s 0 20n
let failures = $edge_failures
let drift = 0.1 * supply

* the disagreeing input's start, then the held level and the high input
compose hold_starts values $&start_s $&t2_s $&t4_s $&t6_s
compose hold_high values 0 1 0 1
foreach drive 1 2 4
  let index = 0
  foreach hold hold0_a hold1_b hold0_b hold1_a
    let from = hold_starts[index]
    let to = from + hold_s
    let held = hold_high[index] * supply
    let index = index + 1
    meas tran level_held find v(q{$drive}) at=$&from
    meas tran most max v(q{$drive}) from=$&from to=$&to
    meas tran least min v(q{$drive}) from=$&from to=$&to

    * Q must start at the held level and stay there
    let moved = most - least
    let missed = 0
    if abs(level_held - held) > drift
      let missed = 1
    end
    if moved > drift
      let missed = 1
    end
    let failures = failures + missed
    let moved_mv = 1e3 * moved
    echo "celem2_{$drive}_{$hold}_mv = $&moved_mv"
  end
end

echo "failures = $&failures"
.endc

.end
