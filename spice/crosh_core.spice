* ------------------------------------------------------------------------------
* crosh_core.spice   Buffer with hold and bandwidth capacitors
* ------------------------------------------------------------------------------

.subckt crosh_core holdp holdn voutp voutn nbias sleep vdd vss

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
xm3_0  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_1  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_3  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_4  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_5  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_6  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_7  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_8  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_9  sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_10 sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_11 sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_12 sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_13 sp  ng     tp  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm4_0  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_2  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_3  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_4  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_5  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_6  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_7  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_8  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_9  sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_10 sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_11 sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_12 sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_13 sn  ng     tn  vss  sky130_fd_pr__nfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 5 kohm, I_T R_T = 70 mV and g_m,t R_T near 1.4
xrt_p  tp  fp   vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64
xrt_n  tn  fn   vss  sky130_fd_pr__res_high_po  w=2.85 l=42.64

* ------------------------------------------------------------------------------
* Sleep
* ------------------------------------------------------------------------------

* Foot switches under R_T, open in sleep. W = 20 um gives R_on near 32 ohm at
* ss_cold, under 1 % of R_T, so the tail headroom and the mirror ratio move by
* under 1 %. Eight 2.5 um fingers fit the 3.8 um gap beside R_T.
xmf_p  fp  foot  vss  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmf_n  fn  foot  vss  vss  sky130_fd_pr__nfet_01v8  w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Gate isolation: the tails' gates (ng) leave nbias before the feet open and
* return after they close, so ng keeps the tails' gate charge while asleep and
* the wake takes none from nbias, which only the 1 uA reference refills. An lvt
* nfet, because nbias sits near 0.8 V at ss_cold, where a plain transmission
* gate of minimum devices reads 5.8 Mohm and ng (1 pF) can't follow nbias;
* W = 1 um gives 28 kohm there, 28 ns on ng. It carries no DC current, and its
* channel charge (under 1 fC) is a thousandth of the tails' gate charge.
xmi    ng  iso  nbias  vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sequencer, static gates. sleep_d is sleep through two L = 1 um inverters.
* foot = not (sleep and sleep_d) opens late and closes early; iso = not (sleep
* or sleep_d) opens early and closes late, so the isolation always brackets
* the feet. Logic gates are minimum size as they drive only gates, the NOR's
* pfets 0.84 um for the series pull-up.
xd1_n  sleep_m  sleep    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1_p  sleep_m  sleep    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2_n  sleep_d  sleep_m  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2_p  sleep_d  sleep_m  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* foot NAND: 1 um devices drive the two feet's 0.1 pF of gate in about 2 ns
xfa_n  foot     sleep    foot_m  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_n  foot_m   sleep_d  vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfa_p  foot     sleep    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p  foot     sleep_d  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iso NOR
xia_n  iso      sleep    vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_n  iso      sleep_d  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xia_p  iso_m    sleep    vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib_p  iso      sleep_d  iso_m   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
