* khafil_lpf: 2 MHz fully differential Tow-Thomas low-pass filter
.subckt khafil_lpf inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd vss

xbias ibias ibt1 ibs1 ibt2 ibs2 vdd vss khafil_bias

* lossy integrator
xcore1 vg1p vg1n o1p o1n vcm ibt1 ibs1 vdd vss khafil_core
xc1p vg1n o1p trim0 trim1 trim2 trim3 vdd vss khafil_trim
xc1n vg1p o1n trim0 trim1 trim2 trim3 vdd vss khafil_trim

* lossless integrator
xcore2 vg2p vg2n outp outn vcm ibt2 ibs2 vdd vss khafil_core
xc2p vg2n outp trim0 trim1 trim2 trim3 vdd vss khafil_trim
xc2n vg2p outn trim0 trim1 trim2 trim3 vdd vss khafil_trim

* Rin, R2, R3, RQ and the lift resistors of both sides. Rin = R3 for unity DC gain, and the
* lift holds the virtual grounds near 0.62 V at 1.2 V.
xrnet inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd vss khafil_rnet

* estimated wire loads between the leaves
cw_vg1p vg1p vss 20f
cw_vg1n vg1n vss 20f
cw_vg2p vg2p vss 20f
cw_vg2n vg2n vss 20f
cw_o1p o1p vss 30f
cw_o1n o1n vss 30f
cw_outp outp vss 30f
cw_outn outn vss 30f
.ends khafil_lpf
