v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=inp dir=in}
T {inp} -95 -116 0 0 0.2 0.2 {}
L 7 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=inn dir=in}
T {inn} -95 -96 0 0 0.2 0.2 {}
L 7 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=outp dir=out}
T {outp} 95 -116 0 1 0.2 0.2 {}
L 7 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=outn dir=out}
T {outn} 95 -96 0 1 0.2 0.2 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vcm dir=in}
T {vcm} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ibias dir=in}
T {ibias} -95 -56 0 0 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim0 dir=in}
T {trim0} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim1 dir=in}
T {trim1} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=trim2 dir=in}
T {trim2} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=trim3 dir=in}
T {trim3} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=cal_en dir=in}
T {cal_en} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=cal_start dir=in}
T {cal_start} -95 64 0 0 0.2 0.2 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=clk dir=in}
T {clk} -95 84 0 0 0.2 0.2 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=rst_n dir=in}
T {rst_n} -95 104 0 0 0.2 0.2 {}
L 7 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=cal_done dir=out}
T {cal_done} 95 44 0 1 0.2 0.2 {}
L 7 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} 5 -138 0 0 0.2 0.2 {}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 5 124 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 105 -170 0 0 0.2 0.2 {}
T {2 MHz low-pass with corner calibration} -60 165 0 0 0.2 0.2 {}
