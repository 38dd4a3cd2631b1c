* khafil cal block: comparator offset of khafil_cal by a search on a bench current into the node, and its idle current
.include spice/khafil_cal.sp
.include spice/khafil_cal_ctrl.sp

* replica code 14, where the node meets the tap at the end of the charge at tt
.param replica=14
.param bit0={replica-2*floor(replica/2)} bit1={floor(replica/2)-2*floor(replica/4)}
.param bit2={floor(replica/4)-2*floor(replica/8)} bit3={floor(replica/8)-2*floor(replica/16)}
.param bit4={floor(replica/16)}

* the logic's trial: 4 cycles of discharge, 16 of charge and 1 of strobe at 25 MHz, with en high
.param period=40n start=40n trials=10 idle=1u
.param trial={21*period} finish={start+trials*trial}

* The search covers offsets within the reach. Its first current puts the node near the threshold
* at tt, and the node moves by about guess (80 mV per uA) with the current.
.param reach=4m first_current=-35n guess=80k
.csparam period={period} start={start} trials={trials} finish={finish} idle={idle}
.csparam reach={reach} first_current={first_current} guess={guess}
.csparam supply={vdd}

vsup vdd 0 {vdd}
vlogic logic_vdd 0 {vdd}

* the logic's outputs from 1.2 V drivers through 1 kOhm, 1 ns edges
ven en_source 0 pwl(0 0 {start} 0 {start+1n} {vdd} {finish} {vdd} {finish+1n} 0)
vdischg dischg_source 0 pulse({vdd} 0 {start+4*period} 1n 1n {17*period-1n} {trial} {trials})
vstrobe strobe_source 0 pulse(0 {vdd} {start+20*period} 1n 1n {period-1n} {trial} {trials})
vr0 r0_source 0 {vdd*bit0}
vr1 r1_source 0 {vdd*bit1}
vr2 r2_source 0 {vdd*bit2}
vr3 r3_source 0 {vdd*bit3}
vr4 r4_source 0 {vdd*bit4}
ren en_source en 1k
rdischg dischg_source dischg 1k
rstrobe strobe_source strobe 1k
rr0 r0_source r0 1k
rr1 r1_source r1 1k
rr2 r2_source r2 1k
rr3 r3_source r3 1k
rr4 r4_source r4 1k

xdut en dischg strobe r0 r1 r2 r3 r4 comp vdd 0 khafil_cal

* the logic's input on comp, one buffer of the kind that drives its outputs
xread comp comp_read logic_vdd 0 khafil_cal_ctrl_buffer

* bench current into the node, which the search sets between trials
ibench 0 xdut.node dc {first_current}

* Trapezoidal integration: with gear, about one run in 30 stopped with "timestep too small" where a
* slow edge inside the comparator crossed an inverter's threshold, and the same runs pass with trap.
.option method=trap
* KLU, as in the cal bench, for the extracted replica
.option klu

.control
save v(comp) v(xdut.node) v(xdut.tap) v(xdut.hold) v(xdut.oxb) v(xdut.otb) i(vsup)

* Search on v(node) - v(tap) at the sampling instant. Each trial aims at the middle of the bracket
* (within the reach), with the current from the slope of d against the bench current, in which the
* node is linear.
let half = supply/2
let have_low = 0
let have_high = 0
let low_d = 0
let high_d = 0
let last_d = 0
let last_i = 0
let current = first_current
let trial_end = start + 21*period
let stop_at = finish + idle
let round = 1
let decision_ns = 0
let slope = guess

* Each trial ends with a pause, a little after its end, in which the bench current is set for the
* next one.
let pause_at = trial_end + 2n
stop when time gt $&pause_at
tran 0.5n $&stop_at 0 5n
while round <= trials
  * sampling instant and decision of this trial
  let strobe_at = trial_end - period
  meas tran sampled when v(xdut.hold)=$&half rise=1 td=$&strobe_at
  meas tran node_v find v(xdut.node) at=$&sampled
  meas tran tap_v find v(xdut.tap) at=$&sampled
  meas tran comp_v find v(comp) at=$&trial_end
  meas tran high_v find v(xdut.otb) at=$&trial_end
  meas tran low_v find v(xdut.oxb) at=$&trial_end
  let d = node_v - tap_v
  let above = comp_v gt half
  if (high_v gt half) ne above or (low_v gt half) eq above
    echo "error: the latch and comp disagree at the end of trial $&round"
  end

  * decision time, from the strobe's edge to the latch's output
  if above
    meas tran decided when v(xdut.otb)=$&half rise=1 td=$&strobe_at
  else
    meas tran decided when v(xdut.oxb)=$&half rise=1 td=$&strobe_at
  end
  if (decided - strobe_at)*1e9 gt decision_ns
    let decision_ns = (decided - strobe_at)*1e9
  end

  * bracket, from the second trial on: the first follows en's rising edge, as in the logic
  if round gt 1
    if above
      if have_high eq 0 or d lt high_d
        let high_d = d
        let have_high = 1
      end
    else
      if have_low eq 0 or d gt low_d
        let low_d = d
        let have_low = 1
      end
    end
  end

  * Next current, from the slope of the last two trials when they lie far enough apart to give it:
  * 0.2 mV, and 1 mV from the first trial, whose node may sit a little apart from the rest.
  let apart = 0.2m
  if round eq 2
    let apart = 1m
  end
  if round gt 1 and abs(d - last_d) gt apart and abs(current - last_i) gt 1p
    if (d - last_d)/(current - last_i) gt 0
      let slope = (d - last_d)/(current - last_i)
    end
  end
  let bottom = -reach
  let top = reach
  if have_low and low_d gt bottom
    let bottom = low_d
  end
  if have_high and high_d lt top
    let top = high_d
  end
  let last_d = d
  let last_i = current
  let current = current + ((bottom + top)/2 - d)/slope
  alter ibench dc=$&current

  let round = round + 1
  let trial_end = trial_end + 21*period
  let pause_at = trial_end + 2n
  delete all
  if round le trials
    stop when time gt $&pause_at
  end
  resume
end

let width = high_d - low_d
if have_low and have_high and width gt 0 and width le 50u
  let offset_mv = (high_d + low_d)/2*1000
  print offset_mv
else
  echo "error: the search found no change of decision to within 0.05 mV"
end
print decision_ns

* supply current with en low, once the block has settled
let idle_from = finish + idle/2
meas tran idle_a avg i(vsup) from=$&idle_from to=$&stop_at
let replica_ua = -idle_a*1e6
print replica_ua
.endc
.end
