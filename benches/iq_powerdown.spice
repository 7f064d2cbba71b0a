CROSH I/Q power-down bench
* ------------------------------------------------------------------------------
* iq_powerdown.spice   Wake-up of the pair with nbias on both cores
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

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

* +0.1 V differential on I and -0.1 V on Q throughout
Vinp      src_p    0       0.95
Vinn      src_n    0       0.85
Rinp_i    src_p    vinp_i  500
Rinn_i    src_n    vinn_i  500
Rinp_q    src_n    vinp_q  500
Rinn_q    src_p    vinn_q  500

* ADC load
Cadcp_i   voutp_i  0       150f
Cadcn_i   voutn_i  0       150f
Cadcp_q   voutp_q  0       150f
Cadcn_q   voutn_q  0       150f

Xdut      vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+         clk pd sleep ibias vdd vss crosh_iq

.option reltol=1e-5
.control
save vdd voutp_i voutn_i voutp_q voutn_q ibias i(vdd)
tran 1n 13.1u 0 1n
linearize vdd voutp_i voutn_i voutp_q voutn_q ibias i(vdd)

* ibias pin while pd is high
let pin = v(ibias)[0,3000]
let margin_high = v(vdd)[0] + 0.1 - vecmax(pin)
let margin_low = vecmin(pin) + 0.1
let margin = 1e3 * min(margin_high, margin_low)
echo "ibias_margin_mv = $&margin"

* supply current in power-down
let drawn = -1e6 * mean(i(vdd)[1000,3000])
echo "pd_supply_ua = $&drawn"

* held samples after pd falls against the tenth, worse channel. The wake-up
* is the first sample from which every later one is within 1 mV.
let output_i = v(voutp_i) - v(voutn_i)
let output_q = v(voutp_q) - v(voutn_q)
let error = vector(9)
let k = 0
while k < 9
  let index = 4000 + k * 1000
  let error[k] = 1e3 * max(abs(output_i[index] - output_i[13000]), abs(output_q[index] - output_q[13000]))
  let k = k + 1
end
let wake = 10
let k = 8
while k >= 0
  if error[k] < 1
    let wake = k + 1
  else
    break
  end
  let k = k - 1
end
let first = error[0]
let second = error[1]
let third = error[2]
let fourth = error[3]
let fourth_i = 1e3 * abs(output_i[7000] - output_i[13000])
let fourth_q = 1e3 * abs(output_q[7000] - output_q[13000])
echo "wake_error1_mv = $&first"
echo "wake_error2_mv = $&second"
echo "wake_error3_mv = $&third"
echo "wake_error_i_mv = $&fourth_i"
echo "wake_error_q_mv = $&fourth_q"
echo "wake_error_mv = $&fourth"
echo "wake_cycles = $&wake"
.endc
.end
