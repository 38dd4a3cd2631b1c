* khafil_ota: two-stage OTA, split Miller capacitor with Rx to a shared centre
.subckt khafil_ota inp inn outp outn cmc ib vdd vss

* bias: 10 uA into the diode, 5 uA/um at l=1u
xmb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
* tail 110 uA, 11 x the diode
xmt tail ib vss vss sg13_lv_nmos w=22u l=1u ng=11

* input pair: 55 uA each, moderate inversion for gm near 1 mS; WL=128 um2 keeps sigma(dVt) near 0.5 mV
xm1 x1p inp tail vss sg13_lv_nmos w=64u l=2u ng=8
xm2 x1n inn tail vss sg13_lv_nmos w=64u l=2u ng=8
* loads: gates from the CMFB, W/L=11 for a low gm beside the pair
xm3 x1p cmc vdd vdd sg13_lv_pmos w=22u l=1u ng=22
xm4 x1n cmc vdd vdd sg13_lv_pmos w=22u l=1u ng=22

* second stage: PMOS drivers, so x1 sits at vdd-Vsg and the pair keeps its drain headroom
xm6 outp x1p vdd vdd sg13_lv_pmos w=110u l=0.5u ng=11
xm7 outn x1n vdd vdd sg13_lv_pmos w=110u l=0.5u ng=11
* NMOS loads 250 uA, 25 x the diode
xm8 outp ib vss vss sg13_lv_nmos w=50u l=1u ng=25
xm9 outn ib vss vss sg13_lv_nmos w=50u l=1u ng=25

* split Cc: 5 pF halves, Rx 1.45 kOhm to the centre, zero 1/(2*pi*2*Cc*Rx) near 11 MHz
xcap x1p jp cap_cmim w=57.74u l=57.74u
xcbp jp outp cap_cmim w=57.74u l=57.74u
xcan x1n jn cap_cmim w=57.74u l=57.74u
xcbn jn outn cap_cmim w=57.74u l=57.74u
xrxp jp centre vss rppd w=2u l=11u
xrxn jn centre vss rppd w=2u l=11u
* centre to vss for DC only, 500 kOhm
xrc centre vss vss rhigh w=0.5u l=154u

* estimated wire loads
cw_x1p x1p vss 15f
cw_x1n x1n vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_tail tail vss 10f
cw_cmc cmc vss 10f
.ends khafil_ota
