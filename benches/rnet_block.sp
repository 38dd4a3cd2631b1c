* khafil rnet block: the network's resistor ratios from DC currents, each virtual ground raised by 10 mV in turn
.param level=0.54 test=10m drive=0

* RQ/Rin of the schematic at tt, with the contact resistance of each unit's heads
.param damping_ratio=0.679107
.csparam test={test} damping_ratio={damping_ratio}

* signal ports at the common mode, the lifts from the supply; drives 1 to 4 raise one virtual ground
vinp inp 0 {level}
vinn inn 0 {level}
vo1p o1p 0 {level}
vo1n o1n 0 {level}
voutp outp 0 {level}
voutn outn 0 {level}
vvg1n vg1n 0 {level+test*(drive==1)}
vvg1p vg1p 0 {level+test*(drive==2)}
vvg2n vg2n 0 {level+test*(drive==3)}
vvg2p vg2p 0 {level+test*(drive==4)}
vvdd vdd 0 {vdd}

xdut inp inn vg1p vg1n o1p o1n vg2p vg2n outp outn vdd 0 khafil_rnet

.control
set numdgt=12
foreach drive 0 1 2 3 4
  alterparam drive=$drive
  reset
  op
  foreach port inp inn o1p o1n outp outn vdd
    let now = i(v$port)
    set $port$drive = "$&now"
  end
end

* each resistor from the change of current at its far port
let rinp = test/($inp1 - $inp0)
let r3p = test/($outn1 - $outn0)
let rqp = test/($o1p1 - $o1p0)
let rl1p = test/($vdd1 - $vdd0)
let rinn = test/($inn2 - $inn0)
let r3n = test/($outp2 - $outp0)
let rqn = test/($o1n2 - $o1n0)
let rl1n = test/($vdd2 - $vdd0)
let r2p = test/($o1p3 - $o1p0)
let rl2p = test/($vdd3 - $vdd0)
let r2n = test/($o1n4 - $o1n0)
let rl2n = test/($vdd4 - $vdd0)
echo "resistances rinp $&rinp rinn $&rinn r2p $&r2p r2n $&r2n r3p $&r3p r3n $&r3n"
echo "resistances rqp $&rqp rqn $&rqn rl1p $&rl1p rl1n $&rl1n rl2p $&rl2p rl2n $&rl2n"
let damping_p = rqp/rinp
let damping_n = rqn/rinn
echo "rq/rin $&damping_p $&damping_n"

* ratios on each side, then each p resistor against its n twin
let ratios = vector(12)
let ratios[0] = rqp/rinp/damping_ratio
let ratios[1] = r2p/rinp
let ratios[2] = r3p/rinp
let ratios[3] = rqn/rinn/damping_ratio
let ratios[4] = r2n/rinn
let ratios[5] = r3n/rinn
let ratios[6] = rinp/rinn
let ratios[7] = r2p/r2n
let ratios[8] = r3p/r3n
let ratios[9] = rqp/rqn
let ratios[10] = rl1p/rl1n
let ratios[11] = rl2p/rl2n
let errors = 100*(ratios-1)
let ratio_error_pct = 0
let index = 0
while index < length(errors)
  if abs(errors[index]) > abs(ratio_error_pct)
    let ratio_error_pct = errors[index]
  end
  let index = index+1
end
print ratio_error_pct
.endc
.end
