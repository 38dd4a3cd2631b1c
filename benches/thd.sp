* khafil thd: full-scale differential sine at 400 kHz, code 7
.include benches/fixture.sp

* 0.84 Vppd in, so that the output holds at least 0.8 Vppd with the passband droop
vinp in_source_p 0 sin(0.54 0.21 400k)
vinn in_source_n 0 sin(0.54 -0.21 400k)

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
save outp outn
* one period to settle, then two for the spectrum
tran 2.5n 7.5u 0 2.5n
linearize
let out = v(outp)-v(outn)
wrdata thd_out.txt out
meas tran swing_v pp out from=2.5u to=7.5u
.endc
.end
