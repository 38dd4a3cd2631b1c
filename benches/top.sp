* khafil top: f-3dB of the drawn and extracted khafil_lpf_cal at code 7, through the trim pins

vsup vdd 0 {vdd}
ibias vdd ibias 10u

* vcm from the ADC's reference buffer, the source at 200 Ohm per side, the ADC input as the load
vvcm vcm_source 0 0.54
rvcm vcm_source vcm 1k
vinp in_source_p 0 dc 0.54 ac 0.5
vinn in_source_n 0 dc 0.54 ac 0.5 180
rsourcep in_source_p inp 200
rsourcen in_source_n inn 200
radcp outp adcp 100
cadcp adcp 0 2p
radcn outn adcn 100
cadcn adcn 0 2p

* the logic held in reset with cal_en low, so the trim pins drive the arrays: code 0111
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vcal_en cal_en 0 0
vcal_start cal_start 0 0
vclk clk 0 0
vrst_n rst_n 0 0

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 cal_en cal_start clk rst_n cal_done vdd 0
+ khafil_lpf_cal

.control
op
ac dec 50 1k 100meg
let response = db(v(outp)-v(outn))
meas ac gain_dc_db find response at=1k
let level = gain_dc_db-3
meas ac f3db_hz when response=level fall=1
.endc
.end
