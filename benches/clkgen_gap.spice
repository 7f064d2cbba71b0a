CROSH drawn clock generator non-overlap gap
* ------------------------------------------------------------------------------
* clkgen_gap.spice   Drawn clock generator gap into both switches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd       vdd          0          {vdd}

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------

* 1 MHz, 50 %, hold edges at 0.75 us + n us
Vclk      clk_source   0          PULSE(0 {vdd} 0.25u 200p 200p 0.4998u 1u)
Rclk      clk_source   clk        100
Vpd       pd_source    0          0
Rpd       pd_source    pd         100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xclkgen   clk pd trk hld vdd 0 crosh_clkgen

* ------------------------------------------------------------------------------
* Load: both input switches on their hold capacitors
* ------------------------------------------------------------------------------

Vinput    input_source 0          0.9
Rinput_p  input_source in_p       500
Rinput_n  input_source in_n       500
Xswitch_p in_p         hold_p     trk  hld  vdd  0  crosh_bootsw
Xswitch_n in_n         hold_n     trk  hld  vdd  0  crosh_bootsw

* hold capacitors as in the core, four units a side
Xhold_p1  hold_p       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_p2  hold_p       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_p3  hold_p       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_p4  hold_p       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_n1  hold_n       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_n2  hold_n       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_n3  hold_n       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Xhold_n4  hold_n       0          sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
Cwire_p   hold_p       0          8f
Cwire_n   hold_n       0          8f

* routing to both switches, as estimated in the top cell
Cwire_trk trk          0          15f
Cwire_hld hld          0          15f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save v(clk) v(trk) v(hld) v(vdd)

* Hold the step to 0.1 ns, because meas interpolates crossings linearly
* between points and a coarser step reads the gap high.
tran 0.1n 4.3u

* A failed meas keeps the sentinel below, so its figure is never printed.
let vhalf = v(vdd)[0]/2
let t_trk_fall = -1
let t_hld_rise = -1
let t_hld_fall = -1
let t_trk_rise = -1

* last full cycle
meas tran t_trk_fall when v(trk)=$&vhalf fall=1 td=3.7u
meas tran t_hld_rise when v(hld)=$&vhalf rise=1 td=3.7u
meas tran t_hld_fall when v(hld)=$&vhalf fall=1 td=4.2u
meas tran t_trk_rise when v(trk)=$&vhalf rise=1 td=4.2u

* figures
if (t_trk_fall > 0) & (t_hld_rise > 0) & (t_hld_fall > 0) & (t_trk_rise > 0)
  let gap_hold_ns = (t_hld_rise - t_trk_fall)*1e9
  let gap_track_ns = (t_trk_rise - t_hld_fall)*1e9
  let gap_ns = gap_hold_ns
  if gap_track_ns < gap_hold_ns
    let gap_ns = gap_track_ns
  end
  let gap_max_ns = gap_hold_ns
  if gap_track_ns > gap_hold_ns
    let gap_max_ns = gap_track_ns
  end
  echo "gap_hold_ns = $&gap_hold_ns"
  echo "gap_track_ns = $&gap_track_ns"
  echo "gap_ns = $&gap_ns"
  echo "gap_max_ns = $&gap_max_ns"
end
.endc

.end
