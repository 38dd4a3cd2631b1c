* plan_nmos_driver: the planned NMOS second stage sets the input pair's drain at its own Vgs
* The pair is this OTA's, at its tail current, with the gates at the planned lift. The driver
* is sized for gm2 near 3 mS at 250 uA. Run by 'make plan-case'.
.include header.sp

vgate gate 0 {vg}
itail tail 0 110u
xm1 drain gate tail 0 sg13_lv_nmos w=64u l=2u ng=8
xm2 drain gate tail 0 sg13_lv_nmos w=64u l=2u ng=8

* the driver as a diode at its current gives the pair's drain voltage
idriver 0 driver 250u
xm6 driver driver 0 0 sg13_lv_nmos w=40u l=0.5u ng=8
vdrain drain driver 0

.control
op
let pair_vds = v(drain)-v(tail)
print pair_vds
show n.xm1.nsg13_lv_nmos : vdss gm
.endc
.end
