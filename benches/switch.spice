CROSH bootstrapped switch on-resistance, device stress and hold-edge lead
* ------------------------------------------------------------------------------
* switch.spice   Bootstrapped switch R_on, stress and gate lead
* ------------------------------------------------------------------------------

* The probe drop is near 10 mV, which the default reltol would blur
.options reltol=1e-5

vsupply  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Phases from the clock generator
* ------------------------------------------------------------------------------
* 1 MHz, track from 0.5 us + n us, hold edges at 1 us + n us
vclk     clk_source  0  PULSE(0 {vdd} 0.5u 200p 200p 0.4998u 1u)
rclk     clk_source  clk  100
vpd      pd_source   0  0
rpd      pd_source   pd   100
xclkgen  clk  pd  trk  hld  vdd  0  crosh_clkgen

* routing to both switches, as estimated in the top cell
cwire_trk  trk  0  15f
cwire_hld  hld  0  15f

* ------------------------------------------------------------------------------
* Full scale, with R_on probe
* ------------------------------------------------------------------------------
* Level changes mid-hold, so each track phase sees one steady level
vfull  source_full  0  PWL(0 0.9
+ 1.25u 0.9  1.2502u 0.80
+ 2.25u 0.80 2.2502u 0.85
+ 3.25u 0.85 3.2502u 0.90
+ 4.25u 0.90 4.2502u 0.95
+ 5.25u 0.95 5.2502u 1.00
+ 6.25u 1.00 6.2502u 0.80)
rsource_full  source_full  in_full  500

xfull  in_full  out_full  trk  hld  vdd  0  crosh_bootsw
xhold_full1  out_full  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_full2  out_full  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_full3  out_full  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_full4  out_full  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
cwire_full   out_full  0  8f

* +-25 uA into the held node late in each track phase, zero in hold
iprobe  0  out_full  PWL(0 0
+ 1.60u 0  1.601u 25u  1.75u 25u  1.752u -25u  1.95u -25u  1.951u 0
+ 2.60u 0  2.601u 25u  2.75u 25u  2.752u -25u  2.95u -25u  2.951u 0
+ 3.60u 0  3.601u 25u  3.75u 25u  3.752u -25u  3.95u -25u  3.951u 0
+ 4.60u 0  4.601u 25u  4.75u 25u  4.752u -25u  4.95u -25u  4.951u 0
+ 5.60u 0  5.601u 25u  5.75u 25u  5.752u -25u  5.95u -25u  5.951u 0)

* ------------------------------------------------------------------------------
* Twice full scale
* ------------------------------------------------------------------------------
vdouble  source_double  0  PWL(0 0.9
+ 1.25u 0.9  1.2502u 1.1
+ 2.25u 1.1  2.2502u 0.7
+ 3.25u 0.7  3.2502u 1.1
+ 4.25u 1.1  4.2502u 0.7
+ 5.25u 0.7  5.2502u 1.1
+ 6.25u 1.1  6.2502u 0.7)
rsource_double  source_double  in_double  500

xdouble  in_double  out_double  trk  hld  vdd  0  crosh_bootsw
xhold_double1  out_double  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_double2  out_double  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_double3  out_double  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold_double4  out_double  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
cwire_double   out_double  0  8f

* ------------------------------------------------------------------------------
* Threshold of the switch device
* ------------------------------------------------------------------------------
* The switch's own size with its body on its source at 1.1 V, as the p-well
* holds it in track. V_T is the gate-source voltage at 100 nA x W/L with
* 50 mV across the channel.
vthreshold_source  threshold_source  0  1.1
vthreshold_drain   threshold_drain   0  1.15
vthreshold_gate    threshold_gate    0  1.1
xthreshold  threshold_drain  threshold_gate  threshold_source  threshold_source
+ sky130_fd_pr__nfet_01v8  w=5  l=0.15  ad=1.45  as=1.45  pd=10.58  ps=10.58

.control
save in_full out_full in_double out_double trk hld vdd
+ xfull.gate xfull.top xfull.bottom xfull.pass_gate xfull.pulldown xfull.release xfull.kick
+ xdouble.gate xdouble.top xdouble.bottom xdouble.pass_gate xdouble.pulldown xdouble.release xdouble.kick
+ i(vthreshold_drain)

* ------------------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------------------
dc vthreshold_gate 1.1 2.3 1m
let threshold_current = -i(vthreshold_drain)
let v_gs_threshold = -1
meas dc v_gs_threshold when threshold_current=3.333e-6
let vt_valid = 0
if v_gs_threshold > 0
  let vt_valid = 1
  let vt = v_gs_threshold - 1.1
  echo vt_switch_v = $&vt
  set vt_text = "$&vt"
end
set vt_valid_text = "$&vt_valid"

tran 0.02n 7u 0 0.02n

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
* Each level is read as the mean over the last 40 ns of each probe current, and
* an empty window leaves no figure.
let drop = v(out_full) - v(in_full)
let ron_max = 0
let ron_valid = 1
foreach cycle 1 2 3 4 5
  let window_plus = (time ge ($cycle + 0.705) * 1e-6) and (time le ($cycle + 0.745) * 1e-6)
  let window_minus = (time ge ($cycle + 0.905) * 1e-6) and (time le ($cycle + 0.945) * 1e-6)
  if mean(window_plus) * mean(window_minus) > 0
    let plus = mean(drop * window_plus) / mean(window_plus)
    let minus = mean(drop * window_minus) / mean(window_minus)
    let ron = (plus - minus) / 50e-6
    let level = mean(v(in_full) * window_minus) / mean(window_minus)
    echo ron_at_$cycle = $&ron at v_in $&level
    if ron > ron_max
      let ron_max = ron
    end
  else
    let ron_valid = 0
  end
