* khafil offset: differential output offset of one mismatch sample, code 7
.include benches/fixture.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
op
let vos_mv = (v(outp)-v(outn))*1000
let cm_error_mv = ((v(outp)+v(outn))/2-v(vcm))*1000
print vos_mv cm_error_mv
.endc
.end
