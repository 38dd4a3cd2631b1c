* khafil trim: -3 dB frequency at the best of the 16 codes
.include benches/fixture.sp

vinp in_source_p 0 dc 0.54 ac 0.5
vinn in_source_n 0 dc 0.54 ac 0.5 180

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

* Starting guesses for each code's operating point: the outputs at vcm, the virtual grounds near
* their lift. At ss_cold every code needed gmin stepping from ngspice's own guess, and code 10,
* after code 9, failed in every stepping method and in the transient fallback.
.nodeset v(outp)=0.54 v(outn)=0.54 v(xdut.o1p)=0.54 v(xdut.o1n)=0.54
.nodeset v(xdut.vg1p)=0.6 v(xdut.vg1n)=0.6 v(xdut.vg2p)=0.6 v(xdut.vg2n)=0.6

.control
let best_error = 1e30
let best_hz = 0
let best_code = -1
let codes_hz = vector(16)*0
let step = 0
while step < 16
  alterparam code=$&step
  reset
  ac dec 100 100k 10meg
  let response = db(v(outp)-v(outn))
  meas ac gain_low find response at=100k
  let level = gain_low-3
  meas ac corner when response=level fall=1
  let codes_hz[step] = corner
  let error = abs(corner-2e6)
  if error < best_error
    let best_error = error
    let best_hz = corner
    let best_code = step
  end
  let step = step+1
end
print best_code
let f3db_hz = best_hz
print f3db_hz

* every code's f-3dB and the best code's response, for the datasheet
alterparam code=$&best_code
reset
ac dec 50 1k 100meg
let differential = v(outp)-v(outn)
wrdata trim_response.txt differential
setplot new
let trim_code = vector(16)
let f3db = const.codes_hz
setscale trim_code
wrdata trim_codes.txt f3db
.endc
.end
