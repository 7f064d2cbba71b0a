CROSH switch pedestal at DC levels
* ------------------------------------------------------------------------------
* pedestal.spice   Held value less input, both switches
* ------------------------------------------------------------------------------

.options reltol=1e-5

vsupply  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Phases from the clock generator
* ------------------------------------------------------------------------------
* 1 MHz, track from 0.25 us + n us, hold edges at 0.75 us + n us
vclk     clk_source  0  PULSE(0 {vdd} 0.25u 200p 200p 0.4998u 1u)
rclk     clk_source  clk  100
vpd      pd_source   0  0
rpd      pd_source   pd   100
xclkgen  clk  pd  trk  hld  vdd  0  crosh_clkgen

* routing to both switches, as estimated in the top cell
cwire_trk  trk  0  15f
cwire_hld  hld  0  15f

* ------------------------------------------------------------------------------
* Levels through 500 ohm
* ------------------------------------------------------------------------------
* Each level is set 450 ns after a hold edge, after the read, so each track
* phase sees one steady level. Cycle 4 holds 1.0 V against 0.8 V.
vlevel_p  level_p  0  PWL(0 0.9
+ 1.2u 0.9  1.2002u 0.7
+ 2.2u 0.7  2.2002u 0.8
+ 3.2u 0.8  3.2002u 0.9
+ 4.2u 0.9  4.2002u 1.0
+ 5.2u 1.0  5.2002u 1.1)
vlevel_n  level_n  0  PWL(0 0.9
+ 1.2u 0.9  1.2002u 1.1
+ 2.2u 1.1  2.2002u 1.0
+ 3.2u 1.0  3.2002u 0.9
+ 4.2u 0.9  4.2002u 0.8
+ 5.2u 0.8  5.2002u 0.7)
rsource_p  level_p  in_p  500
rsource_n  level_n  in_n  500

* ------------------------------------------------------------------------------
* Switches on the core's hold capacitors
* ------------------------------------------------------------------------------
xswitch_p  in_p  hold_p  trk  hld  vdd  0  crosh_bootsw
xswitch_n  in_n  hold_n  trk  hld  vdd  0  crosh_bootsw

* four units a side as in the core, and the switch-to-core wire
xhold_p1  hold_p  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_p2  hold_p  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_p3  hold_p  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_p4  hold_p  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_n1  hold_n  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_n2  hold_n  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_n3  hold_n  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_n4  hold_n  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
cwire_p   hold_p  0  8f
cwire_n   hold_n  0  8f

.control
save hold_p hold_n level_p level_n
tran 0.05n 6.2u 0 0.05n

* ------------------------------------------------------------------------------
* Held values 400 ns after each hold edge
* ------------------------------------------------------------------------------
* The input is read 50 ns before the hold edge. A failed read leaves the
* sentinel, and no figure that uses it is printed.
let read_valid = 1
foreach cycle 1 2 3 4 5
  let t_read = ($cycle + 0.75 + 0.4) * 1e-6
  let t_input = ($cycle + 0.70) * 1e-6
  let held_p = -1
  let held_n = -1
  let input_p = -1
  let input_n = -1
  meas tran held_p find v(hold_p) at=$&t_read
  meas tran held_n find v(hold_n) at=$&t_read
  meas tran input_p find v(level_p) at=$&t_input
  meas tran input_n find v(level_n) at=$&t_input
  if (held_p > 0) & (held_n > 0) & (input_p > 0) & (input_n > 0)
    let error_p = 1000 * (held_p - input_p)
    let error_n = 1000 * (held_n - input_n)
    let level_p_mv = 1000 * input_p
    let level_n_mv = 1000 * input_n
    echo pedestal_p_at_$&level_p_mv = $&error_p
    echo pedestal_n_at_$&level_n_mv = $&error_n
    if $cycle = 3
      let common = (error_p + error_n) / 2
      echo cm_pedestal_mv = $&common
    end
    if $cycle = 4
      let differential = abs((held_p - held_n) - (input_p - input_n)) * 1000
      echo diff_pedestal_mv = $&differential
    end
  else
    let read_valid = 0
  end
end
.endc

.end
