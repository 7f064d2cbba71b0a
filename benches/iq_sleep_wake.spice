CROSH I/Q sleep wake bench
* ------------------------------------------------------------------------------
* iq_sleep_wake.spice   Both channels after a sleep, against the pair always awake
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_iq.spice

* T_wake, from sleep falling to the hold edge (CROSH track-and-hold datasheet,
* section 9): the pair's worst corner sets it
.param t_wake = 600n

* supplies, one bias current for each copy
Vdd       vdd      0       {vdd}
Vss       vss      0       0
Vrail     rail     0       {vdd}
Ibias     rail     ibias   1u
Ibias_aw  rail     ibias_aw 1u
Vpd       pd       0       0
Vawake    awake    0       0

* clock, track from 0.1 us + k us, hold edge at 0.6 us + k us, read 400 ns later
Vclk      clk_src  0       PULSE(0 {vdd} 99.9n 200p 200p 499.8n 1u)
Rclk      clk_src  clk     100

* Six awake cycles let the bias settle from the start. Sleep then rises in hold
* 3 us before it falls T_wake ahead of the hold edge at 10.6 us. It rises again
* 100 ns after the hold edge at 11.6 us, before that sample's read (a misplaced
* edge), and falls in hold at 12.0 us, 600 ns ahead of the next hold edge.
Vsleep    sleep_src 0      PWL(0 0  {7.6u-t_wake} 0  {7.6u-t_wake+1n} {vdd}  {10.6u-t_wake} {vdd}
+                              {10.6u-t_wake+1n} 0  11.7u 0  11.701u {vdd}  12.0u {vdd}  12.001u 0)
Rsleep    sleep_src sleep  100

* 0.4 V differential, full scale, throughout: +0.2 V on I and -0.2 V on Q
Vinp      src_p    0       1.0
Vinn      src_n    0       0.8
Rinp_i    src_p    vinp_i  500
Rinn_i    src_n    vinn_i  500
Rinp_q    src_n    vinp_q  500
Rinn_q    src_p    vinn_q  500

* ADC loads
Cadcp_i   voutp_i  0       150f
Cadcn_i   voutn_i  0       150f
Cadcp_q   voutp_q  0       150f
Cadcn_q   voutn_q  0       150f
Cawp_i    awp_i    0       150f
Cawn_i    awn_i    0       150f
Cawp_q    awp_q    0       150f
Cawn_q    awn_q    0       150f

* the same pair twice, one always awake
Xdut      vinp_i vinn_i vinp_q vinn_q voutp_i voutn_i voutp_q voutn_q
+         clk pd sleep ibias vdd vss crosh_iq
Xawake    vinp_i vinn_i vinp_q vinn_q awp_i awn_i awp_q awn_q
+         clk pd awake ibias_aw vdd vss crosh_iq

.option reltol=1e-5
.control
save voutp_i voutn_i voutp_q voutn_q awp_i awn_i awp_q awn_q
tran 1n 13.1u 0 1n
linearize voutp_i voutn_i voutp_q voutn_q awp_i awn_i awp_q awn_q

* reads at hold + 400 ns: after the wake, after the misplaced edge, and the
* sample after that, worse channel
let output_i = v(voutp_i) - v(voutn_i)
let output_q = v(voutp_q) - v(voutn_q)
let awake_i = v(awp_i) - v(awn_i)
let awake_q = v(awp_q) - v(awn_q)
let woken_i = 1e3 * abs(output_i[11000] - awake_i[11000])
let woken_q = 1e3 * abs(output_q[11000] - awake_q[11000])
let woken = max(woken_i, woken_q)
let misplaced = 1e3 * max(abs(output_i[12000] - awake_i[12000]), abs(output_q[12000] - awake_q[12000]))
let next = 1e3 * max(abs(output_i[13000] - awake_i[13000]), abs(output_q[13000] - awake_q[13000]))
let level = 1e3 * awake_i[11000]
echo "wake_error_i_mv = $&woken_i"
echo "wake_error_q_mv = $&woken_q"
echo "wake_error_mv = $&woken"
echo "misplaced_error_mv = $&misplaced"
echo "next_error_mv = $&next"
echo "held_mv = $&level"
.endc
.end
