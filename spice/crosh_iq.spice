* ------------------------------------------------------------------------------
* crosh_iq.spice   I and Q track-and-hold on one bias and clock
* ------------------------------------------------------------------------------

* Floorplan (CROSH track-and-hold datasheet, section 8.1), as drawn by
* layout/crosh_iq.py. The Q channel is the I channel mirrored about the axis
* between them. The clock generator and the bias block sit on that axis, each
* core's nbias pin faces them, and each channel's two switches stack beside its
* core with the n switch nearer the axis. trk and hld run on a trunk left of
* the switches, drawn as the kit's metal 2 resistor, which Magic extracts as a
* device, so the route's resistance reaches the extracted netlist. The layout
* script stops if a drawn length differs from the one given here.

.subckt crosh_iq vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+ clk pd sleep ibias vdd vss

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
Xcore_i       holdp_i holdn_i voutp_i voutn_i nbias sleep vdd vss crosh_core

* ------------------------------------------------------------------------------
* Q channel
* ------------------------------------------------------------------------------

Xswitch_pq    vinp_q holdp_q trk_pq hld_pq vdd vss          crosh_bootsw
Xswitch_nq    vinn_q holdn_q trk_nq hld_nq vdd vss          crosh_bootsw
Xcore_q       holdp_q holdn_q voutp_q voutn_q nbias sleep vdd vss crosh_core

* ------------------------------------------------------------------------------
* Clock trunk, metal 2 at 0.14 um
* ------------------------------------------------------------------------------

* w: kit minimum metal 2 width, as drawn. l: the junction on the axis to the
* n switch's tap, the same for both channels because Q mirrors I.
Rtrk_i        trk     trk_ni  sky130_fd_pr__res_generic_m2  w=0.14 l=101.27
Rhld_i        hld     hld_ni  sky130_fd_pr__res_generic_m2  w=0.14 l=100.67
Rtrk_q        trk     trk_nq  sky130_fd_pr__res_generic_m2  w=0.14 l=101.27
Rhld_q        hld     hld_nq  sky130_fd_pr__res_generic_m2  w=0.14 l=100.67

* w: as above. l: n switch's tap to the p switch's, one switch pitch less the
* plain metal at the two taps.
Rtrk_pi       trk_ni  trk_pi  sky130_fd_pr__res_generic_m2  w=0.14 l=33.92
Rhld_pi       hld_ni  hld_pi  sky130_fd_pr__res_generic_m2  w=0.14 l=33.92
Rtrk_pq       trk_nq  trk_pq  sky130_fd_pr__res_generic_m2  w=0.14 l=33.92
Rhld_pq       hld_nq  hld_pq  sky130_fd_pr__res_generic_m2  w=0.14 l=33.92

.ends crosh_iq
