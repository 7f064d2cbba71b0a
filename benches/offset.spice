CROSH offset bench
* ------------------------------------------------------------------------------
* offset.spice   Input-referred offset from two held samples
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, hold edges at 0.6 us and 1.6 us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* zero input, then +0.1 V differential from the second track
Vinp      src_p    0       PWL(0 0.9  1.0499u 0.9  1.0501u 0.95)
Vinn      src_n    0       PWL(0 0.9  1.0499u 0.9  1.0501u 0.85)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.option reltol=1e-5
.control
save voutp voutn
tran 1n 2.05u 0 1n
linearize voutp voutn

* first held output over the gain, signed
let output = v(voutp) - v(voutn)
let zero = output[1000]
let gain = (output[2000] - zero) / 0.1
let offset = 1e3 * zero / gain
echo "offset_mv = $&offset"
echo "offset_gain = $&gain"
.endc
.end
