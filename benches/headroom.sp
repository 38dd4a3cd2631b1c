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

* core 1
xtail1 xdut.xcore1.xota.tail xdut.ibt1 0 0 replica_nmos w=88u l=2u ng=22
xpairp1 xdut.xcore1.xota.x1p xdut.vg1p xdut.xcore1.xota.tail 0 replica_nmos w=64u l=2u ng=8
xpairn1 xdut.xcore1.xota.x1n xdut.vg1n xdut.xcore1.xota.tail 0 replica_nmos w=64u l=2u ng=8
xloadp1 xdut.xcore1.xota.x1p xdut.xcore1.cmc vdd vdd replica_pmos w=66u l=1u ng=11
xloadn1 xdut.xcore1.xota.x1n xdut.xcore1.cmc vdd vdd replica_pmos w=66u l=1u ng=11
xdriverp1 xdut.o1p xdut.xcore1.xota.x1p vdd vdd replica_pmos w=132u l=0.5u ng=12
xdrivern1 xdut.o1n xdut.xcore1.xota.x1n vdd vdd replica_pmos w=132u l=0.5u ng=12
xsinkp1 xdut.o1p xdut.ibs1 0 0 replica_nmos w=60u l=1u ng=30
xsinkn1 xdut.o1n xdut.ibs1 0 0 replica_nmos w=60u l=1u ng=30
xddatailp1 xdut.xcore1.xcmfb.ta xdut.ibt1 0 0 replica_nmos w=32u l=2u ng=8
xddatailn1 xdut.xcore1.xcmfb.tb xdut.ibt1 0 0 replica_nmos w=32u l=2u ng=8
xsensep1 xdut.xcore1.cmc xdut.xcore1.xcmfb.sp xdut.xcore1.xcmfb.ta 0 replica_nmos w=16u l=2u ng=4
xsensen1 xdut.xcore1.cmc xdut.xcore1.xcmfb.sn xdut.xcore1.xcmfb.tb 0 replica_nmos w=16u l=2u ng=4
xrefp1 xdut.xcore1.xcmfb.nr xdut.xcore1.xcmfb.sr xdut.xcore1.xcmfb.ta 0 replica_nmos w=16u l=2u ng=4
xrefn1 xdut.xcore1.xcmfb.nr xdut.xcore1.xcmfb.sr xdut.xcore1.xcmfb.tb 0 replica_nmos w=16u l=2u ng=4

* core 2
xtail2 xdut.xcore2.xota.tail xdut.ibt2 0 0 replica_nmos w=88u l=2u ng=22
xpairp2 xdut.xcore2.xota.x1p xdut.vg2p xdut.xcore2.xota.tail 0 replica_nmos w=64u l=2u ng=8
xpairn2 xdut.xcore2.xota.x1n xdut.vg2n xdut.xcore2.xota.tail 0 replica_nmos w=64u l=2u ng=8
xloadp2 xdut.xcore2.xota.x1p xdut.xcore2.cmc vdd vdd replica_pmos w=66u l=1u ng=11
xloadn2 xdut.xcore2.xota.x1n xdut.xcore2.cmc vdd vdd replica_pmos w=66u l=1u ng=11
xdriverp2 outp xdut.xcore2.xota.x1p vdd vdd replica_pmos w=132u l=0.5u ng=12
xdrivern2 outn xdut.xcore2.xota.x1n vdd vdd replica_pmos w=132u l=0.5u ng=12
xsinkp2 outp xdut.ibs2 0 0 replica_nmos w=60u l=1u ng=30
xsinkn2 outn xdut.ibs2 0 0 replica_nmos w=60u l=1u ng=30
xddatailp2 xdut.xcore2.xcmfb.ta xdut.ibt2 0 0 replica_nmos w=32u l=2u ng=8
xddatailn2 xdut.xcore2.xcmfb.tb xdut.ibt2 0 0 replica_nmos w=32u l=2u ng=8
xsensep2 xdut.xcore2.cmc xdut.xcore2.xcmfb.sp xdut.xcore2.xcmfb.ta 0 replica_nmos w=16u l=2u ng=4
xsensen2 xdut.xcore2.cmc xdut.xcore2.xcmfb.sn xdut.xcore2.xcmfb.tb 0 replica_nmos w=16u l=2u ng=4
xrefp2 xdut.xcore2.xcmfb.nr xdut.xcore2.xcmfb.sr xdut.xcore2.xcmfb.ta 0 replica_nmos w=16u l=2u ng=4
xrefn2 xdut.xcore2.xcmfb.nr xdut.xcore2.xcmfb.sr xdut.xcore2.xcmfb.tb 0 replica_nmos w=16u l=2u ng=4

