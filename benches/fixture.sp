* bench fixture: filter with its sources and the ADC load

.include spice/khafil_core.sp
.include spice/khafil_lpf.sp

.param code=7
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply and bench current. Where a deck sets supply_start=0, the supply ramps from zero and
* the bench current follows bias_delay after the supply has reached its value.
.param supply_start=1 ramp=1u
.param bench_current=10u bias_delay=0 bias_ramp=1u
vsup vdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})
ibias vdd ibias pwl(0 {bench_current*supply_start} {ramp+bias_delay} {bench_current*supply_start}
+ {ramp+bias_delay+bias_ramp} {bench_current})

* vcm from the ADC's reference buffer
vvcm vcm_source 0 0.54
rvcm vcm_source vcm 1k

* trim code through the register drivers
vtrim0 trim0_source 0 {vdd*bit0}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim3 trim3_source 0 {vdd*bit3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* 200 Ohm source per side
rsourcep in_source_p inp 200
rsourcen in_source_n inn 200


* ADC input, 100 Ohm and 2 pF per side
radcp outp adcp 100
cadcp adcp 0 2p
radcn outn adcn 100
cadcn adcn 0 2p
