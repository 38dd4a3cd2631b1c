* khafil cal: calibrate, then three tones through the filter at the calibrated code
.include benches/fixture.sp
.include spice/khafil_cal_ctrl.sp
.include spice/khafil_lpf_cal.sp

.model khafil_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khafil_cal_ctrl"]

* The trim pins hold code 0, which the arrays must not see while cal_en is high.
.param code=0

* 25 MHz reference clock, reset, start and enable from 1.2 V drivers through 1 kOhm, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 300n 0 301n {vdd} 381n {vdd} 382n 0)
rstart start_source cal_start 1k
ven en_source 0 {vdd}
ren en_source cal_en 1k

* tones of 50 mVpd each at 0.25, 1.5 and 2.5 MHz from 6 us
.param tone=25m start=6u
vinp1 in_source_p tone_p1 sin(0 {tone} 250k {start})
vinp2 tone_p1 tone_p2 sin(0 {tone} 1.5meg {start})
vinp3 tone_p2 0 sin(0.54 {tone} 2.5meg {start})
vinn1 in_source_n tone_n1 sin(0 {-tone} 250k {start})
vinn2 tone_n1 tone_n2 sin(0 {-tone} 1.5meg {start})
vinn3 tone_n2 0 sin(0.54 {-tone} 2.5meg {start})

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 cal_en cal_start clk rst_n cal_done vdd 0
+ khafil_lpf_cal

.control
save outp outn in_source_p in_source_n cal_done
+ xdut.xlpf.xc1p.tb0 xdut.xlpf.xc1p.tb1 xdut.xlpf.xc1p.tb2 xdut.xlpf.xc1p.tb3
+ xdut.xlpf.xc2n.tb0 xdut.xlpf.xc2n.tb1 xdut.xlpf.xc2n.tb2 xdut.xlpf.xc2n.tb3
+ xdut.r0 xdut.r1 xdut.r2 xdut.r3 xdut.r4 xdut.dischg xdut.strobe @n.xdut.xcal.xmh.nsg13_lv_pmos[ids]
tran 2n 12u 0 2n

* Calibration time, and the replica's current once it is done: all of khafil_cal that draws a
* static current hangs from its header xmh. 0.6 V lies between the logic thresholds at every
* supply.
meas tran done_at when v(cal_done)=0.6 rise=1
let cal_time_us = (done_at-300n)*1e6
meas tran header_current avg @n.xdut.xcal.xmh.nsg13_lv_pmos[ids] from=6u to=12u
let replica_ua = abs(header_current)*1e6
print cal_time_us replica_ua

* each trial's charge, from dischg falling to the strobe, as the replica's pins receive them
let charge_ns_min = 1e9
let charge_ns_max = 0
foreach trial 1 2 3 4 5
  meas tran released when v(xdut.dischg)=0.6 fall=$trial
  meas tran strobed when v(xdut.strobe)=0.6 rise=$trial
  let charge = (strobed-released)*1e9
  if charge < charge_ns_min
    let charge_ns_min = charge
  end
  if charge > charge_ns_max
    let charge_ns_max = charge
  end
end
print charge_ns_min charge_ns_max

* the replica's code, and the filter's as two of the arrays' switch gates receive it (a gate low
* is a unit switched in)
let weight = 1
let replica_code = 0
foreach bit 0 1 2 3 4
  meas tran level find v(xdut.r$bit) at=6u
  if level > 0.6
    let replica_code = replica_code + weight
  end
  let weight = weight * 2
end
let weight = 1
let code_first = 0
let code_last = 0
foreach bit 0 1 2 3
  meas tran gate_first find v(xdut.xlpf.xc1p.tb$bit) at=6u
  meas tran gate_last find v(xdut.xlpf.xc2n.tb$bit) at=12u
  if gate_first < 0.6
    let code_first = code_first + weight
  end
  if gate_last < 0.6
    let code_last = code_last + weight
  end
  let weight = weight * 2
end
print replica_code code_first code_last

linearize
let source = v(in_source_p)-v(in_source_n)
let output = v(outp)-v(outn)
wrdata cal_tones.txt source output
.endc
.end