.control
save outp outn @n.xtail1.xm.nsg13_lv_nmos[vds] @n.xtail1.xm.nsg13_lv_nmos[vdss] @n.xtail2.xm.nsg13_lv_nmos[vds] @n.xtail2.xm.nsg13_lv_nmos[vdss]
save @n.xpairp1.xm.nsg13_lv_nmos[vds] @n.xpairp1.xm.nsg13_lv_nmos[vdss] @n.xpairp2.xm.nsg13_lv_nmos[vds] @n.xpairp2.xm.nsg13_lv_nmos[vdss]
save @n.xpairn1.xm.nsg13_lv_nmos[vds] @n.xpairn1.xm.nsg13_lv_nmos[vdss] @n.xpairn2.xm.nsg13_lv_nmos[vds] @n.xpairn2.xm.nsg13_lv_nmos[vdss]
save @n.xloadp1.xm.nsg13_lv_pmos[vds] @n.xloadp1.xm.nsg13_lv_pmos[vdss] @n.xloadp2.xm.nsg13_lv_pmos[vds] @n.xloadp2.xm.nsg13_lv_pmos[vdss]
save @n.xloadn1.xm.nsg13_lv_pmos[vds] @n.xloadn1.xm.nsg13_lv_pmos[vdss] @n.xloadn2.xm.nsg13_lv_pmos[vds] @n.xloadn2.xm.nsg13_lv_pmos[vdss]
save @n.xdriverp1.xm.nsg13_lv_pmos[vds] @n.xdriverp1.xm.nsg13_lv_pmos[vdss] @n.xdriverp2.xm.nsg13_lv_pmos[vds] @n.xdriverp2.xm.nsg13_lv_pmos[vdss]
save @n.xdrivern1.xm.nsg13_lv_pmos[vds] @n.xdrivern1.xm.nsg13_lv_pmos[vdss] @n.xdrivern2.xm.nsg13_lv_pmos[vds] @n.xdrivern2.xm.nsg13_lv_pmos[vdss]
save @n.xsinkp1.xm.nsg13_lv_nmos[vds] @n.xsinkp1.xm.nsg13_lv_nmos[vdss] @n.xsinkp2.xm.nsg13_lv_nmos[vds] @n.xsinkp2.xm.nsg13_lv_nmos[vdss]
save @n.xsinkn1.xm.nsg13_lv_nmos[vds] @n.xsinkn1.xm.nsg13_lv_nmos[vdss] @n.xsinkn2.xm.nsg13_lv_nmos[vds] @n.xsinkn2.xm.nsg13_lv_nmos[vdss]
save @n.xddatailp1.xm.nsg13_lv_nmos[vds] @n.xddatailp1.xm.nsg13_lv_nmos[vdss] @n.xddatailp2.xm.nsg13_lv_nmos[vds] @n.xddatailp2.xm.nsg13_lv_nmos[vdss]
save @n.xddatailn1.xm.nsg13_lv_nmos[vds] @n.xddatailn1.xm.nsg13_lv_nmos[vdss] @n.xddatailn2.xm.nsg13_lv_nmos[vds] @n.xddatailn2.xm.nsg13_lv_nmos[vdss]
save @n.xsensep1.xm.nsg13_lv_nmos[vds] @n.xsensep1.xm.nsg13_lv_nmos[vdss] @n.xsensep2.xm.nsg13_lv_nmos[vds] @n.xsensep2.xm.nsg13_lv_nmos[vdss]
save @n.xsensen1.xm.nsg13_lv_nmos[vds] @n.xsensen1.xm.nsg13_lv_nmos[vdss] @n.xsensen2.xm.nsg13_lv_nmos[vds] @n.xsensen2.xm.nsg13_lv_nmos[vdss]
save @n.xrefp1.xm.nsg13_lv_nmos[vds] @n.xrefp1.xm.nsg13_lv_nmos[vdss] @n.xrefp2.xm.nsg13_lv_nmos[vds] @n.xrefp2.xm.nsg13_lv_nmos[vdss]
save @n.xrefn1.xm.nsg13_lv_nmos[vds] @n.xrefn1.xm.nsg13_lv_nmos[vdss] @n.xrefn2.xm.nsg13_lv_nmos[vds] @n.xrefn2.xm.nsg13_lv_nmos[vdss]
tran 2.5n 7.5u
* tail
let tail = abs(@n.xtail1.xm.nsg13_lv_nmos[vds])-abs(@n.xtail1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xtail2.xm.nsg13_lv_nmos[vds])-abs(@n.xtail2.xm.nsg13_lv_nmos[vdss])
let tail = (tail+margin-abs(tail-margin))/2
* pair
let pair = abs(@n.xpairp1.xm.nsg13_lv_nmos[vds])-abs(@n.xpairp1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xpairp2.xm.nsg13_lv_nmos[vds])-abs(@n.xpairp2.xm.nsg13_lv_nmos[vdss])
let pair = (pair+margin-abs(pair-margin))/2
let margin = abs(@n.xpairn1.xm.nsg13_lv_nmos[vds])-abs(@n.xpairn1.xm.nsg13_lv_nmos[vdss])
let pair = (pair+margin-abs(pair-margin))/2
let margin = abs(@n.xpairn2.xm.nsg13_lv_nmos[vds])-abs(@n.xpairn2.xm.nsg13_lv_nmos[vdss])
let pair = (pair+margin-abs(pair-margin))/2
* load
let load = abs(@n.xloadp1.xm.nsg13_lv_pmos[vds])-abs(@n.xloadp1.xm.nsg13_lv_pmos[vdss])
let margin = abs(@n.xloadp2.xm.nsg13_lv_pmos[vds])-abs(@n.xloadp2.xm.nsg13_lv_pmos[vdss])
let load = (load+margin-abs(load-margin))/2
let margin = abs(@n.xloadn1.xm.nsg13_lv_pmos[vds])-abs(@n.xloadn1.xm.nsg13_lv_pmos[vdss])
let load = (load+margin-abs(load-margin))/2
let margin = abs(@n.xloadn2.xm.nsg13_lv_pmos[vds])-abs(@n.xloadn2.xm.nsg13_lv_pmos[vdss])
let load = (load+margin-abs(load-margin))/2
* driver
let driver = abs(@n.xdriverp1.xm.nsg13_lv_pmos[vds])-abs(@n.xdriverp1.xm.nsg13_lv_pmos[vdss])
let margin = abs(@n.xdriverp2.xm.nsg13_lv_pmos[vds])-abs(@n.xdriverp2.xm.nsg13_lv_pmos[vdss])
let driver = (driver+margin-abs(driver-margin))/2
let margin = abs(@n.xdrivern1.xm.nsg13_lv_pmos[vds])-abs(@n.xdrivern1.xm.nsg13_lv_pmos[vdss])
let driver = (driver+margin-abs(driver-margin))/2
let margin = abs(@n.xdrivern2.xm.nsg13_lv_pmos[vds])-abs(@n.xdrivern2.xm.nsg13_lv_pmos[vdss])
let driver = (driver+margin-abs(driver-margin))/2
* sink
let sink = abs(@n.xsinkp1.xm.nsg13_lv_nmos[vds])-abs(@n.xsinkp1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xsinkp2.xm.nsg13_lv_nmos[vds])-abs(@n.xsinkp2.xm.nsg13_lv_nmos[vdss])
let sink = (sink+margin-abs(sink-margin))/2
let margin = abs(@n.xsinkn1.xm.nsg13_lv_nmos[vds])-abs(@n.xsinkn1.xm.nsg13_lv_nmos[vdss])
let sink = (sink+margin-abs(sink-margin))/2
let margin = abs(@n.xsinkn2.xm.nsg13_lv_nmos[vds])-abs(@n.xsinkn2.xm.nsg13_lv_nmos[vdss])
let sink = (sink+margin-abs(sink-margin))/2
* dda_tail
let dda_tail = abs(@n.xddatailp1.xm.nsg13_lv_nmos[vds])-abs(@n.xddatailp1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xddatailp2.xm.nsg13_lv_nmos[vds])-abs(@n.xddatailp2.xm.nsg13_lv_nmos[vdss])
let dda_tail = (dda_tail+margin-abs(dda_tail-margin))/2
let margin = abs(@n.xddatailn1.xm.nsg13_lv_nmos[vds])-abs(@n.xddatailn1.xm.nsg13_lv_nmos[vdss])
let dda_tail = (dda_tail+margin-abs(dda_tail-margin))/2
let margin = abs(@n.xddatailn2.xm.nsg13_lv_nmos[vds])-abs(@n.xddatailn2.xm.nsg13_lv_nmos[vdss])
let dda_tail = (dda_tail+margin-abs(dda_tail-margin))/2
* dda_sense
let dda_sense = abs(@n.xsensep1.xm.nsg13_lv_nmos[vds])-abs(@n.xsensep1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xsensep2.xm.nsg13_lv_nmos[vds])-abs(@n.xsensep2.xm.nsg13_lv_nmos[vdss])
let dda_sense = (dda_sense+margin-abs(dda_sense-margin))/2
let margin = abs(@n.xsensen1.xm.nsg13_lv_nmos[vds])-abs(@n.xsensen1.xm.nsg13_lv_nmos[vdss])
let dda_sense = (dda_sense+margin-abs(dda_sense-margin))/2
let margin = abs(@n.xsensen2.xm.nsg13_lv_nmos[vds])-abs(@n.xsensen2.xm.nsg13_lv_nmos[vdss])
let dda_sense = (dda_sense+margin-abs(dda_sense-margin))/2
* dda_ref
let dda_ref = abs(@n.xrefp1.xm.nsg13_lv_nmos[vds])-abs(@n.xrefp1.xm.nsg13_lv_nmos[vdss])
let margin = abs(@n.xrefp2.xm.nsg13_lv_nmos[vds])-abs(@n.xrefp2.xm.nsg13_lv_nmos[vdss])
let dda_ref = (dda_ref+margin-abs(dda_ref-margin))/2
let margin = abs(@n.xrefn1.xm.nsg13_lv_nmos[vds])-abs(@n.xrefn1.xm.nsg13_lv_nmos[vdss])
let dda_ref = (dda_ref+margin-abs(dda_ref-margin))/2
let margin = abs(@n.xrefn2.xm.nsg13_lv_nmos[vds])-abs(@n.xrefn2.xm.nsg13_lv_nmos[vdss])
let dda_ref = (dda_ref+margin-abs(dda_ref-margin))/2

