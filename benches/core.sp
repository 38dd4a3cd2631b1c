* khafil core: OTA gain at 2 MHz of the core alone, closed as the lossless integrator, by injection
.include spice/khafil_bias.sp

* the first integrator's virtual ground, which its lift holds above the common mode
.param parallel = {1 / (2 / 122.2 + 1 / 82.9)}
.param next_level = {0.54 + (vdd - 0.54) * parallel / (parallel + 255.1)}

vsup vdd 0 {vdd}

* the filter's own bias from the 10 uA bench current; the second core's references load the
* other two outputs, which reach the first two only through their shared gates
ibias vdd ibias 10u
xbias ibias ib_tail ib_sink ib_tail2 ib_sink2 vdd 0 khafil_bias
xtail2 ib_tail2 ib_tail2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xsink2 ib_sink2 ib_sink2 0 0 sg13_lv_nmos w=2u l=1u ng=1

vvcm vcm_source 0 0.54
rvcm vcm_source vcm 1k

* the first integrator's outputs at the common mode, and its virtual grounds
vinp in_p 0 0.54
vinn in_n 0 0.54
vnext next 0 {next_level}

xdut vgp vgn outp_drive outn_drive vcm ib_tail ib_sink vdd 0 khafil_core

* integrator: Rin, C and the lift as in the filter
xrinp in_p vgn 0 rppd w=2u l=122.2u
xrinn in_n vgp 0 rppd w=2u l=122.2u
xcp vgn outp cap_cmim w=57.74u l=57.74u
xcn vgp outn cap_cmim w=57.74u l=57.74u
xrlp vdd vgn 0 rppd w=2u l=886.6u
xrln vdd vgp 0 rppd w=2u l=886.6u

* probes between the core and its load
vprobep outp_drive outp dc 0 ac 0.5
vproben outn_drive outn dc 0 ac 0.5 180

* ADC input and the next stage's R3
radcp outp adcp 100
cadcp adcp 0 2p
radcn outn adcn 100
cadcn adcn 0 2p
xr3p outp next 0 rppd w=2u l=122.2u
xr3n outn next 0 rppd w=2u l=122.2u

.control
ac dec 40 100k 100meg
wrdata core_gain.txt v(outp_drive) v(outn_drive) v(vgp) v(vgn)
.endc
.end
