CROSH step bench
* ------------------------------------------------------------------------------
* step.spice   Settling after a full-scale step at track start
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, track from 0.1 us + k us, hold edge at 0.6 us + k us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* 0.4 V differential steps at the start of track in cycles 3 and 6
Vinp      src_p    0       PWL(0 0.8  3.0999u 0.8  3.1001u 1.0  6.0999u 1.0  6.1001u 0.8)
Vinn      src_n    0       PWL(0 1.0  3.0999u 1.0  3.1001u 0.8  6.0999u 0.8  6.1001u 1.0)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.option reltol=1e-5
.control
save voutp voutn
tran 1n 9.1u 0 1n
linearize voutp voutn

* cycle k against cycle k + 2, read at hold + 400 ns
let difference = v(voutp) - v(voutn)
let rising = abs(difference[4000] - difference[6000])
let falling = abs(difference[7000] - difference[9000])
let worst = 1e3 * max(rising, falling)
echo "settle_error_mv = $&worst"
let rising = 1e3 * rising
let falling = 1e3 * falling
echo "settle_rising_mv = $&rising"
echo "settle_falling_mv = $&falling"

* differential output from 2.9 us to 4.2 us, through the first hold edge and read
set lin = $curplot
setplot new
let response_time = {$lin}.time[2900,4200]
settype time response_time
setscale response_time
let response = {$lin}.difference[2900,4200]
wrdata step.txt response
.endc
.end
