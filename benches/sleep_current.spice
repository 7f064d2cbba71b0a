CROSH sleep current bench
* ------------------------------------------------------------------------------
* sleep_current.spice   Supply current asleep, clock running at 250 kHz
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock as in the sleep sine bench, asleep from 6.6 us on
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 1.9998u 4u)
Rclk      clk_src  clk     100
Vsleep    sleep_src 0      PWL(0 0  6.6u 0  6.601u {vdd})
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
tran 0.1n 26.6u 0 1n

* four clock cycles asleep, supply and bias pin
meas tran supply avg i(vdd) from=10.6u to=26.6u
meas tran pin avg i(vrail) from=10.6u to=26.6u
let total = -1e6 * (supply + pin)
let drawn = -1e6 * supply
let reference = -1e6 * pin
echo "current_ua = $&total"
echo "supply_ua = $&drawn"
echo "pin_ua = $&reference"
.endc
.end
