* khafil bias block: the current of each output into a core's reference diode, 10 uA at ibias

vsup vdd 0 {vdd}
ibias vdd ibias 10u

xdut ibias tail1 sink1 tail2 sink2 vdd 0 khafil_bias

* the cores' reference diodes, xmbt and xmbs of khafil_core, behind ammeters
vtail1 tail1 dtail1 0
vsink1 sink1 dsink1 0
vtail2 tail2 dtail2 0
vsink2 sink2 dsink2 0
xmbt1 dtail1 dtail1 0 0 sg13_lv_nmos w=8u l=2u ng=1
xmbs1 dsink1 dsink1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xmbt2 dtail2 dtail2 0 0 sg13_lv_nmos w=8u l=2u ng=1
xmbs2 dsink2 dsink2 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
op
let spread_pct = 0
foreach out vtail1 vsink1 vtail2 vsink2
  let error = (i($out)/10u - 1)*100
  echo "$out $&error %"
  if abs(error) gt abs(spread_pct)
    let spread_pct = error
  end
end
print spread_pct
.endc
.end
