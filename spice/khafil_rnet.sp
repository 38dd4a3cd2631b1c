* khafil_rnet: the filter's rppd network, both sides, as straight units 2 um wide
.subckt khafil_rnet inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd vss

* input, outer loop and lossless integrator, one network unit each
xrinp inp vg1n vss rppd w=2u l=122.2u
xrinn inn vg1p vss rppd w=2u l=122.2u
xr3p outn vg1n vss rppd w=2u l=122.2u
xr3n outp vg1p vss rppd w=2u l=122.2u
xr2p o1p vg2n vss rppd w=2u l=122.2u
xr2n o1n vg2p vss rppd w=2u l=122.2u

* damping of the lossy integrator
xrqp o1p vg1n vss rppd w=2u l=82.9u
xrqn o1n vg1p vss rppd w=2u l=82.9u

* Lift resistors of 255.1 and 886.6 um, split into units of the array's height. Each unit adds
* the contact resistance of its two heads (35 Ohm, worth 0.27 um of body), so the units are cut
* short by that much for each unit beyond the first, which keeps both within 0.001% of the single
* resistor at tt.
xrl1p1 vdd l1p vss rppd w=2u l=127.415u
xrl1p2 l1p vg1n vss rppd w=2u l=127.415u
xrl1n1 vdd l1n vss rppd w=2u l=127.415u
xrl1n2 l1n vg1p vss rppd w=2u l=127.415u

xrl2p1 vdd l2p1 vss rppd w=2u l=126.425u
xrl2p2 l2p1 l2p2 vss rppd w=2u l=126.425u
xrl2p3 l2p2 l2p3 vss rppd w=2u l=126.425u
xrl2p4 l2p3 l2p4 vss rppd w=2u l=126.425u
xrl2p5 l2p4 l2p5 vss rppd w=2u l=126.425u
xrl2p6 l2p5 l2p6 vss rppd w=2u l=126.425u
xrl2p7 l2p6 vg2n vss rppd w=2u l=126.425u
xrl2n1 vdd l2n1 vss rppd w=2u l=126.425u
xrl2n2 l2n1 l2n2 vss rppd w=2u l=126.425u
xrl2n3 l2n2 l2n3 vss rppd w=2u l=126.425u
xrl2n4 l2n3 l2n4 vss rppd w=2u l=126.425u
xrl2n5 l2n4 l2n5 vss rppd w=2u l=126.425u
xrl2n6 l2n5 l2n6 vss rppd w=2u l=126.425u
xrl2n7 l2n6 vg2p vss rppd w=2u l=126.425u
.ends khafil_rnet
