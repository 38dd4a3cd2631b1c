* khafil_ota: two-stage OTA, split Miller capacitor with Rx to a shared centre, Rz in the outer halves
.subckt khafil_ota inp inn outp outn cmc ib_tail ib_sink vdd vss

* tail reference, shared with the CMFB tails so that its error cancels in their ratio
xmbt ib_tail ib_tail vss vss sg13_lv_nmos w=8u l=2u ng=1
* tail 180 uA, 18 x the reference
xmt tail ib_tail vss vss sg13_lv_nmos w=144u l=2u ng=18

* input pair: 90 uA each, gm near 1.35 mS; WL=192 um2 keeps sigma(dVt) near 0.4 mV
xm1 x1p inp tail vss sg13_lv_nmos w=96u l=2u ng=12
xm2 x1n inn tail vss sg13_lv_nmos w=96u l=2u ng=12
* loads: gates from the CMFB, 9 x 6 um against its diode's 6 x 6.08 um. L=0.55 um keeps the pole
* at cmc above the common-mode crossover; at 0.5 um their flicker noise gave 121 uVrms.
xm3 x1p cmc vdd vdd sg13_lv_pmos w=54u l=0.55u ng=9
xm4 x1n cmc vdd vdd sg13_lv_pmos w=54u l=0.55u ng=9

* second stage: PMOS drivers, so x1 sits at vdd-Vsg and the pair keeps its drain headroom.
* Rz closes this stage on itself near 300 MHz; wider drivers or more current damp that pair less.
xm6 outp x1p vdd vdd sg13_lv_pmos w=77u l=0.5u ng=7
xm7 outn x1n vdd vdd sg13_lv_pmos w=77u l=0.5u ng=7
* sink reference and NMOS loads 180 uA, 18 x
xmbs ib_sink ib_sink vss vss sg13_lv_nmos w=2u l=1u ng=1
xm8 outp ib_sink vss vss sg13_lv_nmos w=36u l=1u ng=18
xm9 outn ib_sink vss vss sg13_lv_nmos w=36u l=1u ng=18

* split Cc: 2.85 pF halves, Rx 2.2 kOhm to the centre, zero 1/(2*pi*2*Cc*Rx) near 13 MHz.
* A smaller Rx and larger halves than the first cut damp the loop's pole pair near 100 MHz.
xcap x1p jp cap_cmim w=43.6u l=43.6u
xcbp zp outp cap_cmim w=43.6u l=43.6u
xcan x1n jn cap_cmim w=43.6u l=43.6u
xcbn zn outn cap_cmim w=43.6u l=43.6u
xrxp jp centre vss rppd w=2u l=16.8u
xrxn jn centre vss rppd w=2u l=16.8u
* Rz 1.5 kOhm, well above 1/gm2 (0.54 kOhm), moves the zero gm2/Cb of the output-side half
* into the left half-plane. More Rz buys margin but leaves the pair near 300 MHz underdamped
* when slow and cold, where the resistors are high.
xrzp jp zp vss rppd w=2u l=11.4u
xrzn jn zn vss rppd w=2u l=11.4u
* centre to vss for DC only, 500 kOhm
xrc centre vss vss rhigh w=0.5u l=154u
.ends khafil_ota
