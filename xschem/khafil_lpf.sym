v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=inp dir=in}
T {inp} -95 -76 0 0 0.2 0.2 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=inn dir=in}
T {inn} -95 -56 0 0 0.2 0.2 {}
L 7 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=outp dir=out}
T {outp} 95 -76 0 1 0.2 0.2 {}
L 7 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=outn dir=out}
T {outn} 95 -56 0 1 0.2 0.2 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcm dir=in}
T {vcm} -95 -36 0 0 0.2 0.2 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibias dir=in}
T {ibias} -95 -16 0 0 0.2 0.2 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=trim0 dir=in}
T {trim0} -95 4 0 0 0.2 0.2 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=trim1 dir=in}
T {trim1} -95 24 0 0 0.2 0.2 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=trim2 dir=in}
T {trim2} -95 44 0 0 0.2 0.2 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=trim3 dir=in}
T {trim3} -95 64 0 0 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 5 -98 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
T {2 MHz low-pass, static trim} -60 125 0 0 0.2 0.2 {}
