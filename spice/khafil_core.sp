* khafil_core: one OTA with its CMFB
.subckt khafil_core inp inn outp outn vcm ib_tail ib_sink vdd vss
xota inp inn outp outn cmc ib_tail ib_sink vdd vss khafil_ota
xcmfb outp outn vcm cmc ib_tail vdd vss khafil_cmfb
.ends khafil_core
