* khafil cal: calibrate under three tones, then switch the calibrated code in with cal_en
.include benches/fixture.sp
.include spice/khafil_cal_ctrl.sp
.include spice/khafil_lpf_cal.sp

.model khafil_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khafil_cal_ctrl"]

* The trim pins hold 0000 through the search, so that raising cal_en switches in every unit of
* the calibrated code at once, under signal. With step=1 cal_en stays low, no search runs, and
* the pins step from 0000 to 1111 at the same moment instead.
.param code=0 step=0 edge=5u

* 25 MHz reference clock, reset, start and enable from 1.2 V drivers through 1 kOhm, 1 ns edges.
* The clock stops after 120 cycles (4.82 us), once the search is done and before cal_en rises.
* The logic holds its code without it, and the run takes about 16% less time without the edges.
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 19n 40n 120)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 300n 0 301n {vdd*(1-step)} 381n {vdd*(1-step)} 382n 0)
rstart start_source cal_start 1k
ven en_source 0 pwl(0 0 {edge} 0 {edge+1n} {vdd*(1-step)})
ren en_source cal_en 1k

* The step sits in series with the fixture's trim drivers, which keep their 1 kOhm.
vstep0 pin0 trim0 pwl(0 0 {edge} 0 {edge+1n} {vdd*step})
vstep1 pin1 trim1 pwl(0 0 {edge} 0 {edge+1n} {vdd*step})
vstep2 pin2 trim2 pwl(0 0 {edge} 0 {edge+1n} {vdd*step})
vstep3 pin3 trim3 pwl(0 0 {edge} 0 {edge+1n} {vdd*step})

* tones of 50 mVpd each at 0.5, 1.5 and 2.5 MHz, whole periods in every 2 us
.param tone=25m
vinp1 in_source_p tone_p1 sin(0 {tone} 500k)
vinp2 tone_p1 tone_p2 sin(0 {tone} 1.5meg)
vinp3 tone_p2 0 sin(0.54 {tone} 2.5meg)
vinn1 in_source_n tone_n1 sin(0 {-tone} 500k)
vinn2 tone_n1 tone_n2 sin(0 {-tone} 1.5meg)
vinn3 tone_n2 0 sin(0.54 {-tone} 2.5meg)

xdut inp inn outp outn vcm ibias pin0 pin1 pin2 pin3 cal_en cal_start clk rst_n cal_done vdd 0
+ khafil_lpf_cal

* The header's current through a replica of xmh, which copies its terminal voltages through ideal
* sources, since the extracted replica renumbers its devices but keeps its nets
.subckt replica_header d g s b
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w=40u l=0.5u ng=8
.ends replica_header
xheader xdut.xcal.top xdut.xcal.enb vdd vdd replica_header

* KLU: with the extracted replica and arrays the default sparse solver took about 15 CPU-minutes
* at ff_cold, and KLU 1.5 with the same figures
.option klu

.control
save outp outn in_source_p in_source_n vdd cal_start cal_done cal_en pin3
+ xdut.xlpf.xc1p.tb0 xdut.xlpf.xc1p.tb1 xdut.xlpf.xc1p.tb2 xdut.xlpf.xc1p.tb3
+ xdut.xlpf.xc2n.tb0 xdut.xlpf.xc2n.tb1 xdut.xlpf.xc2n.tb2 xdut.xlpf.xc2n.tb3
+ xdut.r0 xdut.r1 xdut.r2 xdut.r3 xdut.r4 xdut.dischg xdut.strobe @n.xheader.xm.nsg13_lv_pmos[ids]
tran 2n 9u 0 2n

* Edges and levels are taken from the simulator's own time points, since the 2 ns grid below
* would blur the logic's sub-nanosecond edges by up to a nanosecond.
wrdata cal_logic.txt v(vdd) v(cal_start) v(cal_done) v(cal_en) v(pin3) v(xdut.dischg) v(xdut.strobe)
+ v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4)
+ v(xdut.xlpf.xc1p.tb0) v(xdut.xlpf.xc1p.tb1) v(xdut.xlpf.xc1p.tb2) v(xdut.xlpf.xc1p.tb3)
+ v(xdut.xlpf.xc2n.tb0) v(xdut.xlpf.xc2n.tb1) v(xdut.xlpf.xc2n.tb2) v(xdut.xlpf.xc2n.tb3)

* all of khafil_cal that draws a static current hangs from its header xmh
linearize
let source = v(in_source_p)-v(in_source_n)
let header = @n.xheader.xm.nsg13_lv_pmos[ids]
wrdata cal_tones.txt source v(outp) v(outn) header
.endc
.end
