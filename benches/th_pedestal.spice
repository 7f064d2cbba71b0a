CROSH macro pedestal at full scale
* ------------------------------------------------------------------------------
* th_pedestal.spice   Held value less input on the drawn macro
* ------------------------------------------------------------------------------
.include $ROOT/spice/crosh_th.spice

* supplies and bias
Vdd       vdd      0        {vdd}
Vss       vss      0        0
Vsleep    sleep    0        0
Vrail     rail     0        {vdd}
Ibias     rail     ibias    1u
Vpd       pd_src   0        0
Rpd       pd_src   pd       100

* clock, track from 0.25 us + n us, hold edges at 0.75 us + n us
Vclk      clk_src  0        PULSE(0 {vdd} 0.25u 200p 200p 0.4998u 1u)
Rclk      clk_src  clk      100

* full scale, 1.0 V against 0.8 V through 500 ohm
Vlevel_p  level_p  0        1.0
Vlevel_n  level_n  0        0.8
Rsource_p level_p  vinp     500
Rsource_n level_n  vinn     500

* ADC load
Cadcp     voutp    0        150f
Cadcn     voutn    0        150f

Xdut      vinp vinn voutp voutn clk pd sleep ibias vdd vss crosh_th

.options reltol=1e-5
.control
save xdut.holdp xdut.holdn level_p level_n
tran 0.05n 3.2u 0 0.05n

* ------------------------------------------------------------------------------
* Held values 400 ns after the third hold edge
* ------------------------------------------------------------------------------
* A failed read leaves the sentinel, and no figure is printed.
let held_p = -1
let held_n = -1
let input_p = -1
let input_n = -1
meas tran held_p find v(xdut.holdp) at=3.15u
meas tran held_n find v(xdut.holdn) at=3.15u
meas tran input_p find v(level_p) at=3.15u
meas tran input_n find v(level_n) at=3.15u
if (held_p > 0) & (held_n > 0) & (input_p > 0) & (input_n > 0)
  let error_p = 1000 * (held_p - input_p)
  let error_n = 1000 * (held_n - input_n)
  let differential = abs((held_p - held_n) - (input_p - input_n)) * 1000
  echo pedestal_p_mv = $&error_p
  echo pedestal_n_mv = $&error_n
  echo diff_pedestal_mv = $&differential
end
.endc

.end
