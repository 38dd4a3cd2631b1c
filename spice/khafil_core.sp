* khafil_core: one OTA with its CMFB
.subckt khafil_core inp inn outp outn vcm ib_ota ib_cmfb vdd vss
xota inp inn outp outn cmc ib_ota vdd vss khafil_ota
xcmfb outp outn vcm cmc ib_cmfb vdd vss khafil_cmfb
.ends khafil_core
