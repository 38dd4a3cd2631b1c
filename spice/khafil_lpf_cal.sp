* khafil_lpf_cal: the filter with its on-chip corner calibration
.subckt khafil_lpf_cal inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 cal_en cal_start clk rst_n
+ cal_done vdd vss

xlpf inp inn outp outn vcm ibias code0 code1 code2 code3 vdd vss khafil_lpf
xcal en dischg strobe r0 r1 r2 r3 r4 comp vdd vss khafil_cal
xctrl clk rst_n cal_start cal_en trim3 trim2 trim1 trim0 comp code3 code2 code1 code0 r4 r3 r2 r1 r0
+ en dischg strobe cal_done vdd vss khafil_cal_ctrl

* estimated wire loads of the code bus, which runs to all four arrays
cw_code0 code0 vss 40f
cw_code1 code1 vss 40f
cw_code2 code2 vss 40f
cw_code3 code3 vss 40f
.ends khafil_lpf_cal