meas tran least_tail min tail from=5u to=7.5u
let tail_mv = least_tail*1000
meas tran least_pair min pair from=5u to=7.5u
let pair_mv = least_pair*1000
meas tran least_load min load from=5u to=7.5u
let load_mv = least_load*1000
meas tran least_driver min driver from=5u to=7.5u
let driver_mv = least_driver*1000
meas tran least_sink min sink from=5u to=7.5u
let sink_mv = least_sink*1000
meas tran least_dda_tail min dda_tail from=5u to=7.5u
let dda_tail_mv = least_dda_tail*1000
meas tran least_dda_sense min dda_sense from=5u to=7.5u
let dda_sense_mv = least_dda_sense*1000
meas tran least_dda_ref min dda_ref from=5u to=7.5u
let dda_ref_mv = least_dda_ref*1000
print tail_mv pair_mv load_mv driver_mv sink_mv dda_tail_mv dda_sense_mv dda_ref_mv
let least_mv = tail_mv
let least_mv = (least_mv+pair_mv-abs(least_mv-pair_mv))/2
let least_mv = (least_mv+load_mv-abs(least_mv-load_mv))/2
let least_mv = (least_mv+driver_mv-abs(least_mv-driver_mv))/2
let least_mv = (least_mv+sink_mv-abs(least_mv-sink_mv))/2
let least_mv = (least_mv+dda_tail_mv-abs(least_mv-dda_tail_mv))/2
let least_mv = (least_mv+dda_sense_mv-abs(least_mv-dda_sense_mv))/2
let least_mv = (least_mv+dda_ref_mv-abs(least_mv-dda_ref_mv))/2
print least_mv

* swing, for the record
let out = v(outp)-v(outn)
meas tran swing_v pp out from=5u to=7.5u
.endc
.end
