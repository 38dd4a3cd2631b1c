* khafil bias: current into each core's tail and sink diodes, in the filter at code 7
.include benches/fixture.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* Each output cascode's drain current is the current into its core's diode, whose net has
* nothing else but gates on it. The names are the schematic's, so a drawn bias must name them anew.
.control
op
let tail1_ua = @n.xdut.xbias.xmpc1.nsg13_lv_pmos[ids]*1e6
let sink1_ua = @n.xdut.xbias.xmpc2.nsg13_lv_pmos[ids]*1e6
let tail2_ua = @n.xdut.xbias.xmpc3.nsg13_lv_pmos[ids]*1e6
let sink2_ua = @n.xdut.xbias.xmpc4.nsg13_lv_pmos[ids]*1e6
print tail1_ua sink1_ua tail2_ua sink2_ua
.endc
.end
