CROSH bootstrapped switch on-resistance and device stress
* ------------------------------------------------------------------------------
* switch.spice   Bootstrapped switch R_on and device stress
* ------------------------------------------------------------------------------

* The probe drop is near 10 mV, which the default reltol would blur
.options reltol=1e-5

vsupply  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Hold for the first half of each 1 us cycle, track for the second, with 1 ns
* between one phase falling through vdd/2 and the other rising.
vhld  hld_source  0  PULSE({vdd} 0 499n 200p 200p 500.8n 1u)
vtrk  trk_source  0  PULSE(0 {vdd} 500n 200p 200p 498.8n 1u)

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
rsource_full  source_full  in_full   500
rtrk_full     trk_source   trk_full  100
rhld_full     hld_source   hld_full  100

xfull  in_full  out_full  trk_full  hld_full  vdd  0  crosh_bootsw
xhold_full  out_full  0  sky130_fd_pr__cap_mim_m3_1  w=32 l=32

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
rsource_double  source_double  in_double   500
rtrk_double     trk_source     trk_double  100
rhld_double     hld_source     hld_double  100

xdouble  in_double  out_double  trk_double  hld_double  vdd  0  crosh_bootsw
xhold_double  out_double  0  sky130_fd_pr__cap_mim_m3_1  w=32 l=32

.control
save in_full out_full trk_full hld_full
+ xfull.gate xfull.top xfull.bottom xfull.pass_gate xfull.pulldown
+ in_double out_double trk_double hld_double
+ xdouble.gate xdouble.top xdouble.bottom xdouble.pass_gate xdouble.pulldown
+ vdd
tran 0.2n 7u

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
* Every pair of terminals (d, g, s, b) of every device, and the boost capacitor
define larger(p, q) (p + q + abs(p - q)) / 2
define pairs(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(g - b), abs(s - b)))
let stress = 0
let gate_peak = 0
foreach side full double
  let in = v(in_$side)
  let out = v(out_$side)
  let trk = v(trk_$side)
  let hld = v(hld_$side)
  let gate = v(x{$side}.gate)
  let top = v(x{$side}.top)
  let bottom = v(x{$side}.bottom)
  let pass_gate = v(x{$side}.pass_gate)
  let pulldown = v(x{$side}.pulldown)
  let supply = v(vdd)
  let ground = 0 * supply

  let stress = larger(stress, pairs(in, gate, out, bottom))
  let stress = larger(stress, pairs(in, gate, bottom, bottom))
  let stress = larger(stress, pairs(bottom, hld, ground, ground))
  let stress = larger(stress, pairs(supply, gate, top, top))
  let stress = larger(stress, pairs(gate, pass_gate, top, top))
  let stress = larger(stress, pairs(pass_gate, trk, supply, supply))
  let stress = larger(stress, pairs(pass_gate, trk, bottom, ground))
  let stress = larger(stress, pairs(pass_gate, gate, bottom, bottom))
  let stress = larger(stress, pairs(gate, supply, pulldown, bottom))
  let stress = larger(stress, pairs(pulldown, hld, bottom, bottom))
  let stress = larger(stress, pairs(pulldown, hld, supply, supply))
  let stress = larger(stress, abs(top - bottom))
  let stress = larger(stress, abs(pass_gate - supply))

  let gate_peak = larger(gate_peak, gate)
end

let v_stress = vecmax(stress)
let rail = vecmax(v(vdd))
let stress_margin = 1000 * (rail + 0.1 - v_stress)
let v_gate_max = vecmax(gate_peak)
echo stress_margin_mv = $&stress_margin
echo v_stress_max = $&v_stress
echo v_gate_max = $&v_gate_max
.endc

.end
