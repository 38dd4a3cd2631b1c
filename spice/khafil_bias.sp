* khafil_bias: mirror tree from the 10 uA bench current
.subckt khafil_bias ibias ib_tail1 ib_sink1 ib_tail2 ib_sink2 vdd vss

xmn0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmn1 pd ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp0 pd pd vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* 10 uA sourced into each core's diode
xmp1 ib_tail1 pd vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmp2 ib_sink1 pd vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmp3 ib_tail2 pd vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmp4 ib_sink2 pd vdd vdd sg13_lv_pmos w=8u l=1u ng=1

* estimated wire loads
cw_pd pd vss 20f
cw_ibias ibias vss 20f
.ends khafil_bias
