* khafil thd sweep: THD against output swing at 400 kHz, code 7
.include benches/fixture.sp

* The input swing is 1.05 times the output's, as in the thd bench, for about 0.1 to 1.0 Vppd out.
.param amplitude=0.21
vinp in_source_p 0 sin(0.54 {amplitude} 400k)
vinn in_source_n 0 sin(0.54 {-amplitude} 400k)

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
save outp outn
let run = 0
foreach amplitude 0.02625 0.0525 0.105 0.1575 0.21 0.23625 0.2625
  alterparam amplitude=$amplitude
  reset
  tran 2.5n 15u 0 2.5n
  linearize
  let out = v(outp)-v(outn)
  wrdata thd_sweep_{$&run}.txt out
  let run = run+1
end
.endc
.end
