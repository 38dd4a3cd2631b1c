* khafil noise: differential output noise, 1 kHz to 4 MHz, code 7
.include benches/fixture.sp

vinp in_source_p 0 dc 0.54 ac 1
vinn in_source_n 0 dc 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0 khafil_lpf

.control
noise v(outp,outn) vinp dec 20 1k 4meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
* every source's share, for the resistor-only figure
print all > noise_sources.txt
.endc
.end
