CROSH sine bench
* ------------------------------------------------------------------------------
* sine.spice   Near-Nyquist sine, 128 held samples
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, falling edges at 0.6 us + k us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* input, 63/128 MHz, 0.4 Vpp differential
Vinp      src_p    0       SIN(0.9 0.1 0.4921875meg)
Vinn      src_n    0       SIN(0.9 -0.1 0.4921875meg)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

* At reltol 1e-4 the simulator's own error read as a third harmonic near -66 dBc
.option reltol=1e-6
.control
set wr_singlescale
save voutp voutn
tran 1n 131.1u 0 1n
linearize voutp voutn
set lin = $curplot

* held output 400 ns after each hold edge of cycles 3 to 130
let difference = v(voutp) - v(voutn)
let held = vector(128)
let when = vector(128)
let k = 0
while k < 128
  let index = 4000 + k * 1000
  let held[k] = difference[index]
  let when[k] = time[index]
  let k = k + 1
end

setplot new
let sample_time = {$lin}.when
settype time sample_time
setscale sample_time
let held = {$lin}.held
wrdata held.txt held
rusage everything > rusage.txt
.endc
.end
