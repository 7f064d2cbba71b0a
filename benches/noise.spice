CROSH buffer noise bench
* ------------------------------------------------------------------------------
* noise.spice   Input-referred buffer noise and 2kT/C
* ------------------------------------------------------------------------------

* The figure is an estimate from .noise at a fixed operating point, because
* ngspice has no periodic noise analysis for the clocked circuit.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vsleep    sleep    0        0
Vrail     rail     0        {vdd}
Ibias     rail     ibias    1u
Vpd       pd       0        0

* ------------------------------------------------------------------------------
* Balun onto the hold nodes
* ------------------------------------------------------------------------------

* A controlled source holds each hold node at 0.9 V, which sets the operating
* point that the open switch leaves undefined. The series sources read the
* hold-node current for the capacitance.
Vcm       cm       0        0.9
Vdiff     diff     0        dc 0 ac 1
Ep        drivep   cm       diff 0  0.5
En        driven   cm       diff 0 -0.5
Vsensep   drivep   holdp    0
Vsensen   driven   holdn    0

* ------------------------------------------------------------------------------
* Device under test and ADC load
* ------------------------------------------------------------------------------

Xbias     ibias pd nbias vdd vss crosh_bias
Xcore     holdp holdn voutp voutn nbias sleep vdd vss crosh_core
Cadcp     voutp    0        150f
Cadcn     voutn    0        150f

* Simulator temperature in C, for kT
Btemp     temp     0        V=temper

.control
* No save list here: with one, ngspice runs neither tf nor noise

* ------------------------------------------------------------------------------
* Operating point and gain
* ------------------------------------------------------------------------------

* Each analysis opens its own plot, so results are carried in variables
set v_hold_value = 0
set t_kelvin_value = 0
set gain_value = 0
set c_hold_value = 0
set power_1k_value = 0
set power_10k_value = 0

op
let v_hold = v(holdp)
let t_kelvin = v(temp) + 273.15
set v_hold_value = "$&v_hold"
set t_kelvin_value = "$&t_kelvin"

tf v(voutp, voutn) vdiff
let gain = transfer_function
set gain_value = "$&gain"

* ------------------------------------------------------------------------------
* Hold-node capacitance
* ------------------------------------------------------------------------------

ac lin 1 100k 100k
let c_side_p = imag(i(vsensep) / v(holdp)) / (2 * pi * frequency)
let c_side_n = imag(i(vsensen) / v(holdn)) / (2 * pi * frequency)
let c_hold = real(0.5 * (c_side_p + c_side_n))
set c_hold_value = "$&c_hold"

* ------------------------------------------------------------------------------
* Buffer noise
* ------------------------------------------------------------------------------

* Output noise over the DC gain squared. The input-referred spectrum that
* ngspice integrates grows past the output pole and would count noise that the
* output never shows. Note that ngspice gives the totals in V rms, not V^2.
noise v(voutp, voutn) vdiff dec 20 1k 100meg
let power_1k = onoise_total^2
set power_1k_value = "$&power_1k"

noise v(voutp, voutn) vdiff dec 20 10k 100meg
let power_10k = onoise_total^2
set power_10k_value = "$&power_10k"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let v_hold = $v_hold_value
let t_kelvin = $t_kelvin_value
let gain = $gain_value
let c_hold = $c_hold_value
let power_1k = $power_1k_value
let power_10k = $power_10k_value

if c_hold > 0 and power_1k > 0 and power_10k > 0 and gain > 0 and t_kelvin > 0
  let ktc = 2 * boltz * t_kelvin / c_hold
  let buffer_power = power_1k / gain^2
  let input_noise = 1e6 * sqrt(buffer_power + ktc)
  let buffer_noise = 1e6 * sqrt(buffer_power)
  let ktc_noise = 1e6 * sqrt(ktc)
  let c_hold_pf = 1e12 * c_hold
  let flicker_share = 100 * (power_1k - power_10k) / power_1k
  echo "input_noise_uv = $&input_noise"
  echo "buffer_noise_uv = $&buffer_noise"
  echo "ktc_noise_uv = $&ktc_noise"
  echo "c_hold_pf = $&c_hold_pf"
  echo "gain = $&gain"
  echo "v_hold = $&v_hold"
  echo "flicker_share_pct = $&flicker_share"
else
  echo "noise bench: a measurement failed, no figures"
end

* ------------------------------------------------------------------------------
* Input-referred density
* ------------------------------------------------------------------------------

* The first noise run leaves its spectra in noise1 and its totals in noise2, so
* the 1 kHz spectra are read from noise1 by name.
if gain > 0
  setplot new
  let density_frequency = noise1.frequency
  settype frequency density_frequency
  setscale density_frequency
  let density = noise1.onoise_spectrum / $gain_value
  wrdata density.txt density
end
.endc
.end
