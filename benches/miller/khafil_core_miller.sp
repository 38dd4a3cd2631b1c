* khafil_core_miller: comparison circuit for the Miller bench, not part of the IP
.subckt khafil_core_miller inp inn outp outn vcm ib_tail ib_sink vdd vss
xota inp inn outp outn cmc ib_tail ib_sink vdd vss khafil_ota_miller
xcmfb outp outn vcm cmc ib_tail vdd vss khafil_cmfb

* the CMFB's estimated wire load at cmc; those of its sense points lie inside khafil_cmfb
cw_cmc cmc vss 10f
.ends khafil_core_miller
