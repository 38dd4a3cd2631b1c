* cal_block_standin: khafil_cal as ideal parts, whose comparator has a known offset
* The node charges through 127 kOhm into 5 pF while en is high and sits at vss while dischg is high.
* It stops charging when the strobe rises, so that the sample does not hang on the instant.
* The tap is a divider from vdd, which alone draws current when en is low. The comparator takes
* v(node) - v(tap) - offset when hold rises with the strobe, about 2.3 ns after the strobe's edge
* starts, and the latch's outputs (otb, oxb) and comp show it until hold falls. comp_stuck = 1 holds
* comp low whatever the latch decides.

.subckt khafil_cal en dischg strobe r0 r1 r2 r3 r4 comp vdd vss offset=0 comp_stuck=0

* node
btop top vss v=v(strobe, vss) > v(vdd, vss)/2 ? v(node, vss) : (v(en, vss) > v(vdd, vss)/2 ? v(vdd, vss) : 0)
rstring top node 127k
cnode node vss 5p
sdischarge node vss dischg vss switch_on_high
.model switch_on_high sw vt=0.6 vh=0.01 ron=100 roff=1e13

* tap
rupper vdd tap 52k
rlower tap vss 96k

* hold: the strobe through two RC sections, so that ngspice follows its edge in small steps
cstrobe strobe vss 0.5p
rhold strobe hold 1k
chold hold vss 1p

* comparator: the sample follows the difference through 1 S until hold crosses vdd/2
bdifference difference vss v=v(node, tap) - offset
btrack difference held i=v(difference, held)*(1 - tanh((v(hold, vss) - v(vdd, vss)/2)/0.005))/2
cheld held vss 1p
botb otb vss v=v(hold, vss) > v(vdd, vss)/2 ? (v(held, vss) > 0 ? v(vdd, vss) : 0) : 0
boxb oxb vss v=v(hold, vss) > v(vdd, vss)/2 ? (v(held, vss) > 0 ? 0 : v(vdd, vss)) : 0
bcomp comp vss v=comp_stuck > 0.5 ? 0 : v(otb, vss)
.ends khafil_cal

* the logic's input buffer, as two ideal inverters
.subckt khafil_cal_ctrl_buffer a y vdd vss
bmid mid vss v=v(a, vss) > v(vdd, vss)/2 ? 0 : v(vdd, vss)
cmid mid vss 1f
by y vss v=v(mid, vss) > v(vdd, vss)/2 ? 0 : v(vdd, vss)
.ends khafil_cal_ctrl_buffer
