* khafil model: the transistor filter at codes 0, 2, 3, 7 and 15, for the model bench (benches/model)
.include benches/fixture.sp

vinp in_source_p 0 dc 0.54 ac 0.5
vinn in_source_n 0 dc 0.54 ac 0.5 180

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
foreach code 0 2 3 7 15
  alterparam code=$code
  reset
  ac dec 100 1k 10meg
  let differential = v(outp)-v(outn)
  wrdata filter_c{$code}.txt differential
end
.endc
.end
