* khafil bias: current into each core's tail and sink diodes, in the filter at code 7
.include benches/fixture.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* Each output cascode's drain current is the current into its core's diode, whose net has nothing
* else but gates on it. A replica of each cascode (xmpc1 to xmpc4 of khafil_bias) copies its
* terminal voltages through ideal sources, since the extracted bias renumbers its devices but
* keeps its nets.
.subckt replica_pmos d g s b
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w=8u l=1u ng=2
.ends replica_pmos
xtail1 xdut.ibt1 xdut.xbias.pcasc xdut.xbias.psource1 vdd replica_pmos
xsink1 xdut.ibs1 xdut.xbias.pcasc xdut.xbias.psource2 vdd replica_pmos
xtail2 xdut.ibt2 xdut.xbias.pcasc xdut.xbias.psource3 vdd replica_pmos
xsink2 xdut.ibs2 xdut.xbias.pcasc xdut.xbias.psource4 vdd replica_pmos

.control
op
let tail1_ua = @n.xtail1.xm.nsg13_lv_pmos[ids]*1e6
let sink1_ua = @n.xsink1.xm.nsg13_lv_pmos[ids]*1e6
let tail2_ua = @n.xtail2.xm.nsg13_lv_pmos[ids]*1e6
let sink2_ua = @n.xsink2.xm.nsg13_lv_pmos[ids]*1e6
print tail1_ua sink1_ua tail2_ua sink2_ua
.endc
.end
