Ogbal C-elements and storage-bit latches against their keepers
* ------------------------------------------------------------------------
* keeper.sp   C-elements and latches switching and holding against keepers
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
* for 10 ns only, to keep its steps few.
.param hold_time = 10n
.param hold_long = 20u

* The edge run steps up to 100 ps and the hold run up to 100 ns at a time.
* With the storage bits in, steps of 20 ps and 20 ns made a run take 178 s
* at ss against 54 s, and moved no delay by more than 1.1 % (design review
* E38). The hold run's input edges take 50 ps, so that each output
* switches within the short steps after the edge's breakpoint; with slow
* edges some mismatch samples stopped mid-edge with a time step too small
* at a stack's middle node.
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

* Storage-bit phases, a hold and an edge in each pair
.param b1 = {start}
.param b2 = {b1 + hold_time}
.param b3 = {b2 + edge_time}
.param b4 = {b3 + hold_time}
.param b5 = {b4 + edge_time}
.param b6 = {b5 + hold_time}
.param b7 = {b6 + edge_time}
.param b8 = {b7 + hold_time}
.param b9 = {b8 + edge_time}
.param b10 = {b9 + hold_time}
.param b11 = {b10 + edge_time}
.param b12 = {b11 + hold_time}
.param stop = {b12 + edge_time}

VDD vdd 0 {vdd}

* A up (hold 0), B up (rise), A down (hold 1), B down (fall),
* B up (hold 0), A up (rise), B down (hold 1), A down (fall)
VA a 0 PWL(0 0 {start} 0 {start + ramp} {vdd} {t2} {vdd} {t2 + ramp} 0
+          {t5} 0 {t5 + ramp} {vdd} {t7} {vdd} {t7 + ramp} 0)
VB b 0 PWL(0 0 {t1} 0 {t1 + ramp} {vdd} {t3} {vdd} {t3 + ramp} 0
+          {t4} 0 {t4 + ramp} {vdd} {t6} {vdd} {t6 + ramp} 0)

* Storage bit, from D, SEL and RACK all low. Two inputs move together
* into each hold, so that every hold has one input against the other two,
* the states in which the leaking stack has a single device off. Each
* input is then the last to rise and the last to fall once.
*   b1 D, SEL up       110 hold 0     b7  SEL, RACK dn  100 hold 1
*   b2 RACK up         111 rise       b8  D down        000 fall
*   b3 D, SEL down     001 hold 1     b9  D, RACK up    101 hold 0
*   b4 RACK down       000 fall       b10 SEL up        111 rise
*   b5 SEL, RACK up    011 hold 0     b11 D, RACK dn    010 hold 1
*   b6 D up            111 rise       b12 SEL down      000 fall
VD bd 0 PWL(0 0 {b1} 0 {b1 + ramp} {vdd} {b3} {vdd} {b3 + ramp} 0
+           {b6} 0 {b6 + ramp} {vdd} {b8} {vdd} {b8 + ramp} 0
+           {b9} 0 {b9 + ramp} {vdd} {b11} {vdd} {b11 + ramp} 0)
VS bs 0 PWL(0 0 {b1} 0 {b1 + ramp} {vdd} {b3} {vdd} {b3 + ramp} 0
+           {b5} 0 {b5 + ramp} {vdd} {b7} {vdd} {b7 + ramp} 0
+           {b10} 0 {b10 + ramp} {vdd} {b12} {vdd} {b12 + ramp} 0)
VR br 0 PWL(0 0 {b2} 0 {b2 + ramp} {vdd} {b4} {vdd} {b4 + ramp} 0
+           {b5} 0 {b5 + ramp} {vdd} {b7} {vdd} {b7 + ramp} 0
+           {b9} 0 {b9 + ramp} {vdd} {b11} {vdd} {b11 + ramp} 0)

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

* Each storage bit is taken twice, once with D on D_T and D_F low, and
* once the other way round, so that both latches see the same sequence
* and the pair never carries two high rails. D_T has the stack devices of
* A, so each latch output carries the load of the C-element of its drive.
XBITT1 bd 0 bs br qt1 idlet1 lackt1 vdd 0 ogbal_drbit_1
XBITF1 0 bd bs br idlef1 qf1 lackf1 vdd 0 ogbal_drbit_1
XBITT2 bd 0 bs br qt2 idlet2 lackt2 vdd 0 ogbal_drbit_2
XBITF2 0 bd bs br idlef2 qf2 lackf2 vdd 0 ogbal_drbit_2
XBITT4 bd 0 bs br qt4 idlet4 lackt4 vdd 0 ogbal_drbit_4
XBITF4 0 bd bs br idlef4 qf4 lackf4 vdd 0 ogbal_drbit_4
CLOADT1 qt1 0 1f
CLOADF1 qf1 0 1f
CLOADT2 qt2 0 1f
CLOADF2 qf2 0 1f
CLOADT4 qt4 0 1f
CLOADF4 qf4 0 1f

