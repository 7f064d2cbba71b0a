CROSH I/Q sleep current bench
* ------------------------------------------------------------------------------
* iq_sleep_current.spice   Pair's supply current asleep, clock at 250 kHz
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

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

* full scale at bin 15 of 32 on both channels, in quadrature
Vinp_i    srcp_i   0       SIN(0.9 0.1 117.1875k 0 0 90)
Vinn_i    srcn_i   0       SIN(0.9 -0.1 117.1875k 0 0 90)
Vinp_q    srcp_q   0       SIN(0.9 0.1 117.1875k)
Vinn_q    srcn_q   0       SIN(0.9 -0.1 117.1875k)
Rinp_i    srcp_i   vinp_i  500
Rinn_i    srcn_i   vinn_i  500
Rinp_q    srcp_q   vinp_q  500
Rinn_q    srcn_q   vinn_q  500

* ADC load
Cadcp_i   voutp_i  0       150f
Cadcn_i   voutn_i  0       150f
Cadcp_q   voutp_q  0       150f
Cadcn_q   voutn_q  0       150f

Xdut      vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+         clk pd sleep ibias vdd vss crosh_iq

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
