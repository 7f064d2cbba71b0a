* ------------------------------------------------------------------------------
* crosh_bias.spice   Tail mirror diode with power-down
* ------------------------------------------------------------------------------

.subckt crosh_bias ibias pd nbias vdd vss

* ------------------------------------------------------------------------------
* Diode unit
* ------------------------------------------------------------------------------

* Same size as one tail unit, for the 1:14 ratio
xmd ibias ibias sd vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* R_D = 14 R_T, built from fourteen R_T strips in series so the heads match too
xrd_0  sd   rd1  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_1  rd1  rd2  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_2  rd2  rd3  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_3  rd3  rd4  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_4  rd4  rd5  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_5  rd5  rd6  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_6  rd6  rd7  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_7  rd7  rd8  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_8  rd8  rd9  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_9  rd9  rd10 vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_10 rd10 rd11 vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_11 rd11 rd12 vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_12 rd12 rd13 vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrd_13 rd13 vss  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xmpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The switch sits between the diode and nbias, never in the ibias path, so
* the diode keeps carrying the bench current and holds the pin in power-down.
xmsw  nbias pd_b ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff nbias pd   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends crosh_bias