* Every input starts low, so every output starts low and the middle nodes
* of every NMOS stack float. Both are set near VSS for the first operating
* point; without them mismatch sample 19 at tt found none, and samples 18
* and 27 found one only by ngspice's transient fallback (design review E39).
.nodeset v(q1)=0 v(q2)=0 v(q4)=0 v(qcin1)=0 v(qcin2)=0 v(qcin4)=0
+        v(xkeep1.mid_n)=0 v(xkeep2.mid_n)=0 v(xkeep4.mid_n)=0
+        v(xcin1.mid_n)=0 v(xcin2.mid_n)=0 v(xcin4.mid_n)=0
.nodeset v(qt1)=0 v(qt2)=0 v(qt4)=0 v(qf1)=0 v(qf2)=0 v(qf4)=0
+        v(idlet1)=0 v(idlet2)=0 v(idlet4)=0 v(idlef1)=0 v(idlef2)=0 v(idlef4)=0
+        v(xbitt1.n1_t)=0 v(xbitt1.n2_t)=0 v(xbitt1.n1_f)=0 v(xbitt1.n2_f)=0
+        v(xbitf1.n1_t)=0 v(xbitf1.n2_t)=0 v(xbitf1.n1_f)=0 v(xbitf1.n2_f)=0
+        v(xbitt2.n1_t)=0 v(xbitt2.n2_t)=0 v(xbitt2.n1_f)=0 v(xbitt2.n2_f)=0
+        v(xbitf2.n1_t)=0 v(xbitf2.n2_t)=0 v(xbitf2.n1_f)=0 v(xbitf2.n2_f)=0
+        v(xbitt4.n1_t)=0 v(xbitt4.n2_t)=0 v(xbitt4.n1_f)=0 v(xbitt4.n2_f)=0
+        v(xbitf4.n1_t)=0 v(xbitf4.n2_t)=0 v(xbitf4.n1_f)=0 v(xbitf4.n2_f)=0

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
.csparam b1_s = {b1}
.csparam b2_s = {b2}
.csparam b3_s = {b3}
.csparam b4_s = {b4}
.csparam b5_s = {b5}
.csparam b6_s = {b6}
.csparam b7_s = {b7}
.csparam b8_s = {b8}
.csparam b9_s = {b9}
.csparam b10_s = {b10}
.csparam b11_s = {b11}
.csparam b12_s = {b12}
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
  alter cloadt{$drive} = $&load
  alter cloadf{$drive} = $&load
  let cin_ff = 1e15 * cin
  echo "celem2_{$drive}_cin_ff = $&cin_ff"
end

* ------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------

tran 50p $&stop_s 0 100p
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

compose bit_starts values $&b2_s $&b4_s $&b6_s $&b8_s $&b10_s $&b12_s
compose bit_rising values 1 0 1 0 1 0
foreach drive 1 2 4
  foreach rail t f
    let index = 0
    foreach edge rise_rack fall_rack rise_d fall_d rise_sel fall_sel
      let at = bit_starts[index]
      let sense = 2 * bit_rising[index] - 1
      let old = (1 - bit_rising[index]) * supply
      let index = index + 1
      let crossed = at + ramp_s / 2 + switch_s
      let settled = at + edge_s
      meas tran level_before find v(q{$rail}{$drive}) at=$&at
      meas tran level_crossed find v(q{$rail}{$drive}) at=$&crossed
      meas tran level_settled find v(q{$rail}{$drive}) at=$&settled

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

      if missed = 0
        meas tran crossing when v(q{$rail}{$drive})=$&half cross=1 td=$&at
        let delay_ns = 1e9 * (crossing - at - ramp_s / 2)
        echo "drbit_{$drive}_{$rail}_{$edge}_ns = $&delay_ns"
      end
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
alter cloadt1 = $load1
alter cloadf1 = $load1
alter cloadt2 = $load2
alter cloadf2 = $load2
alter cloadt4 = $load4
alter cloadf4 = $load4
tran 10p $&stop_s 0 100n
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

* storage-bit holds, named by the levels of D, SEL and RACK
compose bit_holds values $&b1_s $&b3_s $&b5_s $&b7_s $&b9_s $&b11_s
compose bit_held values 0 1 0 1 0 1
foreach drive 1 2 4
  foreach rail t f
    let index = 0
    foreach hold hold0_110 hold1_001 hold0_011 hold1_100 hold0_101 hold1_010
      let from = bit_holds[index]
      let to = from + hold_s
      let held = bit_held[index] * supply
      let index = index + 1
      meas tran level_held find v(q{$rail}{$drive}) at=$&from
      meas tran most max v(q{$rail}{$drive}) from=$&from to=$&to
      meas tran least min v(q{$rail}{$drive}) from=$&from to=$&to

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
      echo "drbit_{$drive}_{$rail}_{$hold}_mv = $&moved_mv"
    end
  end
end

echo "failures = $&failures"
.endc

.end
