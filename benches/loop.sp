* khafil loop: loop gain by injection in the closed filter, codes 0 and 15 (run by benches/run.py)
.include benches/fixture.sp
.include benches/loop_probe.sp

vinp in_source_p 0 0.54
vinn in_source_n 0 0.54

xdut inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 vdd 0
+ o1p_drive o1n_drive o1p o1n cmc_ota1 cmc_cmfb1 outp_drive outn_drive cmc_ota2 cmc_cmfb2 khafil_lpf_probe

* probes: a series source from each driver to its load, a current into the load side
vprobe1p o1p_drive o1p dc 0 ac 0
vprobe1n o1n_drive o1n dc 0 ac 0
iprobe1p 0 o1p dc 0 ac 0
iprobe1n 0 o1n dc 0 ac 0
vprobe2p outp_drive outp dc 0 ac 0
vprobe2n outn_drive outn dc 0 ac 0
iprobe2p 0 outp dc 0 ac 0
iprobe2n 0 outn dc 0 ac 0
vprobe1c cmc_cmfb1 cmc_ota1 dc 0 ac 0
iprobe1c 0 cmc_ota1 dc 0 ac 0
vprobe2c cmc_cmfb2 cmc_ota2 dc 0 ac 0
iprobe2c 0 cmc_ota2 dc 0 ac 0

.control
foreach code 0 15
  alterparam code=$code
  reset
  * OTA1 differential: voltage, then current
  alter vprobe1p acmag = 0.5
  alter vprobe1n acmag = -0.5
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota1_dm_v.txt v(o1p_drive) v(o1n_drive) v(o1p) v(o1n) i(vprobe1p) i(vprobe1n) v(xdut.vg1p) v(xdut.vg1n)
  alter vprobe1p acmag = 0
  alter vprobe1n acmag = 0
  alter iprobe1p acmag = 0.5
  alter iprobe1n acmag = -0.5
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota1_dm_i.txt v(o1p_drive) v(o1n_drive) v(o1p) v(o1n) i(vprobe1p) i(vprobe1n) v(xdut.vg1p) v(xdut.vg1n)
  alter iprobe1p acmag = 0
  alter iprobe1n acmag = 0
  * OTA1 common mode at the CMFB output
  alter vprobe1c acmag = 1
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota1_cm_v.txt v(cmc_cmfb1) v(cmc_ota1) i(vprobe1c)
  alter vprobe1c acmag = 0
  alter iprobe1c acmag = 1
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota1_cm_i.txt v(cmc_cmfb1) v(cmc_ota1) i(vprobe1c)
  alter iprobe1c acmag = 0

  * OTA2 differential: voltage, then current
  alter vprobe2p acmag = 0.5
  alter vprobe2n acmag = -0.5
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota2_dm_v.txt v(outp_drive) v(outn_drive) v(outp) v(outn) i(vprobe2p) i(vprobe2n) v(xdut.vg2p) v(xdut.vg2n)
  alter vprobe2p acmag = 0
  alter vprobe2n acmag = 0
  alter iprobe2p acmag = 0.5
  alter iprobe2n acmag = -0.5
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota2_dm_i.txt v(outp_drive) v(outn_drive) v(outp) v(outn) i(vprobe2p) i(vprobe2n) v(xdut.vg2p) v(xdut.vg2n)
  alter iprobe2p acmag = 0
  alter iprobe2n acmag = 0
  * OTA2 common mode at the CMFB output
  alter vprobe2c acmag = 1
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota2_cm_v.txt v(cmc_cmfb2) v(cmc_ota2) i(vprobe2c)
  alter vprobe2c acmag = 0
  alter iprobe2c acmag = 1
  ac dec 40 1k 1g
  wrdata loop_c{$code}_ota2_cm_i.txt v(cmc_cmfb2) v(cmc_ota2) i(vprobe2c)
  alter iprobe2c acmag = 0
end
.endc
.end
