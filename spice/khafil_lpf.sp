* khafil_lpf: 2 MHz fully differential Tow-Thomas low-pass filter
.subckt khafil_lpf inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd vss

xbias ibias ibt1 ibs1 ibt2 ibs2 vdd vss khafil_bias

* lossy integrator
xcore1 vg1p vg1n o1p o1n vcm ibt1 ibs1 vdd vss khafil_core
xc1p vg1n o1p trim0 trim1 trim2 trim3 vdd vss khafil_trim
xc1n vg1p o1n trim0 trim1 trim2 trim3 vdd vss khafil_trim
xrqp o1p vg1n vss rppd w=2u l=82.9u
xrqn o1n vg1p vss rppd w=2u l=82.9u

* lossless integrator
xcore2 vg2p vg2n outp outn vcm ibt2 ibs2 vdd vss khafil_core
xc2p vg2n outp trim0 trim1 trim2 trim3 vdd vss khafil_trim
xc2n vg2p outn trim0 trim1 trim2 trim3 vdd vss khafil_trim
xr2p o1p vg2n vss rppd w=2u l=122.2u
xr2n o1n vg2p vss rppd w=2u l=122.2u

* input and outer loop, Rin = R3 for unity DC gain
xrinp inp vg1n vss rppd w=2u l=122.2u
xrinn inn vg1p vss rppd w=2u l=122.2u
xr3p outn vg1n vss rppd w=2u l=122.2u
xr3n outp vg1p vss rppd w=2u l=122.2u

* lift: virtual grounds to 0.62 V at 1.2 V
xrl1p vdd vg1n vss rppd w=2u l=255.1u
xrl1n vdd vg1p vss rppd w=2u l=255.1u
xrl2p vdd vg2n vss rppd w=2u l=886.6u
xrl2n vdd vg2p vss rppd w=2u l=886.6u

* estimated wire loads
cw_vg1p vg1p vss 20f
cw_vg1n vg1n vss 20f
cw_vg2p vg2p vss 20f
cw_vg2n vg2n vss 20f
cw_o1p o1p vss 30f
cw_o1n o1n vss 30f
cw_outp outp vss 30f
cw_outn outn vss 30f
.ends khafil_lpf
