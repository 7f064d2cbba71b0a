CROSH power bench
* ------------------------------------------------------------------------------
* power.spice   Supply power at 1 MS/s
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* full-scale input near Nyquist
Vinp      src_p    0       SIN(0.9 0.1 0.4921875meg)
Vinn      src_n    0       SIN(0.9 -0.1 0.4921875meg)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.control
save vdd i(vdd) i(vrail)
tran 0.1n 10u 0 1n

* eight cycles after two of settling, supply and bias pin
meas tran supply avg i(vdd) from=2u to=10u
meas tran pin avg i(vrail) from=2u to=10u
let power = -1e6 * v(vdd)[0] * (supply + pin)
let drawn = -1e6 * supply
echo "power_uw = $&power"
echo "supply_ua = $&drawn"
.endc
.end
