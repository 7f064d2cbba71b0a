CROSH sleep power bench
* ------------------------------------------------------------------------------
* sleep_power.spice   Supply power at 250 kS/s, asleep between reads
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

* clock and sleep as in the sleep sine bench
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 1.9998u 4u)
Rclk      clk_src  clk     100
Vsleep    sleep_src 0      PULSE(0 {vdd} 6.6u 1n 1n {3.5u-t_wake-1n} 4u)
Rsleep    sleep_src sleep  100

* full scale at bin 15 of 32
Vinp      src_p    0       SIN(0.9 0.1 117.1875k)
Vinn      src_n    0       SIN(0.9 -0.1 117.1875k)
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC load
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.control
save vdd i(vdd) i(vrail)
tran 0.1n 42.6u 0 1n

* eight cycles after the first sleep, supply and bias pin
meas tran supply avg i(vdd) from=10.6u to=42.6u
meas tran pin avg i(vrail) from=10.6u to=42.6u
let power = -1e6 * v(vdd)[0] * (supply + pin)
let drawn = -1e6 * supply
echo "power_uw = $&power"
echo "supply_ua = $&drawn"
.endc
.end
