* crosh_iq, extracted by Magic
.subckt crosh_iq clk trk hld vdd vss
X0 trk_ni hld_ni vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
R1 trk_ni trk sky130_fd_pr__res_generic_m2 w=0.14 l=101.27
R2 hld hld_ni sky130_fd_pr__res_generic_m2 w=0.14 l=100.67
R3 trk trk_nq sky130_fd_pr__res_generic_m2 w=0.14 l=101.27
Cw1 clk net_8_53_6_5_m2 2e-18
Cw2 net_8_53_6_5_m2 net_9_73_6_5_m2 4e-15
Cw3 net_8_53_6_5_m2 trk_ni 8e-18
Cw4 net_8_53_6_5_m2 vss 6e-15
Cw5 vss net_9_73_6_5_m2 5e-15
Cw6 net_9_73_6_5_m2 vdd 1e-16
Cw7 net_8_53_n107_77_m2 vss 3e-15
Cw8 trk vss 1e-15
Cw9 hld_ni vdd 2e-16
Rfloat0 net_8_53_6_5_m2 0 1e15
Rfloat1 net_9_73_6_5_m2 0 1e15
Rfloat2 net_8_53_n107_77_m2 0 1e15
.ends crosh_iq
