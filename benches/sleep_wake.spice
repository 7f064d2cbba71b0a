CROSH sleep wake bench
* ------------------------------------------------------------------------------
* sleep_wake.spice   Held output after a sleep, against the buffer always awake
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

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

* 0.4 V differential, full scale, throughout
Vinp      src_p    0       1.0
Vinn      src_n    0       0.8
Rinp      src_p    vinp    500
Rinn      src_n    vinn    500

* ADC loads
Cadcp     voutp    0       150f
Cadcn     voutn    0       150f
Cadcp_aw  voutp_aw 0       150f
Cadcn_aw  voutn_aw 0       150f

* the same top twice, one always awake
Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th
Xawake    vinp vinn voutp_aw voutn_aw clk pd awake ibias_aw vdd vss crosh_th

.option reltol=1e-5
.control
save voutp voutn voutp_aw voutn_aw
tran 1n 13.1u 0 1n
linearize voutp voutn voutp_aw voutn_aw

* reads at hold + 400 ns: after the wake, after the misplaced edge, and the
* sample after that
let output = v(voutp) - v(voutn)
let awake = v(voutp_aw) - v(voutn_aw)
let woken = 1e3 * abs(output[11000] - awake[11000])
let misplaced = 1e3 * abs(output[12000] - awake[12000])
let next = 1e3 * abs(output[13000] - awake[13000])
let level = 1e3 * awake[11000]
echo "wake_error_mv = $&woken"
echo "misplaced_error_mv = $&misplaced"
echo "next_error_mv = $&next"
echo "held_mv = $&level"
.endc
.end
