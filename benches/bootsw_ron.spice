CROSH drawn bootstrapped switch on-resistance over full scale
* ------------------------------------------------------------------------------
* bootsw_ron.spice   R_on of the drawn switch at 0.8, 0.9 and 1.0 V
* ------------------------------------------------------------------------------

* The probe drop is near 10 mV, which the default reltol would blur
.options reltol=1e-5

vsupply  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* 1 MHz with about 1 ns of non-overlap at each edge, as the clock generator
* gives. hld falls at 0.5 us + n us, trk is high from 0.5012 to 0.9992 us.
vtrk     trk_source  0  PULSE(0 {vdd} 0.5012u 200p 200p 0.4976u 1u)
rtrk     trk_source  trk  100
vhld     hld_source  0  PULSE({vdd} 0 0.5u 200p 200p 0.5u 1u)
rhld     hld_source  hld  100

* ------------------------------------------------------------------------------
* Input across full scale, hold capacitor units as the load
* ------------------------------------------------------------------------------
* Level changes mid-hold, so each track phase sees one steady level
vin      in_source  0  PWL(0 0.9
+ 1.25u 0.9  1.2502u 0.80
+ 2.25u 0.80 2.2502u 0.90
+ 3.25u 0.90 3.2502u 1.00)
rsource  in_source  in  500

xswitch  in  out  trk  hld  vdd  0  crosh_bootsw
xhold1   out  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold2   out  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold3   out  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66
xhold4   out  0  sky130_fd_pr__cap_mim_m3_1  w=15.66 l=15.66

* +-25 uA into the held node late in each track phase, zero in hold
iprobe  0  out  PWL(0 0
+ 1.60u 0  1.601u 25u  1.75u 25u  1.752u -25u  1.95u -25u  1.951u 0
+ 2.60u 0  2.601u 25u  2.75u 25u  2.752u -25u  2.95u -25u  2.951u 0
+ 3.60u 0  3.601u 25u  3.75u 25u  3.752u -25u  3.95u -25u  3.951u 0)

.control
save in out trk hld
tran 0.02n 4u 0 0.02n

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
* Each level is read as the mean over the last 40 ns of each probe current, and
* an empty window leaves no figure.
let drop = v(out) - v(in)
let ron_max = 0
let ron_valid = 1
foreach cycle 1 2 3
  let window_plus = (time ge ($cycle + 0.705) * 1e-6) and (time le ($cycle + 0.745) * 1e-6)
  let window_minus = (time ge ($cycle + 0.905) * 1e-6) and (time le ($cycle + 0.945) * 1e-6)
  if mean(window_plus) * mean(window_minus) > 0
    let plus = mean(drop * window_plus) / mean(window_plus)
    let minus = mean(drop * window_minus) / mean(window_minus)
    let ron = (plus - minus) / 50e-6
    let level = mean(v(in) * window_minus) / mean(window_minus)
    echo ron_at_$cycle = $&ron
    echo v_in_at_$cycle = $&level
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
.endc

.end
