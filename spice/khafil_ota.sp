* khafil_ota: two-stage OTA, split Miller capacitor with Rx to a shared centre
.subckt khafil_ota inp inn outp outn cmc ib_tail ib_sink vdd vss

* tail reference, shared with the CMFB tails so that its error cancels in their ratio
xmbt ib_tail ib_tail vss vss sg13_lv_nmos w=8u l=2u ng=2
* tail 110 uA, 11 x the reference
xmt tail ib_tail vss vss sg13_lv_nmos w=88u l=2u ng=22

* input pair: 55 uA each, moderate inversion for gm near 1 mS; WL=128 um2 keeps sigma(dVt) near 0.5 mV
xm1 x1p inp tail vss sg13_lv_nmos w=64u l=2u ng=8
xm2 x1n inn tail vss sg13_lv_nmos w=64u l=2u ng=8
* loads: gates from the CMFB, W/L=66 to keep Vsg near 0.5 V when slow and hot
xm3 x1p cmc vdd vdd sg13_lv_pmos w=66u l=1u ng=11
xm4 x1n cmc vdd vdd sg13_lv_pmos w=66u l=1u ng=11

* second stage: PMOS drivers, so x1 sits at vdd-Vsg and the pair keeps its drain headroom;
* 300 uA puts the output pole far enough above the loop crossover when fast and cold
xm6 outp x1p vdd vdd sg13_lv_pmos w=132u l=0.5u ng=12
xm7 outn x1n vdd vdd sg13_lv_pmos w=132u l=0.5u ng=12
* sink reference and NMOS loads 300 uA, 30 x
xmbs ib_sink ib_sink vss vss sg13_lv_nmos w=2u l=1u ng=1
xm8 outp ib_sink vss vss sg13_lv_nmos w=60u l=1u ng=30
xm9 outn ib_sink vss vss sg13_lv_nmos w=60u l=1u ng=30

* split Cc: 5 pF halves, Rx 1.6 kOhm to the centre, zero 1/(2*pi*2*Cc*Rx) near 10 MHz
xcap x1p jp cap_cmim w=57.74u l=57.74u
xcbp jp outp cap_cmim w=57.74u l=57.74u
xcan x1n jn cap_cmim w=57.74u l=57.74u
xcbn jn outn cap_cmim w=57.74u l=57.74u
xrxp jp centre vss rppd w=2u l=12.5u
xrxn jn centre vss rppd w=2u l=12.5u
* centre to vss for DC only, 500 kOhm
xrc centre vss vss rhigh w=0.5u l=154u
.ends khafil_ota
