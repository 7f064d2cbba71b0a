CROSH I/Q mismatch bench
* ------------------------------------------------------------------------------
* iq_match.spice   I/Q gain mismatch, crosstalk and skew of one draw
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

* supplies and bias
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vsleep    sleep    0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Vpd       pd       0       0

* clock, hold edges at 0.6 us + k us
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* both channels +0.1 V differential to hold edge 2, -0.1 V at edge 3, then 0 V
Vlevp     lev_p    0       PWL(0 0.95  3.0499u 0.95  3.0501u 0.85  4.0499u 0.85  4.0501u 0.9)
Vlevn     lev_n    0       PWL(0 0.85  3.0499u 0.85  3.0501u 0.95  4.0499u 0.95  4.0501u 0.9)

* I alone carries 7/16 MHz at full scale from 4.05 us, Q stays at 0.9 V
Vsinp_i   sin_p_i  lev_p   SIN(0 0.1 0.4375meg 4.05u)
Vsinn_i   sin_n_i  lev_n   SIN(0 -0.1 0.4375meg 4.05u)
Rinp_i    sin_p_i  vinp_i  500
Rinn_i    sin_n_i  vinn_i  500
Rinp_q    lev_p    vinp_q  500
Rinn_q    lev_n    vinn_q  500

* ADC load
Cadcp_i   voutp_i  0       150f
Cadcn_i   voutn_i  0       150f
Cadcp_q   voutp_q  0       150f
Cadcn_q   voutn_q  0       150f

Xdut      vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+         clk pd sleep ibias vdd vss crosh_iq

.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
save vdd voutp_i voutn_i voutp_q voutn_q
+ xdut.xswitch_pi.gate xdut.xswitch_ni.gate xdut.xswitch_pq.gate xdut.xswitch_nq.gate
tran 1n 21.05u 0 1n

* ------------------------------------------------------------------------------
* I-to-Q skew at hold edge 2, as in the skew bench
* ------------------------------------------------------------------------------

* meas keeps seven digits of an absolute time, about 1 ps here, so the
* delays are taken as trig/targ differences
let level = v(vdd)[0]
meas tran side_p trig v(xdut.xswitch_pi.gate) val=$&level fall=1 td=2.5u
+ targ v(xdut.xswitch_pq.gate) val=$&level fall=1 td=2.5u
meas tran side_n trig v(xdut.xswitch_ni.gate) val=$&level fall=1 td=2.5u
+ targ v(xdut.xswitch_nq.gate) val=$&level fall=1 td=2.5u
let signed = (side_p + side_n) / 2
set transient = $curplot

* ------------------------------------------------------------------------------
* Held outputs, 400 ns after each hold edge
* ------------------------------------------------------------------------------

linearize voutp_i voutn_i voutp_q voutn_q
set lin = $curplot
let output_i = v(voutp_i) - v(voutn_i)
let output_q = v(voutp_q) - v(voutn_q)

* edges 2 and 3 hold the two DC levels
setplot new
let level = vector(2)
let level[0] = 0.1
let level[1] = -0.1
settype voltage level
setscale level
let held_i = vector(2)
let held_q = vector(2)
let held_i[0] = {$lin}.output_i[3000]
let held_q[0] = {$lin}.output_q[3000]
let held_i[1] = {$lin}.output_i[4000]
let held_q[1] = {$lin}.output_q[4000]
wrdata levels.txt held_i held_q

* edges 5 to 20 hold the sine record
setplot new
let sample_time = vector(16)
let held_i = vector(16)
let held_q = vector(16)
let k = 0
while k < 16
  let index = 6000 + k * 1000
  let sample_time[k] = {$lin}.time[index]
  let held_i[k] = {$lin}.output_i[index]
  let held_q[k] = {$lin}.output_q[index]
  let k = k + 1
end
settype time sample_time
setscale sample_time
wrdata record.txt held_i held_q

* signed skew against the edge where it was taken
setplot new
let edge = 2.6e-6
settype time edge
setscale edge
let skew = {$transient}.signed
wrdata skew.txt skew
rusage everything > rusage.txt
.endc
.end
