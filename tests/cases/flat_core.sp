* flat_core: a khafil_core written as an extraction writes it, flat, for the probe generator's tests
.subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss
X0 xota_x1p cmc vdd vdd sg13_lv_pmos w=3u l=1u
X1 xota_x1p cmc vdd vdd sg13_lv_pmos w=3u l=1u
X2 xota_x1n cmc vdd
+ vdd sg13_lv_pmos w=3u l=1u
X3 cmc cmc vdd vdd sg13_lv_pmos w=3.05u l=1u
X6 vdd cmc cmc vdd sg13_lv_pmos w=3.05u l=1u
X7 vdd cmc xota_x1p vdd sg13_lv_pmos w=3u l=1u
X4 cmc xcmfb_sp xcmfb_ta vss sg13_lv_nmos w=4u l=2u
X5 outp xota_x1p vdd vdd sg13_lv_pmos w=11u l=0.5u
C0 cmc vss 12.5f
C1 cmc xota_x1p 0.8f
.ends
