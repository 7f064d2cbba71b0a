* ------------------------------------------------------------------------------
* crosh_core.spice   Buffer with hold and bandwidth capacitors
* ------------------------------------------------------------------------------

.subckt crosh_core holdp holdn voutp voutn nbias vdd vss

* ------------------------------------------------------------------------------
* Hold capacitors
* ------------------------------------------------------------------------------

* 2.00 pF a side for kT/C, as four 0.5 pF units because the kit's MIM
* generator stops at 30 um. The layout places the eight units common-centroid.
xch_p0   holdp  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_p1   holdp  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_p2   holdp  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_p3   holdp  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_n0   holdn  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_n1   holdn  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_n2   holdn  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xch_n3   holdn  vss   sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* gm/ID near 20 at 14 uA with W*L = 28 um2 for offset; voutp follows holdp.
* Each device is two halves of W = 14 um for the common centroid.
xm1a  voutn  holdp  sp    vss  sky130_fd_pr__nfet_01v8_lvt  w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm1b  voutn  holdp  sp    vss  sky130_fd_pr__nfet_01v8_lvt  w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2a  voutp  holdn  sn    vss  sky130_fd_pr__nfet_01v8_lvt  w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2b  voutp  holdn  sn    vss  sky130_fd_pr__nfet_01v8_lvt  w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* 50 kohm, gm*R near 7 at tt and above 5.5 at ss_hot with low resistors.
* Eight 1.41 um strips in series, 292 um2 in all, hold the strip mismatch
* near 0.12 % a channel, inside the 0.3 % gain-match budget of the I/Q pair.
xrs_0  sp    rs1   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_1  rs1   rs2   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_2  rs2   rs3   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_3  rs3   rs4   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_4  rs4   rs5   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_5  rs5   rs6   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_6  rs6   rs7   vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93
xrs_7  rs7   sn    vss  sky130_fd_pr__res_high_po  w=1.41 l=25.93

* ------------------------------------------------------------------------------
* Tail sinks
* ------------------------------------------------------------------------------

* Fourteen 1 uA units per side, each the size of the bias diode. L = 2 um rather
* than 4 um keeps V_DS,sat near 60 mV, which the ss_cold headroom needs.
xm3_0  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_1  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_3  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_4  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_5  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_6  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_7  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_8  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_9  sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_10 sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_11 sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_12 sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_13 sp  nbias  tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm4_0  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_2  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_3  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_4  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_5  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_6  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_7  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_8  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_9  sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_10 sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_11 sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_12 sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_13 sn  nbias  tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 5 kohm, I_T R_T = 70 mV and g_m,t R_T near 1.4
xrt_p  tp  vss  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrt_n  tn  vss  vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64

* ------------------------------------------------------------------------------
* Loads and bandwidth
* ------------------------------------------------------------------------------

* 28.6 kohm for gain near 0.9, as ten 2.85 um strips a side that the layout
* interleaves for load matching
xrl_p0  vdd   lp1   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p1  lp1   lp2   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p2  lp2   lp3   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p3  lp3   lp4   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p4  lp4   lp5   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p5  lp5   lp6   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p6  lp6   lp7   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p7  lp7   lp8   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p8  lp8   lp9   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_p9  lp9   voutp vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83

xrl_n0  vdd   ln1   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n1  ln1   ln2   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n2  ln2   ln3   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n3  ln3   ln4   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n4  ln4   ln5   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n5  ln5   ln6   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n6  ln6   ln7   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n7  ln7   ln8   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n8  ln8   ln9   vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83
xrl_n9  ln9   voutn vss  sky130_fd_pr__res_high_po  w=2.85 l=23.83

* 1.54 pF differential sets the noise bandwidth. It is split into two crossed
* halves so that both outputs carry the same bottom-plate parasitic.
xcbw_p  voutp  voutn  sky130_fd_pr__cap_mim_m3_1  w=19.47 l=19.47
xcbw_n  voutn  voutp  sky130_fd_pr__cap_mim_m3_1  w=19.47 l=19.47

.ends crosh_core
