* khafil trim block: capacitance from vg to out at codes 0, 7 and 15, from the output's current at 2 MHz

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vsup vdd 0 {vdd}

* virtual ground at its operating level with the drive, output held at the common mode
vvg vg 0 dc 0.62 ac 1
vout out 0 dc 0.54

* trim code through the register drivers
vt0 t0_source 0 {vdd*bit0}
vt1 t1_source 0 {vdd*bit1}
vt2 t2_source 0 {vdd*bit2}
vt3 t3_source 0 {vdd*bit3}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k

xdut vg out t0 t1 t2 t3 vdd 0 khafil_trim

* Only the current that reaches out counts: an off unit's inner plate sits at vdd, so its own
* capacitance and its switch's return there and load vg alone.
.control
let codes = vector(3)
let codes[1] = 7
let codes[2] = 15
let picofarads = vector(3)*0
let step = 0
while step < 3
  let value = codes[step]
  alterparam code=$&value
  reset
  ac lin 1 2meg 2meg
  let picofarads[step] = imag(i(vout))/(2*pi*2e6)*1e12
  let step = step+1
end
let c0_pf = picofarads[0]
let c7_pf = picofarads[1]
let c15_pf = picofarads[2]
let span = c15_pf/c0_pf
print c0_pf
print c7_pf
print c15_pf
print span
.endc
.end
