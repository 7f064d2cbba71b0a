CROSH 128-point sleep sine bench
* ------------------------------------------------------------------------------
* sleep_sine128.spice   128-point coherent sine at 250 kS/s, asleep between reads
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* T_wake, as in the sleep wake bench
.param t_wake = 600n

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock at 250 kHz, track from 0.1 us + 4k us, hold edge at 2.1 us + 4k us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 1.9998u 4u)
Rclk      clk_src  clk     100

* Awake for two cycles, then asleep from 500 ns after each hold edge (the read
* and 100 ns for the ADC) until T_wake before the next one.
Vsleep    sleep_src 0      PULSE(0 {vdd} 6.6u 1n 1n {3.5u-t_wake-1n} 4u)
Rsleep    sleep_src sleep  100

* full scale at bin 63 of 128
Vinp      src_p    0       SIN(0.9 0.1 123.046875k)
Vinn      src_n    0       SIN(0.9 -0.1 123.046875k)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.option reltol=1e-6
.control
set wr_singlescale
save voutp voutn
tran 1n 522.6u 0 1n
linearize voutp voutn
set lin = $curplot

* held output 400 ns after each hold edge of cycles 3 to 130
let difference = v(voutp) - v(voutn)
let held = vector(128)
let when = vector(128)
let k = 0
while k < 128
  let index = 14500 + k * 4000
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
