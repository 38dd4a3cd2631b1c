* khafil startup: a slow supply ramp with the bench current arriving late, codes 0 and 15
.include benches/fixture.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* vdd rises over 100 us, and the bench current arrives 20 us after it, in 1 us
.param ramp=100u bias_delay=20u bias_ramp=1u

.control
let settled = vector(2)
foreach code 0 15
  * the operating point of the same circuit, everything at its value
  alterparam code=$code
  alterparam supply_start=1
  reset
  op
  let settled[0] = v(outp)-v(outn)

  alterparam supply_start=0
  reset
  save outp outn vcm
  tran 100n 160u 0 500n uic
  let common = (v(outp)+v(outn))/2-v(vcm)
  let difference = v(outp)-v(outn)
  meas tran end_common avg common from=158u to=160u
  meas tran end_difference avg difference from=158u to=160u
  let cm_error_mv = end_common*1000
  let diff_error_mv = (end_difference-settled[0])*1000
  print cm_error_mv diff_error_mv
  wrdata startup_c{$code}.txt common difference
end
.endc
.end
