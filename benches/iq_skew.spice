CROSH I/Q hold-edge skew bench
* ------------------------------------------------------------------------------
* iq_skew.spice   I/Q hold-edge skew and the pair's clock gaps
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

* both channels at +0.1 V differential
Vinp      src_p    0       0.95
Vinn      src_n    0       0.85
Rinp_i    src_p    vinp_i  500
Rinn_i    src_n    vinn_i  500
Rinp_q    src_p    vinp_q  500
Rinn_q    src_n    vinn_q  500

* ADC load
Cadcp_i   voutp_i  0       150f
Cadcn_i   voutn_i  0       150f
Cadcp_q   voutp_q  0       150f
Cadcn_q   voutn_q  0       150f

Xdut      vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+         clk pd sleep ibias vdd vss crosh_iq

.option reltol=1e-5
.control
save vdd xdut.trk_pi xdut.trk_ni xdut.trk_pq xdut.trk_nq xdut.hld_pi xdut.hld_pq
tran 10p 3.2u 0 1n

* hold edge of the third cycle at the switch taps, which are labelled in the
* drawn pair. The switch opens on trk's falling edge, which kicks its release
* device, so each tap is timed as trk falls through vdd/2. meas keeps seven
* digits of an absolute time, about 1 ps here, so the delays are taken as
* trig/targ differences.
let half = v(vdd)[0] / 2
meas tran side_p trig v(xdut.trk_pi) val=$&half fall=1 td=2.5u
+ targ v(xdut.trk_pq) val=$&half fall=1 td=2.5u
meas tran side_n trig v(xdut.trk_ni) val=$&half fall=1 td=2.5u
+ targ v(xdut.trk_nq) val=$&half fall=1 td=2.5u
meas tran within_i trig v(xdut.trk_pi) val=$&half fall=1 td=2.5u
+ targ v(xdut.trk_ni) val=$&half fall=1 td=2.5u

* each channel samples at the mean of its two taps
let signed = 1e12 * (side_p + side_n) / 2
let skew = abs(signed)
let skew_p = 1e12 * side_p
let skew_n = 1e12 * side_n
let within = 1e12 * within_i
echo "skew_ps = $&skew"
echo "skew_signed_ps = $&signed"
echo "skew_p_ps = $&skew_p"
echo "skew_n_ps = $&skew_n"
echo "within_i_ps = $&within"

* non-overlap gaps at the far switch of each channel
meas tran trk_fall_i when v(xdut.trk_pi)=$&half fall=1 td=2.5u
meas tran hld_rise_i when v(xdut.hld_pi)=$&half rise=1 td=2.5u
meas tran hld_fall_i when v(xdut.hld_pi)=$&half fall=1 td=2.6u
meas tran trk_rise_i when v(xdut.trk_pi)=$&half rise=1 td=2.6u
meas tran trk_fall_q when v(xdut.trk_pq)=$&half fall=1 td=2.5u
meas tran hld_rise_q when v(xdut.hld_pq)=$&half rise=1 td=2.5u
meas tran hld_fall_q when v(xdut.hld_pq)=$&half fall=1 td=2.6u
meas tran trk_rise_q when v(xdut.trk_pq)=$&half rise=1 td=2.6u
let gaps = vector(4)
let gaps[0] = 1e9 * (hld_rise_i - trk_fall_i)
let gaps[1] = 1e9 * (trk_rise_i - hld_fall_i)
let gaps[2] = 1e9 * (hld_rise_q - trk_fall_q)
let gaps[3] = 1e9 * (trk_rise_q - hld_fall_q)
let gap = vecmin(gaps)
let gap_max = vecmax(gaps)
echo "gap_ns = $&gap"
echo "gap_max_ns = $&gap_max"
.endc
.end
