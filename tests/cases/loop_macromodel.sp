* loop_macromodel: two-pole loops with a known loop gain, probed as the loop bench probes the filter
* The differential loop has A0 = 1000, beta = 0.5, poles at 10 kHz and 3 MHz, Ro = 2k and RL = 10k
* per side. The common-mode loop has A0 = 300, beta = 1, poles at 1 kHz and 1 MHz, Ro = 1k, RL = 1k.

* differential loop
einp inp 0 bp 0 0.5
einn inn 0 bn 0 0.5
eerror error 0 inp inn -1000
rpole1 error pole1 1k
cpole1 pole1 0 15.9155n
epole1 buffer1 0 pole1 0 1
rpole2 buffer1 pole2 1k
cpole2 pole2 0 53.0516p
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

* common-mode loop
ecmerror cmerror 0 cmb 0 -300
rcmpole1 cmerror cmpole1 1k
ccmpole1 cmpole1 0 159.155n
ecmpole1 cmbuffer1 0 cmpole1 0 1
rcmpole2 cmbuffer1 cmpole2 1k
ccmpole2 cmpole2 0 159.155p
ecmdrive cmdrive 0 cmpole2 0 1
rcmout cmdrive cma 1k
vprobec cma cmb dc 0 ac 0
iprobec 0 cmb dc 0 ac 0
rcmload cmb 0 1k

.control
alter vprobep acmag = 0.5
alter vproben acmag = -0.5
ac dec 40 100 1g
wrdata loop_c0_ota1_dm_v.txt v(ap) v(an) v(bp) v(bn) i(vprobep) i(vproben) v(inp) v(inn)
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = -0.5
ac dec 40 100 1g
wrdata loop_c0_ota1_dm_i.txt v(ap) v(an) v(bp) v(bn) i(vprobep) i(vproben) v(inp) v(inn)
alter vprobec acmag = 1
ac dec 40 100 1g
wrdata loop_c0_ota1_cm_v.txt v(cma) v(cmb) i(vprobec)
alter vprobec acmag = 0
alter iprobec acmag = 1
ac dec 40 100 1g
wrdata loop_c0_ota1_cm_i.txt v(cma) v(cmb) i(vprobec)
.endc
.end
