* khafil_ota_miller: comparison circuit for the Miller bench, not part of the IP
.subckt khafil_ota_miller inp inn outp outn cmc ib_tail ib_sink vdd vss

* devices and currents as in khafil_ota
xmbt ib_tail ib_tail vss vss sg13_lv_nmos w=8u l=2u ng=1
xmt tail ib_tail vss vss sg13_lv_nmos w=144u l=2u ng=18
xm1 x1p inp tail vss sg13_lv_nmos w=96u l=2u ng=12
xm2 x1n inn tail vss sg13_lv_nmos w=96u l=2u ng=12
xm3 x1p cmc vdd vdd sg13_lv_pmos w=54u l=0.55u ng=9
xm4 x1n cmc vdd vdd sg13_lv_pmos w=54u l=0.55u ng=9
xm6 outp x1p vdd vdd sg13_lv_pmos w=77u l=0.5u ng=7
xm7 outn x1n vdd vdd sg13_lv_pmos w=77u l=0.5u ng=7
xmbs ib_sink ib_sink vss vss sg13_lv_nmos w=2u l=1u ng=1
xm8 outp ib_sink vss vss sg13_lv_nmos w=36u l=1u ng=18
xm9 outn ib_sink vss vss sg13_lv_nmos w=36u l=1u ng=18

* Miller Cc 1.15 pF with a 1.7 kOhm nulling resistor, for Khafil's least differential margin at
* tt on the extracted core (53.4 deg). That margin peaks near 1.9 kOhm, but at ff_cold the peak
* lies near 1.7 kOhm and OTA1's margin at code 15 falls fast past it, so Rz sits at the lower one.
xrzp x1p zp vss rppd w=2u l=12.88u
xrzn x1n zn vss rppd w=2u l=12.88u
xccp zp outp cap_cmim w=27.7u l=27.7u
xccn zn outn cap_cmim w=27.7u l=27.7u

* estimated wire loads, as khafil_ota carried before it was drawn
cw_x1p x1p vss 15f
cw_x1n x1n vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_tail tail vss 10f
cw_cmc cmc vss 10f
.ends khafil_ota_miller
