* stability_held: closed-loop stable, although the open loop at the probe has a right-half-plane pole
* Differential: the two-pole amplifier of loop_macromodel (A0 = 1000, beta = 0.5, poles at 10 kHz and
* 30 MHz, Ro = 2k per side) drives a load of 10k and 10 pF per side that holds a positive loop of its
* own, as OTA1's output does in the filter: a gain of 4 with a pole at 1 MHz, back through Rf = 2k.
* With the amplifier's output held still, that load has a pole at +0.74 MHz. The outer loop holds
* it: the closed-loop poles are the roots of (Go + GL + Gf + s Cb) P1 P2 P3 + Go A0 beta P3
* - Gf k P1 P2 with Pn = 1 + s / wn, the least damped at 1.58 MHz with a damping of 0.43.
* Common mode: A0 = 300, beta = 1, poles at 1 kHz and 100 kHz, Ro = RL = 1k: closed-loop poles at
* the roots of 2 P1 P2 + 300, damping 0.41.

* differential loop
einp inp 0 bp 0 0.5
einn inn 0 bn 0 0.5
eerror error 0 inp inn -1000
rpole1 error pole1 1k
cpole1 pole1 0 15.9155n
epole1 buffer1 0 pole1 0 1
rpole2 buffer1 pole2 1k
cpole2 pole2 0 5.30516p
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

* common-mode loop
ecmerror cmerror 0 cmb 0 -300
rcmpole1 cmerror cmpole1 1k
ccmpole1 cmpole1 0 159.155n
ecmpole1 cmbuffer1 0 cmpole1 0 1
rcmpole2 cmbuffer1 cmpole2 1k
ccmpole2 cmpole2 0 1.59155n
ecmdrive cmdrive 0 cmpole2 0 1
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
