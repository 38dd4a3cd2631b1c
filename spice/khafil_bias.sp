* khafil_bias: cascoded mirror tree from the 10 uA bench current
.subckt khafil_bias ibias ib_tail1 ib_sink1 ib_tail2 ib_sink2 vdd vss

* NMOS input: a diode under a diode-connected cascode, so that every NMOS bottom below sits at
* the diode's own Vds. Bottoms 16/2 um in weak inversion keep ibias at 0.55 to 0.82 V, so the
* cascode into pgate stays saturated at 1.08 V and -40 C; cascodes 8/4 um, long so that their
* Vgs hardly follows pgate (0.51 to 0.89 V)
xmnc0 ibias ibias nmirror vss sg13_lv_nmos w=8u l=4u ng=2
xmn0 nmirror nmirror vss vss sg13_lv_nmos w=16u l=2u ng=4

* 10 uA into the PMOS input
xmnc1 pgate ibias ncasc1 vss sg13_lv_nmos w=8u l=4u ng=2
xmn1 ncasc1 nmirror vss vss sg13_lv_nmos w=16u l=2u ng=4

* 10 uA into the PMOS cascode bias
xmnc2 pcasc ibias ncasc2 vss sg13_lv_nmos w=8u l=4u ng=2
xmn2 ncasc2 nmirror vss vss sg13_lv_nmos w=16u l=2u ng=4

* cascode bias: 2/2 um against the cascodes' 8/1 um leaves 0.22 to 0.30 V of Vsd on the
* PMOS bottoms, above their Vdsat of about 0.1 V in weak inversion
xmpb pcasc pcasc vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* PMOS input, low-voltage cascode with the bottoms' gate on its drain
xmpc0 pgate pcasc psource0 vdd sg13_lv_pmos w=8u l=1u ng=2
xmp0 psource0 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* Outputs: 10 uA into each core's diode (9.95 to 10.06 uA over the corners and fast and hot).
* Bottoms 16/2 um as the input, whose Vsd their cascodes hold; 8/1 um cascodes keep 0.35 V
* or more of Vsd above the cores' diodes at 1.08 V.
xmpc1 ib_tail1 pcasc psource1 vdd sg13_lv_pmos w=8u l=1u ng=2
xmp1 psource1 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmpc2 ib_sink1 pcasc psource2 vdd sg13_lv_pmos w=8u l=1u ng=2
xmp2 psource2 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmpc3 ib_tail2 pcasc psource3 vdd sg13_lv_pmos w=8u l=1u ng=2
xmp3 psource3 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmpc4 ib_sink2 pcasc psource4 vdd sg13_lv_pmos w=8u l=1u ng=2
xmp4 psource4 pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4

.ends khafil_bias
