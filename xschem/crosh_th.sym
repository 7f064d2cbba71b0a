v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* crosh_th.sym   Symbol of the track-and-hold macro
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* crosh_th is defined in spice/crosh_th.spice"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vinp dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vinn dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=voutp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=voutn dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=clk dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=pd dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=sleep dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vinp} -95 -56 0 0 0.2 0.2 {}
T {vinn} -95 -36 0 0 0.2 0.2 {}
T {clk} -95 -16 0 0 0.2 0.2 {}
T {pd} -95 4 0 0 0.2 0.2 {}
T {sleep} -95 24 0 0 0.2 0.2 {}
T {ibias} -95 44 0 0 0.2 0.2 {}
T {voutp} 95 -16 0 1 0.2 0.2 {}
T {voutn} 95 4 0 1 0.2 0.2 {}
T {vdd} -10 -77 0 0 0.2 0.2 {}
T {vss} -10 65 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -4 0 0 0.2 0.2 {hcenter=true}
