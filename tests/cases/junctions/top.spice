* crosh_th, extracted by Magic
.subckt crosh_th vinp vinn voutp voutn clk pd ibias vdd vss
X1 xswitch_p_top xswitch_p_bottom sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X2 xswitch_n_top xswitch_n_bottom sky130_fd_pr__cap_mim_m3_1 l=13 w=13
Cw1 xswitch_p_bottom vdd 1.5e-14
Cw2 xswitch_n_bottom vdd 1.5e-14
.ends crosh_th
