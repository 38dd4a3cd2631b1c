* khafil headroom: least vds - vdsat of each device group over a period of a full-scale sine, code 7
.include benches/fixture.sp

* 0.84 Vppd in, so that the output holds at least 0.8 Vppd with the passband droop
vinp in_source_p 0 sin(0.54 0.21 400k)
vinn in_source_n 0 sin(0.54 -0.21 400k)

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* Replicas: each copies one device's terminal voltages, through ideal sources that load nothing,
* so that its own operating point gives vds and vdsat by name on the extracted core too.
.subckt replica_nmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}
.ends replica_nmos
.subckt replica_pmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng}
.ends replica_pmos

* one replica of each signal-path device of both cores, and the margins: written by benches/run.py
.include headroom_replicas.sp
.end
