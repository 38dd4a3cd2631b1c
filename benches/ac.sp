* khafil ac: Bode plot at code 7
.include benches/fixture.sp

vinp in_source_p 0 dc 0.54 ac 0.5
vinn in_source_n 0 dc 0.54 ac 0.5 180

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
op
let cm_error_mv = ((v(outp)+v(outn))/2-v(vcm))*1000
print cm_error_mv

* DC pin currents, positive out of the IP: into vcm's buffer and into each input's source
let vcm_current_ua = i(vvcm)*1e6
let inp_current_ua = i(vinp)*1e6
let inn_current_ua = i(vinn)*1e6
print vcm_current_ua inp_current_ua inn_current_ua

ac dec 50 1k 100meg
let response = db(v(outp)-v(outn))
let differential = v(outp)-v(outn)
wrdata ac_response.txt differential
meas ac gain_dc_db find response at=1k
let level = gain_dc_db-3
meas ac f3db_hz when response=level fall=1
.endc
.end
