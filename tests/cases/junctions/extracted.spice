* crosh_bootsw, extracted by Magic
.subckt crosh_bootsw vin vout trk hld vdd vss
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=13 w=13
Cw1 bottom vdd 1.5e-14
.ends crosh_bootsw
