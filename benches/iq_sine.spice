CROSH I/Q sine bench
* ------------------------------------------------------------------------------
* iq_sine.spice   Both channels near Nyquist in quadrature, 128 held samples
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, falling edges at 0.6 us + k us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* 63/128 MHz, 0.4 Vpp differential, Q 90 degrees behind I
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

* 1e-5 rather than the single channel's 1e-6 keeps the run near 4 minutes. At tt
* it read 72.615 dB against 72.618 dB at 1e-6 (340 s).
.option reltol=1e-5
.control
set wr_singlescale
save voutp_i voutn_i voutp_q voutn_q
tran 1n 131.1u 0 1n
linearize voutp_i voutn_i voutp_q voutn_q
set lin = $curplot

* held outputs 400 ns after each hold edge of cycles 3 to 130
let difference_i = v(voutp_i) - v(voutn_i)
let difference_q = v(voutp_q) - v(voutn_q)
let held_i = vector(128)
let held_q = vector(128)
let when = vector(128)
let k = 0
while k < 128
  let index = 4000 + k * 1000
  let held_i[k] = difference_i[index]
  let held_q[k] = difference_q[index]
  let when[k] = time[index]
  let k = k + 1
end

setplot new
let sample_time = {$lin}.when
settype time sample_time
setscale sample_time
let held_i = {$lin}.held_i
let held_q = {$lin}.held_q
wrdata held_i.txt held_i
wrdata held_q.txt held_q
rusage everything > rusage.txt
.endc
.end
