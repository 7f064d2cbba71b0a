CROSH power-down bench
* ------------------------------------------------------------------------------
* powerdown.spice   Bias pin in power-down and wake-up samples
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u

* pd high for 3 us with the bias current on
Vpd       pd_src   0       PWL(0 {vdd}  3.0499u {vdd}  3.0501u 0)
Rpd       pd_src   pd      100

* clock
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* +0.1 V differential throughout
Vinp      src_p    0       0.95
Vinn      src_n    0       0.85
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.option reltol=1e-5
.control
save vdd voutp voutn ibias i(vdd)
tran 1n 13.1u 0 1n
linearize vdd voutp voutn ibias i(vdd)

* ibias pin while pd is high
let pin = v(ibias)[0,3000]
let peak = vecmax(pin)
let margin_high = v(vdd)[0] + 0.1 - peak
let margin_low = vecmin(pin) + 0.1
let margin = 1e3 * min(margin_high, margin_low)
echo "ibias_margin_mv = $&margin"
echo "ibias_peak_v = $&peak"

* supply current in power-down
let drawn = -1e6 * mean(i(vdd)[1000,3000])
echo "pd_supply_ua = $&drawn"

* first four held samples after pd falls, against the tenth
let output = v(voutp) - v(voutn)
let settled = output[13000]
let first = 1e3 * abs(output[4000] - settled)
let second = 1e3 * abs(output[5000] - settled)
let third = 1e3 * abs(output[6000] - settled)
let fourth = 1e3 * abs(output[7000] - settled)
echo "wake_error1_mv = $&first"
echo "wake_error2_mv = $&second"
echo "wake_error3_mv = $&third"
echo "wake_error_mv = $&fourth"
.endc
.end
