* khafil_cmfb: differential-difference CMFB amplifier with rhigh sense dividers
.subckt khafil_cmfb outp outn vcm cmc ib_tail vdd vss

* sense dividers: 207k up from the output, 688k to vdd at tt, lift 0.54 V to 0.69 V at 1.2 V;
* 1 um wide, since their ratio error goes straight into the output common mode
xrsp outp sp vss rhigh w=1u l=139.6u
xrup sp vdd vss rhigh w=1u l=465u
xrsn outn sn vss rhigh w=1u l=139.6u
xrun sn vdd vss rhigh w=1u l=465u
xrsr vcm sr vss rhigh w=1u l=139.6u
xrur sr vdd vss rhigh w=1u l=465u
* 119k across the sense points (tt) cuts their differential swing from 0.77 to 0.21 of the output's,
* so that the pairs stay in saturation at full swing. No current flows in it for common mode.
xrx sp sn vss rhigh w=0.5u l=36.75u
* divider compensation, a little above Rs*Cs = Ru*(Cu + Cnode): its phase lead helps the CM margin
xcsp outp sp cap_cmim w=18u l=18u
xcup sp vdd cap_cmim w=6.6u l=6.6u
xcsn outn sn cap_cmim w=18u l=18u
xcun sn vdd cap_cmim w=6.6u l=6.6u
xcsr vcm sr cap_cmim w=18u l=18u
xcur sr vdd cap_cmim w=6.6u l=6.6u

* tails: 4 x 30 uA, each 3 x the OTA's tail reference
xmta1 ta1 ib_tail vss vss sg13_lv_nmos w=24u l=2u ng=3
xmta2 ta2 ib_tail vss vss sg13_lv_nmos w=24u l=2u ng=3
xmtb1 tb1 ib_tail vss vss sg13_lv_nmos w=24u l=2u ng=3
xmtb2 tb2 ib_tail vss vss sg13_lv_nmos w=24u l=2u ng=3
* 3 kOhm between the split tails of each pair lowers the pairs' gm and the common-mode crossover;
* more of it spreads the output common mode under mismatch
xrda ta1 ta2 vss rppd w=2u l=22.95u
xrdb tb1 tb2 vss rppd w=2u l=22.95u

* pairs: outp and outn against vcm, drains summed; 40 um2 each for the common-mode offset
xma1 cmc sp ta1 vss sg13_lv_nmos w=20u l=2u ng=5
xma2 nr sr ta2 vss sg13_lv_nmos w=20u l=2u ng=5
xmb1 cmc sn tb1 vss sg13_lv_nmos w=20u l=2u ng=5
xmb2 nr sr tb2 vss sg13_lv_nmos w=20u l=2u ng=5
* diode loads: cmc carries 60 uA and mirrors into each OTA load, 6 against 9 fingers; the current
* and L=0.55 um set the pole at cmc. 6.08 um fingers against the loads' 6 um trim out the loads' vsd.
xmd cmc cmc vdd vdd sg13_lv_pmos w=36.48u l=0.55u ng=6
xmr nr nr vdd vdd sg13_lv_pmos w=36.48u l=0.55u ng=6
.ends khafil_cmfb
