* core_macromodel: an integrator around a two-pole OTA of known gain, probed as the core bench probes the core
* A = 1e5 with poles at 2 kHz and 20 MHz, ideal outputs, Rin = 10k, C = 5 pF and 1k of load per side.

* OTA: outp follows vgp
eerror error 0 vgp vgn 1e5
rpole1 error pole1 1k
cpole1 pole1 0 79.5775n
ebuffer buffer 0 pole1 0 1
rpole2 buffer pole2 1k
cpole2 pole2 0 7.95775p
edrivep drivep 0 pole2 0 0.5
edriven driven 0 pole2 0 -0.5

* integrator and loads
vsource source 0 0
rinp source vgn 10k
rinn source vgp 10k
cp vgn outp 5p
cn vgp outn 5p
vprobep drivep outp dc 0 ac 0.5
vproben driven outn dc 0 ac 0.5 180
rloadp outp 0 1k
rloadn outn 0 1k

.control
ac dec 40 100k 100meg
wrdata core_gain.txt v(drivep) v(driven) v(vgp) v(vgn)
.endc
.end