end
if ron_valid > 0
  echo ron_ohm = $&ron_max
end

* ------------------------------------------------------------------------------
* Device stress
* ------------------------------------------------------------------------------
* Every pair of terminals (d, g, s, b) of every device, the capacitors and the
* well junction
define larger(p, q) (p + q + abs(p - q)) / 2
define pairs(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(g - b), abs(s - b)))
let stress = 0
let gate_peak = 0
let supply = v(vdd)
let ground = 0 * supply
let trk = v(trk)
let hld = v(hld)
foreach side full double
  let in = v(in_$side)
  let out = v(out_$side)
  let gate = v(x{$side}.gate)
  let top = v(x{$side}.top)
  let bottom = v(x{$side}.bottom)
  let pass_gate = v(x{$side}.pass_gate)
  let pulldown = v(x{$side}.pulldown)
  let release = v(x{$side}.release)
  let kick = v(x{$side}.kick)

  let stress = larger(stress, pairs(in, gate, out, bottom))
  let stress = larger(stress, pairs(in, gate, bottom, bottom))
  let stress = larger(stress, pairs(bottom, hld, ground, ground))
  let stress = larger(stress, pairs(supply, gate, top, top))
  let stress = larger(stress, pairs(gate, pass_gate, top, top))
  let stress = larger(stress, pairs(pass_gate, trk, supply, supply))
  let stress = larger(stress, pairs(pass_gate, trk, bottom, ground))
  let stress = larger(stress, pairs(pass_gate, gate, bottom, bottom))
  let stress = larger(stress, pairs(kick, trk, ground, ground))
  let stress = larger(stress, pairs(kick, trk, supply, supply))
  let stress = larger(stress, pairs(gate, release, bottom, bottom))
  let stress = larger(stress, pairs(release, gate, bottom, bottom))
  let stress = larger(stress, pairs(release, gate, top, top))
  let stress = larger(stress, pairs(gate, supply, pulldown, bottom))
  let stress = larger(stress, pairs(pulldown, hld, bottom, bottom))
  let stress = larger(stress, pairs(pulldown, hld, supply, supply))
  let stress = larger(stress, abs(top - bottom))
  let stress = larger(stress, abs(pass_gate - supply))
  let stress = larger(stress, abs(release - kick))
  let stress = larger(stress, abs(supply - bottom))

  let gate_peak = larger(gate_peak, gate)
end

let v_stress = vecmax(stress)
let rail = vecmax(v(vdd))
let stress_margin = 1000 * (rail + 0.1 - v_stress)
let v_gate_max = vecmax(gate_peak)
echo stress_margin_mv = $&stress_margin
echo v_stress_max = $&v_stress
echo v_gate_max = $&v_gate_max

* ------------------------------------------------------------------------------
* Gate lead at the hold edge, 1.1 V input
* ------------------------------------------------------------------------------
* At each 1.1 V hold edge (2, 4 and 6 us) the plate is read where it first
* lies 10 mV from its level at the trk edge, and the figure is how far the gate
* is then below vin + V_T. A failed crossing or threshold leaves no figure.
let vhalf = v(vdd)[0] / 2
let lead_min = 1e3
let lead_valid = $vt_valid_text
foreach edge 2 4 6
  let t_trk = -1
  let t_plate = -1
  let td_edge = ($edge - 0.1) * 1e-6
  meas tran t_trk when v(trk)=$&vhalf fall=1 td=$&td_edge
  if t_trk > 0
    meas tran plate_start find v(xdouble.bottom) at=$&t_trk
    let plate_move = abs(v(xdouble.bottom) - plate_start)
    meas tran t_plate when plate_move=0.01 rise=1 td=$&t_trk
  end
  if (t_trk > 0) & (t_plate > 0) & (lead_valid > 0)
    let vt_now = $vt_text
    meas tran gate_at find v(xdouble.gate) at=$&t_plate
    meas tran in_at find v(in_double) at=$&t_plate
    let lead = 1000 * (in_at + vt_now - gate_at)
    echo gate_lead_at_$edge = $&lead
    if lead < lead_min
      let lead_min = lead
    end
  else
    let lead_valid = 0
  end
end
if lead_valid > 0
  echo gate_lead_mv = $&lead_min
end

* ------------------------------------------------------------------------------
* Bend of the sampling instant over full scale
* ------------------------------------------------------------------------------
* Delay from the trk edge to the gate crossing vin + V_T, at 0.80 to 1.00 V
let bend_valid = $vt_valid_text
let delay_min = 1
let delay_max = 0
foreach edge 2 3 4 5 6
  let t_trk = -1
  let t_open = -1
  let td_edge = ($edge - 0.1) * 1e-6
  meas tran t_trk when v(trk)=$&vhalf fall=1 td=$&td_edge
  if (t_trk > 0) & (bend_valid > 0)
    let vt_now = $vt_text
    let gate_over = v(xfull.gate) - v(in_full) - vt_now
    meas tran t_open when gate_over=0 fall=1 td=$&t_trk
  end
  if (t_trk > 0) & (t_open > 0)
    let delay = t_open - t_trk
    let delay_ps = delay * 1e12
    echo open_delay_ps_at_$edge = $&delay_ps
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
  else
    let bend_valid = 0
  end
end
if bend_valid > 0
  let bend_ps = (delay_max - delay_min) * 1e12
  echo open_bend_ps = $&bend_ps
end
.endc

.end
