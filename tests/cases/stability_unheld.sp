* stability_unheld: closed-loop unstable
* Differential: the circuit of stability_held with the amplifier's second pole at 1.5 MHz in place
* of 30 MHz, too slow to hold the load's own positive loop: the least damped closed-loop poles are a
* pair at 1.59 MHz in the right half-plane, damping -0.19.
* Common mode: a positive loop, the listed miss of the phase margin: A0 = +20000, beta = 1, poles
* at 1, 10 and 100 kHz, Ro = RL = 1k, a loop gain of -10000 at the probe. The closed-loop poles are
* the roots of P1 P2 P3 - 10000, one of them real at +182.6 kHz.

* differential loop
einp inp 0 bp 0 0.5
einn inn 0 bn 0 0.5
eerror error 0 inp inn -1000
rpole1 error pole1 1k
cpole1 pole1 0 15.9155n
epole1 buffer1 0 pole1 0 1
rpole2 buffer1 pole2 1k
cpole2 pole2 0 106.103p
edrivep drivep 0 pole2 0 0.5
edriven driven 0 pole2 0 -0.5
routp drivep ap 2k
routn driven an 2k
vprobep ap bp dc 0 ac 0
vproben an bn dc 0 ac 0
iprobep 0 bp dc 0 ac 0
iproben 0 bn dc 0 ac 0
rloadp bp 0 10k
rloadn bn 0 10k
cloadp bp 0 10p
cloadn bn 0 10p
* the load's own positive loop
einnerp innerp 0 bp 0 4
einnern innern 0 bn 0 4
rinnerp innerp innerpolep 1k
rinnern innern innerpolen 1k
cinnerp innerpolep 0 159.155p
cinnern innerpolen 0 159.155p
ebackp backp 0 innerpolep 0 1
ebackn backn 0 innerpolen 0 1
rbackp backp bp 2k
rbackn backn bn 2k

* common-mode loop, positive
ecmerror cmerror 0 cmb 0 20000
rcmpole1 cmerror cmpole1 1k
ccmpole1 cmpole1 0 159.155n
ecmpole1 cmbuffer1 0 cmpole1 0 1
rcmpole2 cmbuffer1 cmpole2 1k
ccmpole2 cmpole2 0 15.9155n
ecmpole2 cmbuffer2 0 cmpole2 0 1
rcmpole3 cmbuffer2 cmpole3 1k
ccmpole3 cmpole3 0 1.59155n
ecmdrive cmdrive 0 cmpole3 0 1
rcmout cmdrive cma 1k
vprobec cma cmb dc 0 ac 0
iprobec 0 cmb dc 0 ac 0
rcmload cmb 0 1k

.control
alter vprobep acmag = 0.5
alter vproben acmag = -0.5
ac dec 40 1k 1g
wrdata loop_c0_ota1_dm_v.txt v(ap) v(an) v(bp) v(bn) i(vprobep) i(vproben) v(inp) v(inn)
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = -0.5
ac dec 40 1k 1g
wrdata loop_c0_ota1_dm_i.txt v(ap) v(an) v(bp) v(bn) i(vprobep) i(vproben) v(inp) v(inn)
alter vprobec acmag = 1
ac dec 40 1k 1g
wrdata loop_c0_ota1_cm_v.txt v(cma) v(cmb) i(vprobec)
alter vprobec acmag = 0
alter iprobec acmag = 1
ac dec 40 1k 1g
wrdata loop_c0_ota1_cm_i.txt v(cma) v(cmb) i(vprobec)
.endc
.end
