CROSH droop bench
* ------------------------------------------------------------------------------
* droop.spice   Held level against a moving input
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, two ordinary cycles then held low for 1.5 us from 2.6 us
Vclk      clk_src  0       PWL(0 0  99.9n 0  100.1n {vdd}  599.9n {vdd}  600.1n 0
+                              1.0999u 0  1.1001u {vdd}  1.5999u {vdd}  1.6001u 0
+                              2.0999u 0  2.1001u {vdd}  2.5999u {vdd}  2.6001u 0
+                              4.0999u 0  4.1001u {vdd})
Rclk      clk_src  clk     100

* +0.2 V differential held, then the input swings to -0.2 V
Vinp      src_p    0       PWL(0 1.0  2.7u 1.0  2.8u 0.8)
Vinn      src_n    0       PWL(0 0.8  2.7u 0.8  2.8u 1.0)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.option reltol=1e-5
.control
save voutp voutn xdut.holdp xdut.holdn
tran 1n 4.1u 0 1n
linearize voutp voutn xdut.holdp xdut.holdn

* from hold + 400 ns to hold + 1.4 us
let output = v(voutp) - v(voutn)
let hold = v(xdut.holdp) - v(xdut.holdn)
let droop_output = 1e3 * abs(output[4000] - output[3000])
let droop_hold = 1e3 * abs(hold[4000] - hold[3000])
echo "droop_mv = $&droop_output"
echo "droop_hold_mv = $&droop_hold"
let held = output[3000]
echo "held_v = $&held"
.endc
.end
