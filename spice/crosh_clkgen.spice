* ------------------------------------------------------------------------------
* crosh_clkgen.spice   Non-overlapping track and hold phase generator
* ------------------------------------------------------------------------------

.subckt crosh_clkgen clk pd trk hld vdd vss

* ------------------------------------------------------------------------------
* Input inverter and pd gating
* ------------------------------------------------------------------------------

* Logic gates are minimum size because they drive only the next gate.
* NOR PMOS are 0.84 um so the series pull-up is not much slower than the inverter.

* clk_b = not clk
Xin_n      clk_b        clk          vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xin_p      clk_b        clk          vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clk_gated = clk and not pd
Xgate_na   clk_gated    clk_b        vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgate_nb   clk_gated    pd           vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgate_pb   gate_mid     pd           vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_pa   clk_gated    clk_b        gate_mid     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clk_gated_b = not clk or pd
Xinb_n     clk_gated_b  clk_gated    vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinb_p     clk_gated_b  clk_gated    vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Cross-coupled NOR pair
* ------------------------------------------------------------------------------

* Feedback is taken from the driven trk and hld pins, not from inside the
* chains, so the gap also covers the drivers and the switch load.

* track side
Xtnor_na   track_nor    clk_gated_b  vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtnor_nb   track_nor    hld          vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtnor_pb   track_mid    hld          vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtnor_pa   track_nor    clk_gated_b  track_mid    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold side
Xhnor_na   hold_nor     clk_gated    vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhnor_nb   hold_nor     trk          vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhnor_pb   hold_mid     trk          vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhnor_pa   hold_nor     clk_gated    hold_mid     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Delay chains
* ------------------------------------------------------------------------------

* The gap is set by two L = 1 um stages a side rather than a longer chain
* of short ones, which would switch more gate area and crowbar current.
* The third stage is short and makes the fast edge for the driver.

* track side
Xtd1_n     track_d1     track_nor    vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtd1_p     track_d1     track_nor    vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtd2_n     track_d2     track_d1     vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtd2_p     track_d2     track_d1     vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtd3_n     track_d3     track_d2     vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtd3_p     track_d3     track_d2     vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold side
Xhd1_n     hold_d1      hold_nor     vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhd1_p     hold_d1      hold_nor     vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhd2_n     hold_d2      hold_d1      vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhd2_p     hold_d2      hold_d1      vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhd3_n     hold_d3      hold_d2      vss          vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhd3_p     hold_d3      hold_d2      vdd          vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* W = 1 / 2 um gives edges well under 1 ns into two switches and the routing.

Xtrk_n     trk          track_d3     vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
Xtrk_p     trk          track_d3     vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
Xhld_n     hld          hold_d3      vss          vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
Xhld_p     hld          hold_d3      vdd          vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

.ends crosh_clkgen
