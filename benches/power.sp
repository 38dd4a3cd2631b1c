* khafil power: supply power after a supply ramp from zero, bench current included, code 7
.include benches/fixture.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* the supply rises from zero in 1 us and the bench current follows in the next 1 us, so the run
* also shows the filter's start-up
.param supply_start=0

.control
save i(vsup) vdd outp outn vcm
tran 10n 8u uic
let supply_w = -i(vsup)*v(vdd)
meas tran power_w avg supply_w from=6u to=8u
let p_mw = power_w*1000
print p_mw
let common = (v(outp)+v(outn))/2-v(vcm)
meas tran startup_cm_v avg common from=7u to=8u
let startup_cm_mv = startup_cm_v*1000
print startup_cm_mv
.endc
.end
