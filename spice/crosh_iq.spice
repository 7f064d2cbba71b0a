* ------------------------------------------------------------------------------
* crosh_iq.spice   I and Q track-and-hold on one bias and clock
* ------------------------------------------------------------------------------

* Floorplan (CROSH track-and-hold datasheet, section 8.1), in um. The Q
* channel is the I channel mirrored about the axis between them. The clock
* generator and the bias block sit on that axis, each core's nbias pin faces
* them, and each channel's two switches stack beside its core with the n switch
* nearer the axis. trk and hld run up a trunk beside the switches on metal 2 at
* 0.14 um, as the kit's metal 2 resistor. The clock generator's pins sit below
* the axis, so the I routes are the longer ones.

.subckt crosh_iq vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+ clk pd ibias vdd vss

* ------------------------------------------------------------------------------
* Shared clock and bias
* ------------------------------------------------------------------------------

Xclkgen       clk pd trk hld vdd vss                        crosh_clkgen
Xbias         ibias pd nbias vdd vss                        crosh_bias

* ------------------------------------------------------------------------------
* I channel
* ------------------------------------------------------------------------------

Xswitch_pi    vinp_i holdp_i trk_pi hld_pi vdd vss          crosh_bootsw
Xswitch_ni    vinn_i holdn_i trk_ni hld_ni vdd vss          crosh_bootsw
Xcore_i       holdp_i holdn_i voutp_i voutn_i nbias vdd vss crosh_core

* ------------------------------------------------------------------------------
* Q channel
* ------------------------------------------------------------------------------

Xswitch_pq    vinp_q holdp_q trk_pq hld_pq vdd vss          crosh_bootsw
Xswitch_nq    vinn_q holdn_q trk_nq hld_nq vdd vss          crosh_bootsw
Xcore_q       holdp_q holdn_q voutp_q voutn_q nbias vdd vss crosh_core

* ------------------------------------------------------------------------------
* Clock routes, one pi section a segment, 0.15 fF/um
* ------------------------------------------------------------------------------

* to the I channel's n switch, trk 109 um and hld 108 um
Rtrk_i        trk     trk_ni  sky130_fd_pr__res_generic_m2  w=0.14 l=109
Ctrk_i0       trk     vss     8.175f
Ctrk_i1       trk_ni  vss     8.175f
Rhld_i        hld     hld_ni  sky130_fd_pr__res_generic_m2  w=0.14 l=108
Chld_i0       hld     vss     8.1f
Chld_i1       hld_ni  vss     8.1f

* on to the I channel's p switch, 35 um
Rtrk_pi       trk_ni  trk_pi  sky130_fd_pr__res_generic_m2  w=0.14 l=35
Ctrk_pi0      trk_ni  vss     2.625f
Ctrk_pi1      trk_pi  vss     2.625f
Rhld_pi       hld_ni  hld_pi  sky130_fd_pr__res_generic_m2  w=0.14 l=35
Chld_pi0      hld_ni  vss     2.625f
Chld_pi1      hld_pi  vss     2.625f

* to the Q channel's n switch, trk 105 um and hld 106 um
Rtrk_q        trk     trk_nq  sky130_fd_pr__res_generic_m2  w=0.14 l=105
Ctrk_q0       trk     vss     7.875f
Ctrk_q1       trk_nq  vss     7.875f
Rhld_q        hld     hld_nq  sky130_fd_pr__res_generic_m2  w=0.14 l=106
Chld_q0       hld     vss     7.95f
Chld_q1       hld_nq  vss     7.95f

* on to the Q channel's p switch, 35 um
Rtrk_pq       trk_nq  trk_pq  sky130_fd_pr__res_generic_m2  w=0.14 l=35
Ctrk_pq0      trk_nq  vss     2.625f
Ctrk_pq1      trk_pq  vss     2.625f
Rhld_pq       hld_nq  hld_pq  sky130_fd_pr__res_generic_m2  w=0.14 l=35
Chld_pq0      hld_nq  vss     2.625f
Chld_pq1      hld_pq  vss     2.625f

* ------------------------------------------------------------------------------
* Estimated signal wires, 0.15 fF/um of metal 2
* ------------------------------------------------------------------------------

Cwire_holdp_i holdp_i vss     8f      $ 50 um, switch to core
Cwire_holdn_i holdn_i vss     8f      $ 50 um, switch to core
Cwire_holdp_q holdp_q vss     8f      $ 50 um, switch to core
Cwire_holdn_q holdn_q vss     8f      $ 50 um, switch to core
Cwire_voutp_i voutp_i vss     8f      $ 50 um, core to pin
Cwire_voutn_i voutn_i vss     8f      $ 50 um, core to pin
Cwire_voutp_q voutp_q vss     8f      $ 50 um, core to pin
Cwire_voutn_q voutn_q vss     8f      $ 50 um, core to pin
Cwire_nbias   nbias   vss     19f     $ 125 um, bias to both cores

.ends crosh_iq
