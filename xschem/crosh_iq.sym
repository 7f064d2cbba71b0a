v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* crosh_iq.sym   Symbol of the I/Q track-and-hold pair
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* crosh_iq is defined in spice/crosh_iq.spice"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vinp_i dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vinn_i dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vinp_q dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vinn_q dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=voutp_i dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=voutn_i dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=voutp_q dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=voutn_q dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=clk dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=sleep dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=ibias dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {vinp_i} -95 -76 0 0 0.2 0.2 {}
T {vinn_i} -95 -56 0 0 0.2 0.2 {}
T {vinp_q} -95 -36 0 0 0.2 0.2 {}
T {vinn_q} -95 -16 0 0 0.2 0.2 {}
T {clk} -95 4 0 0 0.2 0.2 {}
T {pd} -95 24 0 0 0.2 0.2 {}
T {sleep} -95 44 0 0 0.2 0.2 {}
T {ibias} -95 64 0 0 0.2 0.2 {}
T {voutp_i} 95 -76 0 1 0.2 0.2 {}
T {voutn_i} 95 -56 0 1 0.2 0.2 {}
T {voutp_q} 95 -36 0 1 0.2 0.2 {}
T {voutn_q} 95 -16 0 1 0.2 0.2 {}
T {vdd} -10 -87 0 0 0.2 0.2 {}
T {vss} -10 75 0 0 0.2 0.2 {}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 46 0 0 0.2 0.2 {hcenter=true}
