* ------------------------------------------------------------------------------
* crosh_core.spice   Buffer with hold and bandwidth capacitors
* ------------------------------------------------------------------------------

.subckt crosh_core holdp holdn voutp voutn nbias vdd vss

* ------------------------------------------------------------------------------
* Hold capacitors
* ------------------------------------------------------------------------------

* 2.00 pF each, kT/C against the noise limit
xch_p holdp vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xch_n holdn vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* gm/ID near 20 at 10 uA with W*L = 20 um2 for offset; voutp follows holdp
xm1 voutn holdp sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 voutp holdn sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* 70 kohm, gm*R near 7 at tt and above 5.5 at ss_hot with low resistors
xrs sp sn vss sky130_fd_pr__res_high_po w=1 l=214.33

* ------------------------------------------------------------------------------
* Tail sinks
* ------------------------------------------------------------------------------

* Ten 1 uA units per side, each the size of the bias diode. L = 2 um rather
* than 4 um keeps V_DS,sat near 60 mV, which the ss_cold headroom needs.
xm3_0 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_1 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_3 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_4 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_5 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_6 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_7 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_8 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_9 sp nbias tp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm4_0 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_2 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_3 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_4 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_5 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_6 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_7 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_8 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_9 sn nbias tn vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 7 kohm, I_T R_T = 70 mV and g_m,t R_T near 1.4
xrt_p tp vss vss sky130_fd_pr__res_high_po w=2 l=41.89
xrt_n tn vss vss sky130_fd_pr__res_high_po w=2 l=41.89

* ------------------------------------------------------------------------------
* Loads and bandwidth
* ------------------------------------------------------------------------------

* 40 kohm for gain near 1, w = 2 um for load matching
xrl_p vdd voutp vss sky130_fd_pr__res_high_po w=2 l=245.17
xrl_n vdd voutn vss sky130_fd_pr__res_high_po w=2 l=245.17

* 1.10 pF differential sets the noise bandwidth. It is split into two crossed
* halves so that both outputs carry the same bottom-plate parasitic.
xcbw_p voutp voutn sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcbw_n voutn voutp sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cwire_holdp holdp vss 3f
Cwire_holdn holdn vss 3f
Cwire_sp    sp    vss 5f
Cwire_sn    sn    vss 5f
Cwire_voutp voutp vss 8f
Cwire_voutn voutn vss 8f
Cwire_nbias nbias vss 10f

.ends crosh_core
