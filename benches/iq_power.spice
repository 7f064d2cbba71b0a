CROSH I/Q power bench
* ------------------------------------------------------------------------------
* iq_power.spice   Supply power of the pair at 1 MS/s
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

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

* full scale near Nyquist on both channels, in quadrature
Vinp_i    srcp_i   0       SIN(0.9 0.1 0.4921875meg 0 0 90)
Vinn_i    srcn_i   0       SIN(0.9 -0.1 0.4921875meg 0 0 90)
Vinp_q    srcp_q   0       SIN(0.9 0.1 0.4921875meg)
Vinn_q    srcn_q   0       SIN(0.9 -0.1 0.4921875meg)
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
