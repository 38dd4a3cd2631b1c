* khafil_cmfb: differential-difference CMFB amplifier with rhigh sense dividers
.subckt khafil_cmfb outp outn vcm cmc ib vdd vss

* sense dividers: 278k up from the output, 722k to vdd, lift 0.54 V to 0.72 V at 1.2 V
xrsp outp sp vss rhigh w=0.5u l=85.8u
xrup sp vdd vss rhigh w=0.5u l=222.8u
xrsn outn sn vss rhigh w=0.5u l=85.8u
xrun sn vdd vss rhigh w=0.5u l=222.8u
xrsr vcm sr vss rhigh w=0.5u l=85.8u
xrur sr vdd vss rhigh w=0.5u l=222.8u
* divider compensation, Rs*Cs = Ru*(Cu + Cnode)
xcsp outp sp cap_cmim w=11.55u l=11.55u
xcup sp vdd cap_cmim w=5.29u l=5.29u
xcsn outn sn cap_cmim w=11.55u l=11.55u
xcun sn vdd cap_cmim w=5.29u l=5.29u
xcsr vcm sr cap_cmim w=11.55u l=11.55u
xcur sr vdd cap_cmim w=5.29u l=5.29u

* tails: 2 x 40 uA from the 10 uA diode
xmb ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2
xmta ta ib vss vss sg13_lv_nmos w=16u l=1u ng=8
xmtb tb ib vss vss sg13_lv_nmos w=16u l=1u ng=8

* pairs: outp and outn against vcm, drains summed
xma1 cmc sp ta vss sg13_lv_nmos w=8u l=1u ng=2
xma2 nr sr ta vss sg13_lv_nmos w=8u l=1u ng=2
xmb1 cmc sn tb vss sg13_lv_nmos w=8u l=1u ng=2
xmb2 nr sr tb vss sg13_lv_nmos w=8u l=1u ng=2
* diode loads: cmc carries 40 uA and mirrors 1.375 x into each OTA load (22 against 16 fingers)
xmd cmc cmc vdd vdd sg13_lv_pmos w=16u l=1u ng=16
xmr nr nr vdd vdd sg13_lv_pmos w=16u l=1u ng=16

* estimated wire loads
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_sr sr vss 5f
cw_cmc cmc vss 10f
.ends khafil_cmfb
